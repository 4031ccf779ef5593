# Datasheet plots

import argparse
import csv
import math
import os
import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import LogLocator, MultipleLocator, NullFormatter, ScalarFormatter  # noqa: E402

from model import waveform  # noqa: E402
from model.bench import FRAME, RECORD, SLEEP_EDGE  # noqa: E402
from sweep.average_current import CORNER as AVERAGE_CORNER  # noqa: E402
from sweep.runs import ROOT, SweepError, fail  # noqa: E402

SPEC = Path("build/signoff/runhallbias/spec")
OUT = Path("doc")
DRIVE_ERROR = Path("build/drive_range/drive_error.csv")
AVERAGE_CURRENT = Path("build/average_current/average_current.csv")

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:orange", "fast_hot": "tab:red"}
SUPPLIES = [3.0, 3.3, 3.6]
TEMPERATURES = [-20.0, 27.0, 85.0]
TEMPERATURE_COLOURS = {-20.0: "tab:blue", 27.0: "black", 85.0: "tab:red"}

EN = "v(en)"
DRIVE = "i(vdrive)"
NODES = [("v(xdut.xcore.pgate)", "pgate"), ("v(xdut.xcore.fgate)", "fgate"), ("v(xdut.rtop)", "rtop")]

# time window around the en edge, in seconds
BEFORE = 0.2e-6
AFTER = 2.5e-6

# zoom and settling band of the wake share, drive error limit, all in %
ZOOM = 0.3
BAND = 0.1
DRIVE_LIMIT = 1.0

NOISE_BAND = (10.0, 500.0)

TRANSISTORS = "transistors, four blocks extracted"

SMALL = (6, 3.5)
TWO_PANELS = (6, 5)
DPI = 100


class PlotError(SweepError):
    pass


def wake(path, names):
    """Waveform with its time moved to the first rising en edge, and the drive's settled value."""
    wave = waveform.read(path, [EN, DRIVE, *names])
    time = wave["time"]
    try:
        edge = waveform.crossing(time, wave[EN], wave[EN].max() / 2, rising=True)
        final = waveform.settled(time, wave[DRIVE], edge, SLEEP_EDGE)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: {error}") from None
    if time[0] > edge - BEFORE or time[-1] < edge + AFTER:
        raise waveform.WaveformError(f"{path}: the run does not span {BEFORE * 1e6:g} us before "
                                     f"to {AFTER * 1e6:g} us after the en edge")
    if final <= 0:
        raise waveform.WaveformError(f"{path}: the drive settles at {final:g} A")

    # keep the plotted window, with one sample beyond each end
    inside = np.nonzero((time >= edge - BEFORE) & (time <= edge + AFTER))[0]
    keep = slice(max(inside[0] - 1, 0), inside[-1] + 2)
    return {"after": time[keep] - edge, "final": final, **{name: wave[name][keep] for name in [DRIVE, *names]}}


