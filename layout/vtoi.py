# V-to-I converter layout

from pathlib import Path

import gdstk

import primitives
from primitives import (ACTIV, ENDCAP, I_METAL1, I_VIA1, J_METAL2, METAL, METAL1, MIM, MIM_PLATE, NWELL, OXIDE_OVER, SIDE_CLEAR, STACK, TGO, TIE, TIE_CLEAR,
                        TIE_VIA_INSET, TM1_WIDTH, UNIT_GAP, VIA, WELL_OVER_TIE, WELL_TO_WELL, Placed, boxes, cuts, extent, gate_bar,
                        label, pcell, rect, ring, snap, stack, start, strap, strip_via, via, write)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/vtoi.gds"

EXTBLOCK, NSD, POLYRES = (111, 0), (7, 0), (128, 0)

# block spacings, in um
RISER = 0.6  # Metal3 riser, M3.a, one Via2 with V2.c1 endcaps
RISER_SPACE = 0.45  # M3.e
RAIL = 0.6  # Metal2 terminal rail, one Via1 with V1.c1 endcaps
RAIL_STEP = 1.0  # M2.e between rails
GATE_RAIL = (1.2, 2.0)  # Metal2 beyond a gate bar, from Activ: 0.3 past its poly (V1.c1 in the gate block)
RAIL_START = 0.6  # first rail beyond Activ, M1.b from its strip pads to a dummy's bar
GATE_STEP = 1.2  # second gate rail 0.4 beyond the first (M2.e)
BUS = 0.8  # Metal2 bus in the channel
BUS_STEP = 1.4  # M2.e between buses
SLOT = 5.0  # least rail length of a small device, room for three risers at M3.e
DEVICE_GAP = 1.5  # Act.b, Gat.b1, pSD.b between devices (UNIT_GAP)
CHANNEL_CLEAR = 1.5  # M2.e from the buses to the rings' tie pads
PASSIVE_CLEAR = 3.0  # pSD.b and M2.e from the passives to the ptap ring and its gate rails
PORT = 2.0  # length of a port's pin
TIE_SPAN = 20.0  # length of a ring where its ties' risers may land
DUMMY_BAR = (0.2, 0.4)  # Metal1 across a dummy's strip ends, into and past Activ (M1.b to the rails' pads)
TRACK_STEP = 1.0  # Metal2 node tracks of Rref, 0.6 wide and 0.4 apart (M2.e)
TRACK_START = 1.0  # first track beyond a head, M1.b between stubs and heads
STUB = 2.0  # Metal1 stub from an Rref head to its track, M1.a
RREF_PITCH = 10.0  # 8 um units 2 um apart, Sal.b and pSD.b
RHIGH_PAD = 0.8  # Metal1 below an rhigh head for its stack, V1.c1
RZ_TO_MIM = 4.0  # M5.b and M2.e from the Rz stack to the bottom plate
TAB = 2.2  # Metal5 tab of the bottom plate, TV1 and V4 stack (STACK)
GUARD = RISER + RISER_SPACE  # pitch of a quiet riser and its Metal3 shields, M3.e
QUIET_GAP = 1.0  # extra Metal2 space from a switched rail to a quiet rail, M2.e
QUIET_BUS = (1.0, 3.2)  # Metal1 vref and vg buses above the shield's lower edge, 2.5 from the ring (M1.b)
BUS_GUARD = (2.3, 2.7)  # Metal1 vss line between them, 0.5 from each (M1.b)
SHIELD = 5.0  # Metal2 shield over the buses, 1.0 past them
SHIELD_STRIP = 0.6  # shield edge where Via2 lands, V2.c1
HOLE = 0.4  # Metal2 space from a bus tap to the shield around it, M2.b
LANE_CLEAR = 0.6  # Metal3 room each side of the pMOS lane, M3.e

FOLLOWER_MA = 0.1  # mA in XF and Rref

# Nets of the channel, from the top down
BUSES = ["vdd", "pgate", "bt", "vt", "fb", "o1", "o2", "ba", "bo", "hold", "track", "fgate", "enb", "bl", "rtop", "tap",
         "vssr"]
QUIET = ["vref", "vg"]
PORTS = ["vdd", "vss", "vssr", "vref", "fb", "pgate", "fgate", "rtop", "tap", "track", "enb"]

start("vtoi")
terminals = []  # (net, x0, y0, x1, y1, level) that a riser must reach
metal3 = []  # (x0, y0, x1, y1, net) already drawn on Metal3, pads named 'NET pad'
taps = []  # (net, x) where a quiet riser meets its Metal1 bus
shields = []  # x of every grounded Metal3 beside a quiet riser


def terminal(net, x0, y0, x1, y1, level=2):
    terminals.append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), level))


