# ngspice batch runs

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MAX_PARALLEL = 2


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    return pdk_root() / "ihp-sg13g2"


def models_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def check_kit():
    spiceinit = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"IHP SG13G2 kit not found: {spiceinit} is missing (set PDK_ROOT)")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")


def simulation_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    # The kit's .spiceinit reads $PDK, which may name another kit in this shell.
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_deck(deck_path):
    deck_path = Path(deck_path)
    folder = deck_path.parent

    # copy the kit's init beside the deck
    shutil.copyfile(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            env=simulation_env(),
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
        )
    text = log_path.read_text(errors="replace")

    # reject silent failures
    problems = [
        line for line in text.splitlines()
        if "Error" in line or "error:" in line.lower() or "doAnalyses" in line or "aborted" in line.lower()
    ]
    if result.returncode != 0 or problems:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError(f"ngspice failed on {deck_path} (exit {result.returncode}):\n{tail}")
    return text


def run_all(deck_paths, label):
    deck_paths = list(deck_paths)
    done = 0
    outputs = []
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        for text in pool.map(run_deck, deck_paths):
            outputs.append(text)
            done += 1
            if done == len(deck_paths) or done % 8 == 0:
                print(f"  {label}: {done}/{len(deck_paths)} runs done", file=sys.stderr, flush=True)
    return outputs


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"ngspice data file {path} has no rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SimulationError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns
