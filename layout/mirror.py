# Drive mirror layout

from pathlib import Path

from primitives import (ACTIV, ENDCAP, I_METAL1, I_VIA1, J_METAL2, METAL, METAL1, NWELL, OXIDE_OVER, ROW_TO_TIE,
                        SIDE_CLEAR, TGO, TIE, TIE_CLEAR, TIE_VIA_INSET, UNIT_GAP, VIA, WELL_OVER_TIE, WELL_TO_TIE,
                        Placed, boxes, cuts, extent, gate_bar, label, pcell, rect, ring, stack, start, strap, strip_via, via,
                        write)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/mirror.gds"

# block spacings, in um
LINE = 1.0  # Metal3, M3.a
WIDE_LINE = 2.0  # Metal3 for vdd and ds, M3.a
BUS = 2.0  # Metal4 vdd bus and jumpers' height, M4.a
EDGE = 0.2  # Metal2 ends inside the rings' outline, M2.a
PORT = 2.0  # length of a port's pin
GATE_RAIL = (1.2, 2.0)  # Metal2 below a row's Activ, 0.3 past its gate bar's poly (V1.c1 in the gate block)
GATE_ROOM = GATE_RAIL[1]
ROW_GAP = ROW_TO_TIE + TIE + TIE_CLEAR + GATE_ROOM  # Activ to Activ across a rung
LEFT_ROOM = 9.0  # cascode row start, clear of the first vdd strap (M3.e)
NMOS_GATE = 1.2  # Metal1 gate block reach below the nMOS Activ, with no rail
RESISTOR_CLEAR = 2.0  # rppd to Activ, pSD and Metal1 around it (EXTB.c, Sal.d, M1.e)
RESISTOR_W = 1.0  # rppd body, and the Metal1 pads on its ends (M1.a)
PAD = 1.0  # Metal1 pad past each rppd contact strip, room for 2 x 2 cuts (V1.a, V1.b)

DRIVE_MA = 1.1  # mA, 1 mA with margin
UNIT_UA = 25.0  # uA in each diode and drive unit

start("mirror")


# Cells

unit = pcell("pmosHV", w="300u", l="2.5u", ng=15)
dummy = pcell("pmosHV", w="40u", l="2.5u", ng=2)
half = pcell("pmosHV", w="60u", l="2.5u", ng=3)
copy = pcell("pmosHV", w="180u", l="2.5u", ng=9)
cascode = pcell("pmosHV", w="570u", l="0.5u", ng=30)
diode_cascode = pcell("pmosHV", w="456u", l="0.5u", ng=24)
bias_cascode = pcell("pmosHV", w="45.6u", l="0.5u", ng=3)
generator = pcell("pmosHV", w="136.8u", l="0.5u", ng=6)
nmos = pcell("nmosHV", w="20u", l="2u", ng=2)
resistor = pcell("rppd", w="1u", l="34.4u")

UNIT_W, UNIT_H = extent(unit, ACTIV)[2:]
DUMMY_W = extent(dummy, ACTIV)[2]
HALF_W, HALF_H = extent(half, ACTIV)[2:]
COPY_W, COPY_H = extent(copy, ACTIV)[2:]
GENERATOR_H = extent(generator, ACTIV)[3]
NMOS_W, NMOS_H = extent(nmos, ACTIV)[2:]

# Array order, bottom row first (D diode, M drive, 1 to 4 bias halves, G halves of XG1)
ORDER = ["MMMMMMMMMMM", "MMMMDMDMMMM", "1234GG4321", "MMMMDMDMMMM", "MMMMMMMMMMM"]
MIDDLE = 2
CELLS = {"M": unit, "D": unit, "1": half, "2": half, "3": half, "4": half, "G": copy}
DRAINS = {"M": "ds", "D": "dd", "1": "b1", "2": "b2", "3": "b3", "4": "b4", "G": "gn"}

# Metal2 rails from the row's Activ bottom
UNIT_RAILS = {"vdd": (1.5, 3.5), "dd": (9.0, 11.0), "ds": (16.5, 18.5)}  # 2 um wide, M2.e apart
MIDDLE_RAILS = {"vdd": (5.0, 6.3), "b1": (7.5, 8.8), "b2": (10.0, 11.3), "b3": (12.5, 13.8), "b4": (15.0, 16.3),
                "gn": (17.5, 18.8)}  # over the 20 um bias halves and pgate copies, M2.e apart
BANDS = {"low": (1.5, 4.5), "high": (9.0, 12.0)}  # cascode rails 3 um wide, inside the bias cascodes' 15.2 um (M2.e)
NMOS_RAILS = {"vss": (0.75, 2.75), "gn": (4.0, 6.0), "cgate": (7.25, 9.25)}  # M2.e apart

