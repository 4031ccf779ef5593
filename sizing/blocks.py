# Block sizing from the budget

import csv
import math
from dataclasses import dataclass, field

from . import budgets
from .corners import CORNERS, TYPICAL
from .lookup import Library, SizingError
from .tables import INVERTER_LN_UM, INVERTER_LP_UM, INVERTER_P_RATIO

GRID_UM = 0.1
DEVICE_TYPES = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def round_up(value, grid=GRID_UM):
    # Allow for float noise so 12.5 stays 12.5 on a 0.1 grid.
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def cmim_squares(capacitance_f):
    """Fewest equal cap_cmim squares, side on the layout grid, that give at least capacitance_f."""
    if not (capacitance_f > 0 and math.isfinite(capacitance_f)):
        raise SizingError(f"cap_cmim needs a positive capacitance, not {capacitance_f!r}")
    area_um2 = capacitance_f / budgets.CMIM_F_PER_UM2
    grid = budgets.LAYOUT_GRID_UM

    # largest side that keeps one MIM within MIM.g
    largest = round(math.floor(math.sqrt(budgets.MIM_MAX_AREA_UM2) / grid + 1e-6) * grid, 6)

    # smallest side that meets MIM.a and MIM.f
    smallest = round_up(max(budgets.MIM_MIN_WIDTH_UM, math.sqrt(budgets.MIM_MIN_AREA_UM2)), grid)

    # add squares until the rounded side fits under MIM.g
    count = max(1, math.ceil(area_um2 / budgets.MIM_MAX_AREA_UM2 - 1e-9))
    while round_up(math.sqrt(area_um2 / count), grid) > largest:
        count += 1
    return count, max(round_up(math.sqrt(area_um2 / count), grid), smallest)


def cmim_geometry(capacitance_f):
    count, side = cmim_squares(capacitance_f)
    drawn = count * side * side * budgets.CMIM_F_PER_UM2
    squares = "square" if count == 1 else "squares"
    return f"cap_cmim {count} {squares} of side {side:g} um, {engineering(drawn, 'F')} drawn"


@dataclass
class SizedDevice:
    block: str
    name: str
    type: str
    id_ua: float
    w_um: float
    l_um: float
    corner: str
    gm_id_typical: float
    vdsat_typical: float
    gm_id_corner: float
    vdsat_corner: float
    reason: str
    notes: list = field(default_factory=list)

    @property
    def area_um2(self):
        return self.w_um * self.l_um

    @property
    def gm_us(self):
        return self.id_ua * self.gm_id_typical


@dataclass
class SizedPassive:
    block: str
    name: str
    kind: str
    value: float
    unit: str
    geometry: str
    reason: str


def entry_corners(entry):
    corner = entry.get("corner", TYPICAL)
    if corner == "worst":
        return list(CORNERS)
    if corner not in CORNERS:
        raise SizingError(f"{entry['block']}.{entry['name']}: unknown corner {corner!r}")
    return [corner]


def entry_label(entry):
    return f"{entry['block']}.{entry['name']}"


def device_of(entry):
    if entry.get("type") not in DEVICE_TYPES:
        raise SizingError(f"{entry_label(entry)}: type must be 'n' or 'p', not {entry.get('type')!r}")
    return DEVICE_TYPES[entry["type"]]


def width_at(library, entry, corner, length_um):
    table = library.gm_id(device_of(entry), corner)
    if ("gm_id" in entry) == ("vdsat_v" in entry):
        raise SizingError(f"{entry_label(entry)}: give exactly one of gm_id and vdsat_v")
    if "gm_id" in entry:
        density = table.density_at_gm_id(length_um, entry["gm_id"])
    else:
        density = table.density_at_vdsat(length_um, entry["vdsat_v"])
    return entry["id_ua"] / density


def worst_width(library, entry, length_um):
    """Largest W over the entry's corners, with the corner that sets it."""
    best_corner, best_width = None, -1.0
    for corner in entry_corners(entry):
        width = width_at(library, entry, corner, length_um)
        if width > best_width:
            best_corner, best_width = corner, width
    return best_corner, best_width


