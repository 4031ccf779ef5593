# Wake-up fit of the behavioural model

import numpy as np
from scipy.optimize import least_squares

from model.waveform import WaveformError, settled

# share of the settled drive that ends the ramp when the drive shows no overshoot
RAMP_END = 0.9

# error floor of the fit's relative weighting, below the 0.1% band
WEIGHT_FLOOR = 5e-4

# window after track rises in which the release glitch is sought
RELEASE_WINDOW = 50e-9


def shape(age, delay, kick_time, peak, fast_time, slow_time, slow_share,
          release_time=np.inf, release_step=0.0, release_decay=1e-9):
    """Drive as a share of its settled value, age seconds after the en edge (as the model)."""
    age = np.asarray(age, dtype=float)
    after = np.maximum(age - kick_time, 0)
    ramp = peak*np.clip(age - delay, 0, None)/(kick_time - delay)
    settle = 1 + (peak - 1)*((1 - slow_share)*np.exp(-after/fast_time) + slow_share*np.exp(-after/slow_time))
    released = np.maximum(age - release_time, 0)
    glitch = np.where(age >= release_time, release_step*np.exp(-released/release_decay), 0.0)
    return np.where(age < kick_time, ramp, settle) + glitch


def fit_wake(time, drive, edge, stop, track=None):
    """Delay, kick time, peak, settling modes and release glitch of a wake from the en edge to stop.

    track is the time at which the hold switch closes, after which the glitch is sought.
    """
    final = settled(time, drive, edge, stop)
    if not final > 0:
        raise WaveformError(f"the drive settles at {final:g} A, so the macro did not turn on")
    window = (time >= edge) & (time <= stop)
    age = time[window] - edge
    share = drive[window]/final
    if len(age) < 20:
        raise WaveformError(f"{len(age)} samples in the wake, too few to fit")

    # end the ramp at the first peak, or at RAMP_END where the drive rises without overshoot
    k = int(np.argmax(share))
    if share[k] > 1 + 1e-3:
        kick_time, peak = age[k], share[k]
    else:
        rising = np.nonzero(share >= RAMP_END)[0]
        if len(rising) == 0 or rising[0] == 0:
            raise WaveformError(f"the drive never rises through {RAMP_END:g} of its settled value after the edge")
        k = int(rising[0])
        kick_time, peak = age[k], share[k]
    if kick_time <= 0:
        raise WaveformError("the drive peaks at the en edge")

    # extend the ramp's straight part, through 20% and 80% of the peak, back to zero
    low = np.interp(0.2*peak, share[:k + 1], age[:k + 1])
    high = np.interp(0.8*peak, share[:k + 1], age[:k + 1])
    if not 0 <= low < high <= kick_time:
        raise WaveformError("the drive does not rise steadily to its first peak")
    delay = min(max(low - 0.2*(high - low)/0.6, 0.0), 0.5*kick_time)

    # fit both modes after the ramp, weighted toward the tail that sets the 0.1% time
    after = (age[k:] - kick_time)*1e6
    data = share[k:]

    def residual(p):
        fast, slow, mix = p
        model = 1 + (peak - 1)*((1 - mix)*np.exp(-after/fast) + mix*np.exp(-after/slow))
        return (model - data)/(WEIGHT_FLOOR + np.abs(data - 1))

    # start from the time the error takes to fall by e
    drop = np.nonzero(np.abs(data - 1) < abs(peak - 1)/np.e)[0]
    fast = max(after[drop[0]], 1e-3) if len(drop) else 0.1
    result = least_squares(residual, [fast, 3*fast, 0.0], bounds=([1e-3, 1e-3, -1], [20, 20, 1]))
    if not result.success:
        raise WaveformError(f"the settling fit did not converge: {result.message}")
    fast, slow, mix = result.x
    wake = {"final": final, "delay": delay, "kick_time": kick_time, "peak": peak,
            "fast_time": fast*1e-6, "slow_time": slow*1e-6, "slow_share": mix}
    if track is None:
        return wake

    # take the glitch where the drive lies farthest from its settled value after track rises,
    # so that the model reaches the same excursion against the 0.1% band
    residual = share - shape(age, **{key: value for key, value in wake.items() if key != "final"})
    near = np.nonzero((age >= track - edge) & (age <= track - edge + RELEASE_WINDOW))[0]
    if len(near) < 2:
        raise WaveformError("no samples of the drive just after track rises")
    pick = near[np.argmax(np.abs(share[near] - 1))]
    step = residual[pick]

    # measure its recovery to 1/e of the step
    later = np.nonzero((np.arange(len(age)) > pick) & (np.abs(residual) < abs(step)/np.e))[0]
    if len(later) == 0:
        raise WaveformError("the release glitch does not recover before the end of the phase")
    j = later[0]
    before, after_step = abs(residual[j - 1]), abs(residual[j])
    decay = age[j - 1] + (before - abs(step)/np.e)*(age[j] - age[j - 1])/(before - after_step) - age[pick]
    return {**wake, "release_time": age[pick], "release_step": step, "release_decay": max(decay, 1e-9)}
