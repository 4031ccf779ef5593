# Model bench

import os
import re
import sys
from pathlib import Path

from model import blocks, measure, waveform

ROOT = Path.cwd()
OSDI = ROOT/"build/model/runhallbias.osdi"

# modulator clock and frame of the duty-cycled record
CLOCK_HZ = 128e3
FRAME = 500e-6
RECORD = 100e-3

# en edges of the comparison: a wake, then a rewake after 0.2 us of sleep
WAKE_EDGE, SLEEP_EDGE, REWAKE_EDGE, STOP = 1e-6, 11e-6, 11.2e-6, 14e-6
EN_WAKE = "PWL(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0 11.2u 0 11.205u {vdd})"

# macro in its fixture, the instance line left to each deck
FIXTURE = """\
.include {root}/bench/fixture.spice
Vdd vdd 0 {{vdd}}
Venable enable 0 {enable}
Renable enable en 1k
Vref reference 0 1.2
{instance}
Vsense ret sense 0
"""

TRANSISTORS = "xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias"
MODEL = "Ndut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 macro"

PROBES = ["v(en)", "v(vref)", "v(sense)", "i(vdd)", "i(vdrive)", "i(vssr)",
          "i(v.xloads.vbias1)", "i(v.xloads.vbias2)", "i(v.xloads.vbias3)", "i(v.xloads.vbias4)"]

INNER = ["v(xdut.xcore.track)", "v(xdut.xcore.pgate)", "v(xdut.xcore.fgate)", "v(xdut.rtop)"]

# model parameters with their units and the block runs that set them
SOURCES = {
    "diode_is": ("A", "mirror"), "diode_vt": ("V", "mirror"), "diode_n": ("", "mirror"),
    "pgate_capacitance": ("F", "mirror, vtoi and return_regulator"),
    "drive_ratio": ("", "mirror, vtoi"), "bias_ratio1": ("", "mirror, vtoi"), "bias_ratio2": ("", "mirror, vtoi"),
    "bias_ratio3": ("", "mirror, vtoi"), "bias_ratio4": ("", "mirror, vtoi"),
    "cascode_capacitance": ("F", "mirror"), "cascode_conductance": ("S", "mirror"),
    "cascode_threshold": ("V", "mirror"), "cascode_overdrive": ("V", "mirror"), "cascode_drop": ("V", "mirror"),
    "cascode_gain": ("1/V", "mirror"), "cascode_coupling": ("F", "mirror"), "compliance": ("V", "mirror"),
    "mirror_current": ("A", "mirror"), "mirror_sleep": ("A", "mirror"),
    "rref": ("Ohm", "vtoi"), "pair_offset": ("V", "vtoi"), "follower_offset": ("V", "vtoi"),
    "tap_ratio": ("", "vtoi"), "loop_unity_gain": ("Hz", "vtoi"), "loop_phase_margin": ("deg", "vtoi"),
    "start_level": ("V", "vtoi_wake"), "start_time": ("s", "vtoi_wake"), "start_exponent": ("", "vtoi_wake"), "memory_share": ("", "vtoi_wake"),
    "memory_time": ("s", "vtoi_wake"), "slew_rate": ("V/s", "vtoi_wake"),
    "release_step": ("", "vtoi"), "release_time": ("s", "vtoi"),
    "vtoi_current": ("A", "vtoi"), "vtoi_sleep": ("A", "vtoi_wake"),
    "kick_capacitance": ("F", "power_control, mirror"), "cascode_kick_capacitance": ("F", "power_control, mirror"),
    "kick_time": ("s", "power_control"), "pull_conductance": ("S", "power_control, mirror"),
    "detector_trip": ("V", "power_control"), "detector_delay": ("s", "power_control"),
    "hold_time": ("s", "power_control, mirror"),
    "clamp_time": ("s", "power_control"), "control_current": ("A", "power_control"),
    "control_sleep": ("A", "power_control"),
    "return_unity_gain": ("Hz", "return_regulator"), "regulator_current": ("A", "return_regulator"),
    "regulator_sleep": ("A", "return_regulator"),
}

class BenchError(RuntimeError):
    """A simulation that failed or a figure that cannot be read."""


