# Power control layout

import math
from pathlib import Path

from primitives import (ENDCAP, METAL, METAL1, MIM, MIM_PLATE, NWELL, OXIDE_OVER, ROW_TO_TIE, TGO, TIE, TIE_VIA_INSET, TM1_WIDTH, TOPVIA,
                        UNIT_GAP, VIA, VIA_SIZE, WELL_OVER_TIE, WELL_TO_TIE, Placed, cuts, extent, gate_bar, label, pcell, rect,
                        stack, start, strip_via, via, write)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist/power_control.spice"
OUTPUT = ROOT / "build/gds/power_control.gds"

# block spacings, in um
FINGER = 6.0  # tallest finger, so one row holds every device
PAD = 0.29  # one Via1 or Via2 cut with its endcaps, V1.c1 and V2.c1
STRIP = 0.16  # the PCells' source and drain strips, M1.a
GATE_VIA = 0.3  # Via1 centre from a long gate's left edge, V1.c1
PAD_Y = (0.05, 0.65)  # source and drain pads from the Activ bottom, 0.6 long for M2.d
GATE_REACH = 1.4  # gate Metal1 below Activ, down to the gate stub
STUB = 0.29  # Metal2 gate stub height, M2.a with V1.c1 and V2.c1
TOP_STRAP = (0.3, 0.6)  # Metal1 above Activ joining source strips, M1.b to the drain strips
RAIL_Y = (0.7, 0.1)  # Metal2 drain rail below the Activ top, clear of the pads (M2.b)
TRACK, TRACK_SPACE = 0.3, 0.3  # channel Metal2, M2.a and M2.b
TRACK_TO_STUB = 0.6  # M2.b from the gate stubs to the top track
COLUMN_SPACE = 0.21  # M3.b between columns
BAR_INSET = 0.5  # first device's gap inside its tie bar, M3.b for its gate column
WELL_BELOW = 1.0  # NWell below Activ, past the PCells' own 0.62 (NW.c1)
STACK_TO_ROW = 1.2  # stack from the nearest device column, M3.b
STACK_TO_GROUP = 0.8  # kc stack to the nMOS bar's start, M3.b to the first gate column
STACK_PAD = 0.62  # Metal3 to Metal5 pads under TopVia1, TV1.c
STACK_CLEAR = 4.6  # kp to kc stack, so their TopMetal1 lines land on KP2 and KC (TM1.b, MIM spacing)
CAP_LAND = 1.2  # kp line inside KP2's right edge, kc line inside KC's left edge
CAP_SPACE = 2.2  # TM1.b between the PCells' top plates, 0.02 inside MIM
CAP_TO_CHANNEL = 3.0  # TM1.b and M5.f from the stacks
LINE = 2.0  # Metal5 supply lines
WIDE_SPACE = 0.6  # M5.f between the vdd and vss plates
LINE_TO_STACK = 1.5  # vss line from the tm stack's Metal5 pad, M5.e
BAR_END = 0.5  # tie bar past the vss line's stack, V1.c on the bar
PLATE_OVERLAP = 2.0  # TopMetal1 lines inside a top plate, TM1.a
END_PAD = 0.6  # Metal1 past an rppd contact row, one Via1 row with V1.c1
LABEL = 1.0  # length of a port's pin on its track
RES_CLEAR = 2.0  # rppd from the ptap bar, Rppd.b and pSD.b

SUPPLIES = {"vdd", "vss"}

# Order the row so that the kick switches meet at the boundary above their capacitors
P_ORDER = ["XI1P", "XI2P", "XI3P", "XI4P", "XI5P", "XI8P", "XI9PA", "XI9PB", "XCP", "XCC", "XDU", "XI6P", "XI7P", "XRS", "XRC",
           "XTW", "XTS", "XI10P", "XI11PA", "XI11PB", "XKCS", "XKPS"]
N_ORDER = ["XKPD", "XKCD", "XI9NA", "XI9NB", "XI8N", "XI5N", "XI4N", "XI3N", "XI2N", "XI1N", "XCF", "XCS", "XCR", "XDR", "XDM",
           "XI6N", "XI7N", "XPS", "XRD", "XRT", "XI11NA", "XI11NB", "XI10N", "XTE"]


def um(value):
    return float(value.rstrip("u"))


