# Crossing runs outside CI

import sys
from datetime import datetime
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweep.runs import (  # noqa: E402
    LogError, NotReportedError, ROOT, SweepError, fail, generated_header, list_table, load_config,
    netlist_sentence, read_log, read_table, rows_by_about, run_parallel, run_script, run_sim, source_state,
    write_doc,
)

CONFIG = "sweep/crossings.toml"
SIGNOFF_CONFIG = "signoff/runhallbias.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
COMMAND = "make crossings"
SCRIPT = "sweep/crossings.py"
PASSIVES = ("res", "cap", "hbt")


def crossing_corners(config):
    regular = {corner["name"] for corner in load_config(SIGNOFF_CONFIG)["corner"]}
    return [corner for corner in config["corner"] if corner["name"] not in regular]


def at_keys(config):
    return sorted({key for row in config.get("spec", []) for key in row.get("at", {})})


def run_label(folder, corner, keys):
    if folder == corner:
        return ""
    suffix = folder.removeprefix(corner + "_")
    for key in keys:
        if suffix.startswith(key + "_"):
            return f"{key}={suffix.removeprefix(key + '_')}"
    return suffix


def read_crossing(spec, corner, benches, keys):
    runs = {}
    for bench in benches:
        folder = spec / bench
        found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not found:
            runs[bench] = {"": LogError(f"{folder} holds no run")}
            continue
        runs[bench] = {}
        for name in found:
            label = run_label(name, corner, keys)
            try:
                # a command bench logs to command.log, a deck to run.log
                log = folder / name / "command.log"
                runs[bench][label] = read_log(log if log.is_file() else folder / name / "run.log")
            except LogError as error:
                runs[bench][label] = error
    return runs


def failure(error):
    return str(error).replace(f"{ROOT}/", "")


def figure_cell(run, name):
    if isinstance(run, Exception):
        return f"run failed ({failure(run)})"
    try:
        return run.text(name)
    except NotReportedError:
        return "**not reported**" if run.not_reported else "**not printed**"


def row_cell(entry, corner):
    if entry is None:
        return "not run"
    where = entry["Where"].removeprefix(corner).strip()
    status = entry["Status"]
    if not entry["Worst"]:
        return f"**{status}**"
    value = f"{entry['Worst']} {entry['Unit']}" + (f" ({where})" if where else "")
    return f"{value}, {status}" if status.startswith("met") else f"{value}, **{status}**"


def corner_table(crossings):
    rows = []
    for corner in crossings:
        rows.append([f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     *(corner.get(key, "typical") for key in PASSIVES)])
    return list_table("Crossings", ["Crossing", "Process", "vdd (V)", "Temperature (C)", "res", "cap", "hbt"], rows)


def rows_table(config, crossings, tables):
    abouts = rows_by_about(config)
    entries = {}
    limits = {}
    for corner in crossings:
        for entry in tables[corner["name"]]:
            if entry["Row"] not in abouts:
                raise SweepError(f"signoff's table names a row that the configuration lacks: {entry['Row']!r}")
            name = abouts[entry["Row"]]["name"]
            entries[(name, corner["name"])] = entry
            limits.setdefault(name, entry["Limit"])

    rows = []
    for row in config["spec"]:
        if row["name"] not in limits:
            continue
        stated = ", ".join(row["corners"]) if "corners" in row else "every corner"
        cells = [row_cell(entries.get((row["name"], corner["name"])), corner["name"]) for corner in crossings]
        rows.append([f"``{row['name']}``", limits[row["name"]], stated, *cells])
    header = ["Row", "Limit", "Stated at", *(f"``{corner['name']}``" for corner in crossings)]
    return list_table("Specification rows at the crossings", header, rows)


def figure_tables(benches, crossings, runs):
    lines = []
    for bench in benches:
        order = []
        for corner in crossings:
            for label, run in runs[corner["name"]][bench].items():
                names = run.names() if not isinstance(run, Exception) else []
                for name in names:
                    if (label, name) not in order:
                        order.append((label, name))
                if not names and (label, None) not in order:
                    order.append((label, None))

        rows = []
        for label, name in order:
            title = f"``{name}``" if name else "(no figure)"
            if label:
                title += f" ({label})"
            cells = []
            for corner in crossings:
                run = runs[corner["name"]][bench].get(label)
                cells.append("not run" if run is None else figure_cell(run, name) if name else figure_cell(run, ""))
            rows.append([title, *cells])

        title = f"Bench {bench}"
        lines += [title, "~" * len(title), ""]
        header = ["Figure", *(f"``{corner['name']}``" for corner in crossings)]
        lines += list_table(f"Figures of the {bench} bench", header, rows)

        messages = []
        for corner in crossings:
            for label, run in runs[corner["name"]][bench].items():
                if isinstance(run, Exception):
                    continue
                for message in run.not_reported:
                    where = corner["name"] + (f" {label}" if label else "")
                    messages.append(f"- At ``{where}`` the bench printed: {message}")
        if messages:
            lines += ["The bench reported no figure in these runs:", "", *messages, ""]
    return lines


