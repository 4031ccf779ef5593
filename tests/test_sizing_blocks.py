# Block sizing on square-law tables

import csv
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import blocks, budgets  # noqa: E402
from sizing.lookup import Library, SizingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_square_law", CASES / "make_square_law.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()


@pytest.fixture(scope="module")
def library():
    return Library(CASES / "square_law")


def nmos(**fields):
    entry = dict(block="test", name="device", type="n", id_ua=25.0, gm_id=11.0, l_um=2.0, corner="typical",
                 reason="test entry")
    entry.update(fields)
    return {key: value for key, value in entry.items() if value is not None}


def test_hand_worked_case(library):
    # Typical nmos has k = 242 uA/V2. gm/ID 11 gives Vov = 2/11 V, so at L 2 um
    # ID/W = 242/2 x (2/11)^2 / 2 = 2 uA/um and 25 uA needs W = 25/2 = 12.5 um
    # (already on the 0.1 um grid). W*L = 25 um2 and gm = 25 x 11 = 275 uS.
    sized = blocks.size_device(library, nmos())
    assert sized.w_um == 12.5
    assert sized.l_um == 2.0
    assert sized.area_um2 == pytest.approx(25.0)
    assert sized.gm_id_typical == pytest.approx(11.0, rel=1e-6)
    assert sized.vdsat_typical == pytest.approx(2 / 11, rel=1e-6)
    assert sized.gm_us == pytest.approx(275.0, rel=1e-6)


def test_hand_worked_case_at_slow_hot(library):
    # Slow_hot nmos has k = 121 uA/V2, so ID/W at gm/ID 11 and L 2 um is 1 uA/um and W = 25 um.
    # At typical the same 1 uA/um gives Vov = sqrt(2 x 1 x 2 / 242) = 0.12856 V, gm/ID = 15.556.
    sized = blocks.size_device(library, nmos(corner="slow_hot"))
    assert sized.w_um == 25.0
    assert sized.corner == "slow_hot"
    assert sized.gm_id_corner == pytest.approx(11.0, rel=1e-6)
    assert sized.gm_id_typical == pytest.approx(2 / math.sqrt(4 / 242), rel=1e-6)


def test_width_rounds_up_to_the_grid(library):
    # 25.1 uA at 2 uA/um is 12.55 um, which rounds up to 12.6 um
    assert blocks.size_device(library, nmos(id_ua=25.1)).w_um == 12.6
    assert blocks.size_device(library, nmos(id_ua=26.0)).w_um == 13.0


def test_vdsat_target(library):
    # Vov 0.2 V at L 1 um gives 121 x 0.04 = 4.84 uA/um and W = 1120/4.84 = 231.40, rounded to 231.5 um
    sized = blocks.size_device(library, nmos(id_ua=1120.0, gm_id=None, vdsat_v=0.2, l_um=1.0))
    assert sized.w_um == 231.5


def test_area_floor_raises_width(library):
    # a 100 um2 floor at L 2 um sets W = 50 um, so ID/W = 0.5 uA/um and gm/ID = 22
    sized = blocks.size_device(library, nmos(area_um2=100.0))
    assert (sized.w_um, sized.l_um) == (50.0, 2.0)
    assert sized.gm_id_typical == pytest.approx(22.0, rel=1e-6)
    assert "floor" in sized.notes[0]


def test_area_floor_raises_length(library):
    # At gm/ID 11, ID/W = 4/L, so W = 6.25 L and W*L = 6.25 L^2. A 120 um2 floor
    # needs L >= 4.38 um, so L = 4.4 um and W = 27.5 um at the same gm/ID.
    sized = blocks.size_device(library, nmos(area_um2=120.0, floor_by="l"))
    assert sized.l_um == pytest.approx(4.4)
    assert sized.w_um == 27.5
    assert sized.gm_id_typical == pytest.approx(11.0, rel=1e-5)


def test_floor_already_met_changes_nothing(library):
    sized = blocks.size_device(library, nmos(area_um2=20.0))
    assert sized.w_um == 12.5
    assert sized.notes == []


def swapped_library(folder, nmos_k, delay_scale):
    GENERATOR.write_all(folder, nmos_k=nmos_k, delay_scale=delay_scale)
    return Library(folder)


