# Model measurement tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, measure, waveform

TAU = 100e-9
EDGE = 1e-6


def first_order(tau=TAU, edge=EDGE, stop=11e-6, step=1e-9, final=1e-3):
    time = np.linspace(0, stop, int(round(stop/step)) + 1)
    drive = np.where(time >= edge, final*(1 - np.exp(-(time - edge)/tau)), 0.0)
    return time, drive


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# settling time

def test_first_order_settles_in_tau_ln_1000():
    time, drive = first_order()
    settle = waveform.settling_time(time, drive, EDGE, 11e-6)
    print(f"settling {settle*1e9:.2f} ns against {TAU*math.log(1000)*1e9:.2f} ns")
    assert settle == pytest.approx(TAU*math.log(1000), rel=2e-3)


def test_twice_the_time_constant_doubles_the_settling():
    time, drive = first_order(tau=2*TAU)
    settle = waveform.settling_time(time, drive, EDGE, 11e-6)
    assert settle == pytest.approx(2*TAU*math.log(1000), rel=2e-3)
    assert settle != pytest.approx(TAU*math.log(1000), rel=0.2)


def test_settling_counts_from_the_rising_edge_not_the_falling_one():
    time, drive = first_order(stop=31e-6)
    en = np.where((time >= EDGE) & (time < 11e-6), 3.3, 0.0)
    rise = waveform.crossing(time, en, 1.65, rising=True)
    fall = waveform.crossing(time, en, 1.65, rising=False)
    assert rise == pytest.approx(EDGE, abs=2e-9)
    assert fall == pytest.approx(11e-6, abs=2e-9)
    settle = waveform.settling_time(time, drive, rise, 11e-6)
    assert settle == pytest.approx(TAU*math.log(1000), rel=2e-3)


def test_overshoot_settles_from_above():
    time = np.linspace(0, 11e-6, 11001)
    age = np.maximum(time - EDGE, 0)
    drive = np.where(time >= EDGE, 1 + 0.5*np.exp(-age/TAU), 0.0)
    settle = waveform.settling_time(time, drive, EDGE, 11e-6)
    assert settle == pytest.approx(TAU*math.log(500), rel=2e-3)


