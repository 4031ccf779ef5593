# Return regulator layout

from pathlib import Path

from primitives import (ACTIV, ENDCAP, I_METAL1, I_VIA1, J_METAL2, METAL, METAL1, MIM, MIM_PLATE, NWELL, OXIDE_OVER, ROW_TO_TIE,
                        SIDE_CLEAR, STACK, TGO, TIE, TIE_CLEAR, TIE_VIA_INSET, TM1_WIDTH, UNIT_GAP, VIA, WELL_OVER_TIE,
                        WELL_TO_TIE, WELL_TO_WELL, Placed, cuts, extent, gate_bar, gate_rail, label, pcell, rail, rect,
                        ring, stack, start, strap, strip_via, via, write)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/return_regulator.gds"

# block spacings, in um
LINE = 1.0  # Metal3, M3.a
EDGE = 0.2  # Metal2 ends inside the rings' outline, M2.a
PORT = 2.0  # length of a port's pin
GATE_RAIL = (1.2, 2.0)  # Metal2 beyond a gate bar, from Activ: 0.3 past its poly (V1.c1 in the gate block)
RZ_ROOM = 7.0  # Rz and its stack between the bottom plates and the sink's ring, M5.e and Rppd.b clear
MIM_SPACE = 2.2  # TM1.b between the PCells' top plates, 0.2 inside MIM, and MIM.b
MIM_TO_BUS = 2.0  # TM1.b to the top plates, MIM.e

SINK_MA = 1.0  # mA

start("return_regulator")


# Input pair: ABBA over BAAB between dummies, one NWell on rt

unit = pcell("pmosHV", w="195u", l="4u", ng=10)
dummy = pcell("pmosHV", w="39u", l="4u", ng=2)
UNIT_W, ROW_H = extent(unit, ACTIV)[2:]
DUMMY_W = extent(dummy, ACTIV)[2]
RAILS = {"rt": (1.5, 3.5), "ra": (8.75, 10.75), "sgate": (16.0, 18.0)}  # Metal2 from the Activ bottom, M2.e apart
GATE_RAILS = {"sense": GATE_RAIL, "tap": (2.4, 3.2)}  # Metal2 beyond the gate bar, 0.4 apart (M2.e)
GATE_ROOM = GATE_RAILS["tap"][1]
ORDER = ["BAAB", "ABBA"]  # bottom row first

widths = [DUMMY_W] + 4 * [UNIT_W] + [DUMMY_W]
row_width = sum(widths) + 5 * UNIT_GAP
pair_x0, pair_x1 = 0.0, row_width + 2 * (SIDE_CLEAR + TIE)
row_x0 = pair_x0 + TIE + SIDE_CLEAR
unit_x = [row_x0 + sum(widths[:n]) + n * UNIT_GAP for n in range(6)]
gap_x = [x - UNIT_GAP / 2 for x in unit_x[1:]]
row_y = [TIE + TIE_CLEAR + GATE_ROOM]
middle_tie = row_y[0] + ROW_H + ROW_TO_TIE
row_y.append(middle_tie + TIE + ROW_TO_TIE)
pair_y1 = row_y[1] + ROW_H + GATE_ROOM + TIE_CLEAR + TIE

# Tie the well with a ring and a rung between the rows (LU.a)
ring("ntap1", pair_x0, 0.0, pair_x1, pair_y1, [middle_tie])
rect(NWELL, pair_x0 - WELL_OVER_TIE, -WELL_OVER_TIE, pair_x1 + WELL_OVER_TIE, pair_y1 + WELL_OVER_TIE)
rect(TGO, pair_x0 - OXIDE_OVER, -OXIDE_OVER, pair_x1 + OXIDE_OVER, pair_y1 + OXIDE_OVER)

centres = {"A": [], "B": []}
for row, pattern in enumerate(ORDER):
    y, side = row_y[row], -1 if row == 0 else 1
    edge = y if side < 0 else y + ROW_H
    reach = edge + side * GATE_ROOM
    for place, x in zip("D" + pattern + "D", unit_x):
        device = Placed(dummy if place == "D" else unit, x, y)
        left, right = gate_bar(device.fingers, edge, side, reach)
        sources, drains = device.strips[0::2], device.strips[1::2]

        # Put a dummy's gate, source and drain on rt
        if place == "D":
            outer = 0 if x == row_x0 else -1
            strap(device.strips[outer], device.fingers[outer], edge, reach)
            sources, drains = device.strips, []
        else:
            net, gate = ("ra", "sense") if place == "A" else ("sgate", "tap")
            near, far = GATE_RAILS[gate]
            cuts(VIA[1], left + 0.5, edge + side * (near + ENDCAP), right - 0.5, edge + side * (far - ENDCAP), space=1.0)
            for strip in drains:
                strip_via(strip, y + RAILS[net][0], y + RAILS[net][1])
            centres[place].append(((device.activ[0] + device.activ[2]) / 2, (device.activ[1] + device.activ[3]) / 2))
        for strip in sources:
            strip_via(strip, y + RAILS["rt"][0], y + RAILS["rt"][1])

    # Run the rails along the row, the gate rails out to their Metal3 lines
    for low, high in RAILS.values():
        rect(METAL[2], row_x0, y + low, row_x0 + row_width, y + high)
    for gate, (near, far) in GATE_RAILS.items():
        x0, x1 = (pair_x0 + EDGE, row_x0 + row_width) if gate == "sense" else (row_x0, pair_x1 - EDGE)
        rect(METAL[2], x0, edge + side * near, x1, edge + side * far)