def read_netlist(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=") for field in fields[1:] if "=" in field)
        found[fields[0]] = (nets[:-1], nets[-1], params)
    return found


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


devices = read_netlist(NETLIST)
start("power_control")
pins = []  # (net, x, top of its Metal3 column)
reach = {}  # net: x positions its track must cover


def pin(net, x, y_top):
    pins.append((net, x, y_top))
    reach.setdefault(net, []).append(x)


def pad(x, y0, y1):
    via(1, x - PAD / 2, y0, x + PAD / 2, y1)
    via(2, x - PAD / 2, y0, x + PAD / 2, y1)


# Row: every device on one Activ baseline, its gate contacted below

ROW_Y = 0.0
BAR_Y = ROW_Y + FINGER + ROW_TO_TIE
STUB_Y = (ROW_Y - GATE_REACH, ROW_Y - GATE_REACH + STUB)
placed = {}


def place(order, kind, x):
    for name in order:
        (drain, gate, source, _), _, params = devices[name]
        w, l = um(params["w"]), um(params["l"])

        # Split tall devices into an even number of fingers no taller than the row
        fingers = max(int(params.get("ng", 1)), math.ceil(w / FINGER - 1e-9))
        if fingers > 1 and fingers % 2:
            fingers += 1
        device = Placed(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=fingers), x + UNIT_GAP, ROW_Y)
        placed[name] = device
        x = device.activ[2]
        top_y = device.activ[3]
        sources, drains = device.strips[0::2], device.strips[1::2]

        # Gate: poly bar below, Metal2 stub out to a column in the gap on the left
        gate_bar(device.fingers, ROW_Y, -1, ROW_Y - GATE_REACH)
        first = device.fingers[0]
        gate_x = first[0] + min((first[2] - first[0]) / 2, GATE_VIA)
        column_x = device.activ[0] - UNIT_GAP / 2
        rect(METAL[2], column_x - PAD / 2, STUB_Y[0], gate_x + PAD / 2, STUB_Y[1])
        for x_cut, level in ((gate_x, 1), (column_x, 2)):
            cuts(VIA[level], x_cut - VIA_SIZE / 2, STUB_Y[0] + ENDCAP, x_cut + VIA_SIZE / 2, STUB_Y[1] - ENDCAP)
        rect(METAL[3], column_x - PAD / 2, STUB_Y[0], column_x + PAD / 2, STUB_Y[1])
        pin(gate, column_x, STUB_Y[1])

        # Source: strapped up to the tie bar, or joined above Activ and taken down
        if source in SUPPLIES:
            for strip in sources:
                rect(METAL1, strip[0], strip[3], strip[2], BAR_Y)
        else:
            if len(sources) > 1:
                for strip in sources:
                    rect(METAL1, strip[0], strip[3], strip[2], top_y + TOP_STRAP[1])
                rect(METAL1, sources[0][0], top_y + TOP_STRAP[0], sources[-1][2], top_y + TOP_STRAP[1])
            middle = (sources[0][0] + sources[0][2]) / 2
            pad(middle, ROW_Y + PAD_Y[0], ROW_Y + PAD_Y[1])
            pin(source, middle, ROW_Y + PAD_Y[1])

        # Drain: one strip taken down, or several joined on a Metal2 rail
        middle = (drains[0][0] + drains[0][2]) / 2
        if len(drains) == 1:
            pad(middle, ROW_Y + PAD_Y[0], ROW_Y + PAD_Y[1])
            pin(drain, middle, ROW_Y + PAD_Y[1])
        else:
            low, high = top_y - RAIL_Y[0], top_y - RAIL_Y[1]
            for strip in drains:
                strip_via(strip, low, high)
            rect(METAL[2], drains[0][0] - (PAD - STRIP) / 2, low, drains[-1][2] + (PAD - STRIP) / 2, high)
            via(2, middle - PAD / 2, low, middle + PAD / 2, high)
            pin(drain, middle, high)
    return x


# Place the pMOS in one NWell on vdd, tied by an ntap bar above
p_x0 = 0.0
p_x1 = place(P_ORDER, "pmosHV", p_x0 + BAR_INSET) + WELL_OVER_TIE
Placed(pcell("ntap1", w=f"{p_x1 - p_x0:g}u", l=f"{TIE:g}u"), p_x0, BAR_Y)
rect(METAL1, p_x0, BAR_Y, p_x1, BAR_Y + TIE)
rect(NWELL, p_x0 - WELL_OVER_TIE, ROW_Y - WELL_BELOW, p_x1 + WELL_OVER_TIE, BAR_Y + TIE + WELL_OVER_TIE)  # NW.e1

# Stack kp and kc in the boundary, clear of both groups
kp_x = p_x1 - WELL_OVER_TIE + STACK_TO_ROW
kc_x = kp_x + STACK_CLEAR