def rail_span(index):
    return RAIL_START + index * RAIL_STEP, RAIL_START + index * RAIL_STEP + RAIL


def units_row(units, y, side, x0, x1, gate_nets, gate_spans=None, riser_span=None):
    """Units on one Activ baseline: gate bars on side (-1 below), their rails across x0..x1 on the other side.

    units holds (cell, x, gate net, strip nets); a unit with no gate net is a dummy and gets no rails.
    gate_spans can shorten a gate rail, and riser_span keeps the risers of the rails to part of the row.
    """
    gate_spans = gate_spans or {}
    reach_x0, reach_x1 = riser_span or (x0, x1)
    rail_nets = list(dict.fromkeys(net for _, _, gate, nets in units if gate for net in nets))
    placed = []
    for cell, x, gate, nets in units:
        device = Placed(cell, x, y)
        low, high = device.activ[1], device.activ[3]
        gate_edge, rail_edge = (low, high) if side < 0 else (high, low)
        reach = gate_edge + side * (GATE_RAIL[1] + (len(gate_nets) - 1) * GATE_STEP)
        left, right = gate_bar(device.fingers, gate_edge, side, reach)
        if gate:
            near, far = (value + gate_nets.index(gate) * GATE_STEP for value in GATE_RAIL)
            cuts(VIA[1], left + 0.5, gate_edge + side * (near + ENDCAP), right - 0.5, gate_edge + side * (far - ENDCAP), space=1.0)

            # Take every strip out to its net's rail
            for strip, net in zip(device.strips, nets):
                near, far = (rail_edge - side * value for value in rail_span(rail_nets.index(net)))
                rect(METAL1, strip[0], rail_edge, strip[2], far)
                strip_via(strip, min(near, far), max(near, far))
        placed.append(device)

    # Run the rails and gate rails
    for index, net in enumerate(rail_nets):
        near, far = (rail_edge - side * value for value in rail_span(index))
        rect(METAL[2], x0, near, x1, far)
        terminal(net, reach_x0, near, reach_x1, far)
    for index, net in enumerate(gate_nets):
        near, far = (gate_edge + side * (value + index * GATE_STEP) for value in GATE_RAIL)
        left, right = gate_spans.get(net, (x0, x1))
        rect(METAL[2], left, near, right, far)
        terminal(net, max(left, reach_x0), near, min(right, reach_x1), far)
    return placed


def reach_of(cell, side, nets, gates=1):
    """Height from the Activ baseline to the far ends of a device's rails and gate rails."""
    height = extent(cell, ACTIV)[3]
    rails = rail_span(len(set(nets)) - 1)[1]
    gate = GATE_RAIL[1] + (gates - 1) * GATE_STEP
    return (gate, height + rails) if side < 0 else (rails, height + gate)


def transistor_row(devices, x0, y0, side, kind, lanes=None):
    """Single devices in one tie ring from (x0, y0), each with its rails across its own slot.

    lanes widens the gap before a device, by index, and the slots come back as (x, width) with the ring's corner.
    """
    lanes = lanes or {}
    slots = []
    below = max(reach_of(cell, side, nets)[0] for cell, _, nets in devices)
    above = max(reach_of(cell, side, nets)[1] for cell, _, nets in devices)
    baseline = y0 + TIE + TIE_CLEAR + below
    x = x0 + TIE + SIDE_CLEAR
    for index, (cell, gate, nets) in enumerate(devices):
        x += lanes.get(index, 0.0)
        width = max(extent(cell, ACTIV)[2], SLOT)
        units_row([(cell, x, gate, nets)], baseline, side, x, x + width, [gate])
        slots.append((x, width))
        x += width + DEVICE_GAP
    x1 = x - DEVICE_GAP + SIDE_CLEAR + TIE
    y1 = baseline + above + TIE_CLEAR + TIE
    ring(kind, x0, y0, x1, y1)
    rect(TGO, x0 - OXIDE_OVER, y0 - OXIDE_OVER, x1 + OXIDE_OVER, y1 + OXIDE_OVER)
    if kind == "ntap1":
        rect(NWELL, x0 - WELL_OVER_TIE, y0 - WELL_OVER_TIE, x1 + WELL_OVER_TIE, y1 + WELL_OVER_TIE)
    return x1, y1, slots


def strips_of(cell, source, drain):
    count = len(boxes(cell, METAL1))
    return [source if n % 2 == 0 else drain for n in range(count)]


def tie(net, x, y):
    """Risers may land on a ring's Metal1 from x along TIE_SPAN at height y."""
    terminal(net, x, y + TIE_VIA_INSET, x + TIE_SPAN, y + TIE - TIE_VIA_INSET, level=1)


def quiet_riser(net, x, y0, y1):
    """Metal3 riser of vref or vg, whose tap onto its Metal1 bus is drawn with the shield."""
    rect(METAL[3], x, y0, x + RISER, y1)
    metal3.append((x, y0, x + RISER, y1, net))
    taps.append((net, x))


