# Model bench

import os
import re
import resource
import sys
from pathlib import Path

from model import blocks, measure, waveform

ROOT = Path.cwd()
OSDI = ROOT/"build/model/runhallbias.osdi"

# modulator clock and frame of the duty-cycled record
CLOCK_HZ = 128e3
FRAME = 500e-6
RECORD = 100e-3

# The main comparison: a wake, a rewake after 0.2 us of sleep, a +10% step of the reference
# at 14 us, then sleep, and en ramped from 0 V to vdd over 20 us from 22 us, which crosses
# vdd/2 at 32 us. The run ends 4 us after that crossing, with en at 70% of vdd.
WAKE_EDGE, SLEEP_EDGE, REWAKE_EDGE, STOP = 1e-6, 11e-6, 11.2e-6, 14e-6
STEP_SETTLED, RAMP_CROSSING, RAMP_STOP = 20e-6, 32e-6, 36e-6
EN_MAIN = "PWL(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0 11.2u 0 11.205u {vdd} 20u {vdd} 20.005u 0 22u 0 42u {vdd})"
REFERENCE_MAIN = "PWL(0 1.2 14u 1.2 14.005u 1.32 20u 1.32 20.005u 1.2)"

# the wakes with the reference fed from 100 kOhm and with plate arms of 2.0 kOhm, each one wake at 1 us
EN_ONE = "PWL(0 0 1u 0 1.005u {vdd})"
ONE_STOP = 6e-6
CASES = {"source": ".param rsource=100k", "headroom": ".param plate_arm=2000"}

# macro in its fixture, the instance line and the case's parameters left to each deck
FIXTURE = """\
.include {root}/bench/fixture.spice
{change}
Vdd vdd 0 {{vdd}}
Venable enable 0 {enable}
Renable enable en 1k
Vref reference 0 {reference}
{instance}
Vsense ret sense 0
"""

TRANSISTORS = "xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias"
MODEL = "Ndut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 macro"

PROBES = ["v(en)", "v(vref)", "v(sense)", "v(ret)", "v(top)", "i(vdd)", "i(vdrive)", "i(vssr)",
          "i(v.xloads.vbias1)", "i(v.xloads.vbias2)", "i(v.xloads.vbias3)", "i(v.xloads.vbias4)"]

INNER = ["v(xdut.xcore.track)", "v(xdut.xcore.pgate)", "v(xdut.xcore.fgate)", "v(xdut.xcore.sgate)", "v(xdut.rtop)"]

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
    "rref": ("Ohm", "vtoi"), "reference_current": ("A", "vtoi"), "pair_offset": ("V", "vtoi"),
    "follower_offset": ("V", "vtoi"), "tap_ratio": ("", "vtoi"), "loop_unity_gain": ("Hz", "vtoi"),
    "loop_phase_margin": ("deg", "vtoi"),
    "start_level": ("V", "vtoi_wake"), "start_time": ("s", "vtoi_wake"), "start_exponent": ("", "vtoi_wake"), "memory_share": ("", "vtoi_wake"),
    "memory_time": ("s", "vtoi_wake"), "slew_rate": ("V/s", "vtoi_wake"),
    "release_step": ("", "vtoi"), "release_time": ("s", "vtoi"),
    "vtoi_current": ("A", "vtoi"), "vtoi_sleep": ("A", "vtoi_wake"),
    "wake_charge": ("C", "vtoi_wake"), "wake_charge_time": ("s", "vtoi_wake"),
    "wake_return": ("C", "vtoi_wake"), "wake_return_time": ("s", "vtoi_wake"),
    "track_charge": ("C", "vtoi"), "track_charge_time": ("s", "vtoi"),
    "en_threshold": ("", "power_control_en"), "en_width": ("V", "power_control_en"),
    "pull_threshold": ("", "power_control_en"), "pull_width": ("V", "power_control_en"),
    "release_threshold": ("", "power_control_en"), "release_width": ("V", "power_control_en"),
    "kick_capacitance": ("F", "power_control, mirror"), "cascode_kick_capacitance": ("F", "power_control, mirror"),
    "kick_time": ("s", "power_control"), "pull_conductance": ("S", "power_control, mirror"),
    "detector_trip": ("V", "power_control"), "detector_delay": ("s", "power_control"),
    "detector_width": ("V", "power_control"),
    "preset_share": ("", "power_control"),
    "replica_scale": ("", "power_control_en, power_control, return_regulator"),
    "hold_time": ("s", "power_control, mirror"),
    "clamp_time": ("s", "power_control"), "control_current": ("A", "power_control"),
    "control_sleep": ("A", "power_control"),
    "sink_is": ("A", "return_regulator"), "sink_vt": ("V", "return_regulator"), "sink_n": ("", "return_regulator"),
    "miller_capacitance": ("F", "return_regulator"), "sgate_capacitance": ("F", "return_regulator"),
    "stage_gm": ("S", "return_regulator"), "stage_current": ("A", "return_regulator"),
    "regulator_current": ("A", "return_regulator"), "regulator_sleep": ("A", "return_regulator"),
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