# Place the rows, each with its gate rail below and a rung between rows
widths = [DUMMY_W] + 11 * [UNIT_W] + [DUMMY_W]
row_width = sum(widths) + 12 * UNIT_GAP
x0, x1 = 0.0, row_width + 2 * (SIDE_CLEAR + TIE)
row_x0 = x0 + TIE + SIDE_CLEAR
centre_x = row_x0 + row_width / 2
unit_x = [row_x0 + sum(widths[:n]) + n * UNIT_GAP for n in range(13)]
gap_x = [x + widths[n] + UNIT_GAP / 2 for n, x in enumerate(unit_x[:-1])]

cascode_y = TIE + TIE_CLEAR + GATE_ROOM
heights = [COPY_H if row == MIDDLE else UNIT_H for row in range(len(ORDER))]
rungs = [cascode_y + GENERATOR_H + ROW_TO_TIE]
row_y = [rungs[0] + TIE + TIE_CLEAR + GATE_ROOM]
for height in heights[:-1]:
    rungs.append(row_y[-1] + height + ROW_TO_TIE)
    row_y.append(row_y[-1] + height + ROW_GAP)
y1 = row_y[-1] + heights[-1] + ROW_TO_TIE + TIE

# Tie the well with a ring and a rung between every two rows (LU.a)
ring("ntap1", x0, 0.0, x1, y1, rungs)
rect(NWELL, x0 - WELL_OVER_TIE, -WELL_OVER_TIE, x1 + WELL_OVER_TIE, y1 + WELL_OVER_TIE)
rect(TGO, x0 - OXIDE_OVER, -OXIDE_OVER, x1 + OXIDE_OVER, y1 + OXIDE_OVER)
bottom, top_edge = -WELL_OVER_TIE, y1 + WELL_OVER_TIE


# Common-centroid array between dummies

def gate_cuts(left, right, y):
    """Via1 from a gate block down to the row's gate rail."""
    cuts(VIA[1], left + 0.5, y - GATE_RAIL[1] + ENDCAP, right - 0.5, y - GATE_RAIL[0] - ENDCAP, space=1.0)


centres = {place: [] for place in "DM1234G"}
rails = {}
for row, pattern in enumerate(ORDER):
    y = row_y[row]
    cells = [dummy] + [CELLS[place] for place in pattern] + [dummy]
    if row == MIDDLE:
        row_rails = MIDDLE_RAILS
        cell_widths = [extent(cell, ACTIV)[2] for cell in cells]
        span = sum(cell_widths) + (len(cells) - 1) * UNIT_GAP
        xs = [centre_x - span / 2 + sum(cell_widths[:n]) + n * UNIT_GAP for n in range(len(cells))]
    else:
        row_rails = {net: rail for net, rail in UNIT_RAILS.items() if net != "dd" or "D" in pattern}
        xs = unit_x
    rails[row] = row_rails

    for place, cell, x in zip("E" + pattern + "E", cells, xs):
        height = extent(cell, ACTIV)[3]
        bottom_y = y + (heights[row] - height) / 2 if row == MIDDLE else y
        device = Placed(cell, x, bottom_y)
        left, right = gate_bar(device.fingers, bottom_y, -1, y - GATE_ROOM)
        sources, drains = device.strips[0::2], device.strips[1::2]

        # Put a dummy's gate, source and drain on vdd
        if place == "E":
            outer = 0 if x < centre_x else -1
            strap(device.strips[outer], device.fingers[outer], bottom_y, y - GATE_ROOM)
            sources, drains = device.strips, []
        else:
            gate_cuts(left, right, y)
            for strip in drains:
                strip_via(strip, y + row_rails[DRAINS[place]][0], y + row_rails[DRAINS[place]][1])
            centres[place].append(((device.activ[0] + device.activ[2]) / 2, (device.activ[1] + device.activ[3]) / 2))
        for strip in sources:
            strip_via(strip, y + row_rails["vdd"][0], y + row_rails["vdd"][1])

    # Run the rails along the row, vdd across the ring's sides onto its Metal1
    for net, (low, high) in row_rails.items():
        if net == "vdd":
            rect(METAL[2], x0 + EDGE, y + low, x1 - EDGE, y + high)
            for x in (x0, x1 - TIE):
                via(1, x + TIE_VIA_INSET, y + low, x + TIE - TIE_VIA_INSET, y + high)
        else:
            rect(METAL[2], row_x0, y + low, row_x0 + row_width, y + high)
    rect(METAL[2], row_x0, y - GATE_RAIL[1], row_x0 + row_width, y - GATE_RAIL[0])