def test_settling_fails_when_never_settled():
    time, drive = first_order(tau=5e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.settling_time(time, drive, EDGE, 3e-6, final=1e-3)


# average

def test_duty_cycle_average_worked_by_hand():
    # 1 mA for 125 us and 1 uA for 375 us of each 500 us frame: 250.75 uA
    time = np.linspace(0, 100e-3, 200001)
    phase = np.mod(time, 500e-6)
    supply = np.where(phase < 125e-6, 1e-3, 1e-6)
    assert waveform.average(time, supply, 0, 100e-3) == pytest.approx(250.75e-6, rel=1e-3)


def test_average_of_a_ramp_is_its_midpoint():
    time = np.array([0.0, 1.0, 3.0])
    signal = np.array([0.0, 1.0, 3.0])
    assert waveform.average(time, signal, 0.5, 2.5) == pytest.approx(1.5)


def test_average_fails_outside_the_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.average(time, time, 0.5, 1.5)


# reading

def test_read_returns_named_columns(tmp_path):
    path = tmp_path/"wave.txt"
    write(path, ["time", "v(en)", "i(vdrive)"], [[0, 0, 0], [1e-9, 1, 2], [2e-9, 3, 4]])
    wave = waveform.read(path, ["i(vdrive)"])
    assert list(wave["i(vdrive)"]) == [0, 2, 4]
    assert list(wave["time"]) == [0, 1e-9, 2e-9]


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no waveform"):
        waveform.read(tmp_path/"absent.txt", ["i(vdrive)"])


def test_read_fails_on_a_missing_column(tmp_path):
    path = tmp_path/"wave.txt"
    write(path, ["time", "v(en)"], [[0, 0], [1, 1], [2, 2]])
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.read(path, ["i(vdrive)"])


@pytest.mark.parametrize("row", ["1.0e-9 abc 2.0", "1.0e-9 2.0", "1.0e-9 nan 2.0"])
def test_read_fails_on_a_garbled_row(tmp_path, row):
    path = tmp_path/"wave.txt"
    path.write_text("time v(en) i(vdrive)\n0 0 0\n" + row + "\n2e-9 1 1\n3e-9 1 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(path, ["i(vdrive)"])


def test_read_fails_when_time_falls(tmp_path):
    path = tmp_path/"wave.txt"
    write(path, ["time", "i(vdrive)"], [[0, 0], [2e-9, 1], [1e-9, 1]])
    with pytest.raises(waveform.WaveformError, match="time"):
        waveform.read(path, ["i(vdrive)"])


# agreement

def test_error_is_relative_to_the_transistors_in_both_orders():
    assert bench.error_pct(1.1e-6, 1.0e-6) == pytest.approx(10.0)
    assert bench.error_pct(1.0e-6, 1.1e-6) == pytest.approx(100/11)


def test_error_fails_without_a_transistor_time():
    with pytest.raises(bench.BenchError):
        bench.error_pct(1e-6, 0.0)


# model card

def test_model_card_lists_every_parameter():
    card = bench.model_card({"rref": 12e3, "hold_time": 3.8e-7})
    assert card == ".model macro runhallbias rref=12000 hold_time=3.8e-07"


# diode law

THERMAL = 8.617333e-5*300.15


def diode_current(vsg, specific, threshold, slope):
    return specific*np.log1p(np.exp((vsg - threshold)/(2*slope*THERMAL)))**2


@pytest.mark.parametrize("law", [(5e-7, 0.45, 1.35), (2e-6, 0.30, 1.20), (1e-7, 0.60, 1.60)])
def test_diode_law_recovers_the_sweep_it_was_built_from(law):
    vsg = np.linspace(0.2, 1.0, 41)
    found = measure.diode_law(vsg, diode_current(vsg, *law), THERMAL)
    print(f"diode law Is {found[0]:.4g} A, Vt {found[1]:.4g} V, n {found[2]:.4g}")
    assert found == pytest.approx(law, rel=1e-4), f"fit {found} against the sweep's {law}"


def test_diode_law_fails_on_a_falling_sweep():
    vsg = np.linspace(1.0, 0.2, 41)
    with pytest.raises(waveform.WaveformError, match="rising"):
        measure.diode_law(vsg, diode_current(vsg, 5e-7, 0.45, 1.35), THERMAL)


def test_diode_law_fails_on_a_current_it_cannot_fit():
    vsg = np.linspace(0.2, 1.0, 41)
    current = diode_current(vsg, 5e-7, 0.45, 1.35)
    with pytest.raises(waveform.WaveformError, match="misses"):
        measure.diode_law(vsg, np.where(vsg > 0.6, 2*current, current), THERMAL)


def test_diode_law_current_at_the_threshold_and_at_the_specific_current():
    # ln(1 + exp(x)) is ln 2 at the threshold and 1 where exp(x) = e - 1
    law = (5e-7, 0.45, 1.35)
    at_threshold = measure.diode_law_current(0.45, *law, THERMAL)
    at_specific = measure.diode_law_current(0.45 + 2*1.35*THERMAL*math.log(math.e - 1), *law, THERMAL)
    assert at_threshold == pytest.approx(5e-7*math.log(2)**2, rel=1e-12), f"{at_threshold:g} A at the threshold"
    assert at_specific == pytest.approx(5e-7, rel=1e-12), f"{at_specific:g} A where the law gives Is"


# gate line admittance

def test_capacitance_splits_an_admittance_into_c_and_g():
    frequency = 1e6
    value, conductance = measure.capacitance(3e-6 + 2j*np.pi*frequency*2e-12, frequency)
    assert value == pytest.approx(2e-12, rel=1e-9), f"capacitance {value:g} F"
    assert conductance == pytest.approx(3e-6, rel=1e-9), f"conductance {conductance:g} S"


def test_capacitance_fails_on_an_inductive_admittance():
    with pytest.raises(waveform.WaveformError, match="not capacitive"):
        measure.capacitance(3e-6 - 2j*np.pi*1e6*2e-12, 1e6)


def test_load_capacitance_leaves_the_other_load_out():
    frequency = 1e6
    total = 1.2e-3 + 2j*np.pi*frequency*63.5e-12
    found = measure.load_capacitance(total, frequency, 58.4e-12)
    assert found == pytest.approx(5.1e-12, rel=1e-9), f"load {found*1e12:.3f} pF"


@pytest.mark.parametrize("other", [63.5e-12, 70e-12])
def test_load_capacitance_fails_when_nothing_is_left(other):
    with pytest.raises(waveform.WaveformError, match="leaves nothing"):
        measure.load_capacitance(1.2e-3 + 2j*np.pi*1e6*63.5e-12, 1e6, other)


def test_diode_conductance_ratio_is_the_law_s_log_slope():
    thermal = THERMAL
    law = (1.5e-5, 0.60, 1.08)
    for vsg in [0.5, 0.74, 0.9]:
        step = 1e-6
        slope = (np.log(diode_current(vsg + step, *law)) - np.log(diode_current(vsg - step, *law)))/(2*step)
        found = measure.diode_conductance_ratio(vsg, *law, thermal)
        assert found == pytest.approx(slope, rel=1e-6), f"gm/I {found:.4g} /V against {slope:.4g} /V at {vsg} V"


def cascode_phasors(frequency, gain, coupling, conductance_ratio):
    # pgate moves against cgate by the units' share over gm/I, and the drive draws jw C from cgate
    # with an out-of-phase part in pgate and an in-phase part in the drive, which the two figures ignore
    cgate = np.full(len(frequency), 0.8 + 0.3j)
    pgate = (-gain/conductance_ratio + 1j*1e-9*frequency)*cgate
    drive = (-2j*np.pi*frequency*coupling + 1e-3*(2*np.pi*frequency*1e-7)**2)*cgate
    return cgate, pgate, drive


@pytest.mark.parametrize("gain, coupling", [(0.016, 14e-12), (0.05, 3e-12)])
def test_cascode_response_recovers_gain_and_coupling(gain, coupling):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    cgate, pgate, drive = cascode_phasors(frequency, gain, coupling, 13.0)
    found = measure.cascode_response(frequency, cgate, pgate, drive, 13.0)
    print(f"cascode gain {found[0]:.4g} /V, coupling {found[1]*1e12:.4g} pF")
    assert found[0] == pytest.approx(gain, rel=1e-4), f"gain {found[0]:.4g} /V"
    assert found[1] == pytest.approx(coupling, rel=1e-3), f"coupling {found[1]:.4g} F"


def test_cascode_response_reads_the_lowest_frequency_in_either_order():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    cgate, pgate, drive = cascode_phasors(frequency, 0.016, 14e-12, 13.0)
    forward = measure.cascode_response(frequency, cgate, pgate, drive, 13.0)
    backward = measure.cascode_response(frequency[::-1], cgate[::-1], pgate[::-1], drive[::-1], 13.0)
    assert backward == pytest.approx(forward, rel=1e-12)


# loop gain

def two_pole_loop(frequency, unity, margin):
    crossing = 2*np.pi*unity
    pole = crossing*np.tan(np.radians(margin))
    gain = crossing*np.sqrt(1 + (crossing/pole)**2)
    s = 2j*np.pi*frequency
    return gain/(s*(1 + s/pole))


def tian_runs(gain, load, output):
    # The probe sits between x (amplifier input, load to ground) and y (amplifier output, which is
    # -gain v(x) behind output). The current source injects into x, and i is the current from x to y.
    v1 = 1/(1 + gain + output/load)
    i1 = -v1/load
    v2 = 1/(1/load + (1 + gain)/output)
    i2 = 1 - v2/load
    return (v1, i1), (v2, i2)


@pytest.mark.parametrize("unity, margin", [(1.37e6, 45.0), (1.37e6, 70.0), (2.9e4, 60.0)])
def test_loop_crossing_recovers_a_two_pole_loop(unity, margin):
    frequency = np.logspace(2, 9, 281)
    found, phase = measure.loop_crossing(frequency, two_pole_loop(frequency, unity, margin))
    print(f"unity gain {found/1e6:.4f} MHz, phase margin {phase:.3f} deg")
    assert found == pytest.approx(unity, rel=1e-3), f"unity gain at {found:g} Hz"
    assert phase == pytest.approx(margin, abs=0.05), f"phase margin {phase:.3f} deg"


@pytest.mark.parametrize("first, last", [(50.0, 20.0), (20.0, 50.0)])
def test_loop_crossing_takes_the_last_crossing_in_both_orders(first, last):
    # gain crosses 0 dB falling at 10^4.5 Hz and 10^6.5 Hz, and rising at 10^5.5 Hz
    decade = np.linspace(3.8, 7.0, 161)
    gain = 20*np.cos(np.pi*(decade - 4))
    phase = -180 + first + (last - first)*(decade - 4.5)/2
    unity, margin = measure.loop_crossing(10**decade, 10**(gain/20)*np.exp(1j*np.radians(phase)))
    assert unity == pytest.approx(10**6.5, rel=1e-3), f"crossing at {unity:g} Hz, not the last one"
    assert margin == pytest.approx(last, abs=0.05), f"margin {margin:.2f} deg, the last crossing's is {last}"


@pytest.mark.parametrize("magnitude", [1e3, 1e-3], ids=["always above", "starts below"])
def test_loop_crossing_fails_without_a_falling_crossing(magnitude):
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(waveform.WaveformError, match="0 dB"):
        measure.loop_crossing(frequency, np.full(len(frequency), magnitude + 0j))


def test_tian_gives_the_amplifier_gain_of_an_unloaded_loop():
    # Worked by hand with no output resistance and load R: v1 = 1/(1 + A), i1 = -v1/R, v2 = 0 and i2 = 1,
    # so 2(i1 v2 - v1 i2) + v1 + i2 = A/(1 + A) and the loop gain is A.
    for gain in [10.0, -10.0]:
        load = 1e3
        voltage = (1/(1 + gain), -1/((1 + gain)*load))
        assert measure.tian(voltage, (0.0, 1.0)) == pytest.approx(gain), f"loop gain for A = {gain:g}"


def test_tian_recovers_the_loop_behind_a_loaded_probe():
    frequency = np.logspace(2, 9, 281)
    loop = two_pole_loop(frequency, 1.37e6, 60.0)
    load, output = 50e3, 20e3
    gain = loop*(load + output)/load
    found = measure.tian(*tian_runs(gain, load, output))
    assert np.allclose(found, loop, rtol=1e-8), "Tian's loop gain differs from the return ratio A R/(R + Ro)"
    unity, margin = measure.loop_crossing(frequency, found)
    print(f"tian loop: unity gain {unity/1e6:.4f} MHz, phase margin {margin:.3f} deg")
    assert unity == pytest.approx(1.37e6, rel=1e-3)
    assert margin == pytest.approx(60.0, abs=0.05)


def test_tian_depends_on_which_run_is_which():
    voltage, current = tian_runs(10.0, 50e3, 20e3)
    assert measure.tian(voltage, current) == pytest.approx(10*50/70)
    assert measure.tian(current, voltage) != pytest.approx(10*50/70, rel=0.1)


# cascode bias and compliance

def test_cascode_bias_recovers_its_three_terms():
    ratio = np.linspace(0.2, 2.5, 20)
    terms = measure.cascode_bias(ratio, 0.45 + 0.25*np.sqrt(ratio) - 0.03*ratio)
    assert terms == pytest.approx((0.45, 0.25, -0.03), abs=1e-9), f"terms {terms}"


def test_cascode_bias_fails_on_a_step_it_cannot_follow():
    ratio = np.linspace(0.2, 2.5, 20)
    vsg = 0.45 + 0.25*np.sqrt(ratio) + np.where(ratio > 1.3, 0.1, 0.0)
    with pytest.raises(waveform.WaveformError, match="misses"):
        measure.cascode_bias(ratio, vsg)


@pytest.mark.parametrize("headroom", [0.05, 0.1])
def test_compliance_recovers_the_headroom_scale(headroom):
    vdrive = np.linspace(0, 1.5, 1501)
    scale = measure.compliance(vdrive, 1e-3*(1 - np.exp(-(1.5 - vdrive)/headroom)), 1.5)
    print(f"compliance {scale*1e3:.3f} mV")
    assert scale == pytest.approx(headroom, rel=1e-3), f"headroom scale {scale:g} V"


def test_compliance_fails_when_the_drive_falls_above_the_supply():
    vdrive = np.linspace(0, 1.5, 1501)
    with pytest.raises(waveform.WaveformError, match="above the supply"):
        measure.compliance(vdrive, 1e-3*(1 - np.exp(-(1.5 - vdrive)/0.05)), 1.2)


def test_compliance_fails_when_the_drive_never_falls():
    vdrive = np.linspace(0, 1.5, 1501)
    with pytest.raises(waveform.WaveformError, match="never falls"):
        measure.compliance(vdrive, np.full_like(vdrive, 1e-3), 1.5)


# wake ramp and memory

def rtop_wakes(time, wakes, final=1.2):
    signal = np.zeros_like(time)
    for edge, level, delay, slope, sleep in wakes:
        on = (time >= edge) & (time < sleep)
        signal[on] = np.clip(level + slope*np.maximum(time[on] - edge - delay, 0), 0, final)
    return signal


def test_ramp_recovers_start_slope_and_level():
    time = np.linspace(0, 3e-6, 3001)
    signal = rtop_wakes(time, [(1e-6, 0.15, 0.3e-6, 5e6, 3e-6)])
    start, slope, level = measure.ramp(time, signal, 1e-6, 1.2)
    print(f"ramp starts {start*1e9:.1f} ns after the edge at {slope/1e6:.3f} V/us from {level:.3f} V")
    assert start == pytest.approx(0.3e-6, rel=1e-3), f"start {start:g} s"
    assert slope == pytest.approx(5e6, rel=1e-3), f"slope {slope:g} V/s"
    assert level == pytest.approx(0.15, abs=1e-6), f"level {level:g} V"


def test_rise_after_skips_crossings_before_the_edge():
    time = np.linspace(0, 6e-6, 6001)
    signal = rtop_wakes(time, [(1e-6, 0.15, 0.3e-6, 5e6, 2.5e-6), (3e-6, 0.25, 0.1e-6, 2.5e6, 6e-6)])
    found = measure.rise_after(time, signal, 0.6, 3e-6)
    assert found == pytest.approx(3e-6 + 0.1e-6 + 0.35/2.5e6, abs=1e-12), f"crossing at {found:g} s"


def test_ramp_measures_the_wake_after_the_edge_it_is_given():
    time = np.linspace(0, 6e-6, 6001)
    signal = rtop_wakes(time, [(1e-6, 0.15, 0.3e-6, 5e6, 2.5e-6), (3e-6, 0.25, 0.1e-6, 2.5e6, 6e-6)])
    first = measure.ramp(time, signal, 1e-6, 1.2)
    second = measure.ramp(time, signal, 3e-6, 1.2)
    assert first == pytest.approx((0.3e-6, 5e6, 0.15), rel=1e-3), f"first wake's ramp {first}"
    assert second == pytest.approx((0.1e-6, 2.5e6, 0.25), rel=1e-3), f"second wake's ramp {second}"


def test_ramp_fails_when_the_edge_follows_the_ramp():
    time = np.linspace(0, 3e-6, 3001)
    signal = rtop_wakes(time, [(1e-6, 0.15, 0.3e-6, 5e6, 3e-6)])
    with pytest.raises(waveform.WaveformError):
        measure.ramp(time, signal, 1.6e-6, 1.2)


def test_ramp_fails_when_it_never_reaches_80_percent():
    time = np.linspace(0, 3e-6, 3001)
    signal = rtop_wakes(time, [(1e-6, 0.15, 0.3e-6, 5e6, 3e-6)], final=0.9)
    with pytest.raises(waveform.WaveformError, match="crossings"):
        measure.ramp(time, signal, 1e-6, 1.2)


def memory_delays(start, delay, share, decay, sleeps=(0.1e-6, 1e-6)):
    return [(sleep, delay - start*share*np.exp(-sleep/decay)) for sleep in sleeps]


@pytest.mark.parametrize("share, decay", [(0.6, 0.5e-6), (0.3, 2e-6), (1.2, 0.2e-6)])
def test_memory_recovers_share_and_decay(share, decay):
    # a share above 1 is returned as measured, and the vtoi_wake block takes it as 1
    first, second = memory_delays(0.4e-6, 0.5e-6, share, decay)
    found = measure.memory(0.4e-6, 0.5e-6, first, second)
    print(f"memory share {found[0]:.4f}, decay {found[1]*1e6:.4f} us")
    assert found == pytest.approx((share, decay), rel=1e-9), f"share and decay {found}"


def test_memory_fails_on_sleeps_in_the_wrong_order():
    first, second = memory_delays(0.4e-6, 0.5e-6, 0.6, 0.5e-6)
    with pytest.raises(waveform.WaveformError, match="does not fall"):
        measure.memory(0.4e-6, 0.5e-6, second, first)


# kick landing, clamp, trip and hold timer

def bump(time, centre, height, width=10e-9):
    return height*np.exp(-((time - centre)/width)**2)


@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_landing_takes_the_highest_value_in_both_orders(first, second):
    time = np.linspace(0, 1e-6, 10001)
    edge = 0.2e-6
    vsg = bump(time, 0.15e-6, 1.2) + bump(time, 0.25e-6, first) + bump(time, 0.30e-6, second) + bump(time, 0.40e-6, 1.3)
    value, delay = measure.landing(time, vsg, edge, 0.15e-6)
    expected = (first, 0.05e-6) if first > second else (second, 0.10e-6)
    assert value == pytest.approx(expected[0], rel=1e-3), f"landing {value:.3f} V"
    assert delay == pytest.approx(expected[1], abs=0.2e-9), f"landing {delay*1e9:.1f} ns after the edge"


def test_landing_fails_without_samples_in_its_window():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waveform.WaveformError, match="landing window"):
        measure.landing(time, time, 0.25e-6, 0.15e-6)


def test_landing_fails_while_the_signal_still_rises():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(waveform.WaveformError, match="still rises"):
        measure.landing(time, np.clip(time - 0.2e-6, 0, None)*1e6, 0.2e-6, 0.15e-6)


@pytest.mark.parametrize("load, kick", [(60e-12, 15e-12), (15e-12, 60e-12)])
def test_kick_capacitance_inverts_the_charge_share(load, kick):
    # an emptied kick capacitor shared onto a load held at 3.3 V lands it at 3.3 V kick/(kick + load)
    landing = 3.3*kick/(kick + load)
    found = measure.kick_capacitance(load, landing, 3.3)
    assert found == pytest.approx(kick, rel=1e-12), f"kick {found*1e12:.3f} pF for a {landing:.3f} V landing"


@pytest.mark.parametrize("landing", [0.0, 3.3, -0.1])
def test_kick_capacitance_fails_outside_the_supply(landing):
    with pytest.raises(waveform.WaveformError, match="outside"):
        measure.kick_capacitance(60e-12, landing, 3.3)


def test_held_reads_a_settled_value():
    time = np.linspace(0, 1e-6, 1001)
    signal = 0.875*(1 - np.exp(-time/40e-9))
    assert measure.held(time, signal, 0.8e-6) == pytest.approx(0.875, rel=1e-6)


def test_held_fails_while_the_signal_moves():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(waveform.WaveformError, match="not settled"):
        measure.held(time, 0.875*(1 - np.exp(-time/400e-9)), 0.5e-6)


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_decay_time_of_an_exponential_is_its_time_constant(tau):
    time = np.linspace(0, 1e-6, 10001)
    start = 0.30005e-6
    vsg = np.where(time < start, 0.9, 0.9*np.exp(-(time - start)/tau))
    found = measure.decay_time(time, vsg, start)
    assert found == pytest.approx(tau, rel=2e-3), f"decay {found*1e9:.2f} ns"


def test_decay_time_fails_when_the_signal_never_falls():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waveform.WaveformError, match="falling"):
        measure.decay_time(time, np.full_like(time, 0.9), 0.3e-6)


