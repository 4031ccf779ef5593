# Average current against the measurement window

import csv
import sys
from datetime import datetime
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.bench import CLOCK_HZ, FRAME  # noqa: E402
from sweep.runs import (  # noqa: E402
    ROOT, SweepError, generated_header, list_table, netlist_sentence, read_log, run_script, run_sim,
    source_state, write_doc,
)

CONFIG = "signoff/runhallbias.toml"
BENCH = "model"
CORNER = "typical"
CLOCKS = [8, 16, 24, 32, 40, 48, 56, 64]
OUT = Path("build/average_current")
CSV = OUT/"average_current.csv"
DOC = Path("doc/average_current.rst")
COMMAND = "make average-current"
SCRIPT = "sweep/average_current.py"


def read_window(spec, clocks):
    """Average current, model wake-up and window of one run, checked against the asked window."""
    run = read_log(spec/BENCH/f"{CORNER}_clocks_{float(clocks)}"/"command.log")
    window = run.value("window_clocks")
    if window != clocks:
        raise SweepError(f"the run for {clocks} clocks reports a window of {window:g} clocks")
    return {"clocks": clocks, "average_supply_ua": run.value("average_supply_ua"),
            "model_wake_us": run.value("model_wake_us")}


def awake_note(result):
    """Whether the macro sleeps in each frame, or the window and the wake-up fill it."""
    if result["clocks"]/CLOCK_HZ + result["model_wake_us"]*1e-6 >= FRAME:
        return "none, en stays high"
    return "rest of the frame"


def main():
    started = datetime.now().astimezone()
    state = source_state()
    print(f"average current: {BENCH} bench at {CORNER}, {', '.join(map(str, CLOCKS))} clocks", flush=True)

    # run the model bench over the windows
    at = f"clocks={','.join(map(str, CLOCKS))}"
    spec = run_sim(CONFIG, [BENCH], OUT/CORNER, CORNER, at)
    seconds = (datetime.now().astimezone() - started).total_seconds()
    results = [read_window(spec, clocks) for clocks in CLOCKS]

    # write the table for the datasheet plot
    with open(ROOT/CSV, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=["clocks", "average_supply_ua"])
        writer.writeheader()
        for result in results:
            writer.writerow({"clocks": result["clocks"], "average_supply_ua": f"{result['average_supply_ua']:.6g}"})
    print(f"wrote {CSV}", flush=True)

    # write the record
    sources = netlist_sentence(CONFIG, [spec])
    lines = generated_header("Average current against the measurement window", COMMAND, SCRIPT, started, state)
    lines += [
        "The chip measures at 2 kHz, so the macro wakes once in each 500 us frame, stays awake for its "
        "wake-up and a window of the 128 kHz modulator's clocks, and sleeps for the rest of the frame. The "
        f"model bench runs the Verilog-A model through a 100 ms record of such frames at the {CORNER} corner "
        "and averages its supply current. The window is swept here from "
        f"{CLOCKS[0]} to {CLOCKS[-1]} clocks. The model's parameters come from the same bench's block runs "
        f"at that corner. {sources} The average current itself is a figure of the model.",
        "",
    ]
    rows = [[result["clocks"], f"{result['clocks']/CLOCK_HZ*1e3:g}", f"{result['model_wake_us']:.3g}",
             f"{result['average_supply_ua']:.4g}", awake_note(result)] for result in results]
    lines += list_table(f"Average supply current at {CORNER}, from the model",
                        ["Clocks", "Window (ms)", "Model wake-up (us)", "Average current (uA)", "Sleep"], rows)
    lines += [f"The sweep took {seconds:.0f} s of wall time in one signoff sim process, two runs at a time."]
    write_doc(DOC, lines)
    print(f"average current: done in {seconds:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(run_script(main))
