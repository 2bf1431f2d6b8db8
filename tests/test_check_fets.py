"""Transistors read from a hand-written flat extraction."""

import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks.fets import Fet, read_fets

# a 2 by 2 um nfet dummy and a 0.42 by 0.15 um pfet, on the 5 nm grid of a flat extraction
EXT = """\
tech sky130A
scale 1000 1 500000
port "vss" 1 -285 20 -185 80 m1
port "g" 2 600 1200 680 1280 m3
device msubckt sky130_fd_pr__nfet_01v8 -200 180 -199 181 l=400 w=400 "vss" "vss" 800 0 "vss" 0 0 "vss" 800 23200,916
device msubckt sky130_fd_pr__pfet_01v8 410 1000 411 1001 l=30 w=84 "vdd" "g" 60 0 "a" 84 0 "b" 84 0
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "cell.ext").write_text(EXT)
    (tmp_path / "unit.txt").write_text("0.004999999888241291\n")
    return tmp_path


def test_positions_are_channel_centres(folder):
    fets, ports = read_fets(folder, "cell", role="cell")
    # hand: lower-left corners (-1, 0.9) and (2.05, 5) um, plus half of l across and half of w up
    assert fets == [Fet("n", "vss", "vss", "vss", "vss", 2.0, 2.0, 0.0, 1.9),
                    Fet("p", "g", "a", "b", "vdd", 0.42, 0.15, 2.125, 5.21)]
    assert fets[0].dummy and not fets[1].dummy
    assert ports == {"vss", "g"}


def test_other_device_is_refused(folder):
    path = folder / "cell.ext"
    path.write_text(path.read_text().replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_g5v0d10v5"))
    with pytest.raises(CheckError, match="pfet_g5v0d10v5 is not a transistor of the cell"):
        read_fets(folder, "cell", role="cell")
    with pytest.raises(CheckError, match="is not a transistor of the switch"):
        read_fets(folder, "cell")


@pytest.mark.parametrize("old,new,says", [
    ("l=30 ", "l=3o ", "no whole w and l"),
    ('"b" 84 0\n', '"b\n', "cannot be read"),
    (' "b" 84 0\n', "\n", "gate, source and drain"),
    ("tech sky130A\n", "", "no tech line"),
    ("410 1000", "410 l000", "not a pair of numbers"),
])
def test_garbled_extraction_cannot_be_judged(folder, old, new, says):
    path = folder / "cell.ext"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(CheckError, match=says):
        read_fets(folder, "cell", role="cell")


def test_no_transistor_cannot_be_judged(folder):
    path = folder / "cell.ext"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("device")))
    with pytest.raises(CheckError, match="no transistor"):
        read_fets(folder, "cell", role="cell")


@pytest.mark.parametrize("missing", ["cell.ext", "unit.txt"])
def test_missing_file_cannot_be_judged(folder, missing):
    (folder / missing).unlink()
    with pytest.raises(CheckError):
        read_fets(folder, "cell", role="cell")


PASSIVE = """\
device csubckt sky130_fd_pr__cap_mim_m3_1 6745 810 6746 811 w=5400 l=5400 "None" "nz" 21056 0 "out" 0 31630560,22504
device rsubckt sky130_fd_pr__res_xhigh_po_0p69 15361 786 15362 787 l=1068 "vss" "nz" 0 0 "o1" 138 59616,1140
"""


def test_passives_of_a_cell_are_passed_over(folder):
    path = folder / "cell.ext"
    path.write_text(path.read_text() + PASSIVE)
    fets, _ = read_fets(folder, "cell", role="cell")
    assert [f.kind for f in fets] == ["n", "p"]
    # a switch holds none
    for line, model in zip(PASSIVE.splitlines(True), ("cap_mim_m3_1", "res_xhigh_po_0p69")):
        path.write_text(EXT + line)
        with pytest.raises(CheckError, match=f"{model} is not a transistor of the switch"):
            read_fets(folder, "cell")


def test_transistor_without_its_width_fails(folder):
    path = folder / "cell.ext"
    path.write_text(path.read_text().replace(" w=", " width=", 1))
    with pytest.raises(CheckError, match="device has no whole w and l"):
        read_fets(folder, "cell")