def size_device(library, entry):
    length_um = entry["l_um"]
    corner, width = worst_width(library, entry, length_um)
    width = round_up(width)
    notes = []

    # apply the area floor
    floor = entry.get("area_um2")
    if floor and width * length_um < floor - 1e-9:
        if entry.get("floor_by", "w") == "l":
            while width * length_um < floor - 1e-9:
                length_um = round_up(length_um + GRID_UM)
                corner, width = worst_width(library, entry, length_um)
                width = round_up(width)
            notes.append(f"L raised for the {floor:g} um2 floor")
        elif entry.get("floor_by", "w") == "w":
            width = round_up(floor / length_um)
            notes.append(f"W raised for the {floor:g} um2 floor")
        else:
            raise SizingError(f"{entry_label(entry)}: floor_by must be 'w' or 'l'")

    # read the operating point at the final size
    density = entry["id_ua"] / width
    device = device_of(entry)
    typical = library.gm_id(device, TYPICAL)
    target = library.gm_id(device, corner)
    return SizedDevice(
        block=entry["block"], name=entry["name"], type=entry["type"], id_ua=entry["id_ua"],
        w_um=width, l_um=length_um, corner=corner,
        gm_id_typical=typical.gm_id_at_density(length_um, density),
        vdsat_typical=typical.vdsat_at_density(length_um, density),
        gm_id_corner=target.gm_id_at_density(length_um, density),
        vdsat_corner=target.vdsat_at_density(length_um, density),
        reason=entry.get("reason", ""), notes=notes,
    )


def smallest_inverter(library, load_pf, delay_ns, corners):
    """Smallest Wn on the grid whose worst delay over corners meets the target."""
    tables = [library.delay(corner) for corner in corners]
    widest = min(table.widths[-1] for table in tables)
    width = max(table.widths[0] for table in tables)
    while width <= widest + 1e-9:
        delays = [(table.worst_delay_ns(width, load_pf), table.corner) for table in tables]
        worst_delay, worst_corner = max(delays)
        if worst_delay <= delay_ns:
            return width, worst_delay, worst_corner
        width = round_up(width + GRID_UM)
    raise SizingError(f"no inverter up to Wn {widest:g} um drives {load_pf:g} pF within {delay_ns:g} ns")


def size_passive(library, entry, devices):
    kind = entry["kind"]
    common = dict(block=entry["block"], name=entry["name"], kind=kind, reason=entry.get("reason", ""))

    if kind == "rppd":
        length_um = budgets.rppd_length_um(entry["ohm"], entry["w_um"])
        geometry = f"w {entry['w_um']:g} um, l {length_um:.2f} um"
        if entry.get("count"):
            geometry += f", {entry['count']} units"
        return SizedPassive(value=entry["ohm"], unit="Ohm", geometry=geometry, **common)

    if kind in ("miller", "nulling"):
        if entry["gm_of"] not in devices:
            raise SizingError(f"{entry_label(entry)}: gm_of names no device: {entry['gm_of']}")
        source = devices[entry["gm_of"]]
        gm_s = source.gm_us * 1e-6
        if kind == "miller":
            capacitance = budgets.miller_cc_f(gm_s, entry["gbw_hz"])
            geometry = f"{cmim_geometry(capacitance)}, gm {source.gm_us:.1f} uS"
            return SizedPassive(value=capacitance, unit="F", geometry=geometry, **common)
        resistance = budgets.nulling_rz_ohm(gm_s, entry.get("factor", 1.0))
        geometry = f"gm {source.gm_us:.1f} uS, factor {entry.get('factor', 1.0):g}"
        return SizedPassive(value=resistance, unit="Ohm", geometry=geometry, **common)

    if kind == "kick":
        capacitance = budgets.kick_cap_f(entry["gate_pf"] * 1e-12, entry["ratio"])
        geometry = cmim_geometry(capacitance)
        return SizedPassive(value=capacitance, unit="F", geometry=geometry, **common)

    if kind == "inverter":
        width, delay, corner = smallest_inverter(library, entry["load_pf"], entry["delay_ns"],
                                                 entry_corners(entry))
        geometry = (f"Wn {width:g}/{INVERTER_LN_UM:g} um, Wp {round_up(width * INVERTER_P_RATIO):g}/"
                    f"{INVERTER_LP_UM:g} um, {entry['load_pf']:g} pF, worst at {corner}")
        return SizedPassive(value=delay * 1e-9, unit="s", geometry=geometry, **common)

    raise SizingError(f"{entry_label(entry)}: unknown kind {kind!r}")