def detector_run(time, fall):
    # ground current steps down by 10 uA over 20 ns, after a glitch before the ramp starts
    current = 30e-6 - 10e-6*np.clip((time - fall)/20e-9, 0, 1) - bump(time, 1e-6, 20e-6)
    rtop = 0.4 + 2e6*np.maximum(time - 1.5e-6, 0)
    return current, rtop


def test_trip_reads_the_level_at_half_the_current_step():
    time = np.linspace(0, 3e-6, 3001)
    current, rtop = detector_run(time, 2.2e-6)
    level, moment = measure.trip(time, current, rtop, 1.5e-6, 10e-6)
    print(f"trip at {level:.4f} V, {moment*1e6:.4f} us")
    assert moment == pytest.approx(2.21e-6, abs=0.1e-9), f"trip at {moment:g} s, not the half step"
    assert level == pytest.approx(0.4 + 2e6*0.71e-6, abs=1e-4), f"trip level {level:.4f} V"


def test_trip_fails_on_a_current_that_steps_up():
    time = np.linspace(0, 3e-6, 3001)
    current, rtop = detector_run(time, 2.2e-6)
    with pytest.raises(waveform.WaveformError, match="never falls"):
        measure.trip(time, 60e-6 - current, rtop, 1.5e-6, 10e-6)