(diode_x, diode_y) = (sum(values) / len(values) for values in zip(*centres["D"]))
for name, places in (("drive", "M"), ("bias1", "1"), ("bias2", "2"), ("bias3", "3"), ("bias4", "4"), ("pgate copy", "G")):
    group_x, group_y = (sum(values) / len(values) for values in zip(*centres[places]))
    print(f"{name} centroid offset from the diodes: {abs(group_x - diode_x):.3f} um in x, {abs(group_y - diode_y):.3f} um in y "
          f"({len(centres[places])} units)")


# Cascodes in one row below the array, on cgate

left_group = [(bias_cascode, "b1", "bias1", "high"), (bias_cascode, "b2", "bias2", "high"),
              (bias_cascode, "b3", "bias3", "high"), (bias_cascode, "b4", "bias4", "high"),
              (diode_cascode, "dd", "pgate", "low"), (generator, "gs", "cgate", "low")]
cascode_w = extent(cascode, ACTIV)[2]
drive_x0 = row_x0 + row_width - 8 * cascode_w - 7 * UNIT_GAP
placed = []
x = row_x0 + LEFT_ROOM
for cell, source, drain, level in left_group:
    placed.append((Placed(cell, x, cascode_y), source, drain, level))
    x += extent(cell, ACTIV)[2] + UNIT_GAP
for n in range(8):
    placed.append((Placed(cascode, drive_x0 + n * (cascode_w + UNIT_GAP), cascode_y), "ds", "drive", "low"))

other = {"low": "high", "high": "low"}
drive_vias, ds_vias = [], []
for device, source, drain, level in placed:
    left, right = gate_bar(device.fingers, cascode_y, -1, cascode_y - GATE_ROOM)
    gate_cuts(left, right, cascode_y)
    for strips, net, side in ((device.strips[0::2], source, level), (device.strips[1::2], drain, other[level])):
        low, high = BANDS[side]
        found = [strip_via(strip, cascode_y + low, cascode_y + high) for strip in strips]
        if net == "drive":
            drive_vias += found
        if net == "ds":
            ds_vias += found

        # Give every device but the drive cascodes its own short rails
        if source != "ds":
            rect(METAL[2], device.activ[0], cascode_y + low, device.activ[2], cascode_y + high)
rect(METAL[2], row_x0, cascode_y - GATE_RAIL[1], row_x0 + row_width, cascode_y - GATE_RAIL[0])

# Run ds and drive along the drive cascodes, drive out to the right edge
drive_band = (cascode_y + BANDS["high"][0], cascode_y + BANDS["high"][1])
ds_band = (cascode_y + BANDS["low"][0], cascode_y + BANDS["low"][1])
rect(METAL[2], drive_x0, ds_band[0], row_x0 + row_width, ds_band[1])
rect(METAL[2], drive_x0, drive_band[0], x1 + WELL_OVER_TIE + PORT, drive_band[1])
label("drive", 2, x1 + WELL_OVER_TIE, drive_band[0], x1 + WELL_OVER_TIE + PORT, drive_band[1])


# Cascode bias: XG2, XG3 and XGR in a ptap ring left of the well

low_end, high_end = boxes(resistor, METAL1)
p_x1 = x0 - WELL_OVER_TIE - WELL_TO_TIE
p_x0 = p_x1 - 2 * (TIE + SIDE_CLEAR) - RESISTOR_W - RESISTOR_CLEAR - 2 * NMOS_W - UNIT_GAP
res_x = p_x0 + TIE + SIDE_CLEAR
res_y = TIE + RESISTOR_CLEAR + PAD - low_end[1]
p_y1 = res_y + high_end[3] + PAD + RESISTOR_CLEAR + TIE
nmos_y = TIE + TIE_CLEAR + NMOS_GATE
ring("ptap1", p_x0, 0.0, p_x1, p_y1)
rect(TGO, p_x0 - OXIDE_OVER, -OXIDE_OVER, p_x1 + OXIDE_OVER, p_y1 + OXIDE_OVER)


def nmos_band(net):
    return nmos_y + NMOS_RAILS[net][0], nmos_y + NMOS_RAILS[net][1]