def shield_riser(x, y0, y1, land):
    """Grounded Metal3 beside a quiet riser, with Via2 down to the shield's edge strip at land."""
    rect(METAL[3], x, y0, x + RISER, y1)
    metal3.append((x, y0, x + RISER, y1, "vss"))
    shields.append(x)
    via(2, x, land, x + RISER, land + SHIELD_STRIP)


def quiet_layout(cell, x, nets):
    """Switched and quiet nets of a small nMOS, its quiet risers' x, its shields' x, its risers' start and its width."""
    switched = [net for net in dict.fromkeys(nets) if net not in QUIET]
    quiet = [net for net in dict.fromkeys(nets) if net in QUIET]
    quiet_x = [x + GUARD * (2 * n + 1) for n in range(len(quiet))]
    shields_x = [x + GUARD * 2 * n for n in range(len(quiet) + 1)]
    risers_x0 = shields_x[-1] + RISER + LANE_CLEAR
    return switched, quiet, quiet_x, shields_x, risers_x0, max(risers_x0 - x + GUARD * (len(switched) + 1), SLOT)


def slot_width(cell, nets):
    return quiet_layout(cell, 0.0, nets)[-1] if set(nets) & set(QUIET) else max(extent(cell, ACTIV)[2], SLOT)


def quiet_slot(cell, x, y, gate, nets):
    """A small nMOS whose vref and vg strips take far rails and shielded risers at the slot's left.

    The switched rail and the gate rail run the slot's width, with their risers right of the shields.
    Returns the slot's width.
    """
    device = Placed(cell, x, y)
    low, high = device.activ[1], device.activ[3]
    switched, quiet, quiet_x, shields_x, risers_x0, width = quiet_layout(cell, x, nets)

    # Place the rails, the quiet ones beyond a wider gap
    rails = {net: high + RAIL_START + n * RAIL_STEP for n, net in enumerate(switched)}
    first = high + RAIL_START + len(switched) * (RAIL_STEP + QUIET_GAP)
    rails.update({net: first + n * RAIL_STEP for n, net in enumerate(quiet)})
    for strip, net in zip(device.strips, nets):
        rect(METAL1, strip[0], high, strip[2], rails[net] + RAIL)
        strip_via(strip, rails[net], rails[net] + RAIL)
    for net in switched:
        rect(METAL[2], x, rails[net], x + width, rails[net] + RAIL)
        terminal(net, risers_x0, rails[net], x + width, rails[net] + RAIL)
    quiet_x1 = max(quiet_x[-1] + RISER, device.activ[2])
    for net, riser_x in zip(quiet, quiet_x):
        rect(METAL[2], x, rails[net], quiet_x1, rails[net] + RAIL)
        via(2, riser_x, rails[net], riser_x + RISER, rails[net] + RAIL)
        quiet_riser(net, riser_x, rails[net], quiet_y[net] + BUS)

    # Shield the quiet risers up to the shield's lower strip
    lowest = min(rails[net] for net in quiet)
    for shield_x in shields_x:
        shield_riser(shield_x, lowest, shield_y0 + SHIELD_STRIP, shield_y0)

    # Take the gate out below
    gate_bar(device.fingers, low, -1, low - GATE_RAIL[1])
    left, right = device.fingers[0][0], device.fingers[-1][2]
    cuts(VIA[1], left + 0.5, low - GATE_RAIL[0] - ENDCAP, right - 0.5, low - GATE_RAIL[1] + ENDCAP, space=1.0)
    rect(METAL[2], x, low - GATE_RAIL[1], x + width, low - GATE_RAIL[0])
    terminal(gate, risers_x0, low - GATE_RAIL[1], x + width, low - GATE_RAIL[0])
    return width


def resistor_pcell(kind, layers, **params):
    """A resistor PCell, refused if it lacks a layer that Magic needs to extract it."""
    cell = pcell(kind, **params)
    missing = [name for name, layer in layers.items() if not boxes(cell, layer)]
    if missing:
        raise SystemExit(f"the {kind} PCell lacks {', '.join(missing)}")
    return cell


# Channel of buses, from y = 0 upward

# vref and vg run on Metal1 under a grounded Metal2 shield at the channel's foot, because every
# switched bus or riser next to them moves vref when track rises and the reference is 100 kOhm.
shield_y0 = CHANNEL_CLEAR
shield_y1 = shield_y0 + SHIELD
quiet_y = {net: shield_y0 + offset for net, offset in zip(QUIET, QUIET_BUS)}
bus_y = {net: shield_y1 + BUS_STEP - BUS + (len(BUSES) - 1 - n) * BUS_STEP for n, net in enumerate(BUSES)}
bus_y["vss"] = shield_y0
channel_top = bus_y[BUSES[0]] + BUS + CHANNEL_CLEAR


