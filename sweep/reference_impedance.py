# Reference source impedance sweep

import sys
from datetime import datetime
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweep.runs import (  # noqa: E402
    NotReportedError, SweepError, generated_header, list_table, load_config, netlist_sentence, read_log,
    run_parallel, run_script, run_sim, source_state, spice_number, write_doc,
)

CONFIG = "signoff/runhallbias.toml"
BENCH = "cycle"
PARAMETER = "rsource"
IMPEDANCES = ["10k", "15k", "22k", "33k", "47k", "68k", "100k"]
FIGURES = [
    ("wake_us", "Wake-up", "us"),
    ("rewake_us", "Second wake-up", "us"),
    ("vref_kick_mv", "Largest move of vref after the en edge", "mV"),
]
JUDGED = ["wake_us", "rewake_us"]
OUT = Path("build/reference_impedance")
DOC = Path("doc/reference_impedance.rst")
COMMAND = "make reference-impedance"
SCRIPT = "sweep/reference_impedance.py"


def highest_passing(checks):
    """Return the highest impedance up to which every (value, limit) pair holds, or None.

    A value of None (not reported) fails. The sweep stops at the first impedance that fails,
    so a pass above a failing impedance does not count.
    """
    highest = None
    for impedance in sorted(checks):
        pairs = list(checks[impedance])
        if not pairs:
            raise SweepError(f"no figure to judge at {format_ohms(impedance)}")
        if any(value is None or not value <= limit for value, limit in pairs):
            break
        highest = impedance
    return highest


def format_ohms(ohms):
    if ohms >= 1e6:
        return f"{ohms / 1e6:g} MOhm"
    if ohms >= 1e3:
        return f"{ohms / 1e3:g} kOhm"
    return f"{ohms:g} Ohm"


def figure_limits(config):
    limits = {}
    for name in JUDGED:
        maxima = [row["max"] for row in config["spec"]
                  if row.get("figure") == f"{BENCH}.{name}" and "max" in row and not row.get("stretch")]
        if not maxima:
            raise SweepError(f"no binding row of {CONFIG} sets a maximum for {BENCH}.{name}")
        limits[name] = min(maxima)
    return limits


def read_corner(spec, corner):
    results = {}
    for label in IMPEDANCES:
        run = read_log(spec / BENCH / f"{corner}_{PARAMETER}_{label}" / "run.log")
        results[label] = {}
        for name, _, _ in FIGURES:
            try:
                results[label][name] = run.value(name)
            except NotReportedError as error:
                print(f"  {corner} {PARAMETER}={label}: {error}", flush=True)
                results[label][name] = None
    return results


def cell(value):
    return "**not reported**" if value is None else f"{value:g}"


def verdict(corners, results, limits):
    checks = {}
    for label in IMPEDANCES:
        checks[spice_number(label)] = [(results[corner][label][name], limits[name])
                                       for corner in corners for name in JUDGED]
    highest = highest_passing(checks)
    limit = " and ".join(f"``{name}`` at most {limits[name]:g} us" for name in JUDGED)

    # name the first impedance that fails and where
    failing = next((label for label in IMPEDANCES if highest is None or spice_number(label) > highest), None)
    misses = []
    if failing:
        for corner in corners:
            for name in JUDGED:
                value = results[corner][failing][name]
                if value is None or not value <= limits[name]:
                    shown = "not reported" if value is None else f"{value:g} us"
                    misses.append(f"``{name}`` is {shown} at {corner}")
        failed = f"At {format_ohms(spice_number(failing))}, {', '.join(misses)}."

    if highest is None:
        text = f"No swept impedance meets the wake-up limit ({limit}) at every corner. {failed}"
    elif failing is None:
        text = (f"Every swept impedance, up to {format_ohms(highest)}, meets the wake-up limit ({limit}) "
                "at every corner.")
    else:
        text = (f"Up to {format_ohms(highest)}, every swept impedance meets the wake-up limit ({limit}) at "
                f"every corner, so {format_ohms(highest)} is the highest swept impedance that holds it. {failed}")
    return highest, text


def main():
    started = datetime.now().astimezone()
    state = source_state()
    config = load_config(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    limits = figure_limits(config)
    print(f"reference impedance: {PARAMETER} = {', '.join(IMPEDANCES)} at {', '.join(corners)}", flush=True)

    # run the cycle bench over the impedances at each corner
    at = f"{PARAMETER}={','.join(IMPEDANCES)}"
    spec_folders = run_parallel(corners, lambda corner: run_sim(CONFIG, [BENCH], OUT / corner, corner, at),
                                "reference impedance")
    seconds = (datetime.now().astimezone() - started).total_seconds()

    # read every run
    results = {corner: read_corner(spec_folders[corner], corner) for corner in corners}
    sources = netlist_sentence(CONFIG, spec_folders.values())
    highest, text = verdict(corners, results, limits)

    # write the record
    lines = generated_header("Reference source impedance", COMMAND, SCRIPT, started, state)
    lines += [
        "The reference reaches vref through the source impedance of the circuit that drives it, with 5 pF at "
        "the pin. When en rises, the wake-up disturbs vref, and the source must pull it back before the "
        "drive can settle. The cycle bench models the source as a resistor "
        f"(parameter ``{PARAMETER}``, 10 kOhm by default). Here it is swept from "
        f"{format_ohms(spice_number(IMPEDANCES[0]))} to {format_ohms(spice_number(IMPEDANCES[-1]))} at each "
        f"sign-off corner, without mismatch samples. {sources}",
        "",
        text,
        "",
    ]
    for name, title, unit in FIGURES:
        rows = [[format_ohms(spice_number(label)), *(cell(results[corner][label][name]) for corner in corners)]
                for label in IMPEDANCES]
        heading = f"{title} ({unit})"
        lines += [heading, "-" * len(heading), ""]
        lines += list_table(f"``{name}`` against the reference source impedance",
                            ["Impedance", *(f"``{corner}``" for corner in corners)], rows)
    lines += [f"The sweep took {seconds:.0f} s of wall time, with up to three signoff sim processes of two runs each."]
    write_doc(DOC, lines)

    print(f"  {text}", flush=True)
    print(f"reference impedance: done in {seconds:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(run_script(main))
