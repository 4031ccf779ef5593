# Block runs that set the behavioural model's parameters

import re
import subprocess
from pathlib import Path

import numpy as np

from model import measure, waveform
from model.waveform import WaveformError

DECKS = Path(__file__).resolve().parent/"blocks"
LOOP_BENCH = Path(__file__).resolve().parents[1]/"bench/regulator_loop.spice"

BOLTZMANN_OVER_Q = 8.617333e-5

# sleeps before the second and third wake of the vtoi wake deck
SHORT_SLEEP, LONG_SLEEP = 0.1e-6, 1e-6

# landing window after the en edge, the settled pull before rtop ramps, and the settled sleep
LANDING_WINDOW = 0.15e-6
PULL_SETTLED = 3.95e-6
RAMP_START = 4.1e-6
FAST_PULL_SETTLED, FAST_RAMP_START = 14.95e-6, 15e-6
SLEEP_SETTLED = 4e-6

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"unable to find definition|unknown model type|no such command|could not find|"
                    r"no such vector|is not available|invalid|unrecognized parameter", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# ngspice resolves a branch current only to its abstol, 1 pA by default, which the sign-off leaves as it is
CURRENT_RESOLUTION = 1e-12


class BlockError(RuntimeError):
    """A block run that failed, or a figure that it did not print."""


def leakage(value, name):
    """A sleep current, which is zero where it reads below zero by no more than the solver resolves."""
    if value >= 0:
        return value
    if value < -CURRENT_RESOLUTION:
        raise BlockError(f"{name} reads {value:g} A, a current out of the block into its supply")
    print(f"{name}: {value:g} A lies within ngspice's {CURRENT_RESOLUTION:g} A current tolerance of zero, and is taken as 0 A")
    return 0.0


def deck(template, header, netlist, values):
    """Deck text of a block: the template with the corner's models, the cells and the given parameters."""
    lines = Path(template).read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".param {name}={value:.12g}\n.csparam {name}={value:.12g}" for name, value in values.items()]
    body.append(".csparam vdd_value={vdd}")
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)", line)
        if found and not found[1].startswith("/"):
            line = f".include {(Path(template).parent/found[1]).resolve()}"
        body.append(line)
    return "\n".join(body) + "\n"


def ngspice(deck, env):
    """Run a deck in its folder, and fail on any ngspice error in its log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    output = log.read_text()
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BlockError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return output


def simulate(name, text, folder, env):
    """Run one block deck in its own folder, returning the folder and the figures that it printed."""
    folder = Path(folder)/name
    folder.mkdir(parents=True, exist_ok=True)
    (folder/"deck.spice").write_text(text)
    return folder, figures(ngspice(folder/"deck.spice", env), name)


def figures(output, name):
    """Printed figures of a block run, each a number."""
    values = {}
    for key, text in FIGURE.findall(output):
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise BlockError(f"the {name} block printed {key} = {text}, not a finite number")
        if key in values:
            raise BlockError(f"the {name} block printed {key} twice")
        values[key] = value
    return values


def need(values, names, block):
    """The named figures of a block run, failing on any that is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"the {block} block did not print {', '.join(missing)}")
    return [values[name] for name in names]