@pytest.mark.parametrize("share, late", [(0.1, 2e-9), (0.9, 18e-9)])
def test_trip_reads_the_level_at_a_share_of_the_current_step(share, late):
    time = np.linspace(0, 3e-6, 3001)
    current, rtop = detector_run(time, 2.2e-6)
    level, moment = measure.trip(time, current, rtop, 1.5e-6, 10e-6, share=share)
    assert moment == pytest.approx(2.2e-6 + late, abs=0.1e-9), f"{share:g} of the step at {moment:g} s"
    assert level == pytest.approx(0.4 + 2e6*(0.7e-6 + late), abs=1e-4), f"trip level {level:.4f} V"


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, 1.5])
def test_trip_fails_on_a_share_outside_the_step(share):
    time = np.linspace(0, 3e-6, 3001)
    current, rtop = detector_run(time, 2.2e-6)
    with pytest.raises(waveform.WaveformError, match="between 0 and 1"):
        measure.trip(time, current, rtop, 1.5e-6, 10e-6, share=share)


def test_delay_reads_the_moment_behind_the_level_crossing():
    time = np.linspace(0, 3e-6, 3001)
    _, rtop = detector_run(time, 2.2e-6)
    # rtop rises through 1.0 V at 1.8 us, 0.3 us after its ramp starts
    delay = measure.delay(time, rtop, 1.0, 1.5e-6, 2.21e-6)
    assert delay == pytest.approx(0.41e-6, abs=0.1e-9), f"delay {delay:g} s"


def test_delay_fails_on_a_moment_before_the_crossing_and_on_a_level_never_reached():
    time = np.linspace(0, 3e-6, 3001)
    _, rtop = detector_run(time, 2.2e-6)
    with pytest.raises(waveform.WaveformError, match="comes before"):
        measure.delay(time, rtop, 1.0, 1.5e-6, 1.7e-6)
    with pytest.raises(waveform.WaveformError, match="never rises"):
        measure.delay(time, rtop, 5.0, 1.5e-6, 2.21e-6)


def test_charge_time_of_a_constant_and_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    constant = measure.charge_time(time, np.full_like(time, 0.8), 0.1234e-6, 0.5678e-6)
    assert constant == pytest.approx(0.8*0.4444e-6, rel=1e-9), f"constant share gives {constant:g} s"
    ramp = measure.charge_time(time, 2e6*time, 0.1234e-6, 0.5678e-6)
    assert ramp == pytest.approx(1e6*(0.5678e-6**2 - 0.1234e-6**2), rel=1e-9), f"ramp gives {ramp:g} s"


def test_charge_time_fails_on_an_empty_interval():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waveform.WaveformError, match="empty"):
        measure.charge_time(time, time, 0.5e-6, 0.4e-6)


# release pulse

def release_drive(pulses, offset, tau=1e-9):
    # The follower's offset step is 1000 times slower than the pulse. Each pulse starts a whole
    # number of samples after the edge, so that its peak is sampled.
    time = np.linspace(0, 1.05e-6, 21001)
    edge = time[1000]
    age = np.maximum(time - edge, 0)
    drive = 1e-3 + offset*(1 - np.exp(-age/1e-6))
    for samples, peak in pulses:
        start = time[1000 + samples]
        drive = drive + np.where(time >= start, peak*np.exp(-np.maximum(time - start, 0)/tau), 0)
    return time, edge, drive