def deck(title, header, cells, instance, enable, analysis, probes, output, reference="1.2", change=""):
    """Deck text of the macro, as transistors or as the model, in the bench fixture."""
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in cells]
    lines += [FIXTURE.format(root=ROOT, enable=enable, instance=instance, reference=reference, change=change)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", analysis,
              f"wrdata {output} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def block_parameters(folder, env, header, netlist, supply, temperature):
    """Every model parameter from the block runs, in the order that each run needs the last."""
    folder = folder/"blocks"
    folder.mkdir(exist_ok=True)
    print("model: vtoi block with the mirror as load", flush=True)
    vtoi = blocks.vtoi(folder, env, header, netlist, supply)
    reference = vtoi["reference_current"]
    print("model: mirror block with the plate and the bias loads", flush=True)
    mirror = blocks.mirror(folder, env, header, netlist, supply, temperature, reference)
    print("model: return_regulator block with the plate", flush=True)
    regulator = blocks.return_regulator(folder, env, header, netlist, mirror["vsg"], mirror["drive_current"],
                                        vtoi["tap_ratio"]*1.2, temperature)
    print("model: vtoi wakes with the tails at their running current", flush=True)
    wake = blocks.vtoi_wake(folder, env, header, netlist, supply, mirror["vsg"], mirror["vsg_half"])
    print("model: power_control block with the mirror as load", flush=True)
    thermal = blocks.BOLTZMANN_OVER_Q*(temperature + 273.15)

    def sink(vgs):
        """The sink's current in saturation at a gate voltage, as the replica's diode sees it."""
        return float(measure.diode_law_current(vgs, regulator["sink_is"], regulator["sink_vt"], regulator["sink_n"], thermal))

    control = blocks.power_control(folder, env, header, netlist, supply, vtoi["rref"], mirror["drive_ratio"], reference,
                                   mirror["mirror_pgate_capacitance"], mirror["cascode_capacitance"], sink)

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


def quiescent(wave, start, stop):
    """Supply current less the drive and the bias outputs, settled at the end of a phase."""
    time = wave["time"]
    outputs = wave["i(vdrive)"] + sum(wave[f"i(v.xloads.vbias{n})"] for n in range(1, 5))
    return waveform.settled(time, -wave["i(vdd)"] - outputs, start, stop)


def wake(wave, count, stop, final=None):
    """Settling of the drive to 0.1% after the count-th rising crossing of vdd/2 by en, against its
    value settled at stop unless a final value is given, with the drive's, ret's and the plate top's peaks."""
    time, drive, en = wave["time"], wave["i(vdrive)"], wave["v(en)"]
    edge = waveform.crossing(time, en, en.max()/2, rising=True, count=count)
    if final is None:
        final = waveform.settled(time, drive, edge, stop)
    if not final > 0:
        raise BenchError(f"the drive settles at {final:g} A, so the macro did not turn on")
    after = (time >= edge) & (time <= stop)
    return {
        "settling": waveform.settling_time(time, drive, edge, stop, final=final),
        "peak_ma": drive[after].max()*1e3,
        "ret_peak_v": wave["v(ret)"][after].max(),
        "top_peak_v": wave["v(top)"][after].max(),
    }


def main_figures(wave):
    """Wake, rewake, ramp and the quiescent currents before and after the reference's step."""
    time = wave["time"]
    final = waveform.settled(time, wave["i(vdrive)"], WAKE_EDGE, SLEEP_EDGE)
    return {
        "wake": wake(wave, 1, SLEEP_EDGE),
        "rewake": wake(wave, 2, STOP, final=final),
        "ramp": wake(wave, 3, RAMP_STOP),
        "quiescent_ua": quiescent(wave, WAKE_EDGE, SLEEP_EDGE)*1e6,
        "stepped_quiescent_ua": quiescent(wave, STOP, STEP_SETTLED)*1e6,
    }


def settled_figures(wave):
    """Settled drive, return and bias currents of the first on-phase of the transistors."""
    time = wave["time"]

    def on(signal):
        return waveform.settled(time, signal, WAKE_EDGE, SLEEP_EDGE)

    bias = [on(wave[f"i(v.xloads.vbias{n})"]) for n in range(1, 5)]
    return {
        "drive_ma": on(wave["i(vdrive)"])*1e3,
        "return_v": on(wave["v(sense)"]),
        "bias_min_ua": min(bias)*1e6,
        "bias_max_ua": max(bias)*1e6,
    }


def error_pct(model, transistors):
    """Difference of the model's figure from the transistors', in % of the transistors'."""
    if not transistors > 0:
        raise BenchError(f"the transistors' figure is {transistors:g}")
    return 100*abs(model - transistors)/transistors


def model_card(parameters):
    """Model card of the compiled Verilog-A model."""
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model macro runhallbias {values}"


def run_case(name, title, header, cells, instance, enable, stop, step, probes, folder, env, reference="1.2", change=""):
    """Run one case of the comparison and read its waveform."""
    analysis = f"tran {step*1e9:g}n {stop*1e6:g}u 0 {step*1e9:g}n"
    simulate(name, deck(title, header, cells, instance, enable, analysis, probes, f"{name}.txt", reference, change),
             folder, env)
    return waveform.read(folder/f"{name}.txt", probes)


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

    # run the transistors and the model through the same cases: the main run, then one wake with
    # the reference fed from 100 kOhm and one with plate arms of 2.0 kOhm
    cells = [netlist, ROOT/"netlist/runhallbias.spice"]
    card = model_card(parameters)
    runs = {}
    for kind, title, files, instance, step, probes in [
            ("transistors", "transistor", cells, TRANSISTORS, 5e-9, PROBES + INNER),
            ("model", "model", [], MODEL + "\n" + card, 2e-9, PROBES)]:
        print(f"model: {title} wake, rewake, reference step and en ramp", flush=True)
        main_wave = run_case(f"{kind}_main", f"* {title} main", header, files, instance, EN_MAIN, RAMP_STOP, step,
                             probes, folder, env, reference=REFERENCE_MAIN)
        runs[kind] = {"main": main_figures(main_wave)}
        if kind == "transistors":
            settled = settled_figures(main_wave)
        for case, change in CASES.items():
            print(f"model: {title} wake, {case} case", flush=True)
            wave = run_case(f"{kind}_{case}", f"* {title} {case}", header, files, instance, EN_ONE, ONE_STOP, step,
                            probes, folder, env, change=change)
            runs[kind][case] = wake(wave, 1, ONE_STOP)

    # run the duty-cycled record, awake for the wake-up and the modulator's clocks in each frame
    print(f"model: {RECORD*1e3:g} ms record, {clocks} clocks a frame", flush=True)
    model_wake = runs["model"]["main"]["wake"]["settling"]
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

    # each comparison, then both sides' figures
    transistors, model = runs["transistors"], runs["model"]
    figures = {
        "wake_error_pct": error_pct(model["main"]["wake"]["settling"], transistors["main"]["wake"]["settling"]),
        "rewake_error_pct": error_pct(model["main"]["rewake"]["settling"], transistors["main"]["rewake"]["settling"]),
        "ramp_error_pct": error_pct(model["main"]["ramp"]["settling"], transistors["main"]["ramp"]["settling"]),
        "source_error_pct": error_pct(model["source"]["settling"], transistors["source"]["settling"]),
        "headroom_error_pct": error_pct(model["headroom"]["settling"], transistors["headroom"]["settling"]),
        "peak_error_pct": error_pct(model["main"]["wake"]["peak_ma"], transistors["main"]["wake"]["peak_ma"]),
        "reference_error_pct": error_pct(model["main"]["stepped_quiescent_ua"], transistors["main"]["stepped_quiescent_ua"]),
    }
    for kind, side in runs.items():
        prefix = "transistor" if kind == "transistors" else "model"
        for case, key in [("main", "wake"), ("main", "rewake"), ("main", "ramp"), ("source", None), ("headroom", None)]:
            values = side[case][key] if key else side[case]
            label = key or case
            figures[f"{prefix}_{label}_us"] = values["settling"]*1e6
            for name in ["peak_ma", "ret_peak_v", "top_peak_v"]:
                figures[f"{prefix}_{label}_{name}"] = values[name]
        figures[f"{prefix}_quiescent_ua"] = side["main"]["quiescent_ua"]
        figures[f"{prefix}_stepped_quiescent_ua"] = side["main"]["stepped_quiescent_ua"]
    figures.update({"window_clocks": clocks, "average_supply_ua": average*1e6, **settled})

    # the bench's own CPU time and that of the ngspice runs that it started
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, waveform.WaveformError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