(a_x, a_y), (b_x, b_y) = ([sum(values) / len(values) for values in zip(*centres[name])] for name in "AB")
print(f"pair centroid offset: {abs(a_x - b_x):.3f} um in x, {abs(a_y - b_y):.3f} um in y (XP1 against XP2)")

# Join the rows' gate rails at the ends and bring sense and tap out on top
sense_x, tap_x = pair_x0 + EDGE, pair_x1 - EDGE - LINE
for gate, x in (("sense", sense_x), ("tap", tap_x)):
    near, far = GATE_RAILS[gate]
    rect(METAL[3], x, row_y[0] - far, x + LINE, pair_y1 + WELL_OVER_TIE + PORT)
    via(2, x, row_y[0] - far, x + LINE, row_y[0] - near)
    via(2, x, row_y[1] + ROW_H + near, x + LINE, row_y[1] + ROW_H + far)
    label(gate, 3, x, pair_y1 + WELL_OVER_TIE, x + LINE, pair_y1 + WELL_OVER_TIE + PORT)

# Join the rows' rails with Metal3 lines in the gaps between units
line_x = {"rt": gap_x[1], "ra": gap_x[2], "sgate": gap_x[3]}
for net, x in line_x.items():
    for y in row_y:
        via(2, x - LINE / 2, y + RAILS[net][0], x + LINE / 2, y + RAILS[net][1])

# Tie the well to rt where its line crosses the rung and the ring
for y in (middle_tie, 0.0):
    stack(1, 3, line_x["rt"] - LINE / 2, y + TIE_VIA_INSET, line_x["rt"] + LINE / 2, y + TIE - TIE_VIA_INSET)


# Tail: one device in its own NWell on vdd, under the pair's left half

tail = pcell("pmosHV", w="576u", l="2u", ng=36)
TAIL_W, TAIL_H = extent(tail, ACTIV)[2:]
tail_x0, tail_x1 = pair_x0, pair_x0 + TAIL_W + 2 * (SIDE_CLEAR + TIE)
tail_y1 = -WELL_OVER_TIE - WELL_TO_WELL - WELL_OVER_TIE
tail_y = tail_y1 - TIE - ROW_TO_TIE - TAIL_H
tail_y0 = tail_y - GATE_RAIL[1] - TIE_CLEAR - TIE
ring("ntap1", tail_x0, tail_y0, tail_x1, tail_y1)
rect(NWELL, tail_x0 - WELL_OVER_TIE, tail_y0 - WELL_OVER_TIE, tail_x1 + WELL_OVER_TIE, tail_y1 + WELL_OVER_TIE)
rect(TGO, tail_x0 - OXIDE_OVER, tail_y0 - OXIDE_OVER, tail_x1 + OXIDE_OVER, tail_y1 + OXIDE_OVER)
device = Placed(tail, tail_x0 + TIE + SIDE_CLEAR, tail_y)
left, right = gate_bar(device.fingers, tail_y, -1, tail_y - GATE_RAIL[1])
tail_vdd, tail_rt = (tail_y + 2.0, tail_y + 6.0), (tail_y + 10.0, tail_y + 14.0)  # Metal2 4 um wide, 4 um apart (M2.e)
rail(device.strips[0::2], tail_x0 + EDGE, tail_x1 - EDGE, *tail_vdd)
rail(device.strips[1::2], left, right, *tail_rt)
gate_rail(left, right, tail_y - GATE_RAIL[1], tail_y - GATE_RAIL[0], tail_x0 + EDGE, right)

# Tie the well to vdd at both ends of the source rail
for x in (tail_x0, tail_x1 - TIE):
    via(1, x + TIE_VIA_INSET, tail_vdd[0], x + TIE - TIE_VIA_INSET, tail_vdd[1])
label("vdd", 2, tail_x0 + EDGE, tail_vdd[0], tail_x0 + EDGE + PORT, tail_vdd[1])
label("pgate", 2, tail_x0 + EDGE, tail_y - GATE_RAIL[1], tail_x0 + EDGE + PORT, tail_y - GATE_RAIL[0])


