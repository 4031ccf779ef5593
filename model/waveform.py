# Waveform measurements

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


def read(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform")

    # read the header of vector names
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    # parse the data rows, each complete and numeric
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: {len(rows)} rows, or a value that is not finite")

    # check that time never falls
    columns = {name: data[:, header.index(name)] for name in header}
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError(f"{path}: time falls or stands still")
    return {"time": time, **{name: columns[name] for name in names}}


def crossing(time, signal, level, rising=True, count=1):
    """Time of the count-th crossing of level, rising or falling, interpolated."""
    above = signal > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) < count:
        direction = "rising" if rising else "falling"
        raise WaveformError(f"{len(edges)} {direction} crossings of {level:g}, expected {count}")
    k = edges[count - 1]
    return time[k] + (level - signal[k])*(time[k + 1] - time[k])/(signal[k + 1] - signal[k])


def settled(time, signal, start, stop, span=0.5e-6):
    """Mean of signal over the last span before stop, the settled value of a phase."""
    window = (time >= stop - span) & (time <= stop)
    if stop - span < start or np.count_nonzero(window) < 2:
        raise WaveformError(f"no samples to settle on between {start:g} s and {stop:g} s")
    return average(time, signal, stop - span, stop)


def settling_time(time, signal, start, stop, band=1e-3, final=None):
    """Time from start to the last exit from a band of +-band times final, before stop.

    final defaults to the settled value at the end of the phase. The signal must be
    outside the band at start, and inside it at stop.
    """
    if final is None:
        final = settled(time, signal, start, stop)
    if final == 0:
        raise WaveformError("a settled value of zero has no relative band")
    window = (time >= start) & (time <= stop)
    t = time[window]
    error = np.abs(signal[window]/final - 1)
    outside = np.nonzero(error > band)[0]
    if len(t) < 3 or len(outside) == 0:
        raise WaveformError("the signal is inside its band from the start of the phase")
    k = outside[-1]
    if k == len(t) - 1:
        raise WaveformError("the signal is outside its band at the end of the phase")

    # interpolate the exit between the last sample outside and the next
    e0, e1 = error[k], error[k + 1]
    exit_time = t[k] + (e0 - band)*(t[k + 1] - t[k])/(e0 - e1)
    return exit_time - start


def average(time, signal, start, stop):
    """Time average of signal from start to stop, trapezoidal over the samples inside."""
    if stop <= start:
        raise WaveformError(f"empty averaging window {start:g} s to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"waveform from {time[0]:g} s to {time[-1]:g} s does not span {start:g} s to {stop:g} s")

    # samples inside, with both ends interpolated
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5*(v[1:] + v[:-1])*np.diff(t))/(stop - start))