def spectrum(path, names, low=None, high=None):
    """Columns of a frequency run, cut to low..high, which the run must span."""
    wave = waveform.read(path, names)
    frequency = wave["time"]
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high

    # Allow one frequency step short of either end, because an ngspice sweep by decade
    # stops at its last point below the stop frequency (478.6 Hz for dec 50 10 500).
    first_step = frequency[1] / frequency[0] if frequency[0] > 0 else 1
    last_step = frequency[-1] / frequency[-2] if frequency[-2] > 0 else 1
    if frequency[0] > low * first_step * (1 + 1e-9) or frequency[-1] < high / last_step * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                                     f"not over {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise waveform.WaveformError(f"{path}: fewer than two points from {low:g} Hz to {high:g} Hz")
    return {"frequency": frequency[inside], **{name: wave[name][inside] for name in names}}


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        header = reader.fieldnames or []
        missing = [column for column in columns if column not in header]
        if missing:
            raise PlotError(f"{path} lacks the columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    for line, row in enumerate(rows, start=2):
        if None in row or any(row[column] is None for column in columns):
            raise PlotError(f"{path}:{line}: the row does not match the header")
    return rows


def number(path, line, row, column):
    text = row[column].strip()
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: {column} is {text}")
    return value


def drive_errors(path):
    """Drive error in % by corner, then by (supply, temperature), on the full grid."""
    rows = read_csv(path, ["corner", "vdd", "temp", "drive_error_pct"])
    errors = {}
    for line, row in enumerate(rows, start=2):
        corner = row["corner"].strip()
        if corner not in CORNERS:
            raise PlotError(f"{path}:{line}: unknown corner {corner!r}")
        point = (round(number(path, line, row, "vdd"), 3), round(number(path, line, row, "temp"), 1))
        if point not in [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]:
            raise PlotError(f"{path}:{line}: vdd = {point[0]:g} V and temp = {point[1]:g} C are off the grid")
        if point in errors.setdefault(corner, {}):
            raise PlotError(f"{path}:{line}: {corner} at {point[0]:g} V and {point[1]:g} C appears twice")
        errors[corner][point] = number(path, line, row, "drive_error_pct")

    # every corner at every supply and temperature
    absent = [corner for corner in CORNERS if corner not in errors]
    if absent:
        raise PlotError(f"{path}: no row for the corner {', '.join(absent)}")
    for corner in CORNERS:
        gaps = [f"{vdd:g} V {temp:g} C" for vdd in SUPPLIES for temp in TEMPERATURES
                if (vdd, temp) not in errors[corner]]
        if gaps:
            raise PlotError(f"{path}: {corner} has no row at {', '.join(gaps)}")
    return errors


def average_currents(path):
    """Measurement windows in clocks and the average supply current in uA, sorted by window."""
    rows = read_csv(path, ["clocks", "average_supply_ua"])
    points = {}
    for line, row in enumerate(rows, start=2):
        clocks = number(path, line, row, "clocks")
        if clocks <= 0 or not clocks.is_integer():
            raise PlotError(f"{path}:{line}: clocks is {clocks:g}, not a whole number of clocks")
        if clocks in points:
            raise PlotError(f"{path}:{line}: {clocks:g} clocks appears twice")
        current = number(path, line, row, "average_supply_ua")
        if current <= 0:
            raise PlotError(f"{path}:{line}: average_supply_ua is {current:g}")
        points[clocks] = current
    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} window, at least two are needed for a plot")
    clocks = sorted(points)
    return np.array(clocks), np.array([points[count] for count in clocks])


def save(figure, target):
    # write beside the target first, so a failed save leaves no partial PNG
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".partial.png")
    try:
        figure.savefig(partial, dpi=DPI)
        os.replace(partial, target)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)
    return target


def corner_legend(axes, **options):
    axes.legend(fontsize="small", ncol=4, **options)


def wake_corners(spec, out):
    waves = {corner: wake(spec / "model" / corner / "transistors_main.txt", [name for name, _ in NODES])
             for corner in CORNERS}

    figure, axes = plt.subplots(4, 1, figsize=(6, 7), sharex=True, gridspec_kw={"height_ratios": [1.6, 1, 1, 1]})
    for corner, wave in waves.items():
        after = wave["after"] * 1e6
        axes[0].plot(after, wave[DRIVE] * 1e3, color=COLOURS[corner], linewidth=1, label=corner)
        for panel, (name, _) in zip(axes[1:], NODES):
            panel.plot(after, wave[name], color=COLOURS[corner], linewidth=1)

    # label the panels
    axes[0].set_ylabel("Drive (mA)")
    corner_legend(axes[0], loc="lower right")
    for panel, (_, label) in zip(axes[1:], NODES):
        panel.set_ylabel(f"{label} (V)")
    for panel in axes:
        panel.grid(alpha=0.3)
        panel.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axes[-1].set_xlim(-BEFORE * 1e6, AFTER * 1e6)
    axes[-1].set_xlabel("Time after the en edge (us)")
    figure.suptitle(f"Wake-up at the sign-off corners ({TRANSISTORS})", fontsize="medium")
    figure.align_ylabels(axes)
    figure.tight_layout()
    return save(figure, out / "wake_corners.png")