@pytest.mark.parametrize("peak, offset", [(100e-6, -10e-6), (-100e-6, 10e-6), (50e-6, -10e-6)])
def test_release_recovers_peak_and_time_constant(peak, offset):
    time, edge, drive = release_drive([(0, peak)], offset)
    step, decay = measure.release(time, edge, drive)
    print(f"release step {100*step:.3f}% of the final drive, time constant {decay*1e9:.3f} ns")
    assert step == pytest.approx(peak/drive[-1], rel=1e-3), f"step {step:.4g}"
    assert decay == pytest.approx(1e-9, rel=1e-2), f"time constant {decay*1e9:.3f} ns"


@pytest.mark.parametrize("first, second, largest", [
    (40e-6, -100e-6, -100e-6), (-100e-6, 40e-6, -100e-6), (100e-6, -40e-6, 100e-6), (-40e-6, 100e-6, 100e-6)])
def test_release_takes_the_largest_excursion_in_both_orders(first, second, largest):
    # a larger pulse after the 15 ns span must be ignored
    time, edge, drive = release_drive([(0, first), (120, second), (600, 3*largest)], -np.sign(largest)*10e-6)
    step, _ = measure.release(time, edge, drive)
    assert step == pytest.approx(largest/drive[-1], rel=1e-2), f"step {step:.4g}, expected {largest/drive[-1]:.4g}"


def test_release_fails_when_the_drive_never_returns():
    time, edge, drive = release_drive([(0, 100e-6)], 10e-6)
    with pytest.raises(waveform.WaveformError, match="does not return"):
        measure.release(time, edge, drive)


# en buffer and pull transitions

EN_SWEEP = np.linspace(0, 3.3, 6601)


def tanh_step(x, middle, width, low=0.0, high=3.3):
    return low + (high - low)*0.5*(1 + np.tanh((x - middle)/width))


def test_tanh_span_is_the_10_to_90_percent_width():
    assert measure.TANH_SPAN == pytest.approx(2*math.atanh(0.8), rel=1e-12)
    assert measure.TANH_SPAN == pytest.approx(math.log(9), rel=1e-12), "2 atanh(0.8) is ln 9"


@pytest.mark.parametrize("middle, width, low, high", [(1.6234, 0.005, 0.0, 3.3), (0.7137, 0.05, 0.2, 1.5)])
def test_transition_recovers_middle_and_width(middle, width, low, high):
    found = measure.transition(EN_SWEEP, tanh_step(EN_SWEEP, middle, width, low, high), low, high)
    print(f"transition at {found[0]:.5f} V, width {found[1]*1e3:.4f} mV")
    assert found[0] == pytest.approx(middle, abs=1e-4), f"middle {found[0]:.5f} V"
    assert found[1] == pytest.approx(width, rel=1e-2), f"width {found[1]*1e3:.4f} mV"


@pytest.mark.parametrize("x, y", [
    (EN_SWEEP, tanh_step(EN_SWEEP, 1.6234, 0.02)[::-1]),
    (EN_SWEEP[:4000], tanh_step(EN_SWEEP[:4000], 2.5, 0.02)),
    (EN_SWEEP[3000:], tanh_step(EN_SWEEP[3000:], 1.45, 0.02)),
], ids=["falling", "stops short", "starts inside"])
def test_transition_fails_on_a_sweep_that_does_not_rise_through_the_step(x, y):
    with pytest.raises(waveform.WaveformError, match="not through it"):
        measure.transition(x, y, 0.0, 3.3)


def test_transition_fails_on_a_falling_x():
    with pytest.raises(waveform.WaveformError, match="rising x"):
        measure.transition(EN_SWEEP[::-1], tanh_step(EN_SWEEP[::-1], 1.6234, 0.02), 0.0, 3.3)


# sink law

SINK_VGS = np.linspace(0, 1.5, 301)


def sink_current(vgs, vds, specific, threshold, slope):
    def forward(v):
        return diode_current(v, specific, threshold, slope)
    return forward(vgs) - forward(vgs - slope*vds)


@pytest.mark.parametrize("law", [(1e-3, 0.5, 1.2), (3e-4, 0.35, 1.4)])
@pytest.mark.parametrize("vds", [0.5, 0.05], ids=["saturated", "linear"])
def test_sink_law_recovers_the_sweep_it_was_built_from(law, vds):
    found = measure.sink_law(SINK_VGS, sink_current(SINK_VGS, vds, *law), vds, THERMAL)
    print(f"sink law Is {found[0]:.4g} A, Vt {found[1]:.4g} V, n {found[2]:.4g}")
    assert found == pytest.approx(law, rel=1e-4), f"fit {found} against the sweep's {law}"


def test_sink_law_fails_on_a_current_it_cannot_fit():
    current = sink_current(SINK_VGS, 0.5, 1e-3, 0.5, 1.2)
    with pytest.raises(waveform.WaveformError, match="misses"):
        measure.sink_law(SINK_VGS, np.where(SINK_VGS > 0.8, 2*current, current), 0.5, THERMAL)


def test_sink_law_fails_without_a_positive_vds():
    with pytest.raises(waveform.WaveformError, match="positive Vds"):
        measure.sink_law(SINK_VGS, sink_current(SINK_VGS, 0.5, 1e-3, 0.5, 1.2), 0.0, THERMAL)


# first stage

# 2 mV steps as in the return_regulator deck's tap sweep, which spans 0.5 V either side; here 0.6 V,
# so that a stage of 400 uS and 60 uA levels to within 0.1% of its limit at both ends
DIFFERENCE = np.linspace(-0.6, 0.6, 601)


def stage_current(difference, gm, limit, offset):
    return limit*np.tanh(gm*(difference - offset)/limit)


@pytest.mark.parametrize("gm, limit, offset", [(400e-6, 60e-6, 0.01), (1e-3, 20e-6, -0.02)])
def test_stage_recovers_transconductance_and_limit(gm, limit, offset):
    found = measure.stage(DIFFERENCE, stage_current(DIFFERENCE, gm, limit, offset))
    print(f"stage gm {found[0]*1e6:.2f} uS, limit {found[1]*1e6:.3f} uA")
    assert found[0] == pytest.approx(gm, rel=0.03), f"gm {found[0]*1e6:.2f} uS"
    assert found[1] == pytest.approx(limit, rel=0.03), f"limit {found[1]*1e6:.3f} uA"


def test_stage_fails_on_positive_feedback():
    with pytest.raises(waveform.WaveformError, match="positive feedback"):
        measure.stage(DIFFERENCE, -stage_current(DIFFERENCE, 400e-6, 60e-6, 0.01))


@pytest.mark.parametrize("difference", [
    DIFFERENCE[DIFFERENCE <= 0.01],
    DIFFERENCE[np.abs(DIFFERENCE) <= 0.1],
], ids=["stops at the middle", "stops at 58% of the limit"])
def test_stage_fails_on_a_sweep_that_has_not_levelled(difference):
    with pytest.raises(waveform.WaveformError, match="not levelled"):
        measure.stage(difference, stage_current(difference, 400e-6, 60e-6, 0.01))


# vref pin charges

PIN_TIME = np.linspace(0, 2e-6, 20001)
PIN_EDGE, PIN_STOP = 0.5e-6, 1.9e-6


def pin_pulse(charge, tau, delay=0.0):
    start = PIN_EDGE + delay
    return np.where(PIN_TIME >= start, charge/tau*np.exp(-np.maximum(PIN_TIME - start, 0)/tau), 0.0)


