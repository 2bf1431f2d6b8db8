import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks.dummies import SITE_TOLERANCE_UM, faults, judge, main
from alglayoutkit.checks.units import Unit


def grid(rows, cols, core=lambda r, c: ("s_top", "s_bot"), pitch=10.0):
    units = []
    for r in range(rows):
        for c in range(cols):
            ring = r in (0, rows - 1) or c in (0, cols - 1)
            top, bottom = ("vss", "vss") if ring else core(r, c)
            units.append(Unit(top, bottom, c * pitch, r * 12.0, 6.92, 6.92))
    return units


PORTS = {"vss", "s_top", "s_bot"}


@pytest.mark.parametrize("cell,dummies", [("caparray_cds", 30), ("caparray_lp", 26)])
def test_clean_arrays_pass(extracted, cell, dummies):
    units, ports, _ = extracted(cell)
    passed, lines = judge(cell, units, ports, "vss")
    assert passed, lines
    assert f"{dummies} dummies on vss" in lines[0]


def test_deleted_dummy_fails(extracted):
    units, ports, _ = extracted("caparray_cds", "no_dummy")
    passed, lines = judge("caparray_cds", units, ports, "vss")
    assert not passed
    assert any("no unit at row 0 column 4" in line for line in lines)


def test_cut_inner_link_fails(extracted):
    units, ports, _ = extracted("caparray_cds", "inner_link_cut")
    passed, lines = judge("caparray_cds", units, ports, "vss")
    assert not passed
    assert [l for l in lines if "not both on vss" in l] == [
        next(l for l in lines if "dummy at row 3 column 1 " in l)]


def test_ring_opened_twice_fails(extracted):
    units, ports, _ = extracted("caparray_cds", "ring_opened")
    passed, lines = judge("caparray_cds", units, ports, "vss")
    assert not passed
    for column in (3, 4, 5):
        assert any(f"ring dummy at row 0 column {column} " in line for line in lines)
    assert lines[-1] == "check-dummies: FAIL caparray_cds, 3 faults"


def test_one_ring_link_cut_leaves_every_dummy_on_vss(extracted):
    # the ring is a closed loop of links, so one cut leaves every dummy tied through the other way round
    units, ports, _ = extracted("caparray_cds", "ring_link_cut")
    passed, lines = judge("caparray_cds", units, ports, "vss")
    assert passed, lines
    assert "30 dummies on vss" in lines[0]


def test_small_grid_passes():
    summary, found = faults(grid(3, 4), PORTS, "vss")
    assert found == []
    assert summary.startswith("3 rows by 4 columns at 10.000 by 12.000 um, 12 units, 10 dummies on vss")


def test_signal_unit_on_the_ring_fails():
    units = grid(4, 4)
    units[1] = Unit("s_top", "s_bot", units[1].x, units[1].y, 6.92, 6.92)
    _, found = faults(units, PORTS, "vss")
    assert found == ["ring dummy at row 0 column 1 (10.000, 0.000 um) has its plates on s_top and s_bot, not both on vss"]


def test_half_tied_dummy_fails():
    units = grid(4, 4, core=lambda r, c: ("vss", "s_bot") if (r, c) == (1, 1) else ("s_top", "s_bot"))
    _, found = faults(units, PORTS, "vss")
    assert len(found) == 1 and "dummy at row 1 column 1" in found[0]


def test_dummy_net_must_be_a_port():
    _, found = faults(grid(3, 3), {"s_top", "s_bot"}, "vss")
    assert found == ["the dummy net vss is not a port of the cell"]


def test_missing_column_fails():
    units = [u for u in grid(4, 5) if u.x != 20.0]
    with pytest.raises(CheckError, match="columns are not evenly spaced"):
        faults(units, PORTS, "vss")


def moved(units, index, dx=0.0, dy=0.0):
    u = units[index]
    return units[:index] + [Unit(u.top, u.bottom, u.x + dx, u.y + dy, u.w, u.l)] + units[index + 1:]


def test_unit_just_inside_its_site_passes():
    _, found = faults(moved(grid(4, 4), 5, dx=SITE_TOLERANCE_UM - 0.001), PORTS, "vss")
    assert found == []


def test_unit_just_past_its_site_fails():
    with pytest.raises(CheckError, match="columns are not evenly spaced"):
        faults(moved(grid(4, 4), 5, dx=SITE_TOLERANCE_UM + 0.001), PORTS, "vss")
    with pytest.raises(CheckError, match="rows are not evenly spaced"):
        faults(moved(grid(4, 4), 5, dy=-SITE_TOLERANCE_UM - 0.001), PORTS, "vss")


def test_two_units_on_one_site_fail():
    units = grid(3, 3)
    with pytest.raises(CheckError, match="two units sit at row 1 column 1"):
        faults(units + [Unit("s_top", "s_bot", 10.004, 12.0, 6.92, 6.92)], PORTS, "vss")


def test_no_core_fails():
    with pytest.raises(CheckError, match="no core inside a ring"):
        faults(grid(2, 5), PORTS, "vss")
    with pytest.raises(CheckError, match="no unit capacitor"):
        faults([], PORTS, "vss")


@pytest.mark.parametrize("variant,says", [
    (None, "check-dummies: PASS caparray_cds, 0 faults"),
    ("no_dummy", "check-dummies: FAIL caparray_cds, 1 fault"),
    ("inner_link_cut", "check-dummies: FAIL caparray_cds, 1 fault"),
])
def test_command_on_the_variants(extracted, capsys, variant, says):
    case = extracted("caparray_cds", variant)
    assert main(["--build", str(case.build), "--dummy-net", "vss", "caparray_cds"]) == (variant is not None)
    assert capsys.readouterr().out.splitlines()[-1] == says


def test_missing_extraction_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "caparray_cds"]) == 1
    assert "check-dummies: FAIL caparray_cds, cannot judge" in capsys.readouterr().out
