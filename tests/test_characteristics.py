# Characteristics and average-current record tests

import pytest

from sweep import average_current, characteristics
from sweep.runs import LogError, SweepError


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.mark.parametrize("order", [[-0.3, 0.4], [0.4, -0.3]])
def test_mismatch_bounds_in_both_orders(order):
    rows = [{"row": "drive_accuracy_mismatch", "value": str(value)} for value in order]
    rows.append({"row": "return_error", "value": "9"})
    assert characteristics.mismatch_values(rows, "drive_accuracy_mismatch") == (-0.3, 0.4)


def test_mismatch_row_missing_raises():
    with pytest.raises(SweepError):
        characteristics.mismatch_values([{"row": "quiescent", "value": "300"}], "return_error")


def test_corner_values_read_swept_and_command_runs(tmp_path):
    write_log(tmp_path/"cycle/typical_rsource_100k/run.log", "wake_us = 0.9\n")
    write_log(tmp_path/"cycle/slow_cold_rsource_100k/run.log", "wake_us = 1.1\n")
    write_log(tmp_path/"model/typical/command.log", "model: transistor wake\nwake_error_pct = 2.5\n")
    values = characteristics.corner_values("cycle:rsource_100k", "wake_us", ["typical", "slow_cold"], tmp_path)
    assert values == {"typical": 0.9, "slow_cold": 1.1}
    assert characteristics.corner_values("model", "wake_error_pct", ["typical"], tmp_path) == {"typical": 2.5}


def test_corner_values_missing_log_raises(tmp_path):
    write_log(tmp_path/"dc/typical/run.log", "quiescent_ua = 300\n")
    with pytest.raises(LogError):
        characteristics.corner_values("dc", "quiescent_ua", ["typical", "fast_hot"], tmp_path)


def test_window_that_fills_the_frame_never_sleeps():
    assert average_current.awake_note({"clocks": 64, "model_wake_us": 0.8}) == "none, en stays high"
    assert average_current.awake_note({"clocks": 32, "model_wake_us": 0.8}) == "rest of the frame"


def test_window_mismatch_raises(tmp_path):
    log = tmp_path/"model/typical_clocks_16.0/command.log"
    write_log(log, "window_clocks = 32\naverage_supply_ua = 600\nmodel_wake_us = 0.8\n")
    with pytest.raises(SweepError):
        average_current.read_window(tmp_path, 16)
