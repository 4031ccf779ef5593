# Drive range sweep

import csv
import itertools
import re
import sys
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweep.reference_impedance import format_ohms  # noqa: E402
from sweep.runs import (  # noqa: E402
    FAILURE_LINE, GarbledLogError, MissingLogError, NotReportedError, ROOT, SweepError,
    generated_header, list_table, load_config, netlist_sentence, read_log, run_parallel, run_script, run_sim,
    source_state, spice_number, write_doc,
)

CONFIG = "signoff/runhallbias.toml"
BENCH = "dc"
FIGURE = "drive_error_pct"
SUPPLIES = ["3.0", "3.3", "3.6"]
TEMPERATURES = ["-20", "27", "85"]
PLATE_SUPPLY = "3.0"
PLATE_ARMS = ["1800", "1900", "2000", "2100", "2200", "2300", "2400"]
SWEEPS = {
    "supply": {"vdd": SUPPLIES, "temp": TEMPERATURES},
    "plate": {"vdd": [PLATE_SUPPLY], "plate_arm": PLATE_ARMS},
}
OUT = Path("build/drive_range")
SUPPLY_CSV = OUT / "drive_error.csv"
PLATE_CSV = OUT / "plate_resistance.csv"
DOC = Path("doc/drive_range.rst")
COMMAND = "make drive-range"
SCRIPT = "sweep/drive_range.py"
NUMBER = r"([-+]?[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)"


@dataclass(frozen=True)
class NoValue:
    reason: str
    message: str

    def __str__(self):
        return self.reason


def drive_limits(config):
    rows = [row for row in config.get("spec", [])
            if row.get("figure") == f"{BENCH}.{FIGURE}"
            and not row.get("samples") and not row.get("stretch") and not row.get("at")]
    lows = [row["min"] for row in rows if "min" in row]
    highs = [row["max"] for row in rows if "max" in row]
    if not lows or not highs:
        raise SweepError(f"no binding row of {CONFIG} bounds {BENCH}.{FIGURE} on both sides")
    return max(lows), min(highs)


def at_options(axes):
    return [f"{name}={','.join(values)}" for name, values in axes.items()]


def describe(names, point):
    return " ".join(f"{name}={value:g}" for name, value in zip(names, point))


def read_point(path):
    text = path.read_text(errors="replace") if path.is_file() else None
    if text is None:
        raise MissingLogError(f"{path} is missing")

    # A failed run prints its figures with no value, and parse_log reports that empty line
    # before the ngspice error, so the error is looked for first.
    failures = [line.strip() for line in text.splitlines() if FAILURE_LINE.search(line)]
    if failures:
        return NoValue("ngspice failed", f"{path}: ngspice failed: {failures[0]}")
    try:
        return read_log(path).value(FIGURE)
    except NotReportedError as error:
        return NoValue("not reported", str(error))


def read_sweep(folder, corner, axes):
    """Return the drive error of every point of the sweep, keyed by the swept values in the order of axes.

    signoff sim names each run folder as the corner followed by name_value for every swept name in
    alphabetical order (typical_temp_-20.0_vdd_3.0). A missing run, an extra or unparsed folder name
    and a garbled log raise. A run that failed or does not report the figure gives a NoValue.
    """
    names = list(axes)
    ordered = sorted(names)
    pattern = re.compile(re.escape(corner) + "".join(f"_{re.escape(name)}_{NUMBER}" for name in ordered))
    expected = {tuple(spice_number(value) for value in values) for values in itertools.product(*axes.values())}
    folder = Path(folder)
    if not folder.is_dir():
        raise MissingLogError(f"{folder} is missing")

    # match each run folder to a point of the sweep
    logs = {}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = pattern.fullmatch(path.name)
        if not match:
            raise GarbledLogError(f"{path}: the name is not {corner} followed by {', '.join(ordered)} and their values")
        found = dict(zip(ordered, (float(text) for text in match.groups())))
        point = tuple(found[name] for name in names)
        if point not in expected:
            raise SweepError(f"{path} is a run outside the sweep ({describe(names, point)})")
        if point in logs:
            raise SweepError(f"{path} repeats the run at {describe(names, point)}")
        logs[point] = path / "run.log"
    missing = sorted(expected - set(logs))
    if missing:
        raise MissingLogError(f"{folder} lacks the runs at {'; '.join(describe(names, point) for point in missing)}")

    # read the figure of each run
    values = {}
    for point in sorted(logs):
        values[point] = read_point(logs[point])
        if isinstance(values[point], NoValue):
            print(f"  {corner} {describe(names, point)}: {values[point].message}", flush=True)
    return values