# Draw XG2 and XG3 on one gate bar, XG2 strapped as a diode
nmos_x = [res_x + RESISTOR_W + RESISTOR_CLEAR + n * (NMOS_W + UNIT_GAP) for n in range(2)]
nmos_x1 = nmos_x[1] + NMOS_W
mirror_copy, mirror_out = (Placed(nmos, x, nmos_y) for x in nmos_x)
gate_bar(mirror_copy.fingers + mirror_out.fingers, nmos_y, -1, nmos_y - NMOS_GATE)
strap(mirror_copy.strips[1], mirror_copy.fingers[-1], nmos_y, nmos_y - NMOS_GATE)
for device, drain in ((mirror_copy, "gn"), (mirror_out, "cgate")):
    for strip in device.strips[0::2]:
        strip_via(strip, *nmos_band("vss"))
    strip_via(device.strips[1], *nmos_band(drain))
for net in ("gn", "cgate"):
    rect(METAL[2], nmos_x[0], nmos_band(net)[0], nmos_x1, nmos_band(net)[1])

# Tie vss to the ring on its right side only, because XGR's lower pad sits in line with it on the left
rect(METAL[2], nmos_x[0], nmos_band("vss")[0], p_x1 - EDGE, nmos_band("vss")[1])
via(1, p_x1 - TIE + TIE_VIA_INSET, nmos_band("vss")[0], p_x1 - TIE_VIA_INSET, nmos_band("vss")[1])

# Take both ends of XGR up to Metal4
low_end, high_end = Placed(resistor, res_x, res_y).strips
vdd_pad = (low_end[1] - PAD, low_end[1])
gs_pad = (high_end[3], high_end[3] + PAD)
rect(METAL1, res_x, vdd_pad[0], res_x + RESISTOR_W, low_end[3])
rect(METAL1, res_x, high_end[1], res_x + RESISTOR_W, gs_pad[1])
for low, high in (vdd_pad, gs_pad):
    stack(1, 4, res_x, low, res_x + RESISTOR_W, high)


# Metal3 lines, Metal4 jumpers and ports

def line(x, low, high, width=LINE):
    rect(METAL[3], x - width / 2, low, x + width / 2, high)


def drop(level, x, span, width=LINE):
    """Via2 (level 2) or Via3 (level 3) from a line at x onto a rail or jumper across span."""
    return via(level, x - width / 2, span[0], x + width / 2, span[1])


def jumper(x_from, x_to, span):
    rect(METAL[4], min(x_from, x_to) - LINE / 2, span[0], max(x_from, x_to) + LINE / 2, span[1])


def row_band(row, net):
    return row_y[row] + rails[row][net][0], row_y[row] + rails[row][net][1]


def gate_band(y):
    return y - GATE_RAIL[1], y - GATE_RAIL[0]


def cascode_band(level):
    return cascode_y + BANDS[level][0], cascode_y + BANDS[level][1]


unit_rows = [row for row in range(len(ORDER)) if row != MIDDLE]
diode_rows = [row for row in unit_rows if "D" in ORDER[row]]
devices = {drain: device for device, source, drain, level in placed}
gn_band = (16.0, 16.0 + BUS)  # Metal4 jumpers between the XGR pads, M4.b apart
cgate_band = (22.0, 22.0 + BUS)
vdd_band, gs_band = vdd_pad, gs_pad
bus = (y1 - BUS, y1)

# Strap vdd across the rows at symmetric gaps, onto a bus along the top
for gap in (0, 2, 5, 6, 9, 11):
    x = gap_x[gap]
    line(x, vdd_band[0] if gap == 0 else row_y[0], bus[1], WIDE_LINE)
    for row in range(len(ORDER)):
        drop(2, x, row_band(row, "vdd"), WIDE_LINE)
    drop(3, x, bus, WIDE_LINE)
rect(METAL[4], x0, bus[0], x1, bus[1])
label("vdd", 4, x0, bus[0], x0 + PORT, bus[1])

# Join XGR's vdd end to the first strap
jumper(res_x + 0.5, gap_x[0], vdd_band)
drop(3, gap_x[0], vdd_band, WIDE_LINE)

# Collect ds from every row onto the drive cascodes
ds_lines = [unit_x[column + 1] + UNIT_W / 2 for column in (4, 7, 10)]
for x in ds_lines:
    line(x, cascode_y + BANDS["low"][0], row_band(unit_rows[-1], "ds")[1], WIDE_LINE)
    drop(2, x, cascode_band("low"), WIDE_LINE)
    for row in unit_rows:
        drop(2, x, row_band(row, "ds"), WIDE_LINE)

# Bring dd to the diode cascode and its drain up to every gate rail
diode_device = devices["pgate"]
dd_x, pgate_x = diode_device.activ[0] + 4.0, diode_device.activ[0] + 17.0
line(dd_x, cascode_band("low")[0], row_band(diode_rows[-1], "dd")[1])
drop(2, dd_x, cascode_band("low"))
for row in diode_rows:
    drop(2, dd_x, row_band(row, "dd"))