# Load mirror: eight single-finger units ABBABAAB on one poly bar, beside the tail

load = pcell("nmosHV", w="16u", l="10u", ng=1)
LOAD_W, LOAD_H = extent(load, ACTIV)[2:]
LOAD_RAILS = {"vss": (1.5, 3.5), "ra": (7.0, 9.0), "sgate": (12.5, 14.5)}  # Metal2 2 um wide, 3.5 um apart (M2.e)
LOAD_GATE = 1.2  # Metal1 gate block reach below Activ, with no rail
load_x0 = tail_x1 + WELL_OVER_TIE + WELL_TO_TIE
load_x1 = load_x0 + 8 * LOAD_W + 7 * UNIT_GAP + 2 * (SIDE_CLEAR + TIE)
load_y1 = -WELL_OVER_TIE - WELL_TO_TIE
load_y = load_y1 - TIE - ROW_TO_TIE - LOAD_H
load_y0 = load_y - LOAD_GATE - TIE_CLEAR - TIE
ring("ptap1", load_x0, load_y0, load_x1, load_y1)
rect(TGO, load_x0 - OXIDE_OVER, load_y0 - OXIDE_OVER, load_x1 + OXIDE_OVER, load_y1 + OXIDE_OVER)
units = [(place, Placed(load, load_x0 + TIE + SIDE_CLEAR + n * (LOAD_W + UNIT_GAP), load_y)) for n, place in enumerate("ABBABAAB")]
gate_bar([finger for _, unit in units for finger in unit.fingers], load_y, -1, load_y - LOAD_GATE)
for place, unit in units:
    source, drain = unit.strips
    net = "ra" if place == "A" else "sgate"
    strip_via(source, load_y + LOAD_RAILS["vss"][0], load_y + LOAD_RAILS["vss"][1])
    strip_via(drain, load_y + LOAD_RAILS[net][0], load_y + LOAD_RAILS[net][1])
    if place == "A":
        strap(drain, unit.fingers[-1], load_y, load_y - LOAD_GATE)
for net, (low, high) in LOAD_RAILS.items():
    x0, x1 = (load_x0 + EDGE, load_x1 - EDGE) if net == "vss" else (units[0][1].activ[0], units[-1][1].activ[2])
    rect(METAL[2], x0, load_y + low, x1, load_y + high)
for x in (load_x0, load_x1 - TIE):
    via(1, x + TIE_VIA_INSET, load_y + LOAD_RAILS["vss"][0], x + TIE - TIE_VIA_INSET, load_y + LOAD_RAILS["vss"][1])


# Miller capacitor: two MIM squares under the tail and the loads (MIM.g)

band_y1 = min(tail_y0 - WELL_OVER_TIE, load_y0) - 1.0  # NW.f1 for the sink's ring beside it
plate = pcell("cmim", w="67.175u", l="67.175u")
MIM_W = extent(plate, MIM)[2]
mim_y = band_y1 - MIM_PLATE - MIM_W
mim_x = [MIM_PLATE + n * (MIM_W + MIM_SPACE) for n in range(2)]
cap_x1 = mim_x[-1] + MIM_W + MIM_PLATE
for x in mim_x:
    Placed(plate, x, mim_y)
rect(METAL[5], 0.0, mim_y - MIM_PLATE, cap_x1, band_y1)

# Bring the top plates out to a TopMetal1 bus above them
bus_y = mim_y + MIM_W + MIM_TO_BUS
for x in mim_x:
    rect(METAL[6], x + (MIM_W - TM1_WIDTH) / 2, mim_y + MIM_W - TM1_WIDTH, x + (MIM_W + TM1_WIDTH) / 2, bus_y)


# Sink: one device in its own ptap ring right of the capacitor, Rz between the two