def model_wake(spec, out):
    runs = {}
    for corner in CORNERS:
        folder = spec / "model" / corner
        runs[corner] = (wake(folder / "transistors_main.txt", []), wake(folder / "model_main.txt", []))

    figure, axes = plt.subplots(2, 1, figsize=TWO_PANELS, sharex=True)
    for corner, pair in runs.items():
        for wave, style in zip(pair, ["-", "--"]):
            share = 100 * wave[DRIVE] / wave["final"]
            for panel in axes:
                panel.plot(wave["after"] * 1e6, share, color=COLOURS[corner], linestyle=style, linewidth=1)

    # settling band on the zoomed panel
    axes[1].axhspan(100 - BAND, 100 + BAND, color="green", alpha=0.12, linewidth=0)
    for level in (100 - BAND, 100 + BAND):
        axes[1].axhline(level, color="green", linewidth=0.8)
    axes[1].set_ylim(100 - ZOOM, 100 + ZOOM)

    # legend of corners and of the two netlists
    handles = [plt.Line2D([], [], color=COLOURS[corner], linewidth=1, label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="grey", linestyle="-", label="transistors"),
                plt.Line2D([], [], color="grey", linestyle="--", label="model"),
                plt.Rectangle((0, 0), 1, 1, color="green", alpha=0.25, label=f"±{BAND:g} % band")]
    axes[0].legend(handles=handles[:6], fontsize="small", ncol=3, loc="lower right")
    axes[1].legend(handles=handles[6:], fontsize="small", loc="lower right")

    axes[0].set_ylabel("Drive / settled (%)")
    axes[1].set_ylabel("Drive / settled (%)")
    for panel in axes:
        panel.grid(alpha=0.3)
        panel.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axes[1].set_xlim(-BEFORE * 1e6, AFTER * 1e6)
    axes[1].set_xlabel("Time after the en edge (us)")
    figure.suptitle("Wake-up of the drive (Verilog-A model and transistors)", fontsize="medium")
    figure.tight_layout()
    return save(figure, out / "model_wake.png")


def return_loop(spec, out):
    loops = {corner: spectrum(spec / "return_loop" / corner / "loop_gain.txt", ["loop_db", "loop_deg"])
             for corner in CORNERS}

    figure, axes = plt.subplots(2, 1, figsize=TWO_PANELS, sharex=True)
    for corner, loop in loops.items():
        axes[0].semilogx(loop["frequency"], loop["loop_db"], color=COLOURS[corner], linewidth=1, label=corner)
        axes[1].semilogx(loop["frequency"], loop["loop_deg"], color=COLOURS[corner], linewidth=1)

    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("Loop gain (dB)")
    axes[1].set_ylabel("Loop phase (deg)")
    axes[1].yaxis.set_major_locator(MultipleLocator(90))
    corner_legend(axes[0], loc="lower left")
    for panel in axes:
        panel.grid(alpha=0.3, which="both")
    axes[1].set_xlabel("Frequency (Hz)")
    axes[1].set_xlim(min(loop["frequency"][0] for loop in loops.values()),
                     max(loop["frequency"][-1] for loop in loops.values()))
    figure.suptitle(f"Return loop gain at the sign-off corners ({TRANSISTORS})", fontsize="medium")
    figure.tight_layout()
    return save(figure, out / "return_loop.png")


def noise_density(spec, out):
    low, high = NOISE_BAND
    densities = {corner: spectrum(spec / "noise" / corner / "noise_density.txt", ["onoise_spectrum"], low, high)
                 for corner in CORNERS}

    figure, axes = plt.subplots(figsize=SMALL)
    for corner, density in densities.items():
        axes.loglog(density["frequency"], density["onoise_spectrum"] * 1e9, color=COLOURS[corner], linewidth=1,
                    label=corner)
    axes.set_xlim(low, high)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise at sense (nV/sqrt(Hz))")
    axes.grid(alpha=0.3, which="both")
    corner_legend(axes, loc="lower left")
    axes.set_title(f"Noise density at sense ({TRANSISTORS})", fontsize="medium")
    figure.tight_layout()
    return save(figure, out / "noise_density.png")