def columns(path, count):
    """Scale and count value columns of a wrdata file; complex vectors take two columns each."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no data")
    try:
        data = np.loadtxt(path.read_text().splitlines()[1:], ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {count + 1}, or a value that is not finite")
    return data


def phasors(path, count):
    """Frequency and count complex vectors of an ac wrdata file."""
    data = columns(path, 2*count)
    return data[:, 0], [data[:, 1 + 2*k] + 1j*data[:, 2 + 2*k] for k in range(count)]


def vtoi(folder, env, header, netlist, supply):
    """V-to-I loop, reference, follower offset and release pulse, with the mirror as load."""
    run, printed = simulate("vtoi", deck(DECKS/"vtoi.spice", header, netlist, {}), folder, env)
    hold, rtop, tap, reference, current = need(printed, ["rtop_hold", "rtop", "tap", "iref", "supply"], "vtoi")
    if not reference > 0:
        raise BlockError(f"the vtoi block's Rref current is {reference:g} A")

    # read the loop gain's crossing
    frequency, (v1, i1) = phasors(run/"tian_voltage.txt", 2)
    _, (v2, i2) = phasors(run/"tian_current.txt", 2)
    unity, margin = measure.loop_crossing(frequency, measure.tian((v1, i1), (v2, i2)))

    # measure the drive's pulse as the hold switch closes
    data = waveform.read(run/"release.txt", ["v(track)", "i(vdrive)"])
    edge = waveform.crossing(data["time"], data["v(track)"], supply/2)
    step, decay = measure.release(data["time"], edge, data["i(vdrive)"])

    frequency, (voltage,) = phasors(run/"pgate.txt", 1)
    return {
        "reference_current": reference,
        "rref": rtop/reference,
        "pair_offset": rtop - 1.2,
        "follower_offset": hold - rtop,
        "tap_ratio": tap/rtop,
        "loop_unity_gain": unity,
        "loop_phase_margin": margin,
        "release_step": step,
        "release_time": decay,
        "vtoi_current": current,
        "pgate_admittance": (-1/voltage[0], frequency[0]),
    }


def mirror(folder, env, header, netlist, supply, temperature, reference):
    """Diode law, output ratios, gate-line admittances, cascode bias and compliance."""
    run, printed = simulate("mirror", deck(DECKS/"mirror.spice", header, netlist, {"iref": reference}), folder, env)
    names = ["sleep_supply", "pgate", "supply", "drive", "bias1", "bias2", "bias3", "bias4"]
    sleep, pgate, current, drive, *bias = need(printed, names, "mirror")
    thermal = BOLTZMANN_OVER_Q*(temperature + 273.15)

    # fit the diode law and the cascode bias against the diode current
    data_diode = columns(run/"diode.txt", 3)
    specific, threshold, slope = measure.diode_law(supply - data_diode[:, 1], data_diode[:, 0], thermal)
    share = data_diode[:, 0]/reference
    inside = (share > 0.2) & (share < 2.5)
    cascode = measure.cascode_bias(share[inside], supply - data_diode[inside, 2])

    # read the gate lines' admittances, and pgate's and the drive's response to cgate
    frequency, (voltage,) = phasors(run/"pgate.txt", 1)
    pgate_capacitance, _ = measure.capacitance(-1/voltage[0], frequency[0])
    frequency, (cgate, pgate_response, drive_response) = phasors(run/"cgate.txt", 3)
    cascode_capacitance, cascode_conductance = measure.capacitance(-1/cgate[-1], frequency[-1])
    ratio = measure.diode_conductance_ratio(supply - pgate, specific, threshold, slope, thermal)
    gain, coupling = measure.cascode_response(frequency, cgate, pgate_response, drive_response, ratio)

    data = columns(run/"compliance.txt", 2)
    return {
        "diode_is": specific,
        "diode_vt": threshold,
        "diode_n": slope,
        "vsg": supply - pgate,
        "vsg_half": float(np.interp(0.5*reference, data_diode[:, 0], supply - data_diode[:, 1])),
        "drive_current": drive,
        "drive_ratio": drive/reference,
        **{f"bias_ratio{n}": value/reference for n, value in enumerate(bias, start=1)},
        "compliance": measure.compliance(data[:, 1], data[:, 2], supply),
        "mirror_pgate_capacitance": pgate_capacitance,
        "cascode_capacitance": cascode_capacitance,
        "cascode_conductance": cascode_conductance,
        "cascode_threshold": cascode[0],
        "cascode_overdrive": cascode[1],
        "cascode_drop": cascode[2],
        "cascode_gain": gain,
        "cascode_coupling": coupling,
        "mirror_current": current - reference - drive - sum(bias),
        "mirror_sleep": leakage(sleep, "mirror_sleep"),
    }


def return_regulator(folder, env, header, netlist, vsg, drive, tap):
    """Return loop crossing, the tail's load on pgate and the regulator's own currents."""
    # take the loop's crossing from the regulator's own sign-off bench
    _, printed = simulate("regulator_loop", deck(LOOP_BENCH, header, netlist, {}), folder, env)
    (unity,) = need(printed, ["unity_gain_mhz"], "regulator_loop")

    values = {"vsg": vsg, "idrive": drive, "tap": tap}
    run, printed = simulate("return_regulator", deck(DECKS/"return_regulator.spice", header, netlist, values), folder, env)
    sense, current, sleep = need(printed, ["sense", "supply", "sleep_supply"], "return_regulator")
    if abs(sense - tap) > 0.02:
        raise BlockError(f"the return_regulator block holds sense at {sense:.4g} V against the tap's {tap:.4g} V")
    frequency, (current_in,) = phasors(run/"pgate.txt", 1)
    capacitance, _ = measure.capacitance(-current_in[0], frequency[0])
    return {"return_unity_gain": unity*1e6, "regulator_pgate_capacitance": capacitance,
            "regulator_current": current, "regulator_sleep": leakage(sleep, "regulator_sleep")}


def vtoi_wake(folder, env, header, netlist, supply, vsg, vsg_half):
    """rtop's ramp on a wake: start, slope and level, the start's growth at half the tail current,
    its memory of the last run, and vtoi's sleep current."""
    run, _ = simulate("vtoi_wake", deck(DECKS/"vtoi_wake.spice", header, netlist, {"vsg": vsg}), folder, env)
    data = waveform.read(run/"wake.txt", ["v(enb)", "v(rtop)", "i(vsupply)"])
    time, rtop = data["time"], data["v(rtop)"]
    final = rtop[-1]
    edges = [waveform.crossing(time, data["v(enb)"], supply/2, rising=False, count=k) for k in (1, 2, 3)]
    start, slope, level = measure.ramp(time, rtop, edges[0], final)

    # compare the ramp's 40% point after the short and the long sleep with the first wake's
    delays = [measure.rise_after(time, rtop, 0.4*final, edge) - edge for edge in edges]
    share, decay = measure.memory(start, delays[0], (SHORT_SLEEP, delays[1]), (LONG_SLEEP, delays[2]))

    # A saving above the whole start time means that the wake after a short sleep needs no
    # start at all, so the model starts at once there.
    if share > 1:
        print(f"model: vtoi's start saving straight after running is {share:.3g} of its start time, taken as 1",
              flush=True)
        share = 1.0

    # repeat the first wake with the tails at half their current, for the start's growth
    run, _ = simulate("vtoi_wake_half", deck(DECKS/"vtoi_wake.spice", header, netlist, {"vsg": vsg_half}), folder, env)
    half_data = waveform.read(run/"wake.txt", ["v(enb)", "v(rtop)"])
    edge = waveform.crossing(half_data["time"], half_data["v(enb)"], supply/2, rising=False)
    half, _, _ = measure.ramp(half_data["time"], half_data["v(rtop)"], edge, final)
    if not half > start:
        raise BlockError(f"vtoi starts in {half*1e9:.1f} ns at half its tail current and {start*1e9:.1f} ns at full")
    return {
        "start_level": level,
        "start_time": start,
        "start_exponent": float(np.log(half/start)/np.log(2)),
        "slew_rate": slope,
        "memory_share": share,
        "memory_time": decay,
        "vtoi_sleep": leakage(waveform.average(time, data["i(vsupply)"], 0.5e-6, edges[0] - 0.05e-6), "vtoi_sleep"),
    }


