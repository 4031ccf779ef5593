# Sweep log reading and impedance pick

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sweep.reference_impedance import highest_passing  # noqa: E402
from sweep.runs import (  # noqa: E402
    FailedRunError, GarbledLogError, MissingLogError, NotReportedError, SweepError, netlist_sentence,
    parse_log, read_log, read_table, spice_number,
)

CASES = ROOT / "tests" / "cases" / "sweep"
LIMIT = 2.0


def test_known_figures_read_exactly():
    run = read_log(CASES / "cycle_run.log")
    assert run.value("wake_us") == 1.12294
    assert run.value("rewake_us") == 0.990908
    assert run.value("vref_kick_mv") == 117.936
    assert run.value("i_sleep") == -2.27823e-08
    assert run.text("vref_high") == "1.317936e+00"
    assert run.names()[:4] == ["i_sleep", "sleep_current_ua", "i_final", "first_on_ma"]


def test_figure_printed_twice_keeps_both():
    run = read_log(CASES / "cycle_run.log")
    assert run.values("i_before") == [1.248017e-09, 1.264702e-08]
    with pytest.raises(GarbledLogError, match="printed 2 times"):
        run.value("i_before")


def test_header_lines_are_no_figures():
    run = read_log(CASES / "cycle_run.log")
    assert "TEMP" not in run.figures and "Doing" not in run.figures


def test_not_reported_figure_raises():
    run = read_log(CASES / "cycle_not_reported.log")
    assert run.value("vref_kick_mv") == 1029.1
    for name in ("wake_us", "rewake_us"):
        with pytest.raises(NotReportedError, match="outside the 0.1% band"):
            run.value(name)


def test_general_not_reported_line_raises_for_any_figure():
    run = read_log(CASES / "loop_not_reported.log")
    with pytest.raises(NotReportedError, match="not in its running state"):
        run.value("phase_margin_deg")


def test_figure_never_printed_raises():
    run = read_log(CASES / "cycle_run.log")
    with pytest.raises(NotReportedError, match="no line 'settle_us = number'"):
        run.value("settle_us")


def test_missing_log_raises(tmp_path):
    with pytest.raises(MissingLogError):
        read_log(tmp_path / "run.log")


def test_empty_log_raises(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\nCircuit: * run at tt, 3.3 v, 27 c\n")
    with pytest.raises(GarbledLogError, match="no 'name = value' line"):
        read_log(path)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.log", "wake_us is not a number"),
    ("nan_value.log", "phase_margin_deg is nan"),
])
def test_garbled_value_raises(case, message):
    with pytest.raises(GarbledLogError, match=message):
        read_log(CASES / case)


def test_value_without_number_raises():
    with pytest.raises(GarbledLogError, match="wake_us has no value"):
        parse_log("wake_us = \nrewake_us = 0.99\n")


def test_printed_and_not_reported_raises():
    with pytest.raises(GarbledLogError, match="both printed and not reported"):
        parse_log("wake_us = 1.1\nwake_us not reported: the drive is at 50 % of its final value\n")


def test_failed_run_raises():
    with pytest.raises(FailedRunError, match="Timestep too small"):
        read_log(CASES / "failed_run.log")


def test_signoff_table_read():
    rows = read_table(CASES / "table.md")
    assert [row["Status"] for row in rows] == [
        "not measured", "met on the schematic", "missed on the schematic (stretch)",
    ]
    assert rows[0]["Worst"] == ""
    assert rows[1]["Worst"] == "0.022608"


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| wake | at most 2 |\n")
    with pytest.raises(GarbledLogError, match="lacks the columns"):
        read_table(path)


@pytest.mark.parametrize("text, ohms", [("10k", 10e3), ("100k", 100e3), ("3meg", 3e6), ("470", 470.0)])
def test_spice_number(text, ohms):
    assert spice_number(text) == pytest.approx(ohms)


def sweep_points(times):
    return {spice_number(label): [(value, LIMIT) for value in values] for label, values in times}


RISING = [
    ("10k", [0.81, 0.95]),
    ("22k", [0.88, 1.21]),
    ("47k", [1.57, 1.99]),
    ("68k", [1.98, 2.08]),
    ("100k", [2.77, 2.86]),
]


@pytest.mark.parametrize("order", [RISING, RISING[::-1]], ids=["ascending", "descending"])
def test_highest_passing_in_either_order(order):
    assert highest_passing(sweep_points(order)) == 47e3


def test_highest_passing_stops_at_first_failure():
    times = [("10k", [1.0]), ("22k", [2.1]), ("47k", [1.5])]
    assert highest_passing(sweep_points(times)) == 10e3


def test_highest_passing_at_exact_limit():
    assert highest_passing(sweep_points([("10k", [1.0]), ("22k", [2.0]), ("47k", [2.0001])])) == 22e3


def test_every_impedance_passing():
    assert highest_passing(sweep_points([("10k", [0.8]), ("100k", [1.9])])) == 100e3


def test_no_impedance_passing():
    assert highest_passing(sweep_points([("10k", [2.3]), ("22k", [2.5])])) is None


def test_not_reported_never_passes():
    assert highest_passing(sweep_points([("10k", [1.0]), ("22k", [1.1, None]), ("47k", [1.2])])) == 10e3
    assert highest_passing(sweep_points([("10k", [None])])) is None


def test_impedance_without_figures_raises():
    with pytest.raises(SweepError):
        highest_passing({10e3: []})


def sim_run(folder, name, closing):
    spec = folder / name / "spec"
    spec.mkdir(parents=True)
    (folder / f"{name}.log").write_text(f"cycle typical: wake_us=0.9\n{closing}\n")
    return spec


def test_netlist_sentence_names_schematic_and_extracted_blocks(tmp_path):
    closing = "Not a sign-off. Schematic of vtoi, mirror, power_control; runs in build/x/spec"
    specs = [sim_run(tmp_path, "one", closing), sim_run(tmp_path, "two", closing)]
    sentence = netlist_sentence("signoff/runhallbias.toml", specs)
    assert "schematic netlists of vtoi, mirror, power_control" in sentence
    assert "extracted layout of return_regulator" in sentence


def test_netlist_sentence_reads_configured_netlists_from_the_configuration(tmp_path):
    closing = "Not a sign-off. Configured netlists; runs in build/x/spec"
    sentence = netlist_sentence("signoff/runhallbias.toml", [sim_run(tmp_path, "one", closing)])
    print(sentence)
    assert "schematic" not in sentence
    assert "extracted layout of vtoi, mirror, return_regulator, power_control" in sentence


def test_netlist_sentence_fails_without_closing_line_or_on_mixed_runs(tmp_path):
    with pytest.raises(GarbledLogError):
        netlist_sentence("signoff/runhallbias.toml", [sim_run(tmp_path, "bare", "done")])
    mixed = [sim_run(tmp_path, "a", "Not a sign-off. Schematic of vtoi; runs in x"),
             sim_run(tmp_path, "b", "Not a sign-off. Extracted netlists; runs in x")]
    with pytest.raises(SweepError):
        netlist_sentence("signoff/runhallbias.toml", mixed)
    with pytest.raises(MissingLogError):
        netlist_sentence("signoff/runhallbias.toml", [tmp_path / "absent" / "spec"])
