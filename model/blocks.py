# Block runs that set the behavioural model's parameters

import re
import subprocess
from pathlib import Path

import numpy as np

from model import measure, waveform
from model.waveform import WaveformError

DECKS = Path(__file__).resolve().parent/"blocks"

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

# A sleep current can read a few pA below zero where the kit's device models give a net current
# out of a block's supply, as the mirror does at the cold 3.6 V crossing with the capacitors at
# wcs (-3.6 pA, the same with abstol and gmin at 1 fA). Such a reading is kept as it is. Below
# -1 nA, a thousandth of the specification's 1 uA power-down limit, it means a wrong deck.
LEAKAGE_FLOOR = -1e-9

# the vtoi decks' reference source impedance and pin capacitance, and the return_regulator deck's
# ret level, as the decks set them
REFERENCE_LEVEL, SOURCE_RESISTANCE, VREF_CAPACITANCE = 1.2, 10e3, 5e-12
RET_LEVEL = 0.5

# sgate's load in the power_control decks, and the window of sgate in which the replica's copy
# charges it alone, before the replica's diode conducts
SGATE_LOAD = 14e-12
PRESET_WINDOW = (0.05, 0.25)


class BlockError(RuntimeError):
    """A block run that failed, or a figure that it did not print."""


def leakage(value, name):
    """A sleep current, failing on one so far below zero that the deck must be wrong."""
    if value < LEAKAGE_FLOOR:
        raise BlockError(f"{name} reads {value:g} A, a current out of the block into its supply")
    if value < 0:
        print(f"{name}: {value:g} A, a net current out of the block's supply in the kit's device models, kept as it is")
    return value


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

    # charge that vref gives as the hold switch closes, net, at the time of its first part
    data = waveform.read(run/"release.txt", ["v(track)", "v(vref)"])
    (first, first_time), (second, _) = measure.pin_charges(data["time"], pin_current(data), edge, data["time"][-1])

    frequency, (voltage,) = phasors(run/"pgate.txt", 1)
    return {
        "reference_current": reference,
        "track_charge": first + second,
        "track_charge_time": first_time,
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


def pin_current(data):
    """Current into vref's pin from a vtoi deck's reference through its source impedance and pin capacitance."""
    vref = data["v(vref)"]
    return (REFERENCE_LEVEL - vref)/SOURCE_RESISTANCE - VREF_CAPACITANCE*np.gradient(vref, data["time"])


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


def return_regulator(folder, env, header, netlist, vsg, drive, tap, temperature):
    """Sink law, sgate's capacitances, the first stage's transconductance and current, the tail's
    load on pgate and the regulator's own currents."""
    values = {"vsg": vsg, "idrive": drive, "tap": tap}
    run, printed = simulate("return_regulator", deck(DECKS/"return_regulator.spice", header, netlist, values), folder, env)
    sense, current, sleep = need(printed, ["sense", "supply", "sleep_supply"], "return_regulator")
    if abs(sense - tap) > 0.02:
        raise BlockError(f"the return_regulator block holds sense at {sense:.4g} V against the tap's {tap:.4g} V")
    frequency, (current_in,) = phasors(run/"pgate.txt", 1)
    capacitance, _ = measure.capacitance(-current_in[0], frequency[0])

    # sink law at ret's running level, and sgate's capacitances: to vss and ret together, then to ret
    data = columns(run/"sink.txt", 1)
    thermal = BOLTZMANN_OVER_Q*(temperature + 273.15)
    specific, threshold, slope = measure.sink_law(data[:, 0], -data[:, 1], RET_LEVEL, thermal)
    frequency, (total,) = phasors(run/"sgate.txt", 1)
    whole, _ = measure.capacitance(-total[0], frequency[0])
    frequency, (coupled,) = phasors(run/"miller.txt", 1)
    miller, _ = measure.capacitance(coupled[0], frequency[0])
    if not whole > miller:
        raise BlockError(f"sgate's {whole:.4g} F to vss and ret leaves nothing to vss after {miller:.4g} F to ret")

    # first stage's output into sgate against sense less the tap, the tap swept
    data = columns(run/"stage.txt", 1)
    gm, limit = measure.stage(RET_LEVEL - data[::-1, 0], data[::-1, 1])
    return {"sink_is": specific, "sink_vt": threshold, "sink_n": slope,
            "miller_capacitance": miller, "sgate_capacitance": whole - miller,
            "stage_gm": gm, "stage_current": limit,
            "regulator_pgate_capacitance": capacitance,
            "regulator_current": current, "regulator_sleep": leakage(sleep, "regulator_sleep")}


def vtoi_wake(folder, env, header, netlist, supply, vsg, vsg_half):
    """rtop's ramp on a wake: start, slope and level, the start's growth at half the tail current,
    its memory of the last run, and vtoi's sleep current."""
    run, _ = simulate("vtoi_wake", deck(DECKS/"vtoi_wake.spice", header, netlist, {"vsg": vsg}), folder, env)
    data = waveform.read(run/"wake.txt", ["v(enb)", "v(rtop)", "v(vref)", "i(vsupply)"])
    time, rtop = data["time"], data["v(rtop)"]
    final = rtop[-1]
    edges = [waveform.crossing(time, data["v(enb)"], supply/2, rising=False, count=k) for k in (1, 2, 3)]
    start, slope, level = measure.ramp(time, rtop, edges[0], final)

    # charge that vref gives through the first wake, with the hold switch open, up to the sleep
    sleep = waveform.crossing(time, data["v(enb)"], supply/2, rising=True, count=1)
    (charge, charge_time), (back, back_time) = measure.pin_charges(time, pin_current(data), edges[0], sleep - 10e-9)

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
        "wake_charge": charge,
        "wake_charge_time": charge_time,
        "wake_return": back,
        "wake_return_time": back_time,
        "vtoi_sleep": leakage(waveform.average(time, data["i(vsupply)"], 0.5e-6, edges[0] - 0.05e-6), "vtoi_sleep"),
    }