def judged(value):
    return None if isinstance(value, NoValue) else value


def highest_passing(errors, low, high):
    """Return the highest plate resistance up to which every drive error lies within [low, high], or None.

    errors maps each plate resistance to its drive errors, one per corner. A value of None (no figure)
    fails. The sweep stops at the first resistance that fails, so a pass above it does not count.
    """
    highest = None
    for ohms in sorted(errors):
        values = list(errors[ohms])
        if not values:
            raise SweepError(f"no drive error to judge at {format_ohms(ohms)}")
        if any(value is None or not low <= value <= high for value in values):
            break
        highest = ohms
    return highest


def worst(errors):
    """Return the key and value of the drive error farthest from zero."""
    if not errors:
        raise SweepError("no drive error to judge")
    missing = [key for key, value in errors.items() if value is None]
    if missing:
        raise NotReportedError(f"the drive error is missing at {missing[0]}")
    key = max(errors, key=lambda key: abs(errors[key]))
    return key, errors[key]


def limit_text(low, high):
    return f"within {high:g} %" if low == -high else f"between {low:g} % and {high:g} %"


def where_text(corner, vdd, temp):
    return f"{corner} at {vdd:.1f} V, {temp:g} C"


def join_words(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def summary(supply, plate, corners, low, high):
    """Return the sentences that state the highest passing plate resistance and the worst drive error."""
    arms = sorted({ohms for corner in corners for ohms in plate[corner]})
    highest = highest_passing({ohms: [judged(plate[corner][ohms]) for corner in corners] for ohms in arms},
                              low, high)
    limit = limit_text(low, high)

    # name the worst point over supply and temperature
    reported = {key: value for key, value in supply.items() if not isinstance(value, NoValue)}
    gaps = [key for key in supply if key not in reported]
    (corner, vdd, temp), value = worst(reported)
    outside = "" if low <= value <= high else ", outside the limit"
    of_runs = " of the runs that gave one" if gaps else ""
    overall = (f"over supply and temperature the worst drive error{of_runs} is {value:g} % "
               f"({where_text(corner, vdd, temp)}){outside}")

    # name the first resistance that fails and where
    failing = next((ohms for ohms in arms if highest is None or ohms > highest), None)
    notes = []
    if failing is not None:
        misses = []
        for corner in corners:
            error = plate[corner][failing]
            if isinstance(error, NoValue):
                misses.append(f"missing at {corner} ({error.reason})")
            elif not low <= error <= high:
                misses.append(f"{error:g} % at {corner}")
        notes.append(f"At {format_ohms(failing)}, the drive error is {join_words(misses)}.")

    # name the points over supply and temperature without a figure
    if gaps:
        causes = sorted({supply[key].reason for key in gaps})
        places = join_words(where_text(*key) for key in gaps)
        notes.append(f"The runs of {places} gave no drive error ({join_words(causes)}), "
                     "so the sweep over supply and temperature is incomplete.")

    if highest is None:
        text = f"At {PLATE_SUPPLY} V, no swept plate resistance keeps the drive {limit} at every corner, and {overall}."
    elif failing is None:
        text = (f"At {PLATE_SUPPLY} V, the drive stays {limit} at every corner up to {format_ohms(highest)}, "
                f"the highest plate resistance swept, and {overall}.")
    else:
        text = (f"At {PLATE_SUPPLY} V, {format_ohms(highest)} is the highest swept plate resistance that keeps "
                f"the drive {limit} at every corner, and {overall}.")
    return " ".join([text, *notes])


def cell(value):
    return f"**{value.reason}**" if isinstance(value, NoValue) else f"{value:g}"


def csv_value(value):
    return "" if isinstance(value, NoValue) else repr(value)


def write_csv(path, header, rows):
    full = ROOT / path
    full.parent.mkdir(parents=True, exist_ok=True)
    with open(full, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def run_task(task):
    sweep, corner = task.split("/")
    return run_sim(CONFIG, [BENCH], OUT / sweep / corner, corner, at_options(SWEEPS[sweep]))


def main():
    started = datetime.now().astimezone()
    state = source_state()
    config = load_config(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    low, high = drive_limits(config)
    print(f"drive range: vdd = {', '.join(SUPPLIES)} V, temp = {', '.join(TEMPERATURES)} C, "
          f"plate_arm = {', '.join(PLATE_ARMS)} Ohm at {PLATE_SUPPLY} V, at {', '.join(corners)}", flush=True)

    # run both sweeps of the dc bench at each corner
    tasks = [f"{sweep}/{corner}" for sweep in SWEEPS for corner in corners]
    spec_folders = run_parallel(tasks, run_task, "drive range")
    seconds = (datetime.now().astimezone() - started).total_seconds()

    # read every run
    print("drive range: reading the runs", flush=True)
    supply = {}
    plate = {}
    for corner in corners:
        for (vdd, temp), value in read_sweep(spec_folders[f"supply/{corner}"] / BENCH, corner,
                                             SWEEPS["supply"]).items():
            supply[corner, vdd, temp] = value
        plate[corner] = {ohms: value for (_, ohms), value in read_sweep(
            spec_folders[f"plate/{corner}"] / BENCH, corner, SWEEPS["plate"]).items()}
    sources = netlist_sentence(CONFIG, spec_folders.values())
    text = summary(supply, plate, corners, low, high)

    # write the tables for plotting
    points = [(spice_number(vdd), spice_number(temp)) for vdd in SUPPLIES for temp in TEMPERATURES]
    arms = [spice_number(arm) for arm in PLATE_ARMS]
    write_csv(SUPPLY_CSV, ["corner", "vdd", "temp", "drive_error_pct"],
              [[corner, f"{vdd:g}", f"{temp:g}", csv_value(supply[corner, vdd, temp])]
               for corner in corners for vdd, temp in points])
    write_csv(PLATE_CSV, ["corner", "plate_ohm", "drive_error_pct"],
              [[corner, f"{ohms:g}", csv_value(plate[corner][ohms])] for corner in corners for ohms in arms])

    # write the record
    limit = limit_text(low, high)
    lines = generated_header("Drive range", COMMAND, SCRIPT, started, state)
    lines += [
        "The macro drives the Hall plate with a current of 10 Vref/Rref, and the dc bench reports how far "
        f"the settled drive lies from that current at the same corner (``{FIGURE}``). The specification "
        f"holds it {limit}. Here the dc bench is run at each sign-off corner over the supply and temperature "
        "range, and at the lowest supply over a range of plate resistance, without mismatch samples. "
        "The corner sets the process and the resistor, capacitor and HBT models, and the swept supply and "
        f"temperature replace its own. {sources}",
        "",
        text,
        "",
    ]

    heading = "Supply and temperature"
    rows = [[f"{vdd:.1f}", f"{temp:g}", *(cell(supply[corner, vdd, temp]) for corner in corners)]
            for vdd, temp in points]
    lines += [heading, "-" * len(heading), ""]
    lines += list_table("Drive error (%) against supply and temperature",
                        ["Supply (V)", "Temperature (C)", *(f"``{corner}``" for corner in corners)], rows)

    heading = "Plate resistance"
    rows = [[format_ohms(ohms), *(cell(plate[corner][ohms]) for corner in corners)] for ohms in arms]
    lines += [
        heading, "-" * len(heading), "",
        "The plate's resistance between its drive and return terminals equals one bridge arm (fixture "
        f"parameter ``plate_arm``, 1.8 kOhm by default). It is swept from {format_ohms(arms[0])} to "
        f"{format_ohms(arms[-1])} at {PLATE_SUPPLY} V, where the drive has the least headroom, and at the "
        "temperature of each corner.",
        "",
    ]
    lines += list_table(f"Drive error (%) against plate resistance at {PLATE_SUPPLY} V",
                        ["Plate resistance", *(f"``{corner}``" for corner in corners)], rows)

    lines += [
        f"You can plot the same figures from ``{SUPPLY_CSV}`` and ``{PLATE_CSV}``, which the command also "
        "writes, with an empty drive error where a run gave none.",
        "",
        f"The sweeps took {seconds:.0f} s of wall time, with up to three signoff sim processes of two runs each.",
    ]
    write_doc(DOC, lines)

    print(f"  {text}", flush=True)
    print(f"drive range: done in {seconds:.0f} s", flush=True)

    # fail the command on any run without a figure, after the record shows where
    gaps = [value.message for values in (supply.values(), *(plate[corner].values() for corner in corners))
            for value in values if isinstance(value, NoValue)]
    if gaps:
        raise SweepError(f"{len(gaps)} runs gave no drive error: {'; '.join(gaps)}")
    return 0


if __name__ == "__main__":
    sys.exit(run_script(main))