def drive_error(path, out):
    errors = drive_errors(path)

    figure, axes = plt.subplots(2, 2, figsize=TWO_PANELS, sharex=True, sharey=True)
    for panel, corner in zip(axes.flat, CORNERS):
        for temp in TEMPERATURES:
            panel.plot(SUPPLIES, [errors[corner][(vdd, temp)] for vdd in SUPPLIES], color=TEMPERATURE_COLOURS[temp],
                       marker="o", markersize=4, linewidth=1, label=f"{temp:g} C")
        for level in (-DRIVE_LIMIT, DRIVE_LIMIT):
            panel.axhline(level, color="grey", linestyle="--", linewidth=0.8)
        panel.set_title(corner, fontsize="small")
        panel.grid(alpha=0.3)

    # keep the limits in view, and every point
    worst = max(abs(value) for points in errors.values() for value in points.values())
    reach = 1.25 * max(DRIVE_LIMIT, worst)
    axes[0, 0].set_ylim(-reach, reach)
    axes[0, 0].set_xticks(SUPPLIES)
    for panel in axes[1]:
        panel.set_xlabel("Supply (V)")
    for panel in axes[:, 0]:
        panel.set_ylabel("Drive error (%)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    handles.append(plt.Line2D([], [], color="grey", linestyle="--", linewidth=0.8))
    labels.append(f"±{DRIVE_LIMIT:g} % limit")
    figure.legend(handles, labels, fontsize="small", ncol=4, loc="lower center")
    figure.suptitle("Drive error against supply and temperature (transistors)", fontsize="medium")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return save(figure, out / "drive_error.png")


def average_current(path, out):
    clocks, currents = average_currents(path)

    figure, axes = plt.subplots(figsize=SMALL)
    axes.plot(clocks, currents, color="black", marker="o", markersize=4, linewidth=1)
    axes.set_xticks(clocks)
    axes.set_xlabel("Measurement window (modulator clocks)")
    axes.set_ylabel("Average supply current (uA)")
    axes.grid(alpha=0.3)
    axes.set_title(f"Average supply current, {RECORD * 1e3:g} ms record in {1 / FRAME / 1e3:g} kHz frames "
                   f"(model, {AVERAGE_CORNER})", fontsize="medium")
    figure.tight_layout()
    return save(figure, out / "average_current.png")


def plots(spec, out):
    return {
        "wake_corners": lambda: wake_corners(spec, out),
        "model_wake": lambda: model_wake(spec, out),
        "return_loop": lambda: return_loop(spec, out),
        "noise_density": lambda: noise_density(spec, out),
        "drive_error": lambda: drive_error(ROOT / DRIVE_ERROR, out),
        "average_current": lambda: average_current(ROOT / AVERAGE_CURRENT, out),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from existing runs.")
    parser.add_argument("--spec", type=Path, default=SPEC, help=f"spec folder of a sign-off run (default {SPEC})")
    parser.add_argument("--only", choices=list(plots(SPEC, OUT)), help="draw this plot alone")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder for the PNG files (default {OUT})")
    options = parser.parse_args(arguments)
    spec = ROOT / options.spec
    out = ROOT / options.out
    if not spec.is_dir():
        return fail(f"{spec} is missing")

    # draw each plot, and go on to the next after a failure
    selected = {name: draw for name, draw in plots(spec, out).items() if options.only in (None, name)}
    failed = []
    for name, draw in selected.items():
        try:
            target = draw()
        except (SweepError, waveform.WaveformError) as error:
            plt.close("all")
            failed.append(name)
            fail(f"{name}: {error}")
            continue
        print(f"datasheet plots: wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target} "
              f"({target.stat().st_size // 1024} kB)", flush=True)
    if failed:
        return fail(f"{len(failed)} of {len(selected)} plots not drawn: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