# pMOS row above the channel: second-stage load, tails, follower pair, hold inverter

pmos = [
    (pcell("pmosHV", w="384u", l="2u", ng=24), "pgate", ("vdd", "fgate")),  # XSL
    (pcell("pmosHV", w="192u", l="2u", ng=12), "pgate", ("vdd", "vt")),  # XT
    (pcell("pmosHV", w="192u", l="2u", ng=12), "pgate", ("vdd", "bt")),  # XBT
    (pcell("pmosHV", w="80u", l="0.5u", ng=4), "vref", ("bt", "ba")),  # XBA
    (pcell("pmosHV", w="80u", l="0.5u", ng=4), "bo", ("bt", "bo")),  # XBB
    (pcell("pmosHV", w="2.5u", l="0.4u", ng=1), "track", ("vdd", "hold")),  # XIHP
]
pmos = [(cell, gate, strips_of(cell, *nets)) for cell, gate, nets in pmos]
pmos_y0 = channel_top + CHANNEL_CLEAR

# Open a lane before XBA for the shielded vg and vref risers: shield, vg, shield, vref, shield
lane_width = 5 * GUARD - RISER_SPACE
pmos_x1, pmos_y1, pmos_slots = transistor_row(pmos, 0.0, pmos_y0, 1, "ntap1",
                                              lanes={3: lane_width + 2 * LANE_CLEAR - DEVICE_GAP})
for x in (TIE, pmos_x1 / 2):
    tie("vdd", x, pmos_y0)
lane_x = sum(pmos_slots[2]) + LANE_CLEAR
lane = {"vg": lane_x + GUARD, "vref": lane_x + 3 * GUARD}


# Input pair above the tails: ABBA over BAAB between dummies, in its own NWell on vdd

unit = pcell("pmosHV", w="100u", l="4u", ng=5)
dummy = pcell("pmosHV", w="40u", l="4u", ng=2)
UNIT_W, ROW_H = extent(unit, ACTIV)[2:]
DUMMY_W = extent(dummy, ACTIV)[2]
ORDER = ["BAAB", "ABBA"]  # bottom row first
PAIR_RAILS = ["vt", "o1", "o2"]
PAIR_GATES = ["fb", "vg"]
GATE_ROOM = GATE_RAIL[1] + GATE_STEP
RAIL_ROOM = rail_span(len(PAIR_RAILS) - 1)[1]

widths = [DUMMY_W] + 4 * [UNIT_W] + [DUMMY_W]
row_width = sum(widths) + 5 * UNIT_GAP
pair_x0 = 0.0
pair_x1 = pair_x0 + row_width + 2 * (SIDE_CLEAR + TIE)
row_x0 = pair_x0 + TIE + SIDE_CLEAR
unit_x = [row_x0 + sum(widths[:n]) + n * UNIT_GAP for n in range(6)]
pair_y0 = pmos_y1 + WELL_OVER_TIE + WELL_TO_WELL + WELL_OVER_TIE
row_y = [pair_y0 + TIE + TIE_CLEAR + GATE_ROOM]
rung = row_y[0] + ROW_H + RAIL_ROOM + TIE_CLEAR
row_y.append(rung + TIE + TIE_CLEAR + RAIL_ROOM)
pair_y1 = row_y[1] + ROW_H + GATE_ROOM + TIE_CLEAR + TIE

# Tie the well with a ring and a rung between the rows (LU.a)
ring("ntap1", pair_x0, pair_y0, pair_x1, pair_y1, [rung])
rect(NWELL, pair_x0 - WELL_OVER_TIE, pair_y0 - WELL_OVER_TIE, pair_x1 + WELL_OVER_TIE, pair_y1 + WELL_OVER_TIE)
rect(TGO, pair_x0 - OXIDE_OVER, pair_y0 - OXIDE_OVER, pair_x1 + OXIDE_OVER, pair_y1 + OXIDE_OVER)
for x in (pair_x0 + TIE, (pair_x0 + pair_x1) / 2):
    tie("vdd", x, pair_y0)