@pytest.mark.parametrize("charge", [2e-12, -2e-12])
def test_pin_charges_of_one_pulse(charge):
    first, second = measure.pin_charges(PIN_TIME, pin_pulse(charge, 20e-9), PIN_EDGE, PIN_STOP)
    print(f"first part {first[0]*1e12:.4f} pC in {first[1]*1e9:.3f} ns, second {second[0]*1e12:.4f} pC")
    assert first == pytest.approx((charge, 20e-9), rel=0.02), f"first part {first}"
    assert abs(second[0]) < 1e-3*abs(charge), f"second part {second[0]:g} C after a single pulse"


@pytest.mark.parametrize("sign", [1, -1])
def test_pin_charges_of_a_pulse_and_a_slower_return(sign):
    current = sign*(pin_pulse(2e-12, 20e-9) + pin_pulse(-1.2e-12, 150e-9, delay=50e-9))
    first, second = measure.pin_charges(PIN_TIME, current, PIN_EDGE, PIN_STOP)
    print(f"first part {first[0]*1e12:.4f} pC, second {second[0]*1e12:.4f} pC")
    assert first[0] + second[0] == pytest.approx(sign*0.8e-12, rel=1e-2), "net charge"
    assert np.sign(first[0]) == sign, f"first part {first[0]:g} C against a pulse of sign {sign}"
    assert np.sign(second[0]) == -sign, f"second part {second[0]:g} C against a return of sign {-sign}"


@pytest.mark.parametrize("sign", [1, -1])
def test_pin_charges_of_two_separate_parts(sign):
    # the return starts 200 ns after the edge, when the first pulse has fallen to exp(-10)
    current = sign*(pin_pulse(2e-12, 20e-9) + pin_pulse(-1.2e-12, 150e-9, delay=200e-9))
    first, second = measure.pin_charges(PIN_TIME, current, PIN_EDGE, PIN_STOP)
    print(f"first part {first[0]*1e12:.4f} pC in {first[1]*1e9:.2f} ns, second {second[0]*1e12:.4f} pC in {second[1]*1e9:.2f} ns")
    assert first == pytest.approx((sign*2e-12, 20e-9), rel=0.01), f"first part {first}"
    assert second == pytest.approx((-sign*1.2e-12, 350e-9), rel=0.01), f"second part {second}"


def test_pin_charges_fail_on_zero_current():
    with pytest.raises(waveform.WaveformError, match="no charge"):
        measure.pin_charges(PIN_TIME, np.zeros_like(PIN_TIME), PIN_EDGE, PIN_STOP)


def test_pin_current_of_a_held_vref_is_its_source_current():
    time = np.linspace(0, 100e-9, 101)
    found = blocks.pin_current({"time": time, "v(vref)": np.full_like(time, 1.1)})
    assert found == pytest.approx(np.full_like(time, 10e-6), rel=1e-9), "0.1 V across 10 kOhm into the pin"


def test_pin_current_of_a_rising_vref_leaves_through_its_capacitance():
    # vref rising from 1.2 V at 2 V/us: 5 pF draws 10 uA out of the pin, and 10 kOhm 200 A/s times t
    time = np.linspace(0, 100e-9, 101)
    found = blocks.pin_current({"time": time, "v(vref)": 1.2 + 2e6*time})
    assert found[0] == pytest.approx(-10e-6, rel=1e-9), f"{found[0]:g} A at the start of the ramp"
    assert found == pytest.approx(-10e-6 - 200*time, rel=1e-9), "capacitive and resistive currents"


# missing and garbled inputs

VSG = np.linspace(0.2, 1.0, 41)
RATIO = np.linspace(0.2, 2.5, 20)
SWEEP = np.linspace(0, 1.5, 1501)
FREQUENCY = np.logspace(2, 9, 281)
TIME = np.linspace(0, 3e-6, 3001)
RTOP = rtop_wakes(TIME, [(1e-6, 0.15, 0.3e-6, 5e6, 3e-6)])
GROUND, LEVEL = detector_run(TIME, 2.2e-6)
PULSE_TIME, PULSE_EDGE, PULSE = release_drive([(0, 100e-6)], -10e-6)


def with_nan(values, index):
    values = np.array(values)
    values[index] = np.nan
    return values


NAN_CASES = [
    pytest.param(lambda: measure.diode_law(VSG, with_nan(diode_current(VSG, 5e-7, 0.45, 1.35), 20), THERMAL),
                 id="diode_law"),
    pytest.param(lambda: measure.capacitance(complex(np.nan, 1e-5), 1e6), id="capacitance admittance"),
    pytest.param(lambda: measure.capacitance(3e-6 + 1e-5j, np.nan), id="capacitance frequency"),
    pytest.param(lambda: measure.loop_crossing(FREQUENCY, with_nan(two_pole_loop(FREQUENCY, 1.37e6, 60), 100)),
                 id="loop_crossing"),
    pytest.param(lambda: measure.cascode_bias(RATIO, with_nan(0.45 + 0.25*np.sqrt(RATIO), 3)),
                 id="cascode_bias"),
    pytest.param(lambda: measure.compliance(SWEEP, with_nan(1e-3*(1 - np.exp(-(1.5 - SWEEP)/0.05)), 1384), 1.5),
                 id="compliance"),
    pytest.param(lambda: measure.ramp(TIME, with_nan(RTOP, 1320), 1e-6, 1.2),
                 id="ramp"),
    pytest.param(lambda: measure.landing(TIME, with_nan(np.zeros_like(TIME), 1100), 1e-6, 0.15e-6),
                 id="landing"),
    pytest.param(lambda: measure.decay_time(TIME, np.full_like(TIME, np.nan), 1e-6), id="decay_time"),
    pytest.param(lambda: measure.trip(TIME, with_nan(GROUND, 2210), LEVEL, 1.5e-6, 10e-6),
                 id="trip"),
    pytest.param(lambda: measure.charge_time(TIME, with_nan(np.ones_like(TIME), 500), 0, 1e-6),
                 id="charge_time"),
    pytest.param(lambda: measure.memory(0.4e-6, 0.5e-6, (0.1e-6, np.nan), (1e-6, 0.4e-6)), id="memory"),
    pytest.param(lambda: measure.diode_law_current(np.nan, 5e-7, 0.45, 1.35, THERMAL), id="diode_law_current"),
    pytest.param(lambda: measure.trip(TIME, GROUND, LEVEL, 1.5e-6, 10e-6, share=np.nan), id="trip share"),
    pytest.param(lambda: measure.transition(EN_SWEEP, with_nan(tanh_step(EN_SWEEP, 1.6234, 0.02), 3247), 0.0, 3.3),
                 id="transition"),
    pytest.param(lambda: measure.sink_law(SINK_VGS, with_nan(sink_current(SINK_VGS, 0.5, 1e-3, 0.5, 1.2), 200),
                                          0.5, THERMAL), id="sink_law"),
    pytest.param(lambda: measure.stage(DIFFERENCE, with_nan(stage_current(DIFFERENCE, 400e-6, 60e-6, 0.01), 150)),
                 id="stage"),
    pytest.param(lambda: measure.pin_charges(PIN_TIME, with_nan(pin_pulse(2e-12, 20e-9), 5100), PIN_EDGE, PIN_STOP),
                 id="pin_charges"),
    pytest.param(lambda: measure.release(PULSE_TIME, PULSE_EDGE, with_nan(PULSE, 1010)), id="release"),
]


