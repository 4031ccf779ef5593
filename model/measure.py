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


def diode_law_current(v, specific, threshold, slope, thermal):
    """Current of the law I = Is ln^2(1 + exp((v - Vt)/(2 n Ut))) at v."""
    finite(v, specific, threshold, slope, thermal)
    return specific*np.log1p(np.exp((np.asarray(v, dtype=float) - threshold)/(2*slope*thermal)))**2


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


def trip(time, current, level, start, step, share=0.5):
    """Level at the moment current first falls by share of step below its value at start."""
    finite(time, current, level, start, step, share)
    if not 0 < share < 1:
        raise WaveformError(f"a share of {share:g} of the step, where one between 0 and 1 is needed")
    after = time >= start
    before = np.interp(start, time, current)
    falls = np.nonzero(after & (current < before - share*step))[0]
    if step <= 0 or len(falls) == 0:
        raise WaveformError(f"the current never falls by {share:g} of its step")
    k = falls[0]
    moment = time[k - 1] + (before - share*step - current[k - 1])*(time[k] - time[k - 1])/(current[k] - current[k - 1])
    return float(np.interp(moment, time, level)), float(moment)


# a tanh step 0.5 (1 + tanh(x/w)) goes from 10% to 90% over 2 atanh(0.8) w
TANH_SPAN = 2*np.arctanh(0.8)


def transition(x, y, low, high):
    """Middle and width w of a rising step of y from low to high against x, as 0.5 (1 + tanh((x - middle)/w)).

    The middle is where y crosses halfway, and w is the span of x from 10% to 90% over 2 atanh(0.8).
    """
    finite(x, y, low, high)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 10 or len(x) != len(y) or np.any(np.diff(x) <= 0) or not high > low:
        raise WaveformError("a transition needs ten or more points of rising x and a step from low to high")
    share = (y - low)/(high - low)
    if share[0] > 0.1 or share[-1] < 0.9:
        raise WaveformError(f"the sweep runs from {share[0]:.3g} to {share[-1]:.3g} of the step, not through it")

    def first(level):
        k = np.nonzero(share >= level)[0][0]
        return x[k - 1] + (level - share[k - 1])*(x[k] - x[k - 1])/(share[k] - share[k - 1])

    return float(first(0.5)), float((first(0.9) - first(0.1))/TANH_SPAN)


def sink_law(vgs, current, vds, thermal):
    """Specific current, threshold and slope factor of the sink, I = F(Vgs) - F(Vgs - n Vds) with
    F(v) = Is ln^2(1 + exp((v - Vt)/(2 n Ut))), from a sweep of Vgs at one Vds."""
    finite(vgs, current, vds, thermal)
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vgs) < 10 or len(vgs) != len(current) or np.any(np.diff(vgs) <= 0) or not vds > 0:
        raise WaveformError("the sink sweep needs ten or more points of rising Vgs and a positive Vds")
    inside = current > 1e-3*current.max()
    if np.count_nonzero(inside) < 10 or np.any(current[inside] <= 0):
        raise WaveformError("the sink sweep has fewer than ten points within three decades of its largest current")
    vgs, current = vgs[inside], current[inside]

    def law(p, v):
        specific, threshold, slope = p
        def f(u):
            return specific*np.log1p(np.exp((u - threshold)/(2*slope*thermal)))**2
        return f(v) - f(v - slope*vds)

    # fit in log current, so every decade weighs the same
    start = [current[-1]/10, vgs[len(vgs)//4], 1.3]
    result = least_squares(lambda p: np.log(law(p, vgs)/current), start,
                           bounds=([1e-9, -1.0, 0.5], [1.0, 3.0, 5.0]))
    error = np.max(np.abs(result.fun))
    if not result.success or error > 0.2:
        raise WaveformError(f"the sink law misses the sweep by {100*error:.0f}% at worst")
    return tuple(float(value) for value in result.x)


def stage(difference, current):
    """Transconductance at the middle and largest output current of a stage swept over its input difference.

    The largest current is half the span of the output between the sweep's ends, whose slopes must
    lie under a tenth of the steepest, and the transconductance is that steepest slope.
    """
    finite(difference, current)
    difference = np.asarray(difference, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(difference) < 10 or len(difference) != len(current) or np.any(np.diff(difference) <= 0):
        raise WaveformError("the stage sweep needs ten or more points of rising input difference")
    limit = 0.5*abs(current[-1] - current[0])
    slope = np.diff(current)/np.diff(difference)
    gm = float(np.max(np.abs(slope)))

    # a tanh within 5% of its limit has a slope under a tenth of its steepest
    if not limit > 0 or max(abs(slope[0]), abs(slope[-1])) > 0.1*gm:
        raise WaveformError("the stage's output has not levelled at both ends of the sweep")
    if np.sign(current[-1] - current[0]) < 0:
        raise WaveformError("the stage's output falls as the input difference rises, the sign of positive feedback")
    return gm, float(limit)


def pin_charges(time, current, edge, stop):
    """Charge that a pin draws after edge, in two parts split where the running charge goes furthest
    in its first direction, each with its time constant, the centroid of its current after the edge.

    A part whose charge is under a thousandth of the larger part's, or whose centroid falls outside
    the window, is given half the window as its time constant, since its timing cannot be read.
    """
    finite(time, current, edge, stop)
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.nonzero((time >= edge) & (time <= stop))[0]
    if time[0] > edge or time[-1] < stop or len(inside) < 10:
        raise WaveformError(f"no record of the pin from {edge:g} s to {stop:g} s")
    t = time[inside] - edge
    i = current[inside]
    charge = np.concatenate(([0.0], np.cumsum(0.5*(i[1:] + i[:-1])*np.diff(t))))

    # split where the running charge goes furthest in the direction that it first takes
    moved = np.nonzero(np.abs(charge) > 1e-3*np.max(np.abs(charge)))[0]
    if len(moved) == 0:
        raise WaveformError("the pin draws no charge after the edge")
    turn = int(np.argmax(np.sign(charge[moved[0]])*charge))
    parts = []
    for lo, hi in ((0, turn), (turn, len(t) - 1)):
        q = charge[hi] - charge[lo]
        if hi > lo:
            weighted = np.sum(0.5*(t[lo + 1:hi + 1]*i[lo + 1:hi + 1] + t[lo:hi]*i[lo:hi])*np.diff(t[lo:hi + 1]))
        else:
            weighted = 0.0
        parts.append([float(q), float(weighted/q) if q != 0 else 0.0])
    largest = max(abs(q) for q, _ in parts)
    if largest == 0:
        raise WaveformError("the pin draws no charge after the edge")
    for part in parts:
        if abs(part[0]) < 1e-3*largest or not 0 < part[1] < t[-1]:
            part[1] = float(0.5*t[-1])
    return [tuple(part) for part in parts]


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
