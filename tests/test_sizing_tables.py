# Table builder without ngspice

import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import ngspice, tables  # noqa: E402
from sizing.corners import CORNERS  # noqa: E402
from sizing.lookup import GM_ID_COLUMNS, DeviceTable, write_table  # noqa: E402


def test_pmos_deck_sweeps_negative_with_one_thread():
    deck = tables.gm_id_deck("sg13_hv_pmos", CORNERS["slow_hot"], 2.0)
    assert deck.startswith("* gm/ID sweep sg13_hv_pmos")
    assert "set num_threads=1" in deck
    assert "cornerMOShv.lib mos_ss" in deck
    assert "option temp=85" in deck
    assert "vd d 0 -1.0" in deck
    assert "dc vg 0 -3.3 -0.005" in deck
    assert "xm d g 0 0 sg13_hv_pmos w=10.0u l=2.0u" in deck


def test_delay_deck_uses_corner_supply():
    deck = tables.delay_deck(CORNERS["fast_hot"], 2.0, 100.0)
    assert "set num_threads=1" in deck
    assert "vdd vdd 0 3.6" in deck
    assert "method=gear" in deck
    assert deck.count("sg13_hv_nmos w=2.0u l=0.45u") == len(tables.LOADS_PF)
    assert deck.count("sg13_hv_pmos w=5.0u l=0.4u") == len(tables.LOADS_PF)


def fake_sweep(device, currents, gm):
    instance = tables.device_instance(device)
    count = len(currents)
    data = {"v-sweep": list(np.linspace(0, -0.01 * (count - 1), count))}
    values = {"ids": currents, "gm": gm, "gds": [value * 0.01 for value in currents],
              "vdss": [-0.1] * count, "cgg": [2e-14] * count}
    for name in tables.OP_PARAMETERS:
        data[f"@{instance}[{name}]"] = list(values[name])
    return data


def test_sweep_rows_convert_units_and_drop_leakage_points():
    currents = [-1e-15] + [1e-6 * (index + 1) for index in range(12)]
    gm = [1e-9] + [1e-5] * 12
    rows = tables.gm_id_rows("sg13_hv_pmos", CORNERS["typical"], 2.0, fake_sweep("sg13_hv_pmos", currents, gm))
    assert len(rows) == 12
    first = dict(zip(GM_ID_COLUMNS, rows[0]))

    # 1 uA in W 10 um is 0.1 uA/um, gm/ID = 10 uS / 1 uA = 10 /V, so vdsat = 0.2 V
    assert first["vgs_v"] == "0.0100"
    assert float(first["id_w_ua_um"]) == pytest.approx(0.1)
    assert float(first["gm_id_per_v"]) == pytest.approx(10.0)
    assert float(first["vdsat_v"]) == pytest.approx(0.2)
    assert float(first["vdss_v"]) == pytest.approx(0.1)
    assert float(first["cgg_w_ff_um"]) == pytest.approx(2.0)


def test_sweep_with_too_few_points_fails():
    with pytest.raises(ngspice.SimulationError, match="usable points"):
        tables.gm_id_rows("sg13_hv_nmos", CORNERS["typical"], 2.0,
                          fake_sweep("sg13_hv_nmos", [-1e-12] * 20, [1e-9] * 20))


def ramp(times, start, stop, low, high):
    return np.interp(times, [start, stop], [low, high])


def synthetic_waveforms(corner, half_ns, fall_delay_ns, rise_delay_ns, settle=True):
    vdd = corner.vdd
    edge = tables.EDGE_NS
    start = tables.DELAY_START_NS
    times = np.linspace(0, start + 2 * half_ns, 20001) * 1e-9
    rising = ramp(times, start * 1e-9, (start + edge) * 1e-9, 0, vdd)
    falling = ramp(times, (start + half_ns) * 1e-9, (start + half_ns + edge) * 1e-9, 0, vdd)
    data = {"time": list(times), "v(in)": list(rising - falling)}

    # output edges 2 ns long, centred at the wanted delay after the input midpoint
    fall_mid = (start + edge / 2 + fall_delay_ns) * 1e-9
    rise_mid = (start + half_ns + edge / 2 + rise_delay_ns) * 1e-9
    low = 0.0 if settle else 0.2 * vdd
    down = ramp(times, fall_mid - 1e-9, fall_mid + 1e-9, 0, vdd - low)
    up = ramp(times, rise_mid - 1e-9, rise_mid + 1e-9, 0, vdd - low)
    for index in range(len(tables.LOADS_PF)):
        data[f"v(out{index})"] = list(vdd - down + up)
    return data


def test_delay_rows_measure_both_edges():
    corner = CORNERS["slow_cold"]
    rows = tables.delay_rows(corner, 2.0, 200.0, synthetic_waveforms(corner, 200.0, 3.0, 7.0), "test deck")
    assert len(rows) == len(tables.LOADS_PF)
    for row in rows:
        rise, fall = float(row[6]), float(row[7])
        assert rise == pytest.approx(7.0, abs=0.02)
        assert fall == pytest.approx(3.0, abs=0.02)


def test_delay_rows_reject_an_unsettled_output():
    corner = CORNERS["typical"]
    with pytest.raises(ngspice.SimulationError, match="did not settle"):
        tables.delay_rows(corner, 2.0, 200.0, synthetic_waveforms(corner, 200.0, 3.0, 7.0, settle=False), "deck")


def test_read_wrdata(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep  @n.xm.nsg13_hv_nmos[ids]\n 0.0 1.0e-12\n 5.0e-03 2.0e-12\n")
    data = ngspice.read_wrdata(path)
    assert data["v-sweep"] == [0.0, 0.005]
    assert data["@n.xm.nsg13_hv_nmos[ids]"] == [1e-12, 2e-12]

    path.write_text(" v-sweep  i(vd)\n 0.0\n")
    with pytest.raises(ngspice.SimulationError, match="line 2"):
        ngspice.read_wrdata(path)
    with pytest.raises(ngspice.SimulationError, match="no data file"):
        ngspice.read_wrdata(tmp_path / "absent.dat")


def test_missing_kit_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.check_kit()


def test_at_most_two_runs_at_once(monkeypatch):
    running = 0
    peak = 0
    lock = threading.Lock()

    def fake_run(deck):
        nonlocal running, peak
        with lock:
            running += 1
            peak = max(peak, running)
        time.sleep(0.02)
        with lock:
            running -= 1
        return deck

    monkeypatch.setattr(ngspice, "run_deck", fake_run)
    outputs = ngspice.run_all([f"deck{index}" for index in range(8)], "test runs")
    assert outputs == [f"deck{index}" for index in range(8)]
    assert peak == 2


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "sg13_hv_nmos_typical.csv"
    rows = [["typical", "sg13_hv_nmos", "1", f"{0.5 + 0.02 * step:.4f}", f"{0.0001 * step**2:.6e}",
             f"{100 / step:.6e}", "0.1", f"{0.02 * step:.6e}", f"{0.02 * step:.6e}", "2"] for step in range(1, 30)]
    write_table(path, GM_ID_COLUMNS, rows, "round trip")
    assert path.read_text().startswith("# generated by python3 -m sizing tables; do not edit\n")
    table = DeviceTable(path, "sg13_hv_nmos", "typical")
    assert table.lengths == [1.0]
