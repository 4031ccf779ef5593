# Sizing table reader and interpolation

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing.lookup import (  # noqa: E402
    DelayTable, DeviceTable, GarbledTableError, Library, MissingTableError, TableError, TargetError,
)

CASES = ROOT / "tests" / "cases" / "sizing"
SQUARE_LAW = CASES / "square_law"
GARBLED = CASES / "garbled"

# square law of the typical nmos case, k in uA/V2
K_TYPICAL = 242.0


def square_law_density(gm_id, length_um, k=K_TYPICAL):
    overdrive = 2 / gm_id
    return k / 2 * overdrive**2 / length_um


@pytest.fixture(scope="module")
def nmos_typical():
    return DeviceTable(SQUARE_LAW / "sg13_hv_nmos_typical.csv", "sg13_hv_nmos", "typical")


@pytest.mark.parametrize("gm_id", [4.0, 11.0, 18.0, 27.3])
@pytest.mark.parametrize("length_um", [0.5, 2.0, 10.0])
def test_density_on_table_lengths(nmos_typical, gm_id, length_um):
    density = nmos_typical.density_at_gm_id(length_um, gm_id)
    assert density == pytest.approx(square_law_density(gm_id, length_um), rel=1e-6)


@pytest.mark.parametrize("length_um", [0.7, 3.0, 6.0])
def test_density_between_lengths(nmos_typical, length_um):
    density = nmos_typical.density_at_gm_id(length_um, 11.0)
    assert density == pytest.approx(square_law_density(11.0, length_um), rel=1e-6)


def test_gm_id_eleven_at_two_um_is_two_ua_per_um(nmos_typical):
    # Vov = 2/11 V, ID/W = 121 uA/V2 x (2/11)^2 / 2 um = 2 uA/um
    assert nmos_typical.density_at_gm_id(2.0, 11.0) == pytest.approx(2.0, rel=1e-9)


def test_gm_id_and_vdsat_at_density(nmos_typical):
    # 0.5 uA/um at L 2 um gives Vov = sqrt(2 x 0.5 x 2 / 242) = 1/11 V
    assert nmos_typical.gm_id_at_density(2.0, 0.5) == pytest.approx(22.0, rel=1e-6)
    assert nmos_typical.vdsat_at_density(2.0, 0.5) == pytest.approx(1 / 11, rel=1e-6)
    assert nmos_typical.gm_id_at_density(3.0, 0.5) == pytest.approx(2 / math.sqrt(2 * 0.5 * 3 / 242), rel=1e-6)


def test_density_at_vdsat(nmos_typical):
    # Vov 0.2 V at L 1 um gives 121 x 0.04 / 1 = 4.84 uA/um
    assert nmos_typical.density_at_vdsat(1.0, 0.2) == pytest.approx(4.84, rel=1e-6)


def test_round_trip(nmos_typical):
    density = nmos_typical.density_at_gm_id(4.0, 15.0)
    assert nmos_typical.gm_id_at_density(4.0, density) == pytest.approx(15.0, rel=1e-6)


def test_targets_outside_the_table(nmos_typical):
    with pytest.raises(TargetError, match="gm/ID 150"):
        nmos_typical.density_at_gm_id(2.0, 150.0)
    with pytest.raises(TargetError, match=r"gm/ID 1 \(range"):
        nmos_typical.density_at_gm_id(2.0, 1.0)
    with pytest.raises(TargetError, match="L=20 um"):
        nmos_typical.density_at_gm_id(20.0, 11.0)
    with pytest.raises(TargetError, match="L=0.3 um"):
        nmos_typical.density_at_gm_id(0.3, 11.0)


def test_missing_table(tmp_path):
    path = tmp_path / "sg13_hv_nmos_typical.csv"
    with pytest.raises(MissingTableError) as caught:
        DeviceTable(path)
    assert str(path) in str(caught.value)


def test_missing_table_through_library(tmp_path):
    with pytest.raises(MissingTableError) as caught:
        Library(tmp_path).gm_id("sg13_hv_pmos", "slow_hot")
    assert "sg13_hv_pmos_slow_hot.csv" in str(caught.value)


@pytest.mark.parametrize("name, message", [
    ("bad_header.csv", "header"),
    ("non_numeric.csv", "not a number: 'fifty'"),
    ("empty.csv", "empty"),
])
def test_garbled_tables(name, message):
    path = GARBLED / name
    with pytest.raises(GarbledTableError) as caught:
        DeviceTable(path)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)


@pytest.mark.parametrize("text, message", [
    ("# comment only\n", "comment lines only"),
    ("corner,device,l_um,vgs_v,id_w_ua_um,gm_id_per_v,gds_id_per_v,vdsat_v,vdss_v,cgg_w_ff_um\n", "no rows"),
    ("corner,device,l_um,vgs_v,id_w_ua_um,gm_id_per_v,gds_id_per_v,vdsat_v,vdss_v,cgg_w_ff_um\n"
     "typical,sg13_hv_nmos,2,0.6,1.0,10\n", "6 fields"),
    ("corner,device,l_um,vgs_v,id_w_ua_um,gm_id_per_v,gds_id_per_v,vdsat_v,vdss_v,cgg_w_ff_um\n"
     "typical,sg13_hv_nmos,2,0.6,nan,10,0.1,0.2,0.2,2\n", "not finite"),
    ("corner,device,l_um,vgs_v,id_w_ua_um,gm_id_per_v,gds_id_per_v,vdsat_v,vdss_v,cgg_w_ff_um\n"
     "typical,sg13_hv_nmos,2,0.6,0,10,0.1,0.2,0.2,2\n"
     "typical,sg13_hv_nmos,2,0.7,0,5,0.1,0.4,0.4,2\n", "zero or negative id_w_ua_um"),
])
def test_other_bad_tables(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(GarbledTableError) as caught:
        DeviceTable(path)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)


def test_table_of_another_corner_is_rejected():
    with pytest.raises(GarbledTableError, match="expected slow_hot"):
        DeviceTable(SQUARE_LAW / "sg13_hv_nmos_typical.csv", "sg13_hv_nmos", "slow_hot")


def test_errors_share_a_base_class():
    assert issubclass(MissingTableError, TableError)
    assert issubclass(GarbledTableError, TableError)


def test_delay_interpolation():
    table = DelayTable(SQUARE_LAW / "inverter_delay_typical.csv", "typical")

    # rise 4 C/Wn is the worst edge, so 5 pF at Wn 2 um gives 10 ns
    assert table.worst_delay_ns(2.0, 5.0) == pytest.approx(10.0, rel=1e-6)
    assert table.worst_delay_ns(1.5, 3.0) == pytest.approx(8.0, rel=1e-6)
    with pytest.raises(TargetError, match="load 50 pF"):
        table.worst_delay_ns(2.0, 50.0)


def test_garbled_delay_table():
    path = GARBLED / "non_numeric.csv"
    with pytest.raises(GarbledTableError, match="header"):
        DelayTable(path)