def size_all(library, device_entries=None, passive_entries=None):
    device_entries = budgets.DEVICES if device_entries is None else device_entries
    passive_entries = budgets.PASSIVES if passive_entries is None else passive_entries
    devices = {}
    for entry in device_entries:
        sized = size_device(library, entry)
        devices[f"{sized.block}.{sized.name}"] = sized
    passives = [size_passive(library, entry, devices) for entry in passive_entries]
    return list(devices.values()), passives


DEVICE_HEADER = ("device", "type", "id_ua", "w_um", "l_um", "wl_um2", "corner", "gm_id_typ", "vdsat_typ",
                 "gm_id_corner", "vdsat_corner", "gm_us", "reason")
PASSIVE_HEADER = ("passive", "value", "geometry", "reason")


def device_row(device):
    reason = "; ".join([device.reason] + device.notes) if device.notes else device.reason
    return (device.name, device.type, f"{device.id_ua:g}", f"{device.w_um:.1f}", f"{device.l_um:.2f}",
            f"{device.area_um2:.1f}", device.corner, f"{device.gm_id_typical:.2f}", f"{device.vdsat_typical:.3f}",
            f"{device.gm_id_corner:.2f}", f"{device.vdsat_corner:.3f}", f"{device.gm_us:.1f}", reason)


def passive_row(passive):
    return (passive.name, engineering(passive.value, passive.unit), passive.geometry, passive.reason)


def engineering(value, unit):
    for scale, prefix in ((1e3, "k"), (1.0, ""), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def format_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    numeric = [all(is_number(row[column]) for row in rows) for column in range(len(header))]
    lines = []
    for row in [header, *rows]:
        cells = []
        for column, cell in enumerate(row):
            last = column == len(row) - 1
            if last:
                cells.append(str(cell))
            elif numeric[column]:
                cells.append(str(cell).rjust(widths[column]))
            else:
                cells.append(str(cell).ljust(widths[column]))
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def report(devices, passives):
    blocks = []
    for item in [*devices, *passives]:
        if item.block not in blocks:
            blocks.append(item.block)
    sections = []
    for block in blocks:
        section = [block]
        block_devices = [device_row(device) for device in devices if device.block == block]
        block_passives = [passive_row(passive) for passive in passives if passive.block == block]
        if block_devices:
            section.append(format_table(DEVICE_HEADER, block_devices))
        if block_passives:
            section.append(format_table(PASSIVE_HEADER, block_passives))
        sections.append("\n\n".join(section))
    notes = ("gm_id and vdsat are read at the final W, vdsat is 2/(gm/ID), gm is at typical.\n"
             f"rppd lengths use {budgets.RPPD_SHEET_OHM:g} ohm/sq and leave out the head resistance.\n"
             f"cap_cmim uses {budgets.CMIM_F_PER_UM2 * 1e15:g} fF/um2 and is split into equal squares of at most "
             f"{budgets.MIM_MAX_AREA_UM2:g} um2 (MIM.g).")
    return "\n\n\n".join(sections) + "\n\n" + notes + "\n"


CSV_HEADER = ("block", "name", "kind", "type", "id_ua", "w_um", "l_um", "wl_um2", "corner", "gm_id_typical",
              "vdsat_typical", "gm_id_corner", "vdsat_corner", "gm_us", "value", "unit", "geometry", "reason")


def write_csv(path, devices, passives):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_HEADER)
        for device in devices:
            reason = "; ".join([device.reason] + device.notes)
            writer.writerow([device.block, device.name, "mos", device.type, device.id_ua, device.w_um,
                             device.l_um, round(device.area_um2, 4), device.corner, f"{device.gm_id_typical:.4f}",
                             f"{device.vdsat_typical:.4f}", f"{device.gm_id_corner:.4f}",
                             f"{device.vdsat_corner:.4f}", f"{device.gm_us:.3f}", "", "", "", reason])
        for passive in passives:
            writer.writerow([passive.block, passive.name, passive.kind, "", "", "", "", "", "", "", "", "", "", "",
                             f"{passive.value:.6g}", passive.unit, passive.geometry, passive.reason])


def run(tables_folder, csv_path=None):
    library = Library(tables_folder)
    devices, passives = size_all(library)
    print(report(devices, passives), end="")
    if csv_path:
        write_csv(csv_path, devices, passives)
        print(f"wrote {csv_path}")
