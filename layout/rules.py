# Latch-up and wide-line rule measurement

import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "build/gds/return_regulator.gds"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LU_B = 20.0  # um from any N+ Activ in PWell to a pSD-PWell tie

# (width over, run over, least space) for each metal, in um
WIDE = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),  # M1.e, M1.f
    **{f"Metal{n}": ((layer, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))},  # Mn.e, Mn.f
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),  # TM2.bR
}
EPSILON = 0.001


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def where(polygons):
    (x0, y0), (x1, y1) = np.min([p.bounding_box()[0] for p in polygons], axis=0), np.max([p.bounding_box()[1] for p in polygons], axis=0)
    return f"({(x0 + x1) / 2:.2f}, {(y0 + y1) / 2:.2f})"


def latch_up(cell):
    """Worst distance from N+ Activ outside NWell to a substrate tie, and where it is."""
    outside = gdstk.boolean(shapes(cell, PSD) + shapes(cell, NWELL), [], "or")
    n_plus = gdstk.boolean(shapes(cell, ACTIV), outside, "not")
    ties = gdstk.boolean(gdstk.boolean(shapes(cell, ACTIV), shapes(cell, PSD), "and"), shapes(cell, NWELL), "not")
    if not n_plus:
        return None, "no N+ Activ outside NWell"
    if not ties:
        return float("inf"), where(n_plus)

    def uncovered(distance):
        reach = gdstk.offset(ties, distance, join="round", tolerance=1e-4) if distance > 0 else ties
        return [p for p in gdstk.boolean(n_plus, reach, "not") if p.area() > 1e-6]

    # Bisect on the distance that covers every N+ area
    low, high = 0.0, 1.0
    while uncovered(high):
        low, high = high, high * 2
        if high > 1e5:
            return float("inf"), where(n_plus)
    while high - low > 0.002:
        middle = (low + high) / 2
        low, high = (middle, high) if uncovered(middle) else (low, middle)
    left = uncovered(low)
    return high, where(left) if left else where(n_plus)


def edges(polygon):
    """Axis-parallel edges as (axis, position, start, end, outward sign); None if any edge is slanted."""
    points = polygon.points
    if polygon.area() < 1e-9:
        return []
    clockwise = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1]) < 0
    found = []
    for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
        if abs(y1 - y0) < 1e-9 and abs(x1 - x0) > 1e-9:
            outward = -1 if (x1 > x0) != clockwise else 1  # counter-clockwise: a left-going edge faces up
            found.append((1, y0, min(x0, x1), max(x0, x1), outward))
        elif abs(x1 - x0) < 1e-9 and abs(y1 - y0) > 1e-9:
            outward = 1 if (y1 > y0) != clockwise else -1  # counter-clockwise: an up-going edge faces right
            found.append((0, x0, min(y0, y1), max(y0, y1), outward))
        elif abs(x1 - x0) > 1e-9:
            return None
    return found


def wide_spacing(cell, layer, width, run):
    """Least space between a line wider than width and another shape along a run over run: (space, where)."""
    merged = gdstk.boolean(shapes(cell, layer), [], "or")
    if not merged:
        return None, "no shapes"
    table, wide = [], []
    for index, polygon in enumerate(merged):
        found = edges(polygon)
        if found is None:
            raise ValueError(f"a slanted edge near {where([polygon])}, which this measurement does not handle")
        table += [(*edge, index) for edge in found]
        core = gdstk.offset(polygon, -(width / 2 + EPSILON), join="miter")
        opened = gdstk.offset(core, width / 2 + EPSILON, join="miter") if core else []
        for part in opened:
            wide += [(*edge, index) for edge in edges(part) or []]
    if not wide:
        return None, f"no line wider than {width:g} um"
    table, wide = np.array(table), np.array(wide)
    best = (np.inf, None)
    for axis in (0, 1):
        one = wide[wide[:, 0] == axis]
        other = table[table[:, 0] == axis]
        for chunk in np.array_split(one, max(1, len(one) // 500)):
            # Pair a wide edge facing one way with another shape's edge facing back at it
            gap = (other[None, :, 1] - chunk[:, None, 1]) * chunk[:, None, 4]
            facing = (chunk[:, None, 4] == -other[None, :, 4]) & (gap > EPSILON) & (chunk[:, None, 5] != other[None, :, 5])
            overlap = np.minimum(chunk[:, None, 3], other[None, :, 3]) - np.maximum(chunk[:, None, 2], other[None, :, 2])
            chosen = facing & (overlap > run + EPSILON)
            if chosen.any():
                gap = np.where(chosen, gap, np.inf)
                i, j = np.unravel_index(np.argmin(gap), gap.shape)
                if gap[i, j] < best[0]:
                    along = (max(chunk[i, 2], other[j, 2]) + min(chunk[i, 3], other[j, 3])) / 2
                    across = (chunk[i, 1] + other[j, 1]) / 2
                    best = (gap[i, j], f"({along:.2f}, {across:.2f})" if axis == 1 else f"({across:.2f}, {along:.2f})")
    if best[1] is None:
        return None, f"no line wider than {width:g} um faces another over {run:g} um"
    return best


def main(path=DEFAULT):
    print(f"reading {path}")
    if not Path(path).is_file():
        print(f"FAIL {path} does not exist")
        return 1
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        print(f"FAIL {path} is not a readable GDS file: {error}")
        return 1

    # Measure the cell named as the file, or else the only top cell
    named = [cell for cell in library.cells if cell.name == Path(path).stem]
    tops = named or library.top_level()
    if len(tops) != 1:
        print(f"FAIL {path} has {len(tops)} top cells and none named {Path(path).stem}")
        return 1
    cell = tops[0]
    print(f"measuring cell {cell.name}")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2 (the top cell's bounding box)")
    failed = 0

    distance, place = latch_up(cell)
    if distance is None:
        print(f"LU.b: {place}")
    else:
        verdict = "ok" if distance <= LU_B else "VIOLATION"
        failed += verdict != "ok"
        print(f"LU.b: worst N+ Activ {distance:.2f} um from a substrate tie at {place} (limit {LU_B:g} um): {verdict}")

    for metal, (layer, rules) in WIDE.items():
        for width, run, space in rules:
            try:
                found, place = wide_spacing(cell, layer, width, run)
            except ValueError as error:
                print(f"{metal} wider than {width:g} um: not measured, {error}")
                failed += 1
                continue
            if found is None:
                print(f"{metal} wider than {width:g} um, run over {run:g} um: {place}")
                continue
            verdict = "ok" if found >= space - EPSILON else "VIOLATION"
            failed += verdict != "ok"
            print(f"{metal} wider than {width:g} um, run over {run:g} um: least space {found:.3f} um at {place} "
                  f"(limit {space:g} um): {verdict}")
    print("rules: " + (f"{failed} failed" if failed else "all met"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(*(Path(arg) for arg in sys.argv[1:2])))