@pytest.mark.parametrize("measurement", NAN_CASES)
def test_a_nan_sample_fails_with_a_waveform_error(measurement):
    with pytest.raises(waveform.WaveformError):
        measurement()


FEW_CASES = [
    pytest.param(lambda: measure.diode_law(VSG[:9], diode_current(VSG[:9], 5e-7, 0.45, 1.35), THERMAL),
                 id="diode_law"),
    pytest.param(lambda: measure.cascode_bias(RATIO[:4], 0.45 + 0.25*np.sqrt(RATIO[:4])), id="cascode_bias"),
    pytest.param(lambda: measure.loop_crossing(FREQUENCY[:1], two_pole_loop(FREQUENCY[:1], 1.37e6, 60)),
                 id="loop_crossing"),
    pytest.param(lambda: measure.loop_crossing(FREQUENCY[:0], two_pole_loop(FREQUENCY[:0], 1.37e6, 60)),
                 id="loop_crossing empty"),
    pytest.param(lambda: measure.compliance(SWEEP[:1], np.ones(1), 1.5), id="compliance"),
    pytest.param(lambda: measure.ramp(TIME[::400], RTOP[::400], 1e-6, 1.2), id="ramp"),
    pytest.param(lambda: measure.decay_time(TIME[:2], np.ones(2), 1e-6), id="decay_time"),
    pytest.param(lambda: measure.charge_time(TIME[:1], np.ones(1), 0, 1e-6), id="charge_time"),
    pytest.param(lambda: measure.transition(EN_SWEEP[::800], tanh_step(EN_SWEEP[::800], 1.6234, 0.5), 0.0, 3.3),
                 id="transition"),
    pytest.param(lambda: measure.sink_law(SINK_VGS[::35], sink_current(SINK_VGS[::35], 0.5, 1e-3, 0.5, 1.2),
                                          0.5, THERMAL), id="sink_law"),
    pytest.param(lambda: measure.stage(DIFFERENCE[::70], stage_current(DIFFERENCE[::70], 400e-6, 60e-6, 0.01)),
                 id="stage"),
    pytest.param(lambda: measure.pin_charges(PIN_TIME[::2500], pin_pulse(2e-12, 20e-9)[::2500], PIN_EDGE, PIN_STOP),
                 id="pin_charges"),
    pytest.param(lambda: measure.release(TIME[::1000], 1e-6, np.ones(4)), id="release"),
]


@pytest.mark.parametrize("measurement", FEW_CASES)
def test_too_few_points_fail_with_a_waveform_error(measurement):
    with pytest.raises(waveform.WaveformError):
        measurement()


# block decks

def test_deck_follows_the_title_with_includes_and_parameters(tmp_path):
    (tmp_path/"blocks").mkdir()
    template = tmp_path/"blocks/probe.spice"
    template.write_text("probe block\n.include ../shared/plate.spice\n.include /opt/cells.spice\nR1 a 0 {iref}\n.end\n")
    values = {"iref": 1.23456789e-5, "vsg": 0.8}
    lines = blocks.deck(template, "/kit/corner.lib", "/cells/netlist.spice", values).splitlines()
    assert lines[:3] == ["probe block", ".include /kit/corner.lib", ".include /cells/netlist.spice"], \
        "title, then the header and netlist includes"
    assert lines[3:7] == [".param iref=1.23456789e-05", ".csparam iref=1.23456789e-05",
                          ".param vsg=0.8", ".csparam vsg=0.8"], "each parameter as .param and .csparam"
    assert lines[7] == ".csparam vdd_value={vdd}", "supply handed to the control block"
    assert f".include {tmp_path/'shared/plate.spice'}" in lines, "the relative include was not made absolute"
    assert ".include /opt/cells.spice" in lines, "an absolute include was changed"
    assert lines.index("R1 a 0 {iref}") > lines.index(".csparam vsg=0.8"), "template body after the parameters"


def test_deck_includes_of_every_block_template_exist():
    for template in sorted(blocks.DECKS.glob("*.spice")):
        text = blocks.deck(template, "/kit/corner.lib", "/cells/netlist.spice", {})
        for path in re.findall(r"^\.include\s+(\S+)", text, re.M)[2:]:
            assert Path(path).is_absolute() and Path(path).is_file(), f"{template.name} includes {path}"


# block figures

LOG = """\
Circuit: vtoi block loaded by the mirror

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rtop_hold = 1.201862e+00
rtop = 1.200513e+00
iref = 1.000427e-05
"""


def test_figures_read_every_printed_value():
    values = blocks.figures(LOG, "vtoi")
    assert values == {"rtop_hold": 1.201862, "rtop": 1.200513, "iref": 1.000427e-05}
    assert blocks.need(values, ["rtop", "iref"], "vtoi") == [1.200513, 1.000427e-05], "need keeps the order asked"


@pytest.mark.parametrize("value", ["1.2.3", "high"])
def test_figures_fail_on_a_value_that_is_not_a_number(value):
    with pytest.raises(blocks.BlockError, match="not a finite number"):
        blocks.figures(LOG + f"tap = {value}\n", "vtoi")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_figures_fail_on_a_value_that_is_not_finite(value):
    with pytest.raises(blocks.BlockError):
        blocks.figures(LOG + f"tap = {value}\n", "vtoi")


def test_figures_fail_on_a_figure_printed_twice():
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.figures(LOG + LOG, "vtoi")


def test_need_names_every_missing_figure():
    with pytest.raises(blocks.BlockError, match="did not print tap, supply"):
        blocks.need(blocks.figures(LOG, "vtoi"), ["rtop", "tap", "supply"], "vtoi")


# wrdata files

def test_phasors_pair_real_and_imaginary_columns(tmp_path):
    path = tmp_path/"tian.txt"
    rows = [[1e3, 0.5, -0.25, 1e-6, 2e-6], [1e4, 0.4, -0.3, 3e-6, 4e-6]]
    write(path, ["frequency", "v(x)", "v(x)", "i(vi)", "i(vi)"], rows)
    frequency, (voltage, current) = blocks.phasors(path, 2)
    assert list(frequency) == [1e3, 1e4]
    assert list(voltage) == [0.5 - 0.25j, 0.4 - 0.3j]
    assert list(current) == [1e-6 + 2e-6j, 3e-6 + 4e-6j]


@pytest.mark.parametrize("rows", ["1 2 3 4\n2 3 4 5\n", "1 2 3\n2 nan 4\n", "1 2 3\n2 3\n", "1 2 3\n2 x 4\n"],
                         ids=["four columns", "nan", "short row", "text"])
def test_columns_fail_on_a_garbled_file(tmp_path, rows):
    path = tmp_path/"diode.txt"
    path.write_text("v-sweep i(vd) v(pgate)\n" + rows)
    with pytest.raises(waveform.WaveformError):
        blocks.columns(path, 2)


def test_columns_fail_on_a_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no data"):
        blocks.columns(tmp_path/"absent.txt", 2)


# wake, rewake, ramp and quiescent currents

def pwl(source, supply=1.5):
    """Knots and levels of one of the bench's PWL sources, with vdd at supply."""
    fields = [float(field.replace("{vdd}", str(supply)).replace("u", "e-6")) for field in source[4:-1].split()]
    return fields[0::2], fields[1::2]


