import math

import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks.centroid import LIMIT_UM, GroupCentroid, judge, main, offsets, worst
from alglayoutkit.checks.units import Unit, extract, read_units
from conftest import CASES, run_magic


def by_name(found):
    return {g.name: g.offset_um for g in found}


def pair(offset_um):
    return [Unit("a_top", "a_bot", offset_um, 0, 6.92, 6.92), Unit("b_top", "b_bot", -offset_um, 0, 6.92, 6.92)]


@pytest.mark.parametrize("cell", ["caparray_cds", "caparray_lp"])
def test_clean_arrays_pass(extracted, cell):
    units = extracted(cell).units
    passed, lines = judge(cell, offsets(units))
    assert passed, lines
    assert all(g.offset_um < 1e-3 for g in offsets(units))
    assert "dummies" in by_name(offsets(units))


def test_small_fixture_against_hand(tmp_path):
    run_magic(CASES / "centroid_fixture.tcl", tmp_path / "case")
    extract(tmp_path / "case" / "centroid_fixture.gds", tmp_path)
    units, _ = read_units(tmp_path, "centroid_fixture")
    found = by_name(offsets(units))

    # hand: equal units, array centroid (13.333, 4) um, a at (15, 0), b at (10, 12)
    assert found["a_top/a_bot"] == pytest.approx(math.hypot(15 - 40 / 3, 0 - 4), abs=0.005)
    assert found["a_top/a_bot"] == pytest.approx(4.333, abs=0.005)
    assert len(found) == 2
    assert max(found.values()) == pytest.approx(8.667, abs=0.005)


def test_weighted_by_capacitance_against_hand():
    # hand: 2 fF/um2 on (w + 0.15)^2 gives 99.97 fF at 6.92 um and 26.06 fF at 3.46 um
    big, small = 2 * 7.07 ** 2, 2 * 3.61 ** 2
    centre = 10 * small / (big + small)
    units = [Unit("a_top", "a_bot", 0, 0, 6.92, 6.92), Unit("b_top", "b_bot", 10, 0, 3.46, 3.46)]
    found = by_name(offsets(units))
    assert found["a_top/a_bot"] == pytest.approx(centre, abs=1e-3)
    assert found["b_top/b_bot"] == pytest.approx(10 - centre, abs=1e-3)
    assert centre == pytest.approx(2.068, abs=1e-3)


def test_dummies_are_one_group():
    units = pair(0) + [Unit("vss", "vss", 0, 5, 6.92, 6.92), Unit("m3_1#", "m3_1#", 0, -5, 6.92, 6.92)]
    assert by_name(offsets(units)) == {"a_top/a_bot": 0, "b_top/b_bot": 0, "dummies": 0}


def test_just_inside_the_limit_passes():
    passed, _ = judge("arr", offsets(pair(LIMIT_UM - 0.001)))
    assert passed


def test_just_past_the_limit_fails():
    passed, lines = judge("arr", offsets(pair(LIMIT_UM + 0.001)))
    assert not passed
    assert lines[-1].startswith("check-centroid: FAIL arr, worst a_top/a_bot at 0.051 um")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_in_either_order(order):
    found = [GroupCentroid("a", 2, 200, 0.02), GroupCentroid("b", 2, 200, 0.07), GroupCentroid("c", 2, 200, 0.04)]
    found = found[::order]
    assert worst(found).name == "b"
    passed, lines = judge("arr", found)
    assert not passed and "worst b at 0.070 um" in lines[-1]


def test_no_units_fail():
    with pytest.raises(CheckError, match="no unit capacitor"):
        offsets([])


def test_deleted_dummy_against_hand(extracted):
    units = extracted("caparray_cds", "no_dummy").units
    found = by_name(offsets(units))

    # hand: the unit 3 pitches (36.06 um) below the centre goes, 63 to 62 units, 30 to 29 dummies
    shift = 36.06 / 62
    assert found["c1_top/c1_bot"] == pytest.approx(shift, abs=0.002)
    assert found["dummies"] == pytest.approx(36.06 / 29 - shift, abs=0.002)
    assert not judge("caparray_cds", offsets(units))[0]


def test_command_on_the_deleted_dummy(extracted, capsys):
    case = extracted("caparray_cds", "no_dummy")
    assert main(["--build", str(case.build), "caparray_cds"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == \
        "check-centroid: FAIL caparray_cds, worst dummies at 0.662 um (limit 0.05 um)"


def test_missing_extraction_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "caparray_cds"]) == 1
    assert "check-centroid: FAIL caparray_cds, cannot judge" in capsys.readouterr().out