centres = {"A": [], "B": []}
for row, pattern in enumerate(ORDER):
    side = -1 if row == 0 else 1
    units = []
    for place, x in zip("D" + pattern + "D", unit_x):
        if place == "D":
            units.append((dummy, x, None, []))
        else:
            drain, gate = ("o1", "fb") if place == "A" else ("o2", "vg")
            units.append((unit, x, gate, strips_of(unit, "vt", drain)))
    # Start vg's rail at its first unit, and keep the other risers over the left dummy clear of it
    first_b = unit_x[("D" + pattern).index("B")]
    placed = units_row(units, row_y[row], side, row_x0, row_x0 + row_width, PAIR_GATES,
                       gate_spans={"vg": (first_b, lane["vg"] + RISER)}, riser_span=(row_x0, unit_x[1] - RISER_SPACE))
    for place, device in zip("D" + pattern + "D", placed):
        if place != "D":
            centres[place].append(((device.activ[0] + device.activ[2]) / 2, (device.activ[1] + device.activ[3]) / 2))
            continue

        # Join a dummy's gate, source and drain to the ring, so all four sit on vdd
        low, high = device.activ[1], device.activ[3]
        gate_edge, rail_edge = (low, high) if side < 0 else (high, low)
        outer = 0 if device.activ[0] < (pair_x0 + pair_x1) / 2 else -1
        strap(device.strips[outer], device.fingers[outer], gate_edge, gate_edge + side * GATE_RAIL[1])
        ring_x = pair_x0 + TIE / 2 if outer == 0 else pair_x1 - TIE / 2
        bar_x = device.strips[-1][2] if outer == 0 else device.strips[0][0]
        rect(METAL1, ring_x, rail_edge + side * DUMMY_BAR[0], bar_x, rail_edge - side * DUMMY_BAR[1])

(a_x, a_y), (b_x, b_y) = ([sum(values) / len(values) for values in zip(*centres[name])] for name in "AB")
print(f"pair centroid offset: {abs(a_x - b_x):.3f} um in x, {abs(a_y - b_y):.3f} um in y (XP1 against XP2)")

# Drop vg from both pair rails and vref from XBA's gate rail down the lane, a shield each side
vg_rails = [t for t in terminals if t[0] == "vg"]
xba_gate = next(t for t in terminals if t[0] == "vref")
rect(METAL[2], lane["vref"], xba_gate[2], xba_gate[1], xba_gate[4])
for _, _, y0, _, y1, _ in vg_rails:
    via(2, lane["vg"], y0, lane["vg"] + RISER, y1)
via(2, lane["vref"], xba_gate[2], lane["vref"] + RISER, xba_gate[4])
lane_top = max(t[4] for t in vg_rails)
quiet_riser("vg", lane["vg"], quiet_y["vg"], lane_top)
quiet_riser("vref", lane["vref"], quiet_y["vref"], xba_gate[4])
for shield_x in (lane_x, lane_x + 2 * GUARD, lane_x + 4 * GUARD):
    shield_riser(shield_x, shield_y1 - SHIELD_STRIP, lane_top, shield_y1 - SHIELD_STRIP)


# nMOS row below the channel: second stage, follower, load mirror, follower loads, switches and clamps

load = pcell("nmosHV", w="13u", l="10u", ng=1)
LOAD_W, LOAD_H = extent(load, ACTIV)[2:]
switch = pcell("nmosHV", w="1u", l="0.45u", ng=1)
small = [
    (pcell("nmosHV", w="1u", l="4u", ng=1), "ba", ("vss", "ba")),  # XBL1
    (pcell("nmosHV", w="1u", l="4u", ng=1), "ba", ("vss", "bo")),  # XBL2
    (switch, "hold", ("vg", "bo")),  # XBS
    (switch, "enb", ("bo", "bt")),  # XZB
    (switch, "enb", ("vg", "bo")),  # XZO
    (pcell("nmosHV", w="4u", l="0.45u", ng=2), "hold", ("vg", "vg")),  # XHD1 and XHD2 as two fingers
    (pcell("nmosHV", w="4u", l="0.45u", ng=1), "track", ("vg", "vref")),  # XH
    (pcell("nmosHV", w="0.5u", l="0.45u", ng=1), "enb", ("vg", "bl")),  # XHS
    (switch, "enb", ("vss", "vt")),  # XZT
    (switch, "track", ("vss", "hold")),  # XIHN
]
large = [
    (pcell("nmosHV", w="85u", l="1u", ng=5), "fgate", ("rtop", "pgate")),  # XF
    (pcell("nmosHV", w="44u", l="1u", ng=2), "o2", ("vss", "fgate")),  # XS
]
nmos = [(cell, gate, strips_of(cell, *nets)) for cell, gate, nets in large + small]
LOAD_RAILS = ["vss", "o1", "o2"]
load_above = LOAD_H + rail_span(len(LOAD_RAILS) - 1)[1]
nmos_above = max(load_above, *(reach_of(cell, -1, nets)[1] for cell, _, nets in nmos))
nmos_y1 = -CHANNEL_CLEAR
nmos_y0 = nmos_y1 - TIE - TIE_CLEAR - nmos_above - GATE_RAIL[1] - TIE_CLEAR - TIE
baseline = nmos_y0 + TIE + TIE_CLEAR + GATE_RAIL[1]

