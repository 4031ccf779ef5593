# Tests of the layout rule measurement

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout/rules.py"


def measure(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(done.stdout)
    return done.returncode, done.stdout


def write(path, boxes):
    cell = gdstk.Cell("return_regulator")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def with_tie(path, distance):
    """N+ Activ 1 um square, and a substrate tie whose near edge is distance from its far side."""
    return write(path, [((1, 0), (0, 0, 1, 1)), ((1, 0), (distance, 0, distance + 1, 1)), ((14, 0), (distance - 0.1, -0.1, distance + 1.1, 1.1))])


def with_lines(path, layer, gap):
    """A 1 um wide line and a thin one beside it over a 5 um run."""
    return write(path, [((layer, 0), (0, 0, 5, 1)), ((layer, 0), (0, 1 + gap, 5, 1.2 + gap))])


@pytest.mark.parametrize("distance, passes", [(19.0, True), (21.0, False)])
def test_latch_up_tie_distance(tmp_path, distance, passes):
    code, output = measure(with_tie(tmp_path / "tie.gds", distance))
    assert (code == 0) == passes
    assert f"worst N+ Activ {distance:.2f} um" in output


@pytest.mark.parametrize("layer, name, gap, passes", [
    (8, "Metal1", 0.23, True), (8, "Metal1", 0.21, False),
    (10, "Metal2", 0.25, True), (10, "Metal2", 0.23, False),
    (67, "Metal5", 0.25, True), (67, "Metal5", 0.23, False),
])
def test_wide_line_space(tmp_path, layer, name, gap, passes):
    code, output = measure(with_lines(tmp_path / "lines.gds", layer, gap))
    assert (code == 0) == passes
    assert f"{name} wider than" in output and f"least space {gap:.3f} um" in output


def test_short_run_is_not_judged(tmp_path):
    path = write(tmp_path / "short.gds", [((10, 0), (0, 0, 0.9, 1)), ((10, 0), (0, 1.1, 0.9, 1.3))])
    code, output = measure(path)
    assert code == 0
    assert "no line wider than 0.39 um faces another" in output


def test_missing_file_fails(tmp_path):
    code, output = measure(tmp_path / "absent.gds")
    assert code != 0
    assert "FAIL" in output


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_text("not a layout\n")
    code, output = measure(path)
    assert code != 0
    assert "FAIL" in output
