# Model bench

import os
import re
import subprocess
import sys
from pathlib import Path

from model import fit, waveform

ROOT = Path.cwd()
OSDI = ROOT/"build/model/runhallbias.osdi"

# modulator clock and frame of the duty-cycled record
CLOCK_HZ = 128e3
FRAME = 500e-6
RECORD = 100e-3

# en edges of the wake run, as in the cycle bench
WAKE_EDGE, SLEEP_EDGE, REWAKE_EDGE = 1e-6, 11e-6, 21e-6
EN_WAKE = "PWL(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0 21u 0 21.005u {vdd})"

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

TRACK = "v(xdut.xcore.track)"
INNER = [TRACK, "v(xdut.xcore.pgate)", "v(xdut.xcore.fgate)", "v(xdut.rtop)"]

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"unable to find definition|unknown model type|no such command|could not find", re.I | re.M)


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
    log = folder/f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}: {reason}; see {log}")


def deck(title, header, cells, instance, enable, analysis, probes, output):
    """Deck text of the macro, as transistors or as the model, in the bench fixture."""
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in cells]
    lines += [FIXTURE.format(root=ROOT, enable=enable, instance=instance)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", analysis,
              f"wrdata {output} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def transistor_figures(wave):
    """Settled currents and the wake fit from the transistor run."""
    time = wave["time"]
    supply = -wave["i(vdd)"]
    drive = wave["i(vdrive)"]
    reference = wave["i(vssr)"]
    bias = [wave[f"i(v.xloads.vbias{n})"] for n in range(1, 5)]

    # settled on-phase and sleep
    def on(signal):
        return waveform.settled(time, signal, WAKE_EDGE, SLEEP_EDGE)

    i_reference = on(reference)
    if i_reference <= 0:
        raise BenchError(f"the vssr current is {i_reference:g} A in the on-phase")
    i_bias = [on(signal) for signal in bias]
    quiescent = on(supply) - on(drive) - sum(i_bias) - i_reference
    sleep = waveform.average(time, supply, SLEEP_EDGE + 4e-6, REWAKE_EDGE)

    # wake shape after the first en edge
    edge = waveform.crossing(time, wave["v(en)"], wave["v(en)"].max()/2, rising=True)
    track = waveform.crossing(time, wave[TRACK], wave["v(en)"].max()/2, rising=True)
    wake = fit.fit_wake(time, drive, edge, SLEEP_EDGE, track)
    settle = waveform.settling_time(time, drive, edge, SLEEP_EDGE)

    parameters = {
        "rref": on(wave["v(vref)"])/i_reference,
        "drive_ratio": on(drive)/i_reference,
        **{f"bias_ratio{n}": current/i_reference for n, current in enumerate(i_bias, start=1)},
        "quiescent_current": quiescent,
        "sleep_current": sleep,
        "return_ratio": on(wave["v(sense)"])/on(wave["v(vref)"]),
        **{key: value for key, value in wake.items() if key != "final"},
    }
    settled_figures = {
        "drive_ma": on(drive)*1e3,
        "return_v": on(wave["v(sense)"]),
        "bias_min_ua": min(i_bias)*1e6,
        "bias_max_ua": max(i_bias)*1e6,
    }
    return parameters, settle, settled_figures


def wake_error_pct(model, transistors):
    """Difference of the model's wake-up from the transistors', in % of the transistors'."""
    if not transistors > 0:
        raise BenchError(f"the transistors' wake-up is {transistors:g} s")
    return 100*abs(model - transistors)/transistors


def model_card(parameters):
    """Model card of the compiled Verilog-A model with the fitted parameters."""
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model macro runhallbias {values}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = [os.environ["SIGNOFF_NETLIST"], ROOT/"netlist/runhallbias.spice"]
    clocks = float(os.environ.get("SIGNOFF_CLOCKS") or 32)
    if clocks != int(clocks) or clocks <= 0:
        raise BenchError(f"a window of {clocks:g} clocks, where a whole number above zero is needed")
    clocks = int(clocks)
    env = environment(header, folder)

    # transistor wake
    print("model: transistor wake", flush=True)
    simulate("transistors", deck("* transistor wake", header, cells, TRANSISTORS, EN_WAKE, "tran 5n 31u 0 5n",
                                 PROBES + INNER, "transistors.txt"), folder, env)
    parameters, transistor_wake, settled_figures = transistor_figures(waveform.read(folder/"transistors.txt", PROBES + INNER))
    (folder/"parameters.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in parameters.items()))

    # model wake with the fitted parameters
    print("model: model wake", flush=True)
    card = model_card(parameters)
    # Step at 1 ns at most, because the glitch is a function of the wake timer, which
    # the step control does not see.
    simulate("model_wake", deck("* model wake", header, [], MODEL + "\n" + card, EN_WAKE, "tran 1n 31u 0 1n",
                                PROBES, "model_wake.txt"), folder, env)
    wave = waveform.read(folder/"model_wake.txt", PROBES)
    edge = waveform.crossing(wave["time"], wave["v(en)"], wave["v(en)"].max()/2, rising=True)
    model_wake = waveform.settling_time(wave["time"], wave["i(vdrive)"], edge, SLEEP_EDGE)

    # duty-cycled record, awake for the wake-up and the modulator's clocks in each frame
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

    # figures
    figures = {
        "transistor_wake_us": transistor_wake*1e6,
        "model_wake_us": model_wake*1e6,
        "wake_error_pct": wake_error_pct(model_wake, transistor_wake),
        "window_clocks": clocks,
        "average_supply_ua": average*1e6,
        **settled_figures,
        "quiescent_less_reference_ua": parameters["quiescent_current"]*1e6,
        "sleep_ua": parameters["sleep_current"]*1e6,
        "delay_us": parameters["delay"]*1e6,
        "kick_us": parameters["kick_time"]*1e6,
        "peak": parameters["peak"],
        "fast_us": parameters["fast_time"]*1e6,
        "slow_us": parameters["slow_time"]*1e6,
        "slow_share": parameters["slow_share"],
        "release_us": parameters["release_time"]*1e6,
        "release_step_pct": parameters["release_step"]*100,
        "release_decay_ns": parameters["release_decay"]*1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