# Place the large devices, then the load's four units ABBA on their own rails, then the small devices
x = TIE + SIDE_CLEAR
for cell, gate, nets in nmos[:2]:
    width = extent(cell, ACTIV)[2]
    units_row([(cell, x, gate, nets)], baseline, -1, x, x + max(width, SLOT), [gate])
    x += max(width, SLOT) + DEVICE_GAP
load_x0 = x
units = [(load, load_x0 + n * (LOAD_W + UNIT_GAP), "o1", ["vss", "o1" if place == "A" else "o2"]) for n, place in enumerate("ABBA")]
units_row(units, baseline, -1, load_x0, load_x0 + 4 * LOAD_W + 3 * UNIT_GAP, ["o1"])
x = load_x0 + 4 * LOAD_W + 3 * UNIT_GAP + DEVICE_GAP
for cell, gate, nets in nmos[2:]:
    # Skip the pMOS lane, whose risers pass down to the shield here
    width = slot_width(cell, nets)
    if x < lane_x + lane_width + LANE_CLEAR and x + width > lane_x - LANE_CLEAR:
        x = lane_x + lane_width + LANE_CLEAR
    if set(nets) & set(QUIET):
        quiet_slot(cell, x, baseline, gate, nets)
    else:
        units_row([(cell, x, gate, nets)], baseline, -1, x, x + width, [gate])
    x += width + DEVICE_GAP
nmos_x1 = x - DEVICE_GAP + SIDE_CLEAR + TIE
ring("ptap1", 0.0, nmos_y0, nmos_x1, nmos_y1)
rect(TGO, -OXIDE_OVER, nmos_y0 - OXIDE_OVER, nmos_x1 + OXIDE_OVER, nmos_y1 + OXIDE_OVER)
shield_x0 = PORT + HOLE
for x in (shield_x0, nmos_x1 / 2):
    tie("vss", x, nmos_y1 - TIE)


# Follower path against the kit's current density
sources = strips_of(nmos[0][0], "rtop", "pgate").count("rtop")
strip_ma = FOLLOWER_MA / sources
print(f"follower path: {strip_ma:.3f} mA in each of {sources} Metal1 source strips and its single Via1 "
      f"(IMAXM1 {I_METAL1:g} mA, Via1 {I_VIA1:g} mA), rtop on Metal2 {RAIL:g} um wide, so "
      f"{FOLLOWER_MA / RAIL:.3f} mA/um against JMAXM2 {J_METAL2:g} mA/um")
if strip_ma > min(I_METAL1, I_VIA1) or FOLLOWER_MA / RAIL > J_METAL2:
    raise SystemExit("the follower path is too narrow for 100 uA")

# Rref below the nMOS row: twelve units and two end dummies in one row, the tap's two parts interleaved

resistor = resistor_pcell("rppd", {"EXTBlock": EXTBLOCK}, w="8u", l="30.55u")

PATTERN = "BABABABBBAAB"  # A: XR1 to XR5 below the tap, B: XR6 to XR12 above it
TOP_NODES = ["vssr", "r1", "r3", "tap", "r7", "r9", "r11"]  # nearest the heads first
BOTTOM_NODES = ["vssr", "r2", "r4", "r6", "r8", "r10", "rtop"]
NODES = ["vssr", "r1", "r2", "r3", "r4", "tap", "r6", "r7", "r8", "r9", "r10", "r11", "rtop"]
order = [n + 1 for n, place in enumerate(PATTERN) if place == "A"] + [n + 1 for n, place in enumerate(PATTERN) if place == "B"]
string = dict(zip(range(1, 13), order))  # XRk to its slot; slots 0 and 13 hold the dummies

body = extent(resistor, POLYRES)
bottom_head, top_head = sorted(boxes(resistor, METAL1), key=lambda b: b[1])
rref_top = nmos_y0 - PASSIVE_CLEAR
rref_y = rref_top - RAIL - (len(TOP_NODES) - 1) * TRACK_STEP - TRACK_START - top_head[3]
top_tracks = {net: rref_y + top_head[3] + TRACK_START + n * TRACK_STEP for n, net in enumerate(TOP_NODES)}
bottom_tracks = {net: rref_y + bottom_head[1] - TRACK_START - n * TRACK_STEP - RAIL for n, net in enumerate(BOTTOM_NODES)}
rref_x0 = 0.0

# Join each head to its node's track; odd units have their lower node at the bottom
ends = {}
for slot in range(14):
    x = rref_x0 + slot * RREF_PITCH
    Placed(resistor, x, rref_y)
    if slot in (0, 13):
        lower, upper = "vssr", "vssr"
    else:
        number = next(k for k, s in string.items() if s == slot)
        first, second = NODES[number - 1], NODES[number]
        lower, upper = (first, second) if number % 2 else (second, first)
    middle = x + (body[0] + body[2]) / 2
    for net, head, tracks, side in ((lower, bottom_head, bottom_tracks, -1), (upper, top_head, top_tracks, 1)):
        track = tracks[net]
        rect(METAL1, middle - STUB / 2, min(track, rref_y + head[1]), middle + STUB / 2, max(track + RAIL, rref_y + head[3]))
        via(1, middle - STUB / 2, track, middle + STUB / 2, track + RAIL)
        ends.setdefault((net, side), []).append(middle)

