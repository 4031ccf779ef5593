# Sizing budget

import math

# Device entries
#
# Each entry names its block and device, type "n" or "p", drain current id_ua,
# one target (gm_id, or vdsat_v read from the tables' vdsat_v column), l_um and
# the corner where the target must hold ("worst" takes the largest W over all
# corners). An optional area_um2 floor is met by raising W, or by raising L at
# the same gm/ID when floor_by is "l".
DEVICES = [
    dict(block="mirror", name="unit", type="p", id_ua=25.0, gm_id=11.0, l_um=2.5, corner="slow_hot",
         reason="drive unit Vdsat at most 0.18 V at slow_hot, L 2.5 um for the 0.55% matching budget"),
    dict(block="mirror", name="drive_cascode", type="p", id_ua=1000.0, gm_id=16.0, l_um=0.5, corner="typical",
         reason="cascode Vdsat near 0.12 V at typical"),
    dict(block="mirror", name="diode_cascode", type="p", id_ua=100.0, gm_id=16.0, l_um=0.5, corner="typical",
         reason="drive cascode density at one tenth of its current"),
    dict(block="mirror", name="bias_unit", type="p", id_ua=10.0, gm_id=11.0, l_um=2.5, corner="slow_hot",
         reason="10 uA bias outputs at the drive unit density"),
    dict(block="mirror", name="bias_cascode", type="p", id_ua=10.0, gm_id=16.0, l_um=0.5, corner="typical",
         reason="drive cascode density"),
    dict(block="mirror", name="cascode_copy", type="p", id_ua=30.0, gm_id=11.0, l_um=2.5, corner="slow_hot",
         reason="uncascoded pgate copy that feeds the cascode bias"),
    dict(block="mirror", name="cascode_generator", type="p", id_ua=30.0, gm_id=16.0, l_um=0.5, corner="typical",
         reason="drive cascode density, so its Vsg copies the cascodes'"),

    dict(block="vtoi", name="tail", type="p", id_ua=20.0, gm_id=11.0, l_um=2.0, corner="slow_hot",
         reason="mirror unit's gm/ID, at L 2 um"),
    dict(block="vtoi", name="pair", type="p", id_ua=10.0, gm_id=14.0, l_um=4.0, corner="typical",
         area_um2=1600.0, reason="area for 1/f noise at the tap and for offset"),
    dict(block="vtoi", name="load", type="n", id_ua=10.0, gm_id=6.5, l_um=10.0, corner="typical",
         reason="low gm load keeps its share of noise and offset small"),
    dict(block="vtoi", name="second_stage", type="n", id_ua=40.0, gm_id=12.0, l_um=1.0, corner="typical",
         reason="second stage gm for the output pole"),
    dict(block="vtoi", name="second_load", type="p", id_ua=40.0, gm_id=11.0, l_um=2.0, corner="slow_hot",
         reason="mirror unit's gm/ID, at L 2 um"),
    dict(block="vtoi", name="follower", type="n", id_ua=100.0, gm_id=11.0, l_um=1.0, corner="typical",
         reason="keeps fgate under vdd - 0.3 V at slow_cold"),

    dict(block="return_regulator", name="tail", type="p", id_ua=60.0, gm_id=11.0, l_um=2.0, corner="slow_hot",
         reason="mirror unit's gm/ID, at L 2 um"),
    dict(block="return_regulator", name="pair", type="p", id_ua=30.0, gm_id=14.0, l_um=4.0, corner="typical",
         area_um2=2560.0, reason="area for 1/f noise at sense"),
    dict(block="return_regulator", name="load", type="n", id_ua=30.0, gm_id=6.0, l_um=10.0, corner="typical",
         reason="low gm load, Vgs near the sink's"),
    dict(block="return_regulator", name="sink", type="n", id_ua=1000.0, gm_id=8.0, l_um=1.0, corner="typical",
         reason="Vdsat 0.22 V under the 0.5 V return, Vgs near the load's"),

    dict(block="power_control", name="sink_replica", type="n", id_ua=10.0, gm_id=8.0, l_um=1.0, corner="typical",
         reason="sink density at 1/100 of its current"),
    dict(block="power_control", name="detector", type="n", id_ua=2.0, gm_id=8.0, l_um=2.0, corner="typical",
         reason="trips at about 3/4 of the final rtop"),
]

# Passive entries
#
# kind "rppd": resistor of ohm at width w_um (count units if given).
# kind "miller": Cc from the typical gm of gm_of ("block.device") and gbw_hz.
# kind "nulling": Rz = factor / gm of gm_of.
# kind "kick": Ck from the gate line gate_pf and landing ratio.
# kind "inverter": smallest en inverter that drives load_pf within delay_ns at corner.
PASSIVES = [
    dict(block="vtoi", name="rref_unit", kind="rppd", ohm=1000.0, w_um=8.0, count=12,
         reason="12 kOhm reference string, 1.2 V at 100 uA"),
    dict(block="vtoi", name="cc", kind="miller", gm_of="vtoi.pair", gbw_hz=10e6,
         reason="10 MHz unity gain with the pair gm"),
    dict(block="vtoi", name="rz", kind="nulling", gm_of="vtoi.second_stage", factor=3.8,
         reason="zero near the crossover, factor from the vtoi_loop sweep"),

    dict(block="mirror", name="cascode_bias", kind="rppd", ohm=0.27 / 30e-6, w_um=1.0,
         reason="0.27 V across every unit from 30 uA"),

    dict(block="return_regulator", name="cc", kind="miller", gm_of="return_regulator.pair", gbw_hz=5e6,
         reason="5 MHz unity gain with the pair gm, under the load mirror pole"),
    dict(block="return_regulator", name="rz", kind="nulling", gm_of="return_regulator.sink", factor=19.3,
         reason="zero near the crossover, factor from the return_loop sweep"),

    dict(block="power_control", name="kick", kind="kick", gate_pf=110.0, ratio=0.118,
         reason="pgate lands short of the diode's final Vsg at fast_hot (cycle runs)"),
    dict(block="power_control", name="pull", kind="rppd", ohm=2.4 / 100e-6, w_um=1.0,
         reason="2.4 V across it at 100 uA"),
    dict(block="power_control", name="en_driver", kind="inverter", load_pf=0.2, delay_ns=5.0, corner="worst",
         reason="clamp gates within an en edge"),
]

# Process constants
RPPD_SHEET_OHM = 260.0
CMIM_F_PER_UM2 = 1.5e-15
LAYOUT_GRID_UM = 0.005

# MIM layer limits per cap_cmim device, from the kit's DRC deck
MIM_MIN_WIDTH_UM = 1.14     # MIM.a
MIM_MIN_AREA_UM2 = 1.3      # MIM.f
MIM_MAX_AREA_UM2 = 5625.0   # MIM.g


# Formulas
def rppd_length_um(ohm, w_um):
    """Body length at the typical sheet resistance, head resistance left out."""
    return ohm * w_um / RPPD_SHEET_OHM


def miller_cc_f(gm_s, gbw_hz):
    return gm_s / (2 * math.pi * gbw_hz)


def nulling_rz_ohm(gm_s, factor):
    return factor / gm_s


def kick_cap_f(gate_f, ratio):
    return gate_f * ratio / (1 - ratio)
