# Datasheet electrical characteristics

import sys
from datetime import datetime
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweep.runs import (  # noqa: E402
    ROOT, SweepError, generated_header, list_table, load_config, read_log, read_values, run_script,
    source_state, write_doc,
)

CONFIG = "signoff/runhallbias.toml"
RUN = Path("build/signoff/runhallbias")
DOC = Path("doc/characteristics.rst")
COMMAND = "make datasheet"
SCRIPT = "sweep/characteristics.py"
TRANSISTORS = "transistors, four blocks extracted"
MODEL = "model"

# parameter, conditions, bench, figure, unit, source, digits
CORNER_FIGURES = [
    ("Plate current", "settled", "dc", "plate_current_ma", "mA", TRANSISTORS, 4),
    ("Drive error against 10 Vref/Rref", "same corner", "dc", "drive_error_pct", "%", TRANSISTORS, 2),
    ("Return-node voltage", "at sense", "model", "return_v", "V", TRANSISTORS, 4),
    ("Bias output current, lowest of four", "hv nMOS diode load", "model", "bias_min_ua", "uA", TRANSISTORS, 4),
    ("Bias output current, highest of four", "hv nMOS diode load", "model", "bias_max_ua", "uA", TRANSISTORS, 4),
    ("Quiescent current", "less drive and bias outputs", "dc", "quiescent_ua", "uA", TRANSISTORS, 3),
    ("Sleep current", "en low", "cycle", "sleep_current_ua", "uA", TRANSISTORS, 2),
    ("Wake-up to 0.1% of the drive", "reference from 10 kOhm", "cycle", "wake_us", "us", TRANSISTORS, 3),
    ("Second wake-up", "after 10 us of sleep", "cycle", "rewake_us", "us", TRANSISTORS, 3),
    ("Drive's peak in the wake-up", "over the settled drive", "cycle", "drive_peak_pct", "%", TRANSISTORS, 3),
    ("Plate top's peak in the wake-up", "drive pin", "cycle", "plate_top_peak_v", "V", TRANSISTORS, 3),
    ("Wake-up to 0.1% of the drive", "reference from 100 kOhm", "cycle:rsource_100k", "wake_us", "us", TRANSISTORS, 3),
    ("Second wake-up", "after 0.2 us of sleep, reference from 100 kOhm", "cycle:rsource_100k_sleep_0.2u", "rewake_us",
     "us", TRANSISTORS, 3),
    ("Move of vref after the en edge", "reference from 10 kOhm", "cycle", "vref_kick_mv", "mV", TRANSISTORS, 2),
    ("Move of vref on entering sleep", "reference from 10 kOhm", "cycle", "vref_sleep_kick_mv", "mV", TRANSISTORS, 2),
    ("Return-loop phase margin", "plate model, 10 pF on ret", "return_loop", "phase_margin_deg", "deg", TRANSISTORS, 3),
    ("Return-loop unity-gain frequency", "plate model, 10 pF on ret", "return_loop", "unity_gain_mhz", "MHz", TRANSISTORS, 3),
    ("V-to-I loop phase margin", "opened between rtop and fb", "vtoi_loop", "phase_margin_deg", "deg", TRANSISTORS, 3),
    ("V-to-I loop unity-gain frequency", "opened between rtop and fb", "vtoi_loop", "unity_gain_mhz", "MHz",
     TRANSISTORS, 3),
    ("Noise at sense", "10 Hz to 500 Hz, rms", "noise", "input_noise_uv", "uV", TRANSISTORS, 3),
    ("Drive's supply rejection", "worst, 10 Hz to 10 MHz", "supply", "supply_rejection_db", "dB", TRANSISTORS, 3),
    ("Drive's supply rejection", "at 1 MHz", "supply", "rejection_1mhz_db", "dB", TRANSISTORS, 3),
    ("Drive's supply rejection", "at 10 MHz", "supply", "rejection_10mhz_db", "dB", TRANSISTORS, 3),
    ("Model wake-up against transistors", "magnitude of the difference", "model", "wake_error_pct", "%", MODEL, 2),
    ("Model second wake-up against transistors", "after 0.2 us of sleep, magnitude of the difference", "model",
     "rewake_error_pct", "%", MODEL, 2),
    ("Model settling after an en ramp against transistors",
     "en ramped over 20 us, from its crossing of vdd/2, magnitude of the difference", "model", "ramp_error_pct", "%",
     MODEL, 2),
    ("Model wake-up from a high-impedance reference against transistors",
     "reference from 100 kOhm, magnitude of the difference", "model", "source_error_pct", "%", MODEL, 2),
    ("Model wake-up into a large plate against transistors", "plate arms of 2.0 kOhm, magnitude of the difference",
     "model", "headroom_error_pct", "%", MODEL, 2),
    ("Model peak drive against transistors", "first wake, magnitude of the difference", "model",
     "peak_error_pct", "%", MODEL, 2),
    ("Model quiescent current against transistors", "after a +10% reference step, magnitude of the difference",
     "model", "reference_error_pct", "%", MODEL, 2),
    ("Average supply current", "100 ms record at 2 kHz, 32 clocks a frame", "model", "average_supply_ua", "uA", MODEL, 4),
]

