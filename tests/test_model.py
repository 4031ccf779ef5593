# Model fit and measurement tests

import math

import numpy as np
import pytest

from model import bench, waveform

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