line(pgate_x, cascode_band("high")[0], top_edge + PORT)
drop(2, pgate_x, cascode_band("high"))
for y in row_y:
    drop(2, pgate_x, gate_band(y))
label("pgate", 3, pgate_x - LINE / 2, top_edge, pgate_x + LINE / 2, top_edge + PORT)

# Feed each bias cascode from its halves and take its drain down to a port
for n in range(1, 5):
    device = devices[f"bias{n}"]
    x = (device.activ[0] + device.activ[2]) / 2
    line(x, cascode_band("high")[0], row_band(MIDDLE, f"b{n}")[1])
    drop(2, x, cascode_band("high"))
    drop(2, x, row_band(MIDDLE, f"b{n}"))
    line(x, bottom - PORT, cascode_band("low")[1])
    drop(2, x, cascode_band("low"))
    label(f"bias{n}", 3, x - LINE / 2, bottom - PORT, x + LINE / 2, bottom)

# Tie the generator's source to XGR and its drain to the gate rail, XG3 and the cgate port
generator_device = devices["cgate"]
gs_x, cgate_x = generator_device.activ[0] + 1.3, generator_device.activ[0] + 4.3
line(gs_x, cascode_band("low")[0], gs_band[1])
drop(2, gs_x, cascode_band("low"))
drop(3, gs_x, gs_band)
jumper(res_x + 0.5, gs_x, gs_band)
line(cgate_x, bottom - PORT, cgate_band[1])
drop(2, cgate_x, cascode_band("high"))
drop(2, cgate_x, gate_band(cascode_y))
drop(3, cgate_x, cgate_band)
label("cgate", 3, cgate_x - LINE / 2, bottom - PORT, cgate_x + LINE / 2, bottom)
out_x = nmos_x[1] + NMOS_W / 2
line(out_x, nmos_y + NMOS_RAILS["cgate"][0], cgate_band[1])
drop(2, out_x, nmos_band("cgate"))
drop(3, out_x, cgate_band)
jumper(out_x, cgate_x, cgate_band)

# Take gn from the pgate copy down to XG2 and XG3
gn_x = centres["G"][0][0]
line(gn_x, gn_band[0], row_band(MIDDLE, "gn")[1])
drop(2, gn_x, row_band(MIDDLE, "gn"))
drop(3, gn_x, gn_band)
copy_x = nmos_x[0] + NMOS_W / 2
line(copy_x, nmos_y + NMOS_RAILS["gn"][0], gn_band[1])
drop(2, copy_x, nmos_band("gn"))
drop(3, copy_x, gn_band)
jumper(copy_x, gn_x, gn_band)

# Bring vss out at the bottom
vss_x = nmos_x1 + SIDE_CLEAR / 2
line(vss_x, bottom - PORT, nmos_y + NMOS_RAILS["vss"][1])
drop(2, vss_x, nmos_band("vss"))
label("vss", 3, vss_x - LINE / 2, bottom - PORT, vss_x + LINE / 2, bottom)


# Drive path against the kit's current density

drive_width = drive_band[1] - drive_band[0]
print(f"drive line: Metal2 {drive_width:.2f} um wide, so {DRIVE_MA / drive_width:.3f} mA/um against JMAXM2 "
      f"{J_METAL2:g} mA/um ({DRIVE_MA:g} mA needs {DRIVE_MA / J_METAL2:.2f} um)")
row_ma = max(ORDER[row].count("M") for row in unit_rows) * UNIT_UA / 1000
ds_width = min(UNIT_RAILS["ds"][1] - UNIT_RAILS["ds"][0], BANDS["low"][1] - BANDS["low"][0], WIDE_LINE)
print(f"ds path: {row_ma:.3f} mA at most on a row's rail, {DRIVE_MA:g} mA over {len(ds_lines)} Metal3 lines and the "
      f"cascodes' rail, all at least {ds_width:.2f} um wide, so {DRIVE_MA / ds_width:.3f} mA/um at worst against "
      f"{J_METAL2:g} mA/um")
strip_ma = DRIVE_MA / len(drive_vias)
print(f"drive strips: {strip_ma:.4f} mA in each 0.16 um Metal1 drain strip against IMAXM1 {I_METAL1:g} mA, "
      f"{strip_ma / min(drive_vias + ds_vias):.4f} mA in each Via1 against {I_VIA1:g} mA")
if DRIVE_MA / drive_width > J_METAL2 or DRIVE_MA / ds_width > J_METAL2 or strip_ma > I_METAL1:
    raise SystemExit("the drive line is too narrow for 1.1 mA")

write(OUTPUT)