@pytest.mark.parametrize("weak_corner", ["slow_hot", "typical"])
def test_worst_corner_in_both_orders(tmp_path, weak_corner):
    # the weak corner has k = 121 uA/V2 and needs W = 25 um, every other corner needs less
    nmos_k = {corner: 242.0 for corner in GENERATOR.CORNERS}
    nmos_k["slow_cold"] = 300.0
    nmos_k[weak_corner] = 121.0
    library = swapped_library(tmp_path, nmos_k, GENERATOR.DELAY_SCALE)
    sized = blocks.size_device(library, nmos(corner="worst"))
    assert sized.corner == weak_corner
    assert sized.w_um == 25.0


@pytest.mark.parametrize("slow_corner", ["slow_hot", "typical"])
def test_inverter_worst_corner_in_both_orders(tmp_path, slow_corner):
    # At scale 1.5 the rise is 4 x 1.5 x 5 pF / Wn = 30/Wn ns, so 16 ns needs
    # Wn >= 1.875 um, which gives 1.9 um and 15.79 ns. Other corners are faster.
    scale = {corner: 1.0 for corner in GENERATOR.CORNERS}
    scale[slow_corner] = 1.5
    library = swapped_library(tmp_path, GENERATOR.NMOS_K, scale)
    width, delay, corner = blocks.smallest_inverter(library, 5.0, 16.0, list(GENERATOR.CORNERS))
    assert corner == slow_corner
    assert width == pytest.approx(1.9)
    assert delay == pytest.approx(30 / 1.9, rel=1e-6)


def test_inverter_target_out_of_reach(library):
    with pytest.raises(SizingError, match="no inverter"):
        blocks.smallest_inverter(library, 20.0, 1.0, ["typical"])


def test_passives(library):
    devices = {"test.device": blocks.size_device(library, nmos())}

    # Cc = 275 uS / (2 pi 10 MHz) = 4.377 pF
    miller = blocks.size_passive(library, dict(block="test", name="cc", kind="miller", gm_of="test.device",
                                               gbw_hz=10e6), devices)
    assert miller.value == pytest.approx(275e-6 / (2 * math.pi * 10e6), rel=1e-6)

    # Rz = 2 / 275 uS = 7.273 kOhm
    nulling = blocks.size_passive(library, dict(block="test", name="rz", kind="nulling", gm_of="test.device",
                                                factor=2.0), devices)
    assert nulling.value == pytest.approx(2 / 275e-6, rel=1e-6)

    # Ck = 75 pF x 0.14 / 0.86 = 12.209 pF
    kick = blocks.size_passive(library, dict(block="test", name="kick", kind="kick", gate_pf=75.0, ratio=0.14),
                               devices)
    assert kick.value == pytest.approx(12.2093e-12, rel=1e-4)

    # l = 1000 x 8 / 260 = 30.77 um
    resistor = blocks.size_passive(library, dict(block="test", name="r", kind="rppd", ohm=1000.0, w_um=8.0),
                                   devices)
    assert "l 30.77 um" in resistor.geometry
    assert budgets.rppd_length_um(1000.0, 8.0) == pytest.approx(30.769, rel=1e-4)


@pytest.mark.parametrize("fields, message", [
    ({"vdsat_v": 0.2}, "exactly one"),
    ({"corner": "slow_warm"}, "unknown corner"),
    ({"type": "x"}, "type must be"),
    ({"area_um2": 100.0, "floor_by": "both"}, "floor_by"),
])
def test_bad_entries(library, fields, message):
    with pytest.raises(SizingError, match=message):
        blocks.size_device(library, nmos(**fields))


def test_unknown_gm_source(library):
    with pytest.raises(SizingError, match="gm_of names no device"):
        blocks.size_passive(library, dict(block="test", name="cc", kind="miller", gm_of="test.nothing",
                                          gbw_hz=1e6), {})


def test_budget_runs_end_to_end(library, tmp_path, capsys):
    blocks.run(CASES / "square_law", tmp_path / "blocks.csv")
    printed = capsys.readouterr().out
    for entry in budgets.DEVICES + budgets.PASSIVES:
        assert entry["block"] in printed
        assert entry["name"] in printed
    with open(tmp_path / "blocks.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(budgets.DEVICES) + len(budgets.PASSIVES)
    assert all(float(row["w_um"]) > 0 for row in rows if row["kind"] == "mos")


def test_budget_entries_are_complete():
    for entry in budgets.DEVICES:
        assert {"block", "name", "type", "id_ua", "l_um", "corner", "reason"} <= set(entry), entry
        assert ("gm_id" in entry) != ("vdsat_v" in entry), entry
    for entry in budgets.PASSIVES:
        assert {"block", "name", "kind", "reason"} <= set(entry), entry
