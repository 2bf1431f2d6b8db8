import re

import pytest

from alglayoutkit.checks.units import extract, read_ext, read_unit
from alglayoutkit.cli import CELLS, caparray_cds_ring, main, tgate_ring
from alglayoutkit.primitives.caparray import caparray_cds
from alglayoutkit.primitives.guardring import CLEARANCE, TAP_W, WELL_GAP, WELL_W, GuardRing, Ringed, guardring
from alglayoutkit.primitives.tgate import tgate
from alglayoutkit.tcl import LayoutError
from conftest import built


def device_lines(cell):
    return [line for line in cell.netlist().text().splitlines() if line.startswith("X")]


def test_standalone_ring_ports_and_size():
    ring = guardring()
    assert ring.ports == ["vsub", "vnw"]
    assert ring.netlist().text().splitlines()[1] == ".subckt guardring vsub vnw"
    assert device_lines(ring) == []
    grow = CLEARANCE + TAP_W + WELL_GAP + WELL_W
    outline = ring.outline()
    assert (outline.x0, outline.y0, outline.x1, outline.y1) == pytest.approx((-grow, -grow, 10 + grow, 10 + grow))


def test_rings_need_two_nets():
    with pytest.raises(LayoutError, match="nets of their own"):
        GuardRing(p_net="vss", n_net="vss")


def test_ring_net_must_be_a_plain_word():
    with pytest.raises(LayoutError, match="plain Tcl word"):
        GuardRing(p_net="v ss")


def test_unknown_kit_fails():
    with pytest.raises(LayoutError, match="nokit"):
        GuardRing(kit="nokit")


def test_every_side_of_both_rings_is_drawn_and_labelled():
    text = guardring().layout("../gds/guardring.gds").text()
    for layer in ("psd", "psc", "nsd", "nsc", "nwell"):
        assert len(re.findall(rf"^\s*paint {layer}$", text, re.M)) == 4
    assert len(re.findall(r"^\s*paint m1$", text, re.M)) == 8
    assert re.findall(r"label (\S+) c m1", text) == ["vsub", "vnw"]


def test_ringed_switch_keeps_its_devices_and_adds_the_well_ring():
    cell = tgate_ring()
    assert cell.name == "tgate_ring"
    assert cell.ports == ["a", "b", "phi", "vdd", "vss", "vnw"]
    assert device_lines(cell) == device_lines(tgate())
    assert cell.ring.inner == tgate().outline()


def test_ringed_array_adds_both_ring_ports():
    cell = caparray_cds_ring()
    assert cell.ports == caparray_cds().ports + ["vsub", "vnw"]
    assert device_lines(cell) == device_lines(caparray_cds())


def test_well_ring_on_a_net_of_the_cell_fails():
    with pytest.raises(LayoutError, match="already a net of tgate"):
        Ringed(tgate(), p_net="vss", n_net="vdd")


def test_ringed_script_draws_the_cell_then_its_rings():
    inner = tgate().layout("../gds/tgate.gds").text()
    text = tgate_ring().layout("../gds/tgate_ring.gds").text()
    body = [line for line in inner.splitlines() if line.strip().startswith(("paint", "label", "identify"))]
    ringed = [line for line in text.splitlines() if line.strip().startswith(("paint", "label", "identify"))]
    assert ringed[:len(body)] == body
    assert text.index("# p-tap ring") > text.index("# inverters")


def test_cli_lists_the_rings(capsys):
    assert main(["--list-rings"]) == 0
    assert capsys.readouterr().out.split() == [
        "guardring:p=vsub,n=vnw", "tgate_ring:p=vss,n=vnw", "caparray_cds_ring:p=vsub,n=vnw",
        "diffpair_id_ring:p=vss,n=vnw", "diffpair_cc_ring:p=vss,n=vnw", "opamp:p=vss,n=vdd", "bias:p=vss,n=vdd", "trimdac:p=vss,n=vdd",
    ]


@pytest.mark.parametrize("name", list(CELLS))
def test_outline_is_the_built_extent(name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built(name)))
    box = layout.top_cell().dbbox()
    outline = CELLS[name]().outline()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(
        (outline.x0, outline.y0, outline.x1, outline.y1), abs=1e-6)


def test_standalone_ring_extracts_to_its_two_ports(tmp_path):
    # signoff's lvs refuses a cell with no device, so this stands in for it
    extract(built("guardring"), tmp_path)
    extraction = read_ext(tmp_path / "guardring.ext", read_unit(tmp_path / "unit.txt"))
    assert extraction.ports == {"vsub", "vnw"}
    assert extraction.devices == []