# Run each node's track between its stubs
for (net, side), xs in ends.items():
    track = (top_tracks if side > 0 else bottom_tracks)[net]
    x0, x1 = min(xs) - STUB / 2, max(xs) + STUB / 2
    if net == "rtop":
        x1 = rref_x0 + 13 * RREF_PITCH + body[2]  # room for its riser past the quiet switches
    rect(METAL[2], x0, track, x1, track + RAIL)
    if net in ("tap", "rtop", "vssr"):
        terminal(net, x0, track, x1, track + RAIL)

centre = {part: [rref_x0 + string[k] * RREF_PITCH + (body[0] + body[2]) / 2 for k in numbers]
          for part, numbers in (("lower", range(1, 6)), ("upper", range(6, 13)))}
lower_x, upper_x = (sum(values) / len(values) for values in centre.values())
print(f"Rref centroid offset: {abs(lower_x - upper_x):.3f} um in x, 0.000 um in y "
      f"(XR1 to XR5 against XR6 to XR12, pattern {PATTERN})")
rref_x1 = rref_x0 + 13 * RREF_PITCH + body[2]


# Bleed rhigh in eight series segments, right of Rref, both free heads at the bottom

bleed = resistor_pcell("rhigh", {"EXTBlock": EXTBLOCK, "nSD": NSD}, w="0.5u", l="42.5u", NumberOfSegments=8,
                       SegmentConnection="Serial")
high_x = rref_x1 + PASSIVE_CLEAR
high_y = rref_top - extent(bleed, POLYRES)[3] - 2.0
Placed(bleed, high_x, high_y)
joins = [b for b in boxes(bleed, METAL1) if b[2] - b[0] > 1.0]
free = [b for b in boxes(bleed, METAL1) if b[1] < 0 and b[2] - b[0] < 1.0
        and not any(j[1] == b[1] and j[0] <= b[0] and j[2] >= b[2] for j in joins)]
for net, head in zip(("vref", "bl"), sorted(free)):
    middle = high_x + (head[0] + head[2]) / 2
    rect(METAL1, high_x + head[0], high_y + head[1] - RHIGH_PAD, high_x + head[2], high_y + head[3])
    terminal(net, middle - RISER / 2, high_y + head[1] - RHIGH_PAD, middle + RISER / 2, high_y + head[1], level=1)
    if net == "vref":
        stack(1, 3, middle - RISER / 2, high_y + head[1] - RHIGH_PAD, middle + RISER / 2, high_y + head[1])
        quiet_riser(net, middle - RISER / 2, high_y + head[1] - RHIGH_PAD, quiet_y[net] + BUS)
high_x1 = high_x + extent(bleed, POLYRES)[2]


# Rz and the Miller MIM, the MIM's top plate reached on TopMetal1 from Rz's lower head

rz = resistor_pcell("rppd", {"EXTBlock": EXTBLOCK}, w="1u", l="30u")
rz_low, rz_high = sorted(boxes(rz, METAL1), key=lambda b: b[1])
rz_x = high_x1 + PASSIVE_CLEAR + STACK
rz_y = rref_top - rz_high[3] - RHIGH_PAD - 2.0
Placed(rz, rz_x, rz_y)
rz_middle = rz_x + (rz_low[0] + rz_low[2]) / 2
rect(METAL1, rz_x + rz_high[0], rz_y + rz_high[1], rz_x + rz_high[2], rz_y + rz_high[3] + RHIGH_PAD)
terminal("o2", rz_x + rz_high[0], rz_y + rz_high[3] + 0.05, rz_x + rz_high[2], rz_y + rz_high[3] + RHIGH_PAD, level=1)
stack_y1 = rz_y + rz_low[3]
stack(1, 6, rz_middle - STACK / 2, stack_y1 - STACK, rz_middle + STACK / 2, stack_y1)
metal3.append((rz_middle - STACK / 2, stack_y1 - STACK, rz_middle + STACK / 2, stack_y1, "o2x pad"))

cap = pcell("cmim", w="41u", l="41u")
MIM_W = extent(cap, MIM)[2]
mim_x = rz_middle + STACK / 2 + RZ_TO_MIM + MIM_PLATE
mim_y = stack_y1 - STACK - 14.0
Placed(cap, mim_x, mim_y)
rect(METAL[6], rz_middle - STACK / 2, stack_y1 - TM1_WIDTH - 0.1, mim_x + 5.0, stack_y1 - 0.1)