def power_control(folder, env, header, netlist, supply, rref, drive_ratio, reference,
                  pgate_capacitance, cascode_capacitance):
    """Kick landings, pull, detector trip and delay, hold timer, clamp and own currents, with the mirror as load."""
    run, _ = simulate("power_control", deck(DECKS/"power_control.spice", header, netlist, {"rref": rref}), folder, env)
    names = ["v(en)", "v(pgate)", "v(cgate)", "v(track)", "v(rtop)", "i(vdrive)", "i(vsupply)", "i(vground)"]
    data = waveform.read(run/"sequence.txt", names)
    time = data["time"]
    vsg, cascode = supply - data["v(pgate)"], supply - data["v(cgate)"]
    share = data["i(vdrive)"]/drive_ratio/reference

    # read both kicks' landings with the detector held off
    wake = waveform.crossing(time, data["v(en)"], supply/2, rising=True, count=1)
    landing, kick_time = measure.landing(time, vsg, wake, LANDING_WINDOW)
    cascode_landing, _ = measure.landing(time, cascode, wake, LANDING_WINDOW)
    sleep = waveform.crossing(time, data["v(en)"], supply/2, rising=False, count=1)
    clamp = measure.decay_time(time, vsg, sleep)

    # read the pull alone, then the trip as rtop ramps, and the timer up to track
    pull = measure.held(time, share, PULL_SETTLED)*reference
    pull_vsg = measure.held(time, vsg, PULL_SETTLED)
    trip, moment = measure.trip(time, data["i(vground)"], data["v(rtop)"], RAMP_START, pull)
    track = waveform.crossing(time, data["v(track)"], supply/2, rising=True, count=1)
    hold = measure.charge_time(time, share, moment, track)

    # read the pull's end behind rtop's crossing of the trip on a ramp at a wake's slew
    fast_pull = measure.held(time, share, FAST_PULL_SETTLED)*reference
    _, fast_moment = measure.trip(time, data["i(vground)"], data["v(rtop)"], FAST_RAMP_START, fast_pull)
    delay = measure.delay(time, data["v(rtop)"], trip, FAST_RAMP_START, fast_moment)

    # average the own currents, running after track and asleep before the last wake
    end = waveform.crossing(time, data["v(en)"], supply/2, rising=False, count=2)
    last = waveform.crossing(time, data["v(en)"], supply/2, rising=True, count=3)
    return {
        "kick_capacitance": measure.kick_capacitance(pgate_capacitance, landing, supply),
        "cascode_kick_capacitance": measure.kick_capacitance(cascode_capacitance, cascode_landing, supply),
        "kick_time": kick_time,
        "pull_conductance": pull/(supply - pull_vsg),
        "detector_trip": trip,
        "detector_delay": delay,
        "hold_time": hold,
        "clamp_time": clamp,
        "control_current": waveform.average(time, data["i(vsupply)"], end - 0.5e-6, end - 0.05e-6),
        "control_sleep": leakage(waveform.average(time, data["i(vsupply)"], end + SLEEP_SETTLED, last - 0.05e-6), "control_sleep"),
    }