# Place the nMOS beside them under a ptap bar, clear of the NWell
n_x0 = kc_x + STACK_TO_GROUP
if n_x0 + BAR_INSET + UNIT_GAP - (p_x1 + WELL_OVER_TIE) < WELL_TO_TIE:
    raise SystemExit("the first nMOS is too close to the NWell (NW.d1, NBL.e)")
n_last = place(N_ORDER, "nmosHV", n_x0 + BAR_INSET)
tm_x = n_last + STACK_TO_ROW
vss_x = tm_x + LINE_TO_STACK
n_x1 = vss_x + LINE + BAR_END
Placed(pcell("ptap1", w=f"{n_x1 - n_x0:g}u", l=f"{TIE:g}u"), n_x0, BAR_Y)
rect(METAL1, n_x0, BAR_Y, n_x1, BAR_Y + TIE)
rect(TGO, p_x0 - WELL_OVER_TIE - OXIDE_OVER, ROW_Y - GATE_REACH - OXIDE_OVER, n_x1 + OXIDE_OVER, BAR_Y + TIE + OXIDE_OVER)


# Pull resistor: upright beside the row, its pr end at the top

resistor_cell = pcell("rppd", w="1u", l="92.6u")
res_x = n_x1 + RES_CLEAR
res_y = BAR_Y + TIE - extent(resistor_cell, METAL1)[3]
resistor = Placed(resistor_cell, res_x, res_y)
low_end, high_end = resistor.strips
pad_top = high_end[1] + END_PAD
via(1, high_end[0], high_end[1], high_end[2], pad_top)
via(2, high_end[0], high_end[1], high_end[2], pad_top)
pin("pr", (high_end[0] + high_end[2]) / 2, pad_top)


# Channel: one Metal2 track for each net, Metal3 columns down to it

# Stretch the kp, kc and tm tracks to their stacks, and the ports' to their labels
reach["kp"].append(kp_x)
reach["kc"].append(kc_x)
reach["tm"].append(tm_x)
PORTS = ["en", "pgate", "cgate", "fgate", "sgate", "rtop", "ret", "track", "enb"]
for net in PORTS:
    reach[net].append(min(reach[net]) - LABEL - PAD)

# Pack the nets onto tracks, leftmost first
tracks, ends = {}, []
for net in sorted(reach, key=lambda name: min(reach[name])):
    left, right = min(reach[net]) - PAD / 2, max(reach[net]) + PAD / 2
    for index, end in enumerate(ends):
        if end + TRACK_SPACE < left:
            break
    else:
        index = len(ends)
        ends.append(None)
    ends[index] = right
    tracks[net] = (index, left, right)
track_top = STUB_Y[0] - TRACK_TO_STUB


def track_y(net):
    y1 = track_top - tracks[net][0] * (TRACK + TRACK_SPACE)
    return y1 - TRACK, y1


# Draw the tracks and label the ports at their left ends
for net, (index, left, right) in tracks.items():
    y0, y1 = track_y(net)
    rect(METAL[2], left, y0, right, y1)
    if net in PORTS:
        label(net, 2, left, y0, left + LABEL, y1)

# Run each column down to its net's track
for net, x, y_top in pins:
    y0, y1 = track_y(net)
    rect(METAL[3], x - PAD / 2, y0, x + PAD / 2, y_top)
    via(2, x - PAD / 2, y0, x + PAD / 2, y1)

# Check the columns and stack pads against M3.b where they overlap in height
stacks = {"kp": kp_x, "kc": kc_x, "tm": tm_x}
shapes = sorted([(x - PAD / 2, x + PAD / 2, track_y(net)[0], y_top) for net, x, y_top in pins] +
                [(x - STACK_PAD / 2, x + STACK_PAD / 2, *track_y(net)) for net, x in stacks.items()])
for index, (a0, a1, a_low, a_high) in enumerate(shapes):
    for b0, b1, b_low, b_high in shapes[index + 1:]:
        if b0 - a1 < COLUMN_SPACE and a_low <= b_high and b_low <= a_high:
            raise SystemExit(f"Metal3 at x {a0:.2f} and {b0:.2f} is closer than M3.b")
channel_y0 = track_top - len(ends) * (TRACK + TRACK_SPACE)
print(f"channel: {len(tracks)} nets on {len(ends)} tracks")


