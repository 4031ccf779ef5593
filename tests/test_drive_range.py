# Drive range reading and judgement

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sweep.drive_range import (  # noqa: E402
    CONFIG, SWEEPS, NoValue, drive_limits, highest_passing, read_sweep, summary, worst,
)
from sweep.runs import (  # noqa: E402
    GarbledLogError, MissingLogError, NotReportedError, SweepError, load_config,
)

AXES = {"vdd": ["3.0", "3.6"], "temp": ["-20", "85"]}
RUN = "i_drive=0.00099976\ndrive_error_pct = {}\nreturn_error_mv = -0.1084\n"


def write_runs(folder, corner, values):
    for name, value in values.items():
        run = folder / f"{corner}_{name}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(RUN.format(value))
    return folder


FOUR_RUNS = {
    "temp_-20.0_vdd_3.0": "-0.0120493",
    "temp_-20.0_vdd_3.6": "-0.005963",
    "temp_85.0_vdd_3.0": "-0.0143751",
    "temp_85.0_vdd_3.6": "-0.00573287",
}


def test_sweep_read_by_folder_name(tmp_path):
    values = read_sweep(write_runs(tmp_path, "slow_cold", FOUR_RUNS), "slow_cold", AXES)
    assert values == {(3.0, -20.0): -0.0120493, (3.6, -20.0): -0.005963,
                      (3.0, 85.0): -0.0143751, (3.6, 85.0): -0.00573287}


def test_plate_sweep_keyed_by_supply_then_arm(tmp_path):
    runs = {"plate_arm_1800.0_vdd_3.0": "-0.01", "plate_arm_2400.0_vdd_3.0": "-1.8"}
    axes = {"vdd": ["3.0"], "plate_arm": ["1800", "2400"]}
    assert read_sweep(write_runs(tmp_path, "typical", runs), "typical", axes) == {
        (3.0, 1800.0): -0.01, (3.0, 2400.0): -1.8}


def test_missing_run_raises(tmp_path):
    runs = dict(FOUR_RUNS)
    del runs["temp_85.0_vdd_3.6"]
    with pytest.raises(MissingLogError, match="lacks the runs at vdd=3.6 temp=85"):
        read_sweep(write_runs(tmp_path, "typical", runs), "typical", AXES)


def test_missing_folder_and_extra_run_raise(tmp_path):
    with pytest.raises(MissingLogError):
        read_sweep(tmp_path / "absent", "typical", AXES)
    write_runs(tmp_path, "typical", FOUR_RUNS)
    (tmp_path / "typical_temp_27.0_vdd_3.0").mkdir()
    with pytest.raises(SweepError, match="outside the sweep"):
        read_sweep(tmp_path, "typical", AXES)


def test_run_folder_without_log_raises(tmp_path):
    write_runs(tmp_path, "typical", FOUR_RUNS)
    (tmp_path / "typical_temp_85.0_vdd_3.6" / "run.log").unlink()
    with pytest.raises(MissingLogError, match="run.log is missing"):
        read_sweep(tmp_path, "typical", AXES)


@pytest.mark.parametrize("name", ["typical_temp_85.0_vdd_3.x", "typical_vdd_3.6_temp_85.0", "fast_hot_temp_85.0_vdd_3.6"])
def test_unparsed_folder_name_raises(tmp_path, name):
    write_runs(tmp_path, "typical", FOUR_RUNS)
    (tmp_path / name).mkdir()
    with pytest.raises(GarbledLogError, match="the name is not typical"):
        read_sweep(tmp_path, "typical", AXES)


def test_garbled_figure_raises(tmp_path):
    runs = dict(FOUR_RUNS, **{"temp_85.0_vdd_3.0": "0.0-1"})
    with pytest.raises(GarbledLogError, match="drive_error_pct is not a number"):
        read_sweep(write_runs(tmp_path, "typical", runs), "typical", AXES)


def test_failed_run_gives_no_value(tmp_path):
    write_runs(tmp_path, "typical", FOUR_RUNS)
    (tmp_path / "typical_temp_-20.0_vdd_3.0" / "run.log").write_text(
        "Warning: singular matrix:  check node xdut.xcore.xvtoi.o2x\n"
        "Error: Transient op failed, timestep too small\n"
        "Error: &drive_error_pct: no such variable.\ndrive_error_pct = \n")
    value = read_sweep(tmp_path, "typical", AXES)[3.0, -20.0]
    assert isinstance(value, NoValue) and value.reason == "ngspice failed"
    assert "timestep too small" in value.message


