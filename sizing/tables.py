# gm/ID and inverter delay tables

import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import lookup
from .corners import CORNERS
from .ngspice import SimulationError, check_kit, models_dir, read_wrdata, run_all

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS_UM = (0.45, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
SWEEP_W_UM = 10.0
SWEEP_VDS = 1.0
VGS_STOP = 3.3
VGS_STEP = 0.005

INVERTER_WN_UM = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
INVERTER_P_RATIO = 2.5
INVERTER_LN_UM = 0.45
INVERTER_LP_UM = 0.4
LOADS_PF = (0.01, 0.1, 1.0, 5.0, 20.0)
EDGE_NS = 5.0
DELAY_START_NS = 20.0

OP_PARAMETERS = ("ids", "gm", "gds", "vdss", "cgg")


def device_instance(device):
    return f"n.xm.n{device}"


def gm_id_deck(device, corner, length_um):
    sign = 1 if device.endswith("nmos") else -1
    instance = device_instance(device)
    vectors = " ".join(f"@{instance}[{name}]" for name in OP_PARAMETERS)
    return f"""* gm/ID sweep {device} L={length_um}u {corner.name}
.lib {models_dir()}/cornerMOShv.lib {corner.mos}
vd d 0 {sign * SWEEP_VDS}
vg g 0 0
xm d g 0 0 {device} w={SWEEP_W_UM}u l={length_um}u
.control
set num_threads=1
option temp={corner.temp}
save {vectors}
dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata sweep.dat {vectors}
.endc
.end
"""


def gm_id_rows(device, corner, length_um, data):
    instance = device_instance(device)
    sweep = data["v-sweep"]
    values = {name: data[f"@{instance}[{name}]"] for name in OP_PARAMETERS}
    rows = []
    for index, vgs in enumerate(sweep):
        ids, gm, gds, vdss, cgg = (values[name][index] for name in OP_PARAMETERS)

        # deep subthreshold points can carry a leakage sign flip
        if ids <= 0.0 or gm <= 0.0:
            continue

        gm_id = gm / ids
        rows.append([
            corner.name, device, f"{length_um:g}", f"{abs(vgs):.4f}",
            f"{ids / SWEEP_W_UM * 1e6:.6e}", f"{gm_id:.6e}", f"{gds / ids:.6e}",
            f"{2.0 / gm_id:.6e}", f"{abs(vdss):.6e}", f"{cgg / SWEEP_W_UM * 1e15:.6e}",
        ])
    if len(rows) < 10:
        raise SimulationError(f"{device} L={length_um}u {corner.name}: sweep gave only {len(rows)} usable points")
    return rows


def delay_deck(corner, wn_um, half_ns):
    wp_um = round(wn_um * INVERTER_P_RATIO, 4)
    lines = [
        f"* inverter delay Wn={wn_um}u {corner.name}",
        f".lib {models_dir()}/cornerMOShv.lib {corner.mos}",
        ".option method=gear reltol=1e-4",
        f"vdd vdd 0 {corner.vdd}",
        f"vin in 0 pulse(0 {corner.vdd} {DELAY_START_NS}n {EDGE_NS}n {EDGE_NS}n {half_ns - EDGE_NS}n {2 * half_ns}n)",
    ]
    for index, load_pf in enumerate(LOADS_PF):
        lines += [
            f"xn{index} out{index} in 0 0 sg13_hv_nmos w={wn_um}u l={INVERTER_LN_UM}u",
            f"xp{index} out{index} in vdd vdd sg13_hv_pmos w={wp_um}u l={INVERTER_LP_UM}u",
            f"cl{index} out{index} 0 {load_pf}p",
        ]
    outputs = " ".join(f"v(out{index})" for index in range(len(LOADS_PF)))
    stop_ns = DELAY_START_NS + 2 * half_ns
    lines += [
        ".control",
        "set num_threads=1",
        f"option temp={corner.temp}",
        f"tran {EDGE_NS / 50}n {stop_ns}n 0 {EDGE_NS / 10}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata delay.dat v(in) {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_window_ns(corner, wn_um):
    # Size each half period from a pessimistic 200 uA/um drive so the largest load settles.
    slowest_ns = max(LOADS_PF) * 1e-12 * corner.vdd / (200e-6 * wn_um) * 1e9
    return max(50.0, 5.0 * slowest_ns + 2.0 * EDGE_NS)


def crossing_time(times, values, level, after, rising, deck):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before_value, value = values[index - 1], values[index]
        crossed = (before_value < level <= value) if rising else (before_value > level >= value)
        if crossed:
            fraction = (level - before_value) / (value - before_value)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    edge = "rise" if rising else "fall"
    raise SimulationError(f"{deck}: no {edge} through {level:.3f} V after {after * 1e9:.1f} ns")


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            return values[index]
    return values[-1]


def delay_rows(corner, wn_um, half_ns, data, deck):
    times = data["time"]
    level = corner.vdd / 2
    input_rise = crossing_time(times, data["v(in)"], level, 0.0, True, deck)
    input_fall = crossing_time(times, data["v(in)"], level, input_rise + EDGE_NS * 1e-9, False, deck)
    settle_low = (DELAY_START_NS + half_ns) * 1e-9
    rows = []
    for index, load_pf in enumerate(LOADS_PF):
        output = data[f"v(out{index})"]

        # check both edges settled inside the window
        if value_at(times, output, settle_low) > 0.05 * corner.vdd or output[-1] < 0.95 * corner.vdd:
            raise SimulationError(f"{deck}: load {load_pf} pF did not settle inside the {half_ns:.0f} ns window")

        fall = crossing_time(times, output, level, input_rise - EDGE_NS * 1e-9, False, deck) - input_rise
        rise = crossing_time(times, output, level, input_fall - EDGE_NS * 1e-9, True, deck) - input_fall
        rows.append([
            corner.name, f"{corner.vdd:g}", f"{corner.temp:g}", f"{wn_um:g}",
            f"{wn_um * INVERTER_P_RATIO:g}", f"{load_pf:g}", f"{rise * 1e9:.5f}", f"{fall * 1e9:.5f}",
        ])
    return rows


def build_gm_id(out_dir, work_dir):
    jobs = []
    for device in DEVICES:
        for corner in CORNERS.values():
            for length_um in LENGTHS_UM:
                folder = work_dir / f"{device}_{corner.name}_l{length_um:g}"
                folder.mkdir(parents=True)
                deck = folder / "sweep.cir"
                deck.write_text(gm_id_deck(device, corner, length_um))
                jobs.append((device, corner, length_um, deck))

    run_all([job[3] for job in jobs], "gm/ID sweeps")

    written = []
    for device in DEVICES:
        for corner in CORNERS.values():
            rows = []
            for job_device, job_corner, length_um, deck in jobs:
                if job_device == device and job_corner is corner:
                    rows += gm_id_rows(device, corner, length_um, read_wrdata(deck.parent / "sweep.dat"))
            note = (f"{device} {corner.name}: {corner.mos}, {corner.temp:g} C, W {SWEEP_W_UM:g} um, "
                    f"|Vds| {SWEEP_VDS:g} V, source and bulk tied, pmos voltages as magnitudes, "
                    "vdsat_v is 2/(gm/ID), vdss_v is the PSP value")
            path = out_dir / lookup.gm_id_file_name(device, corner.name)
            lookup.write_table(path, lookup.GM_ID_COLUMNS, rows, note)
            written.append(path)
    return written


def build_delay(out_dir, work_dir):
    jobs = []
    for corner in CORNERS.values():
        for wn_um in INVERTER_WN_UM:
            folder = work_dir / f"inverter_{corner.name}_wn{wn_um:g}"
            folder.mkdir(parents=True)
            deck = folder / "delay.cir"
            half_ns = delay_window_ns(corner, wn_um)
            deck.write_text(delay_deck(corner, wn_um, half_ns))
            jobs.append((corner, wn_um, half_ns, deck))

    run_all([job[3] for job in jobs], "inverter delays")

    written = []
    for corner in CORNERS.values():
        rows = []
        for job_corner, wn_um, half_ns, deck in jobs:
            if job_corner is corner:
                rows += delay_rows(corner, wn_um, half_ns, read_wrdata(deck.parent / "delay.dat"), deck)
        note = (f"inverter delay {corner.name}: {corner.mos}, {corner.vdd:g} V, {corner.temp:g} C, "
                f"sg13_hv_nmos L {INVERTER_LN_UM:g} um, sg13_hv_pmos L {INVERTER_LP_UM:g} um, "
                f"input edge {EDGE_NS:g} ns, delays 50% to 50%, rise is the output rising")
        path = out_dir / lookup.delay_file_name(corner.name)
        lookup.write_table(path, lookup.DELAY_COLUMNS, rows, note)
        written.append(path)
    return written


def build(out_dir, keep_work=False):
    check_kit()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    work_dir = Path(tempfile.mkdtemp(prefix="work_", dir=out_dir))
    written = build_gm_id(out_dir, work_dir / "gm_id")
    written += build_delay(out_dir, work_dir / "delay")

    # Keep the decks only on request, because a failed run raises before this point and leaves them for debugging.
    if keep_work:
        print(f"decks kept in {work_dir}", file=sys.stderr)
    else:
        shutil.rmtree(work_dir)

    for path in written:
        print(f"wrote {path}")
    print(f"tables built in {time.monotonic() - start:.1f} s")
    return written