sink = pcell("nmosHV", w="368u", l="1u", ng=16)
SINK_W, SINK_H = extent(sink, ACTIV)[2:]
SINK_RAILS = {"vss": (1.5, 7.5), "ret": (15.5, 21.5)}  # Metal2 6 um wide for 1 mA (JMAXM2), 8 um apart (M2.e)
sink_x0 = cap_x1 + RZ_ROOM
sink_x1 = sink_x0 + SINK_W + 2 * (SIDE_CLEAR + TIE)
sink_y1 = band_y1
sink_y = sink_y1 - TIE - ROW_TO_TIE - SINK_H
sink_y0 = sink_y - GATE_RAIL[1] - TIE_CLEAR - TIE
ring("ptap1", sink_x0, sink_y0, sink_x1, sink_y1)
rect(TGO, sink_x0 - OXIDE_OVER, sink_y0 - OXIDE_OVER, sink_x1 + OXIDE_OVER, sink_y1 + OXIDE_OVER)
device = Placed(sink, sink_x0 + TIE + SIDE_CLEAR, sink_y)
left, right = gate_bar(device.fingers, sink_y, -1, sink_y - GATE_RAIL[1])
vss_y, ret_y = ((sink_y + low, sink_y + high) for low, high in SINK_RAILS.values())
ret_stack = cap_x1 - MIM_PLATE - STACK  # under the bottom plates' right edge
vss_vias = rail(device.strips[0::2], sink_x0 + EDGE, pair_x1, *vss_y)
ret_vias = rail(device.strips[1::2], ret_stack, pair_x1, *ret_y)
sgate_y = (sink_y - GATE_RAIL[1], sink_y - GATE_RAIL[0])
gate_rail(left, right, *sgate_y, cap_x1 + MIM_PLATE, right)
for x in (sink_x0, sink_x1 - TIE):
    via(1, x + TIE_VIA_INSET, vss_y[0], x + TIE - TIE_VIA_INSET, vss_y[1])
label("ret", 2, pair_x1 - PORT, ret_y[0], pair_x1, ret_y[1])
label("vss", 2, pair_x1 - PORT, vss_y[0], pair_x1, vss_y[1])

# Take ret up to the bottom plates
stack(2, 5, ret_stack, ret_y[0], ret_stack + STACK, ret_y[1])

# Tie Rz's sgate end to the gate rail and its rz end up to the TopMetal1 bus
resistor = Placed(pcell("rppd", w="1u", l="9u"), cap_x1 + RZ_ROOM / 2 - 1.0, sink_y + 2.0)
low_end, high_end = resistor.strips
rect(METAL1, low_end[0], sgate_y[0], low_end[2], low_end[3])
via(1, low_end[0], sgate_y[0], low_end[2], sgate_y[1])
stack_x0 = (low_end[0] + low_end[2] - STACK) / 2
stack(1, 6, stack_x0, high_end[1], stack_x0 + STACK, high_end[1] + STACK)
rect(METAL[6], stack_x0, high_end[1], stack_x0 + STACK, bus_y + TM1_WIDTH)
rect(METAL[6], mim_x[0], bus_y, stack_x0 + STACK, bus_y + TM1_WIDTH)


# Metal3 lines from the pair down to the tail, the loads and the sink

for net, low, high in (("rt", tail_rt[0], row_y[1] + RAILS["rt"][1]),
                       ("ra", load_y + LOAD_RAILS["ra"][0], row_y[1] + RAILS["ra"][1]),
                       ("sgate", sgate_y[0], row_y[1] + RAILS["sgate"][1])):
    rect(METAL[3], line_x[net] - LINE / 2, low, line_x[net] + LINE / 2, high)
for net, y0, y1 in (("rt", *tail_rt), ("ra", *(load_y + y for y in LOAD_RAILS["ra"])),
                    ("sgate", *(load_y + y for y in LOAD_RAILS["sgate"])), ("sgate", *sgate_y)):
    via(2, line_x[net] - LINE / 2, y0, line_x[net] + LINE / 2, y1)
label("sgate", 3, line_x["sgate"] - LINE / 2, band_y1 + 1.0, line_x["sgate"] + LINE / 2, band_y1 + 1.0 + PORT)

# Join the loads' vss to the sink's
vss_x = line_x["sgate"] + 8.0
rect(METAL[3], vss_x - LINE, vss_y[0], vss_x + LINE, load_y + LOAD_RAILS["vss"][1])
via(2, vss_x - LINE, vss_y[0], vss_x + LINE, vss_y[1])
via(2, vss_x - LINE, load_y + LOAD_RAILS["vss"][0], vss_x + LINE, load_y + LOAD_RAILS["vss"][1])


# Sink path against the kit's current density

width = min(ret_y[1] - ret_y[0], vss_y[1] - vss_y[0])
print(f"sink path: ret and vss on Metal2 {width:.2f} um wide, so {SINK_MA / width:.3f} mA/um "
      f"against JMAXM2 {J_METAL2:g} mA/um (1 mA needs {SINK_MA / J_METAL2:.2f} um)")
strip_ma = SINK_MA / len(ret_vias)
print(f"sink strips: {strip_ma:.3f} mA in each 0.16 um Metal1 drain strip against IMAXM1 {I_METAL1:g} mA, "
      f"{strip_ma / min(ret_vias + vss_vias):.3f} mA in each Via1 against {I_VIA1:g} mA")
if SINK_MA / width > J_METAL2 or strip_ma > I_METAL1:
    raise SystemExit("the sink path is too narrow for 1 mA")

write(OUTPUT)
