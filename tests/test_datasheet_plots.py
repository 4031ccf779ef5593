# Datasheet plot sources

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import INNER, PROBES  # noqa: E402
from model.waveform import WaveformError  # noqa: E402
from sweep.datasheet_plots import (  # noqa: E402
    CORNERS, NODES, SUPPLIES, TEMPERATURES, PlotError, average_currents, drive_errors, main, wake, wake_corners,
)

COLUMNS = ["time", *PROBES, *INNER]
NODE_NAMES = [name for name, _ in NODES]


def write_wave(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def synthetic_wake(path):
    # en rises at 1 us and falls at 11 us, the drive settles at 1 mA
    time = np.linspace(0, 12e-6, 1201)
    en = np.where((time > 1e-6) & (time < 11e-6), 3.3, 0.0)
    after = np.clip(time - 1e-6, 0, None)
    drive = np.where(en > 0, 1e-3 * (1 - np.exp(-after / 0.2e-6)), 0.0)
    columns = {name: np.zeros_like(time) for name in COLUMNS}
    columns.update({"time": time, "v(en)": en, "i(vdrive)": drive})
    for number, name in enumerate(INNER, start=1):
        columns[name] = number * drive * 1e3
    write_wave(path, columns)


def write_drive_errors(path, corners):
    lines = ["corner,vdd,temp,drive_error_pct"]
    lines += [f"{corner},{vdd},{temp:g},0.1" for corner in corners for vdd in SUPPLIES for temp in TEMPERATURES]
    path.write_text("\n".join(lines) + "\n")


def test_missing_wave_raises(tmp_path):
    print("missing transistors.txt")
    with pytest.raises(WaveformError, match="transistors.txt"):
        wake(tmp_path / "transistors.txt", NODE_NAMES)


def test_garbled_wave_raises(tmp_path):
    print("garbled transistors.txt")
    path = tmp_path / "transistors.txt"
    synthetic_wake(path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[5], "nan(")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="transistors.txt:6: not a number"):
        wake(path, NODE_NAMES)


def test_wave_without_en_edge_raises(tmp_path):
    print("transistors.txt without an en edge")
    path = tmp_path / "transistors.txt"
    time = np.linspace(0, 12e-6, 101)
    write_wave(path, {name: time if name == "time" else np.zeros_like(time) for name in COLUMNS})
    with pytest.raises(WaveformError, match="transistors.txt: 0 rising crossings"):
        wake(path, NODE_NAMES)


def test_drive_errors_read_exactly(tmp_path):
    print("complete drive_error.csv")
    path = tmp_path / "drive_error.csv"
    write_drive_errors(path, CORNERS)
    errors = drive_errors(path)
    assert list(errors) == CORNERS
    assert errors["slow_hot"][(3.3, -20.0)] == 0.1


def test_corner_missing_from_csv_raises(tmp_path):
    print("drive_error.csv without fast_hot")
    path = tmp_path / "drive_error.csv"
    write_drive_errors(path, CORNERS[:-1])
    with pytest.raises(PlotError, match="drive_error.csv: no row for the corner fast_hot"):
        drive_errors(path)


def test_point_missing_from_csv_raises(tmp_path):
    print("drive_error.csv without one temperature")
    path = tmp_path / "drive_error.csv"
    write_drive_errors(path, CORNERS)
    lines = [line for line in path.read_text().splitlines() if line != "typical,3.6,85,0.1"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="typical has no row at 3.6 V 85 C"):
        drive_errors(path)


def test_garbled_csv_raises(tmp_path):
    print("garbled average_current.csv")
    path = tmp_path / "average_current.csv"
    path.write_text("clocks,average_supply_ua\n8,31.2\n16,abc\n")
    with pytest.raises(PlotError, match="average_current.csv:3: average_supply_ua is not a number"):
        average_currents(path)
    path.write_text("clocks,supply\n8,31.2\n")
    with pytest.raises(PlotError, match="lacks the columns average_supply_ua"):
        average_currents(path)


def test_missing_csv_raises(tmp_path):
    print("missing average_current.csv")
    with pytest.raises(PlotError, match="average_current.csv is missing"):
        average_currents(tmp_path / "average_current.csv")


def test_wake_corners_drawn(tmp_path):
    print("wake_corners.png from synthetic runs")
    spec = tmp_path / "spec"
    for corner in CORNERS:
        synthetic_wake(spec / "model" / corner / "transistors_main.txt")
    target = wake_corners(spec, tmp_path / "doc")
    assert target == tmp_path / "doc" / "wake_corners.png"
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 10_000 < target.stat().st_size < 150_000
    assert not list((tmp_path / "doc").glob("*.partial.png"))


def test_missing_corner_fails_the_command(tmp_path, capsys):
    print("wake_corners with slow_hot missing")
    spec = tmp_path / "spec"
    for corner in CORNERS:
        if corner != "slow_hot":
            synthetic_wake(spec / "model" / corner / "transistors_main.txt")
    code = main(["--spec", str(spec), "--only", "wake_corners", "--out", str(tmp_path / "doc")])
    assert code == 1
    assert "slow_hot/transistors_main.txt: no waveform" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "wake_corners.png").exists()
