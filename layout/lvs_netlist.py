# LVS netlist of the return regulator

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUT = ROOT / "netlist/return_regulator.spice"
OUTPUT = ROOT / "build/lvs_klayout/return_regulator.cdl"
TOP = "return_regulator"

# Card letter and node count of each kit device
DEVICES = {"sg13_hv_pmos": ("M", 4), "sg13_hv_nmos": ("M", 4), "cap_cmim": ("C", 2), "rppd": ("R", 3)}

# The deck extracts every ntap1 and ptap1 as a device between its tie and the well or substrate below it.
# A bulk or rppd body is therefore moved from its simulation net onto the well node, and the taps join the two.
WELLS = {
    ("sg13_hv_pmos", "rt"): "well_pair",
    ("sg13_hv_pmos", "vdd"): "well_tail",
    ("sg13_hv_nmos", "vss"): "sub!",
    ("rppd", "vss"): "sub!",
}

# Tap segments as layout/return_regulator.py draws its rings: kind, tie, well, w and l in um, count
TAPS = [
    ("pair ring and rung", "ntap1", "rt", "well_pair", [(208.02, 1.0, 3), (1.0, 23.9, 4)]),
    ("tail ring", "ntap1", "vdd", "well_tail", [(91.98, 1.0, 2), (1.0, 19.2, 2)]),
    ("load ring", "ptap1", "vss", "sub!", [(101.94, 1.0, 2), (1.0, 18.4, 2)]),
    ("sink ring", "ptap1", "vss", "sub!", [(28.38, 1.0, 2), (1.0, 26.2, 2)]),
]

# Dummies at both ends of the pair's two rows, gate, source and drain strapped to rt
DUMMIES = [("pair row ends", "rt rt rt well_pair sg13_hv_pmos w=39u l=4u ng=2", 4)]


class NetlistError(Exception):
    pass


def number(value):
    return f"{round(value, 6):g}"


def read_subckt(path):
    """Header, port list and body lines of the top subcircuit."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error

    starts = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", TOP]]
    if len(starts) != 1:
        raise NetlistError(f"{path}: expected one .subckt {TOP}, found {len(starts)}")
    start = starts[0]
    ends = [n for n in range(start + 1, len(lines)) if lines[n].lower().split()[:1] == [".ends"]]
    if not ends:
        raise NetlistError(f"{path}: .subckt {TOP} has no .ends")
    return lines[:start], lines[start].split()[2:], lines[start + 1:ends[0]]


def convert(card, nets):
    """One X card of a kit device as the CDL card the deck reads, with its bulk or body on the well node."""
    fields = card.split()
    model = next((field for field in fields[1:] if field in DEVICES), None)
    if model is None:
        raise NetlistError(f"not a kit device: {card}")
    letter, count = DEVICES[model]
    if fields.index(model) != count + 1 or any("=" in field for field in fields[1:count + 1]):
        raise NetlistError(f"{fields[0]} has {fields.index(model) - 1} nodes, {model} needs {count}: {card}")
    if any(field.count("=") != 1 for field in fields[count + 2:]):
        raise NetlistError(f"{fields[0]} has a parameter that is not name=value: {card}")

    nodes = fields[1:count + 1]
    nets.update(nodes)
    if letter in "MR":
        well = WELLS.get((model, nodes[-1]))
        if well is None:
            raise NetlistError(f"{fields[0]} has its bulk on {nodes[-1]}, which no tap of the layout ties")
        nodes[-1] = well
    return " ".join([letter + fields[0][1:], *nodes, *fields[count + 1:]])


def added_cards(nets):
    """Taps and dummies that the layout contains and the simulation netlist leaves out."""
    lines, taken = [], {}
    for place, kind, tie, well, segments in TAPS:
        if tie not in nets:
            raise NetlistError(f"the {place} ties {tie}, which no device of the netlist uses")

        # Give each segment the area and perimeter that the kit's tap symbol writes
        lines.append(f"* {kind} of the {place}, {tie} to {well}")
        for width, length, count in segments:
            for _ in range(count):
                taken[tie] = taken.get(tie, 0) + 1
                lines.append(f"RTAP_{tie.upper()}{taken[tie]} {tie} {well} {kind} "
                             f"A={number(width * length)}p P={number(2 * (width + length))}u")

    # Keep the dummies, whose bulk is the well and not rt, so the deck cannot drop them as shorted
    for place, card, count in DUMMIES:
        lines.append(f"* dummies at the {place}")
        lines.extend(f"MDUMMY{n} {card}" for n in range(1, count + 1))
    return lines


def lvs_netlist(path):
    """CDL text of the top subcircuit for the kit's KLayout LVS deck."""
    header, ports, body = read_subckt(path)
    nets = set(ports)
    cards = []
    for line in body:
        if line.upper().startswith("X"):
            card = convert(line, nets)
            if card.startswith("R"):
                cards.append(f"* body on {card.split()[3]}, the substrate under the resistor")
            cards.append(card)
        elif line.strip() and not line.startswith("*"):
            raise NetlistError(f"unexpected line in .subckt {TOP}: {line}")
        else:
            cards.append(line)
    if not any(card[:1] in ("M", "C", "R") for card in cards):
        raise NetlistError(f"{path}: .subckt {TOP} has no kit devices")

    title = header[0] if header and header[0].startswith("*") else f"* {TOP}"
    return "\n".join([
        f"{title} for LVS",
        "* Bulks and rppd bodies sit on the well and substrate nodes, which the taps tie to the simulation nets.",
        "",
        f".subckt {TOP} {' '.join(ports)}",
        *cards,
        "",
        *added_cards(nets),
        f".ends {TOP}",
        "",
    ])


def main(arguments):
    source = Path(arguments[0]) if arguments else INPUT
    target = Path(arguments[1]) if len(arguments) > 1 else OUTPUT
    try:
        text = lvs_netlist(source)
    except NetlistError as error:
        raise SystemExit(f"lvs_netlist: {error}")

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    cards = [line for line in text.splitlines() if line[:1] in ("M", "C", "R")]
    taps = sum(1 for card in cards if card.startswith("RTAP_"))
    dummies = sum(1 for card in cards if card.startswith("MDUMMY"))
    print(f"wrote {target}: {len(cards) - taps - dummies} devices of {source.name}, {taps} taps, {dummies} dummies")


if __name__ == "__main__":
    main(sys.argv[1:])
