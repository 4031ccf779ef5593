# MIM capacitor splitting

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import blocks, budgets  # noqa: E402
from sizing.lookup import SizingError  # noqa: E402

# MIM.g allows 5625 um2, a 75 um square, which holds 8.4375 pF at 1.5 fF/um2
LARGEST_F = 5625.0 * 1.5e-15
GEOMETRY = re.compile(r"cap_cmim (\d+) squares? of side ([0-9.]+) um")


def drawn_f(count, side_um):
    return count * side_um ** 2 * budgets.CMIM_F_PER_UM2


def parse_geometry(geometry):
    match = GEOMETRY.search(geometry)
    assert match, f"no cap_cmim squares in {geometry!r}"
    return int(match.group(1)), float(match.group(2))


def test_rule_values():
    assert budgets.MIM_MAX_AREA_UM2 == 5625.0
    assert budgets.MIM_MIN_WIDTH_UM == 1.14
    assert budgets.MIM_MIN_AREA_UM2 == 1.3
    assert budgets.CMIM_F_PER_UM2 == 1.5e-15


@pytest.mark.parametrize("capacitance_f, count, side_um", [
    # 2.5 pF is 1666.7 um2, a 40.825 um square on the 5 nm grid
    (2.5e-12, 1, 40.825),
    # the largest legal square is still one square
    (LARGEST_F, 1, 75.0),
])
def test_fits_one_square(capacitance_f, count, side_um):
    print(f"checking {capacitance_f * 1e12:g} pF")
    assert blocks.cmim_squares(capacitance_f) == (count, side_um)


def test_just_above_largest_square_becomes_two():
    # 5625 um2 in two squares is 2812.5 um2 each, 53.033 um rounded up to 53.035 um
    count, side_um = blocks.cmim_squares(LARGEST_F * (1 + 1e-6))
    assert (count, side_um) == (2, 53.035)


@pytest.mark.parametrize("capacitance_f, count, side_um", [
    # power_control kick, 75 pF x 0.118 / 0.882 = 10.034 pF, 3344.7 um2 each
    (75e-12 * 0.118 / 0.882, 2, 57.835),
    # 20 pF is 13333 um2, three squares of 4444.4 um2
    (20e-12, 3, 66.67),
    # 1 fF is below MIM.f, so the side is raised to sqrt(1.3) on the grid
    (1e-15, 1, 1.145),
])
def test_known_splits(capacitance_f, count, side_um):
    print(f"checking {capacitance_f * 1e12:g} pF")
    assert blocks.cmim_squares(capacitance_f) == (count, side_um)


@pytest.mark.parametrize("capacitance_f", [0.5e-12, 2.53e-12, LARGEST_F, 10.034e-12, 13.4e-12, 30e-12, 100e-12])
def test_squares_meet_the_rules_and_the_value(capacitance_f):
    print(f"checking {capacitance_f * 1e12:g} pF")
    count, side_um = blocks.cmim_squares(capacitance_f)
    area_um2 = capacitance_f / budgets.CMIM_F_PER_UM2

    # each square meets MIM.a, MIM.f and MIM.g and sits on the 5 nm grid
    assert side_um >= budgets.MIM_MIN_WIDTH_UM
    assert side_um ** 2 >= budgets.MIM_MIN_AREA_UM2
    assert side_um ** 2 <= budgets.MIM_MAX_AREA_UM2
    assert side_um / budgets.LAYOUT_GRID_UM == pytest.approx(round(side_um / budgets.LAYOUT_GRID_UM), abs=1e-6)

    # one square fewer would break MIM.g
    if count > 1:
        assert area_um2 / (count - 1) > budgets.MIM_MAX_AREA_UM2

    # total is the request plus at most one grid step of side on every square
    step_f = drawn_f(count, side_um) - drawn_f(count, side_um - budgets.LAYOUT_GRID_UM)
    assert capacitance_f <= drawn_f(count, side_um) <= capacitance_f + step_f


def test_printed_kick_and_miller_squares():
    devices = {"test.pair": blocks.SizedDevice(
        block="test", name="pair", type="p", id_ua=30.0, w_um=160.0, l_um=4.0, corner="typical",
        gm_id_typical=14.0, vdsat_typical=2 / 14.0, gm_id_corner=14.0, vdsat_corner=2 / 14.0, reason="test")}
    entries = [
        dict(block="test", name="kick", kind="kick", gate_pf=75.0, ratio=0.118),
        dict(block="test", name="cc", kind="miller", gm_of="test.pair", gbw_hz=5e6),
    ]
    for entry in entries:
        print(f"sizing {entry['name']}")
        passive = blocks.size_passive(None, entry, devices)
        count, side_um = parse_geometry(passive.geometry)
        assert count == 2
        assert drawn_f(count, side_um) == pytest.approx(passive.value, rel=2e-4)
        assert drawn_f(count, side_um) >= passive.value


@pytest.mark.parametrize("capacitance_f", [0.0, -1e-12, -0.0, math.nan, math.inf])
def test_impossible_request_raises(capacitance_f):
    with pytest.raises(SizingError, match="positive capacitance"):
        blocks.cmim_squares(capacitance_f)


def test_impossible_kick_raises():
    # a landing ratio of zero asks for no capacitor at all
    with pytest.raises(SizingError, match="positive capacitance"):
        blocks.size_passive(None, dict(block="test", name="kick", kind="kick", gate_pf=75.0, ratio=0.0), {})