def test_figure_never_printed_gives_no_value(tmp_path):
    write_runs(tmp_path, "typical", FOUR_RUNS)
    (tmp_path / "typical_temp_85.0_vdd_3.0" / "run.log").write_text("quiescent_ua = 296.66\n")
    value = read_sweep(tmp_path, "typical", AXES)[3.0, 85.0]
    assert isinstance(value, NoValue) and value.reason == "not reported"


def test_limits_from_the_configuration():
    assert drive_limits(load_config(CONFIG)) == (-1.0, 1.0)


def test_limits_without_binding_row_raise():
    config = {"spec": [{"figure": "dc.drive_error_pct", "min": -1.0, "max": 1.0, "samples": 30}]}
    with pytest.raises(SweepError, match="no binding row"):
        drive_limits(config)


# drive errors of four corners against plate resistance, made up
PLATE = {
    1800: [-0.01, -0.008, -0.016, -0.014],
    1900: [-0.011, -0.008, -0.024, -0.022],
    2000: [-0.013, -0.009, -0.99, -0.096],
    2100: [-0.018, -0.01, -1.2, -0.64],
    2200: [-0.07, -0.011, 0.5, -2.8],
}


@pytest.mark.parametrize("order", [list(PLATE), list(PLATE)[::-1]], ids=["ascending", "descending"])
def test_highest_passing_resistance(order):
    assert highest_passing({ohms: PLATE[ohms] for ohms in order}, -1.0, 1.0) == 2000


def test_highest_passing_stops_at_first_failure_and_holds_both_limits():
    assert highest_passing({1800: [0.2], 1900: [1.01], 2000: [0.3]}, -1.0, 1.0) == 1800
    assert highest_passing({1800: [-1.0], 1900: [1.0], 2000: [-1.0001]}, -1.0, 1.0) == 1900


def test_no_figure_never_passes():
    assert highest_passing({1800: [0.1], 1900: [0.1, None], 2000: [0.1]}, -1.0, 1.0) == 1800
    assert highest_passing({1800: [None]}, -1.0, 1.0) is None


def test_resistance_without_figures_raises():
    with pytest.raises(SweepError):
        highest_passing({1800: []}, -1.0, 1.0)


WORST = [(("typical", 3.0, 27.0), -0.0097), (("slow_hot", 3.0, 85.0), -0.0157), (("fast_hot", 3.6, 85.0), 0.0057)]


@pytest.mark.parametrize("order", [WORST, WORST[::-1]], ids=["as listed", "reversed"])
def test_worst_is_farthest_from_zero(order):
    assert worst(dict(order)) == (("slow_hot", 3.0, 85.0), -0.0157)


def test_worst_positive_beats_smaller_negative():
    assert worst({"a": -0.4, "b": 0.5})[1] == 0.5
    assert worst({"b": 0.5, "a": -0.4})[1] == 0.5


def test_worst_of_nothing_or_a_gap_raises():
    with pytest.raises(SweepError):
        worst({})
    with pytest.raises(NotReportedError):
        worst({"a": 0.1, "b": None})


def made_up_sweeps(supply_gap=False):
    corners = ["typical", "slow_hot"]
    supply = {("typical", 3.0, 27.0): -0.0097, ("slow_hot", 3.0, 85.0): -0.0157,
              ("typical", 3.6, -20.0): 0.003, ("slow_hot", 3.6, -20.0): -0.004}
    if supply_gap:
        supply["typical", 3.6, -20.0] = NoValue("ngspice failed", "log: ngspice failed: Error: timestep too small")
    plate = {"typical": {1800.0: -0.01, 1900.0: -0.02, 2000.0: -0.4},
             "slow_hot": {1800.0: -0.016, 1900.0: -0.68, 2000.0: -2.9}}
    return supply, plate, corners


def test_summary_names_resistance_worst_and_first_failure():
    text = summary(*made_up_sweeps(), -1.0, 1.0)
    assert "1.9 kOhm is the highest swept plate resistance" in text
    assert "worst drive error is -0.0157 % (slow_hot at 3.0 V, 85 C)" in text
    assert "At 2 kOhm, the drive error is -2.9 % at slow_hot." in text


def test_summary_states_a_gap_over_supply_and_temperature():
    text = summary(*made_up_sweeps(supply_gap=True), -1.0, 1.0)
    assert "worst drive error of the runs that gave one is -0.0157 %" in text
    assert "The runs of typical at 3.6 V, -20 C gave no drive error (ngspice failed)" in text


def test_sweeps_cover_the_specified_points():
    assert SWEEPS["supply"] == {"vdd": ["3.0", "3.3", "3.6"], "temp": ["-20", "27", "85"]}
    assert SWEEPS["plate"]["vdd"] == ["3.0"]
    assert [float(arm) for arm in SWEEPS["plate"]["plate_arm"]] == list(range(1800, 2401, 100))