# parameter, conditions, row of the mismatch run, unit
MISMATCH_FIGURES = [
    ("Drive error, mean and 3 sigma of mismatch", "30 samples at each corner", "drive_accuracy_mismatch", "%"),
    ("Return-node error, mean and 3 sigma of mismatch", "30 samples at typical", "return_error", "mV"),
]


def corner_values(bench, figure, corners, spec=None):
    """A figure's value at each corner, from the nominal run of each (bench:suffix names a swept run)."""
    spec = spec or ROOT/RUN/"spec"
    bench, _, suffix = bench.partition(":")
    values = {}
    for corner in corners:
        folder = spec/bench/(f"{corner}_{suffix}" if suffix else corner)
        log = folder/("command.log" if bench == "model" else "run.log")
        values[corner] = read_log(log).value(figure)
    return values


def mismatch_values(rows, row):
    """Least and greatest bound of a mismatch row over its corners, from values.csv."""
    values = [float(entry["value"]) for entry in rows if entry["row"] == row]
    if not values:
        raise SweepError(f"{RUN/'spec/values.csv'} has no value of the row {row}")
    return min(values), max(values)


def number(value, digits):
    return f"{value:.{digits}g}"


def main():
    started = datetime.now().astimezone()
    state = source_state()
    config = load_config(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    report = ROOT/RUN/"report.json"
    if not report.is_file():
        raise SweepError(f"{report.relative_to(ROOT)} is missing, so there is no sign-off run to read (make signoff)")
    print(f"characteristics: reading {RUN} at {', '.join(corners)}", flush=True)

    # collect min, typical and max over the corners
    rows = []
    for parameter, conditions, bench, figure, unit, source, digits in CORNER_FIGURES:
        values = corner_values(bench, figure, corners)
        rows.append([parameter, conditions, number(min(values.values()), digits),
                     number(values["typical"], digits), number(max(values.values()), digits), unit,
                     f"``{bench.partition(':')[0]}.{figure}``, {source}"])
    table = read_values(ROOT/RUN/"spec/values.csv")
    for parameter, conditions, row, unit in MISMATCH_FIGURES:
        low, high = mismatch_values(table, row)
        rows.append([parameter, conditions, number(low, 3), "-", number(high, 3), unit,
                     f"row ``{row}``, {TRANSISTORS}"])

    # write the record
    when = datetime.fromtimestamp(report.stat().st_mtime).astimezone().strftime("%Y-%m-%d %H:%M %Z")
    lines = generated_header("Electrical characteristics", COMMAND, SCRIPT, started, state)
    lines += [
        f"The figures are read from the sign-off run ``signoff run {CONFIG}`` left in ``{RUN}``, whose report "
        f"was written on {when}. ``{COMMAND}`` makes that run just before it reads it. Minimum and maximum are taken over the four "
        f"sign-off corners ({', '.join(corners)}), and the typical value is the typical corner's. In that run "
        "vtoi, mirror, return_regulator and power_control are the drawn layouts, extracted with capacitance "
        "only, and the top's wiring between them is the estimated wire loads of the top netlist. The last two "
        "rows give the least and greatest bound of mean "
        "plus and minus 3 sigma over 30 fixed-seed mismatch samples.",
        "",
    ]
    lines += list_table("Electrical characteristics over the sign-off corners",
                        ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Figure and source"], rows)
    write_doc(DOC, lines)
    print("characteristics: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(run_script(main, also=(KeyError,)))
