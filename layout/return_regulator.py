# Return regulator layout

import datetime
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build/gds/pcells"
OUTPUT = ROOT / "build/gds/return_regulator.gds"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

ACTIV, POLY, CONT, METAL1, PSD, NWELL, TGO, MIM = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (44, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # 5 is TopVia1
PIN = {2: (10, 2), 3: (30, 2)}
TEXT = {2: (10, 25), 3: (30, 25)}

# kit rules, in um
CUT, CUT_PITCH, CUT_ON_POLY = 0.16, 0.5, 0.07  # Cnt.a, Cnt.b, Cnt.d
VIA_SIZE, VIA_SPACE, VIA_ARRAY_SPACE = 0.19, 0.22, 0.29  # V1.a, V1.b, V1.b1 (Vn alike)
ENDCAP = 0.05  # M1.c1, V1.c1, Mn.c1
TOPVIA, TOPVIA_SPACE, TOPVIA_ENCLOSURE = 0.42, 0.42, 0.42  # TV1.a, TV1.b, TV1.d (TV1.c is 0.1)
TIE = 1.0  # NBL.a through the ntap1's nBuLay, ptap1 alike
PSD_OVER_TIE = 0.03  # pSD.c1, as ptap1 draws it
TIE_VIA_INSET = 0.1  # V1.c on the ring's Metal1
RING_GAP = 0.3  # Act.b, so the contacts of abutting ring segments keep Cnt.b
GATE_BAR = (0.5, 0.9)  # poly bar from Activ, its contacts 0.62 off Activ (Cnt.e)
GATE_METAL = 0.45  # M1.b from the strips' ends
WELL_OVER_TIE = 1.0  # NW.e1
OXIDE_OVER = 0.5  # TGO.a
WELL_TO_WELL = 4.0  # NBL.c between the wells' ntap1 nBuLay, NW.b1
WELL_TO_TIE = 3.0  # NW.f1, NW.d1, NBL.e
UNIT_GAP = 1.5  # Act.b, pSD.b, Gat.d
ROW_TO_TIE = 1.2  # pSD.e beyond the units' pSD, which ends 0.4 past Activ
TIE_CLEAR = 0.6  # M1.e
SIDE_CLEAR = 2.0  # M1.e, pSD.e
LINE = 1.0  # Metal3, M3.a
EDGE = 0.2  # Metal2 ends inside the rings' outline, M2.a
PORT = 2.0  # length of a port's pin
GATE_RAIL = (1.2, 2.0)  # Metal2 beyond a gate bar, from Activ: 0.3 past its poly (V1.c1 in the gate block)
RZ_ROOM = 7.0  # Rz and its stack between the bottom plates and the sink's ring, M5.e and Rppd.b clear
MIM_PLATE = 0.6  # MIM.c
MIM_SPACE = 2.2  # TM1.b between the PCells' top plates, 0.2 inside MIM, and MIM.b
MIM_TO_BUS = 2.0  # TM1.b to the top plates, MIM.e
TM1_WIDTH = 2.0  # TM1.a
STACK = 2.2  # TV1.a with TV1.d on both sides, TM1.a

# current density at 105 C, SG13G2 Process Specification, section 2.15
J_METAL2 = 2.0  # mA/um, JMAXM2 for lines over 0.3 um
I_METAL1 = 0.36  # mA, IMAXM1 for lines 0.16 um to 0.36 um
I_VIA1 = 0.4  # mA, JMAXVIA1
SINK_MA = 1.0

top = gdstk.Cell("return_regulator")
library = gdstk.Library("return_regulator", unit=1e-6, precision=1e-9)
library.add(top)
made = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size=VIA_SIZE, space=VIA_SPACE):
    def count(span, gap):
        return max(1, int((abs(span) + gap + 1e-9) // (size + gap)))

    # Use V1.b1 spacing once an array passes three rows and three columns
    if layer not in (CONT, VIA[5]) and count(x1 - x0, space) > 3 and count(y1 - y0, space) > 3:
        space = max(space, VIA_ARRAY_SPACE)
    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)
    return columns * rows


def via(level, x0, y0, x1, y1):
    rect(METAL[level], x0, y0, x1, y1)
    rect(METAL[level + 1], x0, y0, x1, y1)
    if level == 5:
        margin, size, space = TOPVIA_ENCLOSURE, TOPVIA, TOPVIA_SPACE
    else:
        margin, size, space = ENDCAP, VIA_SIZE, VIA_SPACE
    return cuts(VIA[level], x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def stack(low, high, x0, y0, x1, y1):
    for level in range(low, high):
        via(level, x0, y0, x1, y1)


def label(net, level, x0, y0, x1, y1):
    rect(METAL[level], x0, y0, x1, y1)
    rect(PIN[level], x0, y0, x1, y1)
    top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=TEXT[level][0], texttype=TEXT[level][1]))