def top_stack(x, net):
    y0, y1 = track_y(net)
    middle = (y0 + y1) / 2
    half = STACK_PAD / 2
    rect(METAL[2], x - PAD / 2, y0, x + PAD / 2, y1)
    for level in (3, 4, 5):
        rect(METAL[level], x - half, middle - half, x + half, middle + half)
    for level in (2, 3, 4):
        cuts(VIA[level], x - VIA_SIZE / 2, middle - VIA_SIZE / 2, x + VIA_SIZE / 2, middle + VIA_SIZE / 2)
    cuts(VIA[5], x - TOPVIA / 2, middle - TOPVIA / 2, x + TOPVIA / 2, middle + TOPVIA / 2, TOPVIA, TOPVIA)
    return middle + TM1_WIDTH / 2  # TV1.d inside a TM1.a line


# Capacitors: kick and timer MIMs under the channel, top plates up to their stacks

cap_top = channel_y0 - CAP_TO_CHANNEL
big, small, timer = pcell("cmim", w="70u", l="70u"), pcell("cmim", w="45u", l="45u"), pcell("cmim", w="13u", l="13u")
BIG, SMALL, TIMER = (extent(cell, MIM)[2] for cell in (big, small, timer))
kp2_x = kp_x + CAP_LAND - BIG
kp1_x = kp2_x - CAP_SPACE - BIG
kc_left = kp_x + CAP_LAND + CAP_SPACE
mims = {"XKP1": (big, kp1_x, BIG), "XKP2": (big, kp2_x, BIG), "XKC": (small, kc_left, SMALL),
        "XTC": (timer, tm_x - TIMER / 2, TIMER)}
for name, (cell, x, size) in mims.items():
    Placed(cell, x, cap_top - size)
    mims[name] = (x, cap_top - size, x + size, cap_top)
for net, x, name in (("kp", kp_x, "XKP2"), ("kc", kc_x, "XKC"), ("tm", tm_x, "XTC")):
    rect(METAL[6], x - TM1_WIDTH / 2, cap_top - PLATE_OVERLAP, x + TM1_WIDTH / 2, top_stack(x, net))

# Bridge KP1's top plate to KP2's
middle = cap_top - BIG / 2
rect(METAL[6], kp1_x + BIG - PLATE_OVERLAP, middle - PLATE_OVERLAP, kp2_x + PLATE_OVERLAP, middle + PLATE_OVERLAP)

# Join the kick capacitors' bottom plates and take them up to the ntap bar
vdd_x0 = min(p_x0 + TIE_VIA_INSET, kp1_x - MIM_PLATE)
rect(METAL[5], vdd_x0, cap_top - BIG - MIM_PLATE, kc_left + SMALL + MIM_PLATE, cap_top + MIM_PLATE)  # MIM.c
rect(METAL[5], vdd_x0, cap_top, vdd_x0 + LINE, BAR_Y + TIE - TIE_VIA_INSET)
stack(1, 5, vdd_x0, BAR_Y + TIE_VIA_INSET, vdd_x0 + LINE, BAR_Y + TIE - TIE_VIA_INSET)
rect(METAL1, vdd_x0, BAR_Y, p_x1, BAR_Y + TIE)
if tm_x - TIMER / 2 - MIM_PLATE - (kc_left + SMALL + MIM_PLATE) < WIDE_SPACE:
    raise SystemExit("the timer's vss plate is too close to the vdd plate (M5.f)")

# Take vss from the ptap bar down past the timer capacitor to the resistor's low end
bottom = low_end[3] - END_PAD
stack(1, 5, vss_x, BAR_Y + TIE_VIA_INSET, vss_x + LINE, BAR_Y + TIE - TIE_VIA_INSET)
rect(METAL[5], vss_x, bottom, vss_x + LINE, BAR_Y + TIE - TIE_VIA_INSET)
stack(1, 5, low_end[0], bottom, low_end[2], low_end[3])
rect(METAL[5], vss_x, bottom, low_end[2], low_end[3])

# Label the supplies on their tie bars
label("vdd", 1, p_x0 + 3.0, BAR_Y, p_x0 + 5.0, BAR_Y + TIE)
label("vss", 1, n_x0 + 1.0, BAR_Y, n_x0 + 3.0, BAR_Y + TIE)


# Report the kick capacitors' distances

for name, share, discharge in (("XKP1", "XKPS", "XKPD"), ("XKP2", "XKPS", "XKPD"), ("XKC", "XKCS", "XKCD")):
    print(f"{name}: {distance(mims[name], placed[share].activ):.1f} um from {share}, "
          f"{distance(mims[name], placed[discharge].activ):.1f} um from {discharge}")

write(OUTPUT)