# en crosses vdd/2 halfway along its 5 ns edges and at RAMP_CROSSING on its ramp, and the ramp's
# on-phase lasts to the end of the run
MAIN_EDGES = [bench.WAKE_EDGE + 2.5e-9, bench.REWAKE_EDGE + 2.5e-9, bench.RAMP_CROSSING]
MAIN_SLEEPS = [bench.SLEEP_EDGE + 2.5e-9, 20e-6 + 2.5e-9, bench.RAMP_STOP + 1e-9]


def main_run(taus, finals=(1e-3, 1e-3, 1e-3), quiescent=(50e-6, 55e-6)):
    # a first-order drive after each rising en crossing, quiescent current stepped with the reference
    time = np.linspace(0, bench.RAMP_STOP, 36001)
    en = np.interp(time, *pwl(bench.EN_MAIN))
    drive = np.zeros_like(time)
    for edge, sleep, tau, final in zip(MAIN_EDGES, MAIN_SLEEPS, taus, finals):
        on = (time >= edge) & (time < sleep)
        drive[on] = final*(1 - np.exp(-(time[on] - edge)/tau))
    biases = {f"i(v.xloads.vbias{n})": np.full_like(time, n*10e-6) for n in range(1, 5)}
    own = np.where(time < bench.STOP, *quiescent)
    return {"time": time, "v(en)": en, "i(vdrive)": drive, "v(ret)": np.full_like(time, 0.5),
            "v(top)": np.full_like(time, 1.2), **biases, "i(vdd)": -(drive + sum(biases.values()) + own)}


@pytest.mark.parametrize("wake_tau, rewake_tau", [(100e-9, 60e-9), (60e-9, 100e-9)])
def test_main_figures_settle_after_both_en_edges(wake_tau, rewake_tau):
    figures = bench.main_figures(main_run((wake_tau, rewake_tau, 80e-9)))
    wake, rewake = figures["wake"]["settling"], figures["rewake"]["settling"]
    print(f"wake {wake*1e9:.2f} ns, rewake {rewake*1e9:.2f} ns")
    assert wake == pytest.approx(wake_tau*math.log(1000), rel=2e-3), f"wake {wake*1e9:.2f} ns"
    assert rewake == pytest.approx(rewake_tau*math.log(1000), rel=2e-3), f"rewake {rewake*1e9:.2f} ns"


def test_main_figures_read_the_ramp_from_the_third_en_crossing():
    figures = bench.main_figures(main_run((100e-9, 60e-9, 150e-9)))
    ramp = figures["ramp"]["settling"]
    print(f"ramp {ramp*1e9:.2f} ns")
    assert ramp == pytest.approx(150e-9*math.log(1000), rel=2e-3), f"ramp {ramp*1e9:.2f} ns"
    assert figures["wake"]["settling"] == pytest.approx(100e-9*math.log(1000), rel=2e-3), "wake read from another edge"


def test_rewake_settles_against_the_first_on_phase():
    # A rewake 0.05% above the first on-phase leaves the band of the first phase's final value
    # at tau ln(1/(1 - 0.999/1.0005)), about tau ln(667), where its own final would give tau ln(1000).
    figures = bench.main_figures(main_run((100e-9, 60e-9, 80e-9), finals=(1e-3, 1.0005e-3, 1e-3)))
    rewake = figures["rewake"]["settling"]
    expected = 60e-9*math.log(1/(1 - 0.999/1.0005))
    assert rewake == pytest.approx(expected, rel=2e-3), f"rewake {rewake*1e9:.2f} ns against {expected*1e9:.2f} ns"


def test_wake_fails_when_the_drive_stays_off():
    wave = main_run((100e-9, 60e-9, 80e-9), finals=(0.0, 0.0, 0.0))
    with pytest.raises(bench.BenchError, match="did not turn on"):
        bench.wake(wave, 1, bench.SLEEP_EDGE)
    with pytest.raises(bench.BenchError, match="did not turn on"):
        bench.main_figures(wave)


def test_quiescent_is_the_supply_less_every_output():
    wave = main_run((100e-9, 60e-9, 80e-9))
    found = bench.quiescent(wave, bench.WAKE_EDGE, bench.SLEEP_EDGE)
    stepped = bench.quiescent(wave, bench.STOP, bench.STEP_SETTLED)
    assert found == pytest.approx(50e-6, rel=1e-9), f"quiescent {found*1e6:.3f} uA"
    assert stepped == pytest.approx(55e-6, rel=1e-9), f"stepped quiescent {stepped*1e6:.3f} uA"
    figures = bench.main_figures(wave)
    assert figures["quiescent_ua"] == pytest.approx(50, rel=1e-9), "main figures' quiescent current"
    assert figures["stepped_quiescent_ua"] == pytest.approx(55, rel=1e-9), "main figures' stepped quiescent current"


def test_wake_reports_the_peaks_after_its_edge():
    # The drive holds 50% above its final value for 50 ns and then settles from above, in
    # 50 ns + tau ln(500). Before the edge every signal sits above its peak after it.
    time = np.linspace(0, bench.ONE_STOP, 6001)
    edge = bench.WAKE_EDGE + 2.5e-9
    age = time - edge
    after = age >= 0
    overshoot = np.minimum(0.5*np.exp(-(age - 50e-9)/TAU), 0.5)
    wave = {
        "time": time,
        "v(en)": np.interp(time, *pwl(bench.EN_ONE)),
        "i(vdrive)": np.where(after, 1e-3*(1 + overshoot), 2e-3),
        "v(ret)": np.where(after, 0.5 + np.where((age > 0.1e-6) & (age < 0.2e-6), 0.12, 0.0), 0.9),
        "v(top)": np.where(after, 1.2 + np.where((age > 0.05e-6) & (age < 0.15e-6), 0.15, 0.0), 1.6),
    }
    found = bench.wake(wave, 1, bench.ONE_STOP)
    print(f"wake {found['settling']*1e9:.2f} ns, drive peak {found['peak_ma']:.4f} mA, "
          f"ret {found['ret_peak_v']:.4f} V, top {found['top_peak_v']:.4f} V")
    assert found["settling"] == pytest.approx(50e-9 + TAU*math.log(500), rel=2e-3), "settling from above"
    assert found["peak_ma"] == pytest.approx(1.5, rel=1e-9), f"drive peak {found['peak_ma']:.4f} mA"
    assert found["ret_peak_v"] == pytest.approx(0.62, rel=1e-9), f"ret peak {found['ret_peak_v']:.4f} V"
    assert found["top_peak_v"] == pytest.approx(1.35, rel=1e-9), f"top peak {found['top_peak_v']:.4f} V"


# sleep leakage

def test_leakage_keeps_a_measured_sleep_current():
    assert blocks.leakage(2.8e-9, "control_sleep") == 2.8e-9


def test_leakage_keeps_a_small_negative_current(capsys):
    # the mirror's sleep current at the cold 3.6 V crossing with the capacitors at wcs
    assert blocks.leakage(-3.6e-12, "mirror_sleep") == -3.6e-12
    assert "kept as it is" in capsys.readouterr().out


@pytest.mark.parametrize("value", [-2e-9, -1e-6])
def test_leakage_fails_on_a_current_into_the_supply(value):
    with pytest.raises(blocks.BlockError, match="out of the block into its supply"):
        blocks.leakage(value, "mirror_sleep")
