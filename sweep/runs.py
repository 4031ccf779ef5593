# Signoff sim runs and their logs

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

# Other workers share the eight cores, so three processes of two runs each.
MAX_PROCESSES = 3
CORES_PER_PROCESS = 2

SOURCE_FOLDERS = ("netlist", "bench", "layout", "model", "signoff", "sweep")

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
FAILURE_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
NOT_REPORTED = "not reported"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")


class SweepError(RuntimeError):
    pass


class LogError(SweepError):
    pass


class MissingLogError(LogError):
    pass


class GarbledLogError(LogError):
    pass


class FailedRunError(LogError):
    pass


class NotReportedError(SweepError):
    pass


class SimulationError(SweepError):
    pass


@dataclass
class RunLog:
    path: Path
    figures: dict
    not_reported: list

    def names(self):
        return list(self.figures)

    def text(self, name):
        return ", ".join(self._raw(name))

    def values(self, name):
        return [float(value) for value in self._raw(name)]

    def value(self, name):
        values = self.values(name)
        if len(values) != 1:
            raise GarbledLogError(f"{self.path}: {name} is printed {len(values)} times, expected once")
        return values[0]

    def _raw(self, name):
        if name in self.figures:
            return self.figures[name]
        naming = [line for line in self.not_reported if name in reported_names(line)]
        if naming:
            raise NotReportedError(f"{self.path}: {naming[0]}")
        if self.not_reported:
            raise NotReportedError(f"{self.path}: {name} is missing, and the bench says: {'; '.join(self.not_reported)}")
        raise NotReportedError(f"{self.path}: no line '{name} = number' was printed")


def reported_names(line):
    head = line.split(NOT_REPORTED, 1)[0]
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", head))