def pcell(kind, **params):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in made:
        return made[name]
    path = PCELLS / f"{name}.gds"

    # Make each PCell in a KLayout run of its own
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        script = PCELLS / f"{name}.py"
        script.write_text(
            "import pya\n"
            "layout = pya.Layout()\n"
            "layout.technology_name = 'sg13g2'\n"
            f"device = layout.create_cell({kind!r}, 'SG13_dev', {({key: str(value) for key, value in params.items()})!r})\n"
            "holder = layout.create_cell('holder')\n"
            "holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))\n"
            "holder.flatten(True)\n"
            f"holder.name = {name!r}\n"
            f"layout.write({str(path)!r})\n")
        print(f"making {name} in KLayout")
        subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT_PATH)})
    made[name] = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
    library.add(made[name])
    return made[name]


def boxes(cell, layer, x=0.0, y=0.0):
    found = {(round(x0 + x, 4), round(y0 + y, 4), round(x1 + x, 4), round(y1 + y, 4))
             for (x0, y0), (x1, y1) in (polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]))}
    return sorted(found)


def extent(cell, layer, x=0.0, y=0.0):
    found = boxes(cell, layer, x, y)
    return min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found)


class Placed:
    """A PCell placed at (x, y), with its Activ, Metal1 strips and gate fingers where they land."""

    def __init__(self, cell, x, y):
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        self.activ = extent(cell, ACTIV, x, y) if boxes(cell, ACTIV) else None
        self.strips = boxes(cell, METAL1, x, y)
        self.fingers = boxes(cell, POLY, x, y)


def ring(kind, x0, y0, x1, y1, rungs=()):
    """Ring of ntap1 or ptap1 segments under Metal1, with rungs across at the given heights."""
    levels = [y0, *rungs, y1 - TIE]
    for y in levels:
        Placed(pcell(kind, w=f"{snap(x1 - x0):g}u", l=f"{TIE:g}u"), x0, y)
        rect(METAL1, x0, y, x1, y + TIE)
    for low, high in zip(levels, levels[1:]):
        for x in (x0, x1 - TIE):
            Placed(pcell(kind, w=f"{TIE:g}u", l=f"{snap(high - low - TIE - 2 * RING_GAP):g}u"), x, low + TIE + RING_GAP)
            rect(METAL1, x, low + TIE, x + TIE, high)
            if kind == "ptap1":
                rect(PSD, x - PSD_OVER_TIE, low, x + TIE + PSD_OVER_TIE, high + TIE)  # pSD.b across the gaps


def strip_via(strip, y0, y1):
    """Via1 from a 0.16 um strip to a Metal2 rail across it."""
    middle = (strip[0] + strip[2]) / 2
    rect(METAL1, middle - VIA_SIZE / 2 - ENDCAP, y0, middle + VIA_SIZE / 2 + ENDCAP, y1)
    return cuts(VIA[1], middle - VIA_SIZE / 2, y0 + ENDCAP, middle + VIA_SIZE / 2, y1 - ENDCAP)


def rail(strips, x0, x1, y0, y1):
    rect(METAL[2], x0, y0, x1, y1)
    return [strip_via(strip, y0, y1) for strip in strips]


def gate_bar(fingers, edge, side, reach):
    """Contacted poly bar past the fingers' ends (side -1 below, +1 above), Metal1 from it out to reach."""
    near, far = edge + side * GATE_BAR[0], edge + side * GATE_BAR[1]
    for finger in fingers:
        rect(POLY, finger[0], finger[3] if side > 0 else finger[1], finger[2], far)
    left, right = fingers[0][0], fingers[-1][2]
    rect(POLY, left, near, right, far)
    cuts(CONT, left + CUT_ON_POLY, min(near, far) + CUT_ON_POLY, right - CUT_ON_POLY, max(near, far) - CUT_ON_POLY,
         CUT, CUT_PITCH - CUT)
    rect(METAL1, left, edge + side * GATE_METAL, right, reach)
    return left, right


def gate_rail(left, right, y0, y1, x0, x1):
    """Metal2 gate rail from x0 to x1, with Via1 down to a gate block."""
    rect(METAL[2], x0, y0, x1, y1)
    cuts(VIA[1], left + 0.5, min(y0, y1) + ENDCAP, right - 0.5, max(y0, y1) - ENDCAP, space=1.0)


def strap(strip, finger, edge, reach):
    """Metal1 from a strip's end to its gate block, wide enough to meet it (M1.b)."""
    x0, x1 = (strip[0], finger[0] + 0.3) if strip[0] < finger[0] else (finger[2] - 0.3, strip[2])
    rect(METAL1, x0, edge, x1, reach)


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

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT), timestamp=datetime.datetime(2026, 1, 1))  # same bytes on every build
print(f"wrote {OUTPUT.relative_to(ROOT)}")