def environment(header, folder):
    """ngspice start-up file with the kit's compiled models and the macro model."""
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", Path(header).read_text(), re.M)
    if not match:
        raise BenchError(f"{header}: no .lib line to find the kit's compiled models")
    osdi = sorted(Path(match[1], "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"{match[1]}/osdi: no compiled models")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)}: the model is not compiled (make model)")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"] + [f"osdi '{path}'" for path in [*osdi, OSDI]]
    (folder/".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder)}


def simulate(name, body, folder, env):
    """Run one deck in folder and stop on any ngspice error."""
    deck = folder/f"{name}.spice"
    deck.write_text(body)
    blocks.ngspice(deck, env)


def deck(title, header, cells, instance, enable, analysis, probes, output):
    """Deck text of the macro, as transistors or as the model, in the bench fixture."""
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in cells]
    lines += [FIXTURE.format(root=ROOT, enable=enable, instance=instance)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", analysis,
              f"wrdata {output} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def block_parameters(folder, env, header, netlist, supply, temperature):
    """Every model parameter from the block runs, in the order that each run needs the last."""
    folder = folder/"blocks"
    folder.mkdir(exist_ok=True)
    print("model: vtoi block with the mirror as load", flush=True)
    vtoi = blocks.vtoi(folder, env, header, netlist, supply)
    reference = vtoi.pop("reference_current")
    print("model: mirror block with the plate and the bias loads", flush=True)
    mirror = blocks.mirror(folder, env, header, netlist, supply, temperature, reference)
    print("model: return_regulator block with the plate", flush=True)
    regulator = blocks.return_regulator(folder, env, header, netlist, mirror["vsg"], mirror["drive_current"],
                                        vtoi["tap_ratio"]*1.2)
    print("model: vtoi wakes with the tails at their running current", flush=True)
    wake = blocks.vtoi_wake(folder, env, header, netlist, supply, mirror["vsg"], mirror["vsg_half"])
    print("model: power_control block with the mirror as load", flush=True)
    control = blocks.power_control(folder, env, header, netlist, supply, vtoi["rref"], mirror["drive_ratio"], reference,
                                   mirror["mirror_pgate_capacitance"], mirror["cascode_capacitance"])

    # add the tails of vtoi and the regulator to the mirror's gates on pgate
    admittance, frequency = vtoi.pop("pgate_admittance")
    vtoi_capacitance = measure.load_capacitance(admittance, frequency, mirror["mirror_pgate_capacitance"])
    pgate = mirror["mirror_pgate_capacitance"] + vtoi_capacitance + regulator.pop("regulator_pgate_capacitance")
    for name in ["vsg", "vsg_half", "drive_current", "mirror_pgate_capacitance"]:
        mirror.pop(name)
    parameters = {**mirror, **vtoi, **wake, **control, **regulator, "pgate_capacitance": pgate}
    missing = set(SOURCES) ^ set(parameters)
    if missing:
        raise BenchError(f"parameters without a block, or blocks without a parameter: {', '.join(sorted(missing))}")
    return {name: parameters[name] for name in SOURCES}


def transistor_figures(wave):
    """Wake, rewake and settled figures of the transistor run."""
    time, drive = wave["time"], wave["i(vdrive)"]

    def on(signal):
        return waveform.settled(time, signal, WAKE_EDGE, SLEEP_EDGE)

    bias = [on(wave[f"i(v.xloads.vbias{n})"]) for n in range(1, 5)]
    figures = {
        "transistor_quiescent_ua": quiescent(wave)*1e6,
        "drive_ma": on(drive)*1e3,
        "return_v": on(wave["v(sense)"]),
        "bias_min_ua": min(bias)*1e6,
        "bias_max_ua": max(bias)*1e6,
    }
    return (*wake_times(wave), figures)


def quiescent(wave):
    """Supply current less the drive and the bias outputs, settled in the first on-phase."""
    time = wave["time"]
    outputs = wave["i(vdrive)"] + sum(wave[f"i(v.xloads.vbias{n})"] for n in range(1, 5))
    return waveform.settled(time, -wave["i(vdd)"] - outputs, WAKE_EDGE, SLEEP_EDGE)


def wake_times(wave):
    """Settling of the drive to 0.1% after the first and the second rising en edge, against the first on-phase."""
    time, drive, en = wave["time"], wave["i(vdrive)"], wave["v(en)"]
    final = waveform.settled(time, drive, WAKE_EDGE, SLEEP_EDGE)
    if not final > 0:
        raise BenchError(f"the drive settles at {final:g} A, so the macro did not turn on")
    edges = [waveform.crossing(time, en, en.max()/2, rising=True, count=k) for k in (1, 2)]
    wake = waveform.settling_time(time, drive, edges[0], SLEEP_EDGE, final=final)
    rewake = waveform.settling_time(time, drive, edges[1], STOP, final=final)
    return wake, rewake


def error_pct(model, transistors):
    """Difference of the model's time from the transistors', in % of the transistors'."""
    if not transistors > 0:
        raise BenchError(f"the transistors' time is {transistors:g} s")
    return 100*abs(model - transistors)/transistors


def model_card(parameters):
    """Model card of the compiled Verilog-A model."""
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model macro runhallbias {values}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    clocks = float(os.environ.get("SIGNOFF_CLOCKS") or 32)
    if clocks != int(clocks) or clocks <= 0:
        raise BenchError(f"a window of {clocks:g} clocks, where a whole number above zero is needed")
    clocks = int(clocks)
    env = environment(header, folder)

    # set every parameter from a block run at this corner and sample
    parameters = block_parameters(folder, env, header, netlist, supply, temperature)
    lines = []
    for name, value in parameters.items():
        unit, source = SOURCES[name]
        lines.append(f"{name} = {value:.9g} {unit} ({source})".replace("  ", " "))
        print(f"model parameter {name}: {value:.6g} {unit} ({source})".replace("  ", " "))
    (folder/"parameters.txt").write_text("\n".join(lines) + "\n")

    # run the transistors and the model through the same wake and rewake
    print("model: transistor wake and rewake", flush=True)
    cells = [netlist, ROOT/"netlist/runhallbias.spice"]
    simulate("transistors", deck("* transistor wake", header, cells, TRANSISTORS, EN_WAKE, f"tran 5n {STOP*1e6:g}u 0 5n",
                                 PROBES + INNER, "transistors.txt"), folder, env)
    transistor_wake, transistor_rewake, settled = transistor_figures(waveform.read(folder/"transistors.txt", PROBES + INNER))

    print("model: model wake and rewake", flush=True)
    card = model_card(parameters)
    simulate("model_wake", deck("* model wake", header, [], MODEL + "\n" + card, EN_WAKE, f"tran 2n {STOP*1e6:g}u 0 2n",
                                PROBES, "model_wake.txt"), folder, env)
    wave = waveform.read(folder/"model_wake.txt", PROBES)
    model_wake, model_rewake = wake_times(wave)

    # run the duty-cycled record, awake for the wake-up and the modulator's clocks in each frame
    print(f"model: {RECORD*1e3:g} ms record, {clocks} clocks a frame", flush=True)
    on_time = model_wake + clocks/CLOCK_HZ
    start = 10e-6
    enable = f"PULSE(0 {{vdd}} {start:g} 5n 5n {on_time - 5e-9:.9g} {FRAME:g})"

    # Hold en high when the window and the wake-up fill the frame, because the macro
    # then has no time left to sleep.
    if on_time >= FRAME:
        print(f"model: {clocks} clocks and the wake-up fill the {FRAME*1e6:g} us frame, so en stays high", flush=True)
        enable = f"PWL(0 0 {start:g} 0 {start + 5e-9:g} {{vdd}})"
    simulate("model_record", deck("* model record", header, [], MODEL + "\n" + card, enable,
                                  f"tran 100n {start + RECORD + 10e-6:g} 0 0.5u", ["i(vdd)"], "model_record.txt"),
             folder, env)
    record = waveform.read(folder/"model_record.txt", ["i(vdd)"])
    average = waveform.average(record["time"], -record["i(vdd)"], start, start + RECORD)

    figures = {
        "transistor_wake_us": transistor_wake*1e6,
        "model_wake_us": model_wake*1e6,
        "wake_error_pct": error_pct(model_wake, transistor_wake),
        "transistor_rewake_us": transistor_rewake*1e6,
        "model_rewake_us": model_rewake*1e6,
        "rewake_error_pct": error_pct(model_rewake, transistor_rewake),
        "model_quiescent_ua": quiescent(wave)*1e6,
        "window_clocks": clocks,
        "average_supply_ua": average*1e6,
        **settled,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, waveform.WaveformError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
