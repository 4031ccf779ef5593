# LVS netlist of the return regulator

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/lvs_netlist.py"

# Card letter and the nodes kept ahead of the bulk or body
LETTERS = {"sg13_hv_pmos": ("M", 3), "sg13_hv_nmos": ("M", 3), "cap_cmim": ("C", 2), "rppd": ("R", 2)}

KNOWN = """* Small regulator
.subckt return_regulator vdd vss pgate tap sense ret sgate
* tail
XT rt pgate vdd vdd sg13_hv_pmos w=576u l=2u ng=36
XP1A ra sense rt rt sg13_hv_pmos w=195u l=4u ng=10
XL1A ra ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XCC1 rz ret cap_cmim w=67.175u l=67.175u
XRZ sgate rz vss rppd w=1u l=9u
.ends return_regulator
"""


def convert(tmp_path, text):
    source = tmp_path / "regulator.spice"
    if text is not None:
        source.write_text(text)
    target = tmp_path / "regulator.cdl"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, target


def test_known_netlist_gives_known_cards(tmp_path):
    done, target = convert(tmp_path, KNOWN)
    assert done.returncode == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "* Small regulator for LVS"
    assert ".subckt return_regulator vdd vss pgate tap sense ret sgate" in lines
    for card in [
        "MT rt pgate vdd well_tail sg13_hv_pmos w=576u l=2u ng=36",
        "MP1A ra sense rt well_pair sg13_hv_pmos w=195u l=4u ng=10",
        "ML1A ra ra vss sub! sg13_hv_nmos w=16u l=10u ng=1",
        "CCC1 rz ret cap_cmim w=67.175u l=67.175u",
        "RRZ sgate rz sub! rppd w=1u l=9u",
        "RTAP_RT1 rt well_pair ntap1 A=208.02p P=418.04u",
        "RTAP_RT7 rt well_pair ntap1 A=23.9p P=49.8u",
        "RTAP_VDD4 vdd well_tail ntap1 A=19.2p P=40.4u",
        "RTAP_VSS8 vss sub! ptap1 A=26.2p P=54.4u",
        "MDUMMY4 rt rt rt well_pair sg13_hv_pmos w=39u l=4u ng=2",
    ]:
        assert card in lines
    assert not any(line.startswith("X") for line in lines)
    assert lines[-1] == ".ends return_regulator"
    assert "5 devices of regulator.spice, 19 taps, 4 dummies" in done.stdout


def test_project_netlist_keeps_every_device(tmp_path):
    source = (ROOT / "netlist/return_regulator.spice").read_text()
    done, target = convert(tmp_path, source)
    assert done.returncode == 0
    cards = {line.split()[0]: line.split() for line in target.read_text().splitlines() if line[:1] in ("M", "C", "R")}
    devices = [line.split() for line in source.splitlines() if line.startswith("X")]
    assert len(cards) == len(devices) + 19 + 4

    # Check nodes other than the bulk or body, model and sizes card by card
    for fields in devices:
        model = next(field for field in fields if field in LETTERS)
        letter, kept = LETTERS[model]
        card = cards[letter + fields[0][1:]]
        assert card[1:1 + kept] == fields[1:1 + kept]
        assert card[fields.index(model):] == fields[fields.index(model):]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("* empty\n", "expected one .subckt return_regulator"),
    (KNOWN.replace(".ends return_regulator\n", ""), "has no .ends"),
    (".subckt return_regulator vdd vss\n* nothing\n.ends\n", "has no kit devices"),
    (KNOWN.replace("XT rt pgate vdd vdd", "XT rt pgate vdd"), "XT has 3 nodes, sg13_hv_pmos needs 4"),
    (KNOWN.replace("sg13_hv_pmos w=576u", "sg13_hv_pmos w576u"), "not name=value"),
    (KNOWN.replace("XRZ sgate rz vss rppd", "XRZ sgate rz vdd rppd"), "XRZ has its bulk on vdd"),
    (KNOWN.replace("XCC1", "YCC1"), "unexpected line"),
    (KNOWN.replace("cap_cmim", "cap_mim"), "not a kit device"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, message):
    done, target = convert(tmp_path, text)
    assert done.returncode != 0
    assert message in done.stderr
    assert not target.exists()
