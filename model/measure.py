# Block figures for the behavioural model

import numpy as np
from scipy.optimize import least_squares

from model.waveform import WaveformError, crossing


def finite(*values):
    """Fail on any value that is not a finite number, and on an empty array."""
    for value in values:
        array = np.asarray(value)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise WaveformError("a measurement was given an empty input or a value that is not finite")


def diode_law(vsg, current, thermal):
    """Specific current, threshold and slope factor of I = Is ln^2(1 + exp((Vsg - Vt)/(2 n Ut)))."""
    finite(vsg, current, thermal)
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vsg) < 10 or len(vsg) != len(current) or np.any(current <= 0) or np.any(np.diff(vsg) <= 0):
        raise WaveformError("the diode sweep needs ten or more points of rising Vsg and positive current")

    def law(p, v):
        specific, threshold, slope = p
        return specific*np.log1p(np.exp((v - threshold)/(2*slope*thermal)))**2

    # fit in log current, so every decade weighs the same
    start = [current[-1]/4, vsg[len(vsg)//2], 1.3]
    result = least_squares(lambda p: np.log(law(p, vsg)/current), start,
                           bounds=([1e-9, -1.0, 0.5], [1.0, 3.0, 5.0]))
    error = np.max(np.abs(result.fun))
    if not result.success or error > 0.2:
        raise WaveformError(f"the diode law misses the sweep by {100*error:.0f}% at worst")
    return tuple(result.x)


def diode_conductance_ratio(vsg, specific, threshold, slope, thermal):
    """gm/I of the diode law at vsg."""
    finite(vsg, specific, threshold, slope, thermal)
    x = (vsg - threshold)/(2*slope*thermal)
    return 2*(np.exp(x)/(1 + np.exp(x)))/(np.log1p(np.exp(x))*2*slope*thermal)


def capacitance(admittance, frequency):
    """Capacitance and conductance of an admittance at one frequency."""
    finite(admittance, frequency)
    if not np.isfinite(admittance) or frequency <= 0:
        raise WaveformError(f"admittance {admittance} at {frequency:g} Hz")
    value = admittance.imag/(2*np.pi*frequency)
    if value <= 0:
        raise WaveformError(f"the admittance {admittance:.3g} S at {frequency:g} Hz is not capacitive")
    return value, admittance.real


def load_capacitance(admittance, frequency, other):
    """Capacitance of an admittance at one frequency less another load's, which must leave some."""
    total, _ = capacitance(admittance, frequency)
    finite(other)
    if not total > other:
        raise WaveformError(f"{total:.4g} F of capacitance leaves nothing after {other:.4g} F of the other load")
    return total - other


def cascode_response(frequency, cgate, pgate, drive, conductance_ratio):
    """Units' share per volt of cgate, and the drive's displacement capacitance, at the lowest frequency.

    cgate, pgate and drive are the phasors of the cgate and pgate voltages and of the drive current
    with a current injected into cgate and the diode current held. pgate's response, times the
    diode's gm/I, is the units' share per volt, and the drive's response is a capacitance.
    """
    finite(frequency, cgate, pgate, drive, conductance_ratio)
    k = int(np.argmin(frequency))
    if frequency[k] <= 0 or cgate[k] == 0:
        raise WaveformError("no cgate response at a positive frequency")
    gain = -(pgate[k]/cgate[k]).real*conductance_ratio
    coupling = -(drive[k]/cgate[k]).imag/(2*np.pi*frequency[k])
    return gain, coupling


def kick_capacitance(load, landing, supply):
    """Kick capacitor that, emptied to vss and shared onto a load held at the supply, lands it at landing Vsg."""
    finite(load, landing, supply)
    if not 0 < landing < supply:
        raise WaveformError(f"a landing of {landing:.4g} V is outside 0 V to the supply's {supply:.4g} V")
    return load*landing/(supply - landing)


def held(time, signal, at, span=50e-9, tolerance=1e-3):
    """Value of signal at a moment, checked to have moved less than tolerance of itself over span before it."""
    finite(time, signal, at)
    window = (time >= at - span) & (time <= at)
    if time[0] > at - span or time[-1] < at or np.count_nonzero(window) < 2:
        raise WaveformError(f"no samples in the {span:g} s before {at:g} s")
    value = float(np.interp(at, time, signal))
    spread = np.ptp(signal[window])
    if value == 0 or spread > tolerance*abs(value):
        raise WaveformError(f"the signal moves by {spread:.3g} against {value:.3g} before {at:g} s, so it has not settled")
    return value


def tian(voltage_run, current_run):
    """Loop gain from Tian's voltage and current injections, each (v at the probe, current in the source)."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))


def loop_crossing(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain, at its last 0 dB crossing."""
    finite(frequency, loop)
    frequency = np.asarray(frequency, dtype=float)
    gain = 20*np.log10(np.abs(loop))
    below = gain < 0
    if len(gain) < 2 or below[0] or not below.any():
        raise WaveformError("the loop gain does not cross 0 dB in the sweep")
    k = np.nonzero(~below[:-1] & below[1:])[0][-1]
    share = gain[k]/(gain[k] - gain[k + 1])
    unity = np.exp(np.log(frequency[k]) + share*np.log(frequency[k + 1]/frequency[k]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return unity, 180 + phase[k] + share*(phase[k + 1] - phase[k])


def cascode_bias(ratio, vsg):
    """Threshold, overdrive and drop of the cascode bias's Vsg = a + b sqrt(r) + c r against the diode's share r."""
    finite(ratio, vsg)
    ratio = np.asarray(ratio, dtype=float)
    vsg = np.asarray(vsg, dtype=float)
    if len(ratio) < 5 or np.any(ratio <= 0):
        raise WaveformError("the cascode bias needs five or more points at positive current")
    terms = np.vstack([np.ones_like(ratio), np.sqrt(ratio), ratio]).T
    coefficients, *_ = np.linalg.lstsq(terms, vsg, rcond=None)
    error = np.max(np.abs(terms @ coefficients - vsg))
    if error > 0.02:
        raise WaveformError(f"the cascode bias law misses the sweep by {1e3*error:.0f} mV")
    return tuple(coefficients)


def compliance(vdrive, idrive, supply):
    """Headroom scale h of I = I0 (1 - exp(-(vdd - V)/h)), from where the drive falls to 90%."""
    finite(vdrive, idrive, supply)
    vdrive = np.asarray(vdrive, dtype=float)
    idrive = np.asarray(idrive, dtype=float)
    full = idrive[0]
    falling = np.nonzero(idrive < 0.9*full)[0]
    if full <= 0 or len(falling) == 0 or falling[0] == 0:
        raise WaveformError("the drive never falls to 90% in the compliance sweep")
    k = falling[0]
    edge = vdrive[k - 1] + (0.9*full - idrive[k - 1])*(vdrive[k] - vdrive[k - 1])/(idrive[k] - idrive[k - 1])
    headroom = supply - edge
    if headroom <= 0:
        raise WaveformError(f"the drive falls to 90% {-headroom:.3g} V above the supply")
    return headroom/np.log(10)


def rise_after(time, signal, level, edge):
    """Time of the first rising crossing of level after edge."""
    finite(time, signal, level, edge)
    later = time >= edge
    return crossing(time[later], signal[later], level, rising=True)


def ramp(time, signal, edge, final):
    """Start, slope and starting level of the ramp after edge, from its 40% and 80% points of final.

    The level is the lowest value in the second half of the time from the edge to the 40% point,
    and the start is where the ramp, extended back, meets that level.
    """
    finite(time, signal, edge, final)
    low = rise_after(time, signal, 0.4*final, edge)
    high = rise_after(time, signal, 0.8*final, edge)
    if not edge < low < high:
        raise WaveformError("the ramp does not rise through 40% and then 80% after the edge")
    slope = 0.4*final/(high - low)
    window = (time >= edge + 0.5*(low - edge)) & (time <= low)
    if np.count_nonzero(window) < 2:
        raise WaveformError("no samples between the edge and the ramp")
    level = float(np.min(signal[window]))
    return low - edge - (0.4*final - level)/slope, slope, level


def memory(start, delay, first, second):
    """Share of the start time saved straight after running, and its decay in sleep.

    delay is the time from a wake after a long sleep to a point on the ramp, and first and
    second are (sleep length, that time after such a sleep). The saving is taken as
    share exp(-sleep/decay) of start.
    """
    finite(start, delay, first, second)
    (sleep1, delay1), (sleep2, delay2) = first, second
    saved1, saved2 = (delay - delay1)/start, (delay - delay2)/start
    if not (start > 0 and sleep1 < sleep2 and saved1 > saved2 > 0):
        raise WaveformError(f"the saving does not fall with the sleep ({saved1:.3g} after {sleep1:g} s, "
                            f"{saved2:.3g} after {sleep2:g} s)")
    decay = (sleep2 - sleep1)/np.log(saved1/saved2)
    return saved1*np.exp(sleep1/decay), decay


def landing(time, signal, edge, window):
    """Highest value of signal within window after edge, and the time from the edge to it."""
    finite(time, signal, edge, window)
    inside = (time >= edge) & (time <= edge + window)
    if np.count_nonzero(inside) < 3:
        raise WaveformError("no samples in the landing window")
    k = np.argmax(signal[inside])
    if k == np.count_nonzero(inside) - 1:
        raise WaveformError("the signal still rises at the end of the landing window")
    return float(signal[inside][k]), float(time[inside][k] - edge)


def decay_time(time, signal, start):
    """Time from start until signal falls to 1/e of its value at start."""
    finite(time, signal, start)
    level = np.interp(start, time, signal)
    if level <= 0:
        raise WaveformError(f"the signal is {level:g} at the start of its decay")
    later = time >= start
    return crossing(time[later], signal[later], level/np.e, rising=False) - start


def trip(time, current, level, start, step):
    """Level at the moment current first falls by half of step below its value at start."""
    finite(time, current, level, start, step)
    after = time >= start
    before = np.interp(start, time, current)
    falls = np.nonzero(after & (current < before - 0.5*step))[0]
    if step <= 0 or len(falls) == 0:
        raise WaveformError("the current never falls by half its step")
    k = falls[0]
    moment = time[k - 1] + (before - 0.5*step - current[k - 1])*(time[k] - time[k - 1])/(current[k] - current[k - 1])
    return float(np.interp(moment, time, level)), float(moment)


def delay(time, level, threshold, start, moment):
    """Time from level's first rise through threshold after start to moment."""
    finite(time, level, threshold, start, moment)
    after = np.nonzero((time >= start) & (level > threshold))[0]
    if len(after) == 0 or after[0] == 0:
        raise WaveformError(f"the level never rises through {threshold:g} after {start:g} s")
    k = after[0]
    crossing = time[k - 1] + (threshold - level[k - 1])*(time[k] - time[k - 1])/(level[k] - level[k - 1])
    if moment < crossing:
        raise WaveformError(f"the moment {moment:g} s comes before the crossing at {crossing:g} s")
    return float(moment - crossing)


def charge_time(time, share, start, stop):
    """Integral of share from start to stop: a copy current's charge in units of its running current."""
    finite(time, share, start, stop)
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"the record from {time[0]:g} s to {time[-1]:g} s does not span {start:g} s to {stop:g} s")
    if not stop > start:
        raise WaveformError(f"empty interval {start:g} s to {stop:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    s = np.concatenate(([np.interp(start, time, share)], share[inside], [np.interp(stop, time, share)]))
    return float(np.sum(0.5*(s[1:] + s[:-1])*np.diff(t)))


def release(time, edge, drive, span=15e-9):
    """Pulse of the drive when the hold switch closes at edge, over its final value, and its time constant.

    The pulse is the drive's excursion from its level just before the edge, which the step of
    the follower's offset leaves far more slowly. Its time constant is its area over its peak,
    taken until the drive first returns to that level.
    """
    finite(time, edge, drive)
    final = drive[-1]
    before = np.interp(edge - 1e-9, time, drive)
    inside = np.nonzero((time >= edge) & (time <= edge + span))[0]
    if final <= 0 or len(inside) < 3:
        raise WaveformError("no drive samples after the hold switch closes")
    excess = drive - before
    k = inside[np.argmax(np.abs(excess[inside]))]
    sign = np.sign(excess[k])
    back = np.nonzero((np.arange(len(time)) > k) & (sign*excess <= 0))[0]
    if sign == 0 or len(back) == 0:
        raise WaveformError("the release pulse does not return to the level before the edge")
    window = (time >= edge) & (time <= time[back[0]])
    part = np.maximum(sign*excess[window], 0)
    area = float(np.sum(0.5*(part[1:] + part[:-1])*np.diff(time[window])))
    return float(excess[k]/final), area/abs(excess[k])
