# Layout primitives

import datetime
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build/gds/pcells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

ACTIV, POLY, CONT, METAL1, PSD, NWELL, TGO, MIM = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (44, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # 5 is TopVia1
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# kit rules, in um
GRID = 0.005
CUT, CUT_PITCH, CUT_ON_POLY = 0.16, 0.5, 0.07  # Cnt.a, Cnt.b, Cnt.d
VIA_SIZE, VIA_SPACE, VIA_ARRAY_SPACE = 0.19, 0.22, 0.29  # V1.a, V1.b, V1.b1 (Vn alike)
ENDCAP = 0.05  # M1.c1, V1.c1, Mn.c1
TOPVIA, TOPVIA_SPACE, TOPVIA_ENCLOSURE = 0.42, 0.42, 0.42  # TV1.a, TV1.b, TV1.d (TV1.c is 0.1)
TIE = 1.0  # NBL.a through the ntap1's nBuLay, ptap1 alike
PSD_OVER_TIE = 0.03  # pSD.c1, as ptap1 draws it
RING_GAP = 0.3  # Act.b, so the contacts of abutting ring segments keep Cnt.b
GATE_BAR = (0.5, 0.9)  # poly bar from Activ, its contacts 0.62 off Activ (Cnt.e)
GATE_METAL = 0.45  # M1.b from the strips' ends
TIE_VIA_INSET = 0.1  # V1.c on a ring's Metal1
WELL_OVER_TIE = 1.0  # NW.e1
OXIDE_OVER = 0.5  # TGO.a
WELL_TO_WELL = 4.0  # NBL.c between the wells' ntap1 nBuLay, NW.b1
WELL_TO_TIE = 3.0  # NW.f1, NW.d1, NBL.e
UNIT_GAP = 1.5  # Act.b, pSD.b, Gat.d
ROW_TO_TIE = 1.2  # pSD.e beyond the units' pSD, which ends 0.4 past Activ
TIE_CLEAR = 0.6  # M1.e
SIDE_CLEAR = 2.0  # M1.e, pSD.e
MIM_PLATE = 0.6  # MIM.c
TM1_WIDTH = 2.0  # TM1.a
STACK = 2.2  # TV1.a with TV1.d on both sides, TM1.a

# current density at 105 C, SG13G2 Process Specification, section 2.15
J_METAL2 = 2.0  # mA/um, JMAXM2 for lines over 0.3 um
I_METAL1 = 0.36  # mA, IMAXM1 for lines 0.16 um to 0.36 um
I_VIA1 = 0.4  # mA, JMAXVIA1

top = None
library = None
made = {}


def start(name):
    """Open a library whose top cell is name; the drawing functions below draw into it."""
    global top, library
    top = gdstk.Cell(name)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top)
    made.clear()
    return top


def write(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))  # same bytes on every build
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def snap(value):
    return round(value / GRID) * GRID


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