def parse_log(text, path="log"):
    figures = {}
    not_reported = []
    failures = []
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURE_LINE.search(line):
            failures.append(line.strip())
            continue
        if NOT_REPORTED in line:
            not_reported.append(line.strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue

        # take the first word after '=', as meas lines go on with from= and at=
        name, rest = match.groups()
        words = rest.split()
        if not words:
            raise GarbledLogError(f"{path} line {number}: {name} has no value: {line.strip()!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise GarbledLogError(f"{path} line {number}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise GarbledLogError(f"{path} line {number}: {name} is {words[0]}")
        figures.setdefault(name, []).append(words[0])

    if failures:
        raise FailedRunError(f"{path}: ngspice failed: {failures[0]}")
    if not figures and not not_reported:
        raise GarbledLogError(f"{path}: no 'name = value' line and no 'not reported' line")
    for line in not_reported:
        clash = reported_names(line) & set(figures)
        if clash:
            raise GarbledLogError(f"{path}: {', '.join(sorted(clash))} is both printed and not reported")
    return RunLog(Path(path), figures, not_reported)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MissingLogError(f"{path} is missing")
    return parse_log(path.read_text(errors="replace"), path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MissingLogError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise GarbledLogError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise GarbledLogError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise GarbledLogError(f"{path}: {len(cells)} cells where the header has {len(header)}: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MissingLogError(f"{path} is missing")
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


def load_config(path):
    with open(ROOT / path, "rb") as file:
        config = tomllib.load(file)
    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for include in includes:
        merge(merged, load_config(include))
    merge(merged, config)
    return merged


def merge(into, config):
    for key, value in config.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def rows_by_about(config):
    rows = {}
    for row in config.get("spec", []):
        about = row.get("about", row["name"])
        if about in rows:
            raise SweepError(f"two specification rows share the words {about!r}")
        rows[about] = row
    return rows


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def run_sim(config, benches, out, corner, at=None):
    if shutil.which(SIGNOFF) is None:
        raise SimulationError(f"{SIGNOFF} is not on PATH")
    out = ROOT / out
    command = [SIGNOFF, "sim", str(config), *benches, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT)), "-j", str(CORES_PER_PROCESS)]
    sweeps = [at] if isinstance(at, str) else list(at or [])
    for sweep in sweeps:
        if sweep:
            command += ["--at", sweep]

    # empty the run folder first, so no table of an earlier run is read
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    log_path = out.with_name(out.name + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)

    # A missed row ends signoff sim with exit 1, which is a result, not a failure.
    spec = out / "spec"
    if result.returncode not in (0, 1) or not (spec / "table.md").is_file():
        tail = "\n".join(log_path.read_text(errors="replace").splitlines()[-10:])
        raise SimulationError(f"{' '.join(command)} ended with exit {result.returncode} "
                              f"and no {spec / 'table.md'}:\n{tail}")
    return spec


def netlist_sentence(config, spec_folders):
    """Which blocks were schematic and which extracted, from signoff sim's closing line."""
    cells = load_config(config)["library"]["cells"]
    seen = set()
    for spec in spec_folders:
        log_path = Path(spec).parent.with_name(Path(spec).parent.name + ".log")
        if not log_path.is_file():
            raise MissingLogError(f"{log_path} is missing")
        closing = [line for line in log_path.read_text(errors="replace").splitlines() if line.startswith("Not a sign-off.")]
        if not closing:
            raise GarbledLogError(f"{log_path}: no closing line names the netlists")
        seen.add(closing[-1].split("Not a sign-off.", 1)[1].split(";")[0].strip())
    if len(seen) != 1:
        raise SweepError(f"the runs used different netlists: {'; '.join(sorted(seen))}")
    text = seen.pop()
    if text.startswith("Schematic of "):
        schematic = [cell.strip() for cell in text[len("Schematic of "):].split(",")]
    elif text.startswith("Extracted netlists"):
        schematic = []
    elif text.startswith("Configured netlists"):
        # each cell as the configuration gives it, extracted where it names a layout
        drawn = {cell["name"] for cell in load_config(config).get("cell", []) if cell.get("layout")}
        schematic = [cell for cell in cells if cell not in drawn]
    else:
        raise GarbledLogError(f"signoff sim named its netlists as {text!r}")
    drawn = [cell for cell in cells if cell not in schematic]
    parts = []
    if schematic:
        parts.append(f"the schematic netlists of {', '.join(schematic)}")
    if drawn:
        parts.append(f"the extracted layout of {', '.join(drawn)}")
    return f"Every figure comes from {' with '.join(parts)}, as signoff sim states for each run."


def run_parallel(tasks, work, label):
    tasks = list(tasks)
    results = {}
    started = datetime.now()
    print(f"{label}: {len(tasks)} signoff sim runs, {MAX_PROCESSES} at once", flush=True)
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        futures = {pool.submit(work, task): task for task in tasks}
        for done, future in enumerate(as_completed(futures), start=1):
            task = futures[future]
            results[task] = future.result()
            seconds = (datetime.now() - started).total_seconds()
            print(f"{label}: {done}/{len(tasks)} {task} done at {seconds:.0f} s", flush=True)
    return results


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def source_state():
    commit = git("rev-parse", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=all", "--", *SOURCE_FOLDERS)
    folders = sorted({line[3:].split(" -> ")[-1].split("/")[0] for line in changed.splitlines() if line.strip()})
    return commit, folders


def generated_header(title, command, script, started, state):
    commit, folders = state
    when = started.astimezone(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if folders:
        tree = f"The work tree had uncommitted changes in {', '.join(folders)}, so the figures may not match that commit."
    else:
        tree = "The work tree had no uncommitted changes in the sources."
    return [
        title,
        "=" * len(title),
        "",
        f"This file is generated by ``{command}`` (script ``{script}``). Do not edit it by hand, rerun the command.",
        f"It records the run started on {when} from the sources of commit ``{commit}``. {tree}",
        "",
    ]


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) != "" else "(empty)"
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    lines.append("")
    return lines


def write_doc(path, lines):
    path = ROOT / path
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def fail(error):
    print(f"error: {error}", file=sys.stderr, flush=True)
    return 1


def run_script(main, also=()):
    """Exit code of a sweep's main, with a sweep or log error (or one of also) printed as a failure."""
    try:
        return main()
    except (SweepError, *also) as error:
        return fail(error)