def findings(config, crossings, tables, runs, benches):
    abouts = rows_by_about(config)
    lines = []
    for corner in crossings:
        for entry in tables[corner["name"]]:
            if entry["Status"].startswith(("met", "measured")):
                continue
            row = abouts[entry["Row"]]
            value = f"{entry['Worst']} {entry['Unit']}" if entry["Worst"] else "no figure"
            note = f" The specification states this row at {', '.join(row['corners'])} only." if "corners" in row else ""
            lines.append(f"- ``{corner['name']}``: ``{row['name']}`` {entry['Status']} at {value} "
                         f"(limit {entry['Limit']}).{note}")
        for bench in benches:
            for label, run in runs[corner["name"]][bench].items():
                where = f"{bench} {label}".strip()
                if isinstance(run, Exception):
                    lines.append(f"- ``{corner['name']}``: the {where} run failed ({failure(run)}).")
                elif run.not_reported:
                    lines.append(f"- ``{corner['name']}``: the {where} run reported no figure for: "
                                 f"{'; '.join(run.not_reported)}")
    return lines


def main():
    started = datetime.now().astimezone()
    state = source_state()
    config = load_config(CONFIG)
    benches = [bench["name"] for bench in config["bench"]]
    crossings = crossing_corners(config)
    if not crossings:
        raise SweepError(f"{CONFIG} adds no corner to {SIGNOFF_CONFIG}")
    print(f"crossings: {', '.join(corner['name'] for corner in crossings)}", flush=True)
    print(f"benches: {', '.join(benches)}", flush=True)

    # run every bench at each crossing
    spec_folders = run_parallel(
        [corner["name"] for corner in crossings],
        lambda name: run_sim(CONFIG, benches, OUT / name, name),
        "crossings",
    )
    seconds = (datetime.now().astimezone() - started).total_seconds()
    return write_record(config, crossings, benches, spec_folders, started, state, seconds)


def write_record(config, crossings, benches, spec_folders, started, state, seconds):
    # read signoff's table and every bench log
    keys = at_keys(config)
    tables = {name: read_table(spec / "table.md") for name, spec in spec_folders.items()}
    runs = {name: read_crossing(spec, name, benches, keys) for name, spec in spec_folders.items()}
    sources = netlist_sentence(CONFIG, spec_folders.values())

    # write the record
    lines = generated_header("Crossing runs", f"{COMMAND}", SCRIPT, started, state)
    lines += [
        "The four sign-off corners move process, supply and temperature together. The crossings below pull "
        "them apart: slow devices cold, fast devices hot at low supply, and resistors and capacitors against "
        "the transistors. Each bench of the sign-off configuration is run once at each crossing, without "
        f"mismatch samples. {sources}",
        "",
        "A passive that a crossing does not name is typical. The bipolar models follow the process where it "
        "is slow or fast throughout.",
        "",
        *corner_table(crossings),
        "Specification rows",
        "------------------",
        "",
        "The status in each cell is signoff's own. The sign-off command judges a row at every corner it is "
        "given, so a row that the specification states at fewer corners is judged at each crossing too. "
        "The column Stated at gives the specification's corners, so you can tell such a miss from a fault.",
        "",
        *rows_table(config, crossings, tables),
        "Missed rows and stopped benches",
        "-------------------------------",
        "",
    ]
    found = findings(config, crossings, tables, runs, benches)
    lines += (["These runs missed a row or printed no figure:", "", *found, ""] if found
              else ["Every row is met and every bench printed its figures at every crossing.", ""])
    lines += [
        "Figures",
        "-------",
        "",
        "Each table gives every figure that a bench printed, exactly as its log shows it. A figure printed "
        "twice in one run shows both values. A run that printed no such figure reads not reported (the bench "
        "said why) or not printed.",
        "",
        *figure_tables(benches, crossings, runs),
        f"The sweep took {seconds:.0f} s of wall time, with up to three signoff sim processes of two runs each.",
    ]
    write_doc(DOC, lines)

    # summarize on the terminal
    for line in found:
        print(f"  {line.removeprefix('- ')}", flush=True)
    broken = [run for corner in runs.values() for bench in corner.values() for run in bench.values()
              if isinstance(run, Exception)]
    if broken:
        return fail(f"{len(broken)} runs failed or left no readable log, see {DOC}")
    print(f"crossings: done in {seconds:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(run_script(main))