def power_control(folder, env, header, netlist, supply, rref, drive_ratio, reference,
                  pgate_capacitance, cascode_capacitance, sink):
    """en buffer, pull and clamp release thresholds, kick landings, pull, detector trip, width and delay, sgate's
    preset, hold timer, clamp and own currents, with the mirror as load."""
    # en buffer's output, the pull and fgate's release against en, ramped slowly
    run, _ = simulate("power_control_en", deck(DECKS/"power_control_en.spice", header, netlist, {}), folder, env)
    sweep = columns(run/"sweep.txt", 6)
    en_middle, en_width = measure.transition(sweep[:, 1], sweep[:, 2], 0.0, supply)
    pull_middle, pull_width = measure.transition(sweep[:, 1], sweep[:, 3], 0.0, supply)
    release_middle, release_width = measure.transition(sweep[:, 1], sweep[:, 4], 0.0, supply)
    preset, preset_drive = sweep[-1, 5], sweep[-1, 6]

    run, _ = simulate("power_control", deck(DECKS/"power_control.spice", header, netlist, {"rref": rref}), folder, env)
    names = ["v(en)", "v(pgate)", "v(cgate)", "v(track)", "v(rtop)", "v(sgate)", "i(vdrive)", "i(vsupply)", "i(vground)"]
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

    # read the pull alone, then the trip and its width as rtop ramps, and the timer up to track
    pull = measure.held(time, share, PULL_SETTLED)*reference
    pull_vsg = measure.held(time, vsg, PULL_SETTLED)
    trip, moment = measure.trip(time, data["i(vground)"], data["v(rtop)"], RAMP_START, pull)
    started, _ = measure.trip(time, data["i(vground)"], data["v(rtop)"], RAMP_START, pull, share=0.1)
    ended, _ = measure.trip(time, data["i(vground)"], data["v(rtop)"], RAMP_START, pull, share=0.9)
    track = waveform.crossing(time, data["v(track)"], supply/2, rising=True, count=1)
    hold = measure.charge_time(time, share, moment, track)

    # read the replica's copy against the drive while sgate, from 0 V in the second wake, lies
    # below the replica's turn-on, then the replica's scale that the DC preset needs
    second = waveform.crossing(time, data["v(en)"], supply/2, rising=True, count=2)
    low = waveform.crossing(time, data["v(sgate)"], PRESET_WINDOW[0], rising=True, count=1)
    high = waveform.crossing(time, data["v(sgate)"], PRESET_WINDOW[1], rising=True, count=1)
    if not second < low < high < PULL_SETTLED:
        raise BlockError(f"sgate rises through {PRESET_WINDOW[0]:g} V to {PRESET_WINDOW[1]:g} V at {low:g} s to "
                         f"{high:g} s, not within the second wake's pull")
    drive = waveform.average(time, data["i(vdrive)"], low, high)
    preset_share = SGATE_LOAD*(PRESET_WINDOW[1] - PRESET_WINDOW[0])/(high - low)/drive
    sunk = sink(preset)
    if not sunk > 0:
        raise BlockError(f"the preset sgate of {preset:.4g} V gives no sink current")
    replica_scale = preset_share*preset_drive/sunk

    # read the pull's end behind rtop's crossing of the trip on a ramp at a wake's slew
    fast_pull = measure.held(time, share, FAST_PULL_SETTLED)*reference
    _, fast_moment = measure.trip(time, data["i(vground)"], data["v(rtop)"], FAST_RAMP_START, fast_pull)
    delay = measure.delay(time, data["v(rtop)"], trip, FAST_RAMP_START, fast_moment)

    # average the running current over the end of the last wake, and the sleep current before it
    # The current came within 1% of its end value by 16.3 us at the four corners, but only at 16.5 us,
    # the window's start, at the cold 3.6 V crossing with the resistors at wcs, which reads 0.05% high.
    end = waveform.crossing(time, data["v(en)"], supply/2, rising=False, count=2)
    last = waveform.crossing(time, data["v(en)"], supply/2, rising=True, count=3)
    finish = waveform.crossing(time, data["v(en)"], supply/2, rising=False, count=3)
    return {
        "en_threshold": en_middle/supply,
        "en_width": en_width,
        "pull_threshold": pull_middle/supply,
        "pull_width": pull_width,
        "release_threshold": release_middle/supply,
        "release_width": release_width,
        "kick_capacitance": measure.kick_capacitance(pgate_capacitance, landing, supply),
        "cascode_kick_capacitance": measure.kick_capacitance(cascode_capacitance, cascode_landing, supply),
        "kick_time": kick_time,
        "pull_conductance": pull/(supply - pull_vsg),
        "detector_trip": trip,
        "detector_delay": delay,
        "detector_width": (ended - started)/measure.TANH_SPAN,
        "preset_share": preset_share,
        "replica_scale": replica_scale,
        "hold_time": hold,
        "clamp_time": clamp,
        "control_current": waveform.average(time, data["i(vsupply)"], finish - 0.5e-6, finish - 0.05e-6),
        "control_sleep": leakage(waveform.average(time, data["i(vsupply)"], end + SLEEP_SETTLED, last - 0.05e-6), "control_sleep"),
    }