# Bring the bottom plate up on a Metal5 tab to a Metal3 pad
tab_x = mim_x + MIM_W / 2 - TAB / 2
tab_y = mim_y + MIM_W + MIM_PLATE
rect(METAL[5], tab_x, tab_y - 0.1, tab_x + TAB, tab_y + TAB)
stack(3, 5, tab_x, tab_y, tab_x + TAB, tab_y + TAB)
terminal("fgate", tab_x, tab_y, tab_x + TAB, tab_y + TAB, level=3)
metal3.append((tab_x, tab_y, tab_x + TAB, tab_y + TAB, "fgate pad"))
print(f"passives: Rref {rref_x1 - rref_x0:.1f} um wide, bleed {high_x1 - high_x:.1f} um, MIM {MIM_W:g} um square")


# Risers from every terminal to its bus, the narrowest terminals first

def clear(x0, y0, x1, y1, net):
    """No Metal3 of another net within M3.e, nor another riser of the same net, whose Via2 cuts could fall under V2.b."""
    return all(other == net + " pad" or x0 >= b1 + RISER_SPACE or x1 <= b0 - RISER_SPACE or y0 >= c1 + RISER_SPACE
               or y1 <= c0 - RISER_SPACE for b0, c0, b1, c1, other in metal3)


spans = {}
for net, x0, y0, x1, y1, level in sorted(terminals, key=lambda t: t[3] - t[1]):
    if net in QUIET:
        continue
    bus_low = bus_y[net]
    bus_high = bus_low + (SHIELD_STRIP if net == "vss" else BUS)
    low, high_end = min(y0, bus_low), max(y1, bus_high)
    steps = int(round((x1 - x0 - RISER) / 0.1))
    x = next((x0 + n * 0.1 for n in range(steps + 1) if clear(x0 + n * 0.1, low, x0 + n * 0.1 + RISER, high_end, net)), None)
    if x is None:
        raise SystemExit(f"no room for a riser of {net} from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    rect(METAL[3], x, low, x + RISER, high_end)
    metal3.append((x, low, x + RISER, high_end, net))
    if level == 1:
        stack(1, 3, x, y0, x + RISER, y1)
    elif level == 2:
        via(2, x, y0, x + RISER, y1)
    via(2, x, bus_low, x + RISER, bus_high)
    spans.setdefault(net, []).append(x)

# Run the buses, the ports out to the left edge
for net, xs in spans.items():
    if net == "vss":
        continue
    x0 = 0.0 if net in PORTS else min(xs)
    rect(METAL[2], x0, bus_y[net], max(xs) + RISER, bus_y[net] + BUS)
    if net in PORTS:
        label(net, 2, x0, bus_y[net], x0 + PORT, bus_y[net] + BUS)

# Run vref and vg on Metal1, each tap up through a hole in the shield
for net in QUIET:
    xs = [x for name, x in taps if name == net]
    x0 = 0.0 if net in PORTS else min(xs)
    rect(METAL1, x0, quiet_y[net], max(xs) + RISER, quiet_y[net] + BUS)
    spans[net] = xs
label("vref", 1, 0.0, quiet_y["vref"], PORT, quiet_y["vref"] + BUS)
holes = []
for net, x in taps:
    via(1, x, quiet_y[net], x + RISER, quiet_y[net] + BUS)
    via(2, x, quiet_y[net], x + RISER, quiet_y[net] + BUS)
    holes.append(gdstk.rectangle((snap(x - HOLE), snap(quiet_y[net] - HOLE)), (snap(x + RISER + HOLE), snap(quiet_y[net] + BUS + HOLE))))
shield_x1 = snap(max([x + RISER for x in spans["vss"] + shields] + [x + RISER + HOLE + SHIELD_STRIP for _, x in taps]))
guard_y0, guard_y1 = (shield_y0 + value for value in BUS_GUARD)
rect(METAL1, shield_x0, guard_y0, shield_x1, guard_y1)
for x in (shield_x0, shield_x1 - RISER):
    cuts(VIA[1], x + ENDCAP, guard_y0 + ENDCAP, x + RISER - ENDCAP, guard_y1 - ENDCAP)
shield = gdstk.boolean(gdstk.rectangle((snap(shield_x0), snap(shield_y0)), (shield_x1, snap(shield_y1))), holes, "not", layer=METAL[2][0],
                       datatype=METAL[2][1])
primitives.top.add(*shield)
label("vss", 2, shield_x0, shield_y0, shield_x0 + PORT, shield_y0 + SHIELD_STRIP)
missing = [net for net in PORTS if net not in spans]
if missing:
    raise SystemExit(f"ports with no bus: {', '.join(missing)}")
print(f"routing: {len(terminals)} risers onto {len(spans)} buses")

write(OUTPUT)
