import re

import pytest

from alglayoutkit.cli import main
from alglayoutkit.primitives.caparray import DUMMY, CapArray, Group, caparray_cds, caparray_lp, centroid_pattern
from alglayoutkit.tcl import LayoutError


def centroid(pattern, name):
    sites = [(r, c) for r, row in enumerate(pattern) for c, n in enumerate(row) if n == name]
    return sum(r for r, _ in sites) / len(sites), sum(c for _, c in sites) / len(sites), len(sites)


@pytest.mark.parametrize("groups,rows,cols", [
    ([Group("c1", 16), Group("c2", 16), Group("ct", 1)], 5, 7),
    ([Group("c3", 10), Group("cr", 10), Group("c4", 10)], 5, 6),
    ([Group("a", 8), Group("b", 8)], 4, 4),
    ([Group("a", 12), Group("b", 4), Group("c", 1)], 3, 7),
])
def test_every_group_on_the_core_centre(groups, rows, cols):
    pattern = centroid_pattern(groups, rows, cols)
    middle = ((rows - 1) / 2, (cols - 1) / 2)
    for g in groups:
        r, c, count = centroid(pattern, g.name)
        assert count == g.units
        assert (r, c) == pytest.approx(middle)
    if any(n == DUMMY for row in pattern for n in row):
        assert centroid(pattern, DUMMY)[:2] == pytest.approx(middle)
    for c in range(cols):
        assert len({row[c] for row in pattern} - {DUMMY}) <= 2


def test_cds_array_shape():
    a = caparray_cds()
    assert len(a.grid) == 7 and len(a.grid[0]) == 9
    assert all(n == DUMMY for n in a.grid[0] + a.grid[-1])
    assert all(row[0] == DUMMY and row[-1] == DUMMY for row in a.grid)
    assert a.grid[3][4] == "ct"
    assert a.ports == ["c1_top", "c1_bot", "c2_top", "c2_bot", "ct_top", "ct_bot", "vss"]


def test_two_odd_groups_fail():
    with pytest.raises(LayoutError, match="odd count"):
        centroid_pattern([Group("a", 3), Group("b", 5)], 3, 3)


def test_odd_group_needs_odd_core():
    with pytest.raises(LayoutError, match="odd count"):
        centroid_pattern([Group("a", 3), Group("b", 4)], 2, 4)


def test_too_many_units_fail():
    with pytest.raises(LayoutError, match="do not fit"):
        centroid_pattern([Group("a", 10), Group("b", 8)], 4, 4)


@pytest.mark.parametrize("units", [0, -2, 2.5, "16"])
def test_bad_unit_count_names_field(units):
    with pytest.raises(LayoutError, match="^groups: "):
        Group("c1", units)


def test_dummy_name_is_kept():
    with pytest.raises(LayoutError, match="kept for the dummy"):
        Group("dummy", 2)


@pytest.mark.parametrize("field,rows,cols", [("rows", 0, 4), ("cols", 4, -1), ("rows", "4", 4)])
def test_bad_core_size_names_field(field, rows, cols):
    with pytest.raises(LayoutError, match=f"^{field}: "):
        centroid_pattern([Group("a", 2)], rows, cols)


def test_pitch_below_unit_fails():
    with pytest.raises(LayoutError, match="^pitch_x: "):
        CapArray("arr", [Group("a", 2)], 2, 2, pitch_x=9.0)
    with pytest.raises(LayoutError, match="^pitch_x: .* must be positive"):
        CapArray("arr", [Group("a", 2)], 2, 2, pitch_x=0)


def test_unknown_kit_fails():
    with pytest.raises(LayoutError, match="^kit: 'nokit'"):
        caparray_cds(kit="nokit")


def test_netlist_from_device_list():
    text = caparray_cds().netlist().text()
    assert ".subckt caparray_cds c1_top c1_bot c2_top c2_bot ct_top ct_bot vss" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 63
    assert sum(" c1_top c1_bot " in d for d in devices) == 16
    assert sum(" c2_top c2_bot " in d for d in devices) == 16
    assert sum(" ct_top ct_bot " in d for d in devices) == 1
    assert sum(" vss vss " in d for d in devices) == 30
    assert not re.search(r"\bm\s*=", text)


def test_layout_places_every_unit_and_labels_every_port():
    text = caparray_cds().layout("../gds/caparray_cds.gds").text()
    assert len(re.findall(r"^\s*identify u_\d+_\d+$", text, re.M)) == 63
    labels = re.findall(r"label (\S+) c m4", text)
    assert sorted(labels) == sorted(caparray_cds().ports)


def test_cli_unknown_cell(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "nosuchcell"]) == 2
    assert "unknown cell nosuchcell" in capsys.readouterr().err


def test_cli_unknown_kit(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "--kit", "nokit"]) == 1
    assert "kit: 'nokit'" in capsys.readouterr().err


def test_cli_writes_script_and_netlist(tmp_path):
    assert main(["--build", str(tmp_path), "caparray_cds"]) == 0
    assert (tmp_path / "mag" / "caparray_cds.tcl").is_file()
    assert (tmp_path / "spice" / "caparray_cds.spice").is_file()


def test_inner_dummy_off_the_ring_fails():
    a = caparray_cds()
    a.grid[3][3] = DUMMY
    with pytest.raises(LayoutError, match="no dummy path to the ring"):
        a._check_dummies_reach_ring()


def test_lp_array_shape():
    a = caparray_lp()
    assert len(a.grid) == 7 and len(a.grid[0]) == 8
    assert sum(n == DUMMY for row in a.grid for n in row) == 26
    assert a.ports == ["c3_top", "c3_bot", "cr_top", "cr_bot", "c4_top", "c4_bot", "vss"]


def test_cli_lists_the_arrays(capsys):
    assert main(["--list-arrays"]) == 0
    assert capsys.readouterr().out.split() == ["caparray_cds", "caparray_lp", "caparray_cds_ring"]
