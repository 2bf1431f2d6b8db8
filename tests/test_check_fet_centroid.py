"""check-centroid --kind fets on hand-made lists of extracted transistors."""

import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks.centroid import LIMIT_UM, fet_offsets, judge_fets, main
from alglayoutkit.checks.fets import Fet
from fet_lists import finger, row



def by_name(found):
    return {d.name: round(d.offset_um, 6) for d in found}


def mirror(cascode_l=0.5, cascode_pitch=1.55):
    """Bottom devices M1 M2 M2 M1 at l 1 um under cascodes M3 M4 M4 M3, a dummy at each end of both rows."""
    fets = []
    for k, nets in enumerate([None, ("n1", "iin", "vss"), ("n2", "iin", "vss"), ("n2", "iin", "vss"), ("n1", "iin", "vss"), None]):
        fets.append(finger("D", k * 2.05, 1.9, l=1.0) if nets is None else
                    Fet("n", nets[1], nets[2], nets[0], "vss", 2.0, 1.0, k * 2.05, 1.9))
    for k, nets in enumerate([None, ("iin", "vc", "n1"), ("iout", "vc", "n2"), ("iout", "vc", "n2"), ("iin", "vc", "n1"), None]):
        fets.append(finger("D", k * cascode_pitch, 6.25, l=cascode_l) if nets is None else
                    Fet("n", nets[1], nets[2], nets[0], "vss", 2.0, cascode_l, k * cascode_pitch, 6.25))
    return fets


def test_common_centroid_row_passes():
    found = fet_offsets(row("DABBAABBAD"))
    assert by_name(found) == {"nfet da/ga/tail": 0, "nfet db/gb/tail": 0}
    passed, lines = judge_fets("pair", found)
    assert passed
    assert lines == [
        "centroid pair nfet da/ga/tail: 4 fingers, 8 um wide at l 2 um, 0.000 um from the centroid of the nfet fingers of that size",
        "centroid pair nfet db/gb/tail: 4 fingers, 8 um wide at l 2 um, 0.000 um from the centroid of the nfet fingers of that size",
        "check-centroid: PASS pair, worst nfet da/ga/tail at 0.000 um (limit 0.05 um)",
    ]


def test_crossed_rows_pass():
    assert by_name(fet_offsets(row("DABBAD") + row("DBAABD", y=6.85))) == {"nfet da/ga/tail": 0, "nfet db/gb/tail": 0}


def test_interleaved_row_fails_against_hand():
    # hand: A at pitches 1 and 3, B at 2 and 4, all at 2.5: each half a pitch, 1.525 um, off
    passed, lines = judge_fets("pair", fet_offsets(row("DABABD")))
    assert not passed
    assert lines[-1] == "check-centroid: FAIL pair, worst nfet da/ga/tail at 1.525 um (limit 0.05 um)"


def test_each_gate_length_has_its_own_centroid():
    assert set(by_name(fet_offsets(mirror())).values()) == {0}
    # hand: cascodes at the bottom devices' length join their centroid, half the row pitch of 4.35 um above
    found = by_name(fet_offsets(mirror(cascode_l=1.0, cascode_pitch=2.05)))
    assert found == {name: pytest.approx(4.35 / 2, abs=1e-6) for name in found}
    assert len(found) == 4


def test_each_kind_has_its_own_centroid():
    fets = row("DABBAD") + row("DABBAD", y=20.0, pitch=4.0, kind="p")
    assert by_name(fet_offsets(fets)) == {"nfet da/ga/tail": 0, "nfet db/gb/tail": 0,
                                          "pfet da/ga/tail": 0, "pfet db/gb/tail": 0}


def test_dummies_are_left_out():
    fets = row("DABBAD") + [finger("D", 40.0), finger("D", 0.0, y=30.0)]
    assert by_name(fet_offsets(fets)) == {"nfet da/ga/tail": 0, "nfet db/gb/tail": 0}


def test_source_and_drain_in_either_order_are_one_device():
    fets = row("DABBAD")
    a = fets[1]
    fets[1] = Fet(a.kind, a.gate, a.drain, a.source, a.body, a.w, a.l, a.x, a.y)
    assert by_name(fet_offsets(fets)) == {"nfet da/ga/tail": 0, "nfet db/gb/tail": 0}


def pair_of_two(a_offset, b_offset, w=2.0):
    """Devices A and B of two fingers each, on one axis: A at +-1.5 um, B at +-4.5 um, then moved."""
    return [finger("A", -1.5 + a_offset, w=w), finger("A", 1.5 + a_offset, w=w),
            finger("B", -4.5 + b_offset, w=w), finger("B", 4.5 + b_offset, w=w)]


def test_centroid_of_a_device_against_hand():
    # hand: A moved 0.6 um and B not, so the centroid of all four moves 0.3 um and each is 0.3 um off it
    found = by_name(fet_offsets(pair_of_two(0.6, 0.0)))
    assert found == {"nfet da/ga/tail": pytest.approx(0.3), "nfet db/gb/tail": pytest.approx(0.3)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    # hand: A moved 1.0 um at width 2 um, B 0.2 um at width 2 um, a third device C of two fingers
    # unmoved: the centroid moves 0.4 um, A is 0.6 um off it, B 0.2 and C 0.4
    fets = with_third(pair_of_two(1.0, 0.2))
    passed, lines = judge_fets("pair", fet_offsets(fets[::order]))
    assert not passed
    assert lines[-1] == "check-centroid: FAIL pair, worst nfet da/ga/tail at 0.600 um (limit 0.05 um)"


def with_third(fets):
    """A device C of two fingers at +-7.5 um, so that moving A alone moves it 2/3 of the way off."""
    return fets + [Fet("n", "gc", "tail", "dc", "vss", 2.0, 2.0, -7.5, 1.9),
                   Fet("n", "gc", "tail", "dc", "vss", 2.0, 2.0, 7.5, 1.9)]


def test_just_inside_the_limit_passes():
    offset = LIMIT_UM - 0.001
    passed, lines = judge_fets("pair", fet_offsets(with_third(pair_of_two(1.5 * offset, 0.0))))
    assert passed
    assert lines[-1] == "check-centroid: PASS pair, worst nfet da/ga/tail at 0.049 um (limit 0.05 um)"


def test_just_past_the_limit_fails():
    offset = LIMIT_UM + 0.001
    passed, lines = judge_fets("pair", fet_offsets(with_third(pair_of_two(1.5 * offset, 0.0))))
    assert not passed
    assert lines[-1] == "check-centroid: FAIL pair, worst nfet da/ga/tail at 0.051 um (limit 0.05 um)"


def test_only_dummies_cannot_be_judged():
    with pytest.raises(CheckError, match="no transistor but dummies"):
        fet_offsets(row("DDD"))
    with pytest.raises(CheckError, match="no device of more than one finger"):
        judge_fets("pair", [])


def test_missing_extraction_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "--kind", "fets", "pair_n"]) == 1
    assert "check-centroid: FAIL pair_n, cannot judge" in capsys.readouterr().out


def test_each_width_has_its_own_centroid():
    # a row of narrower fingers at the pair's length stands apart, as the unit rows do in the op-amp
    fets = row("DABBAD") + row("DABBAD", y=12.0, w=1.0)
    found = fet_offsets(fets)
    assert [d.offset_um for d in found] == [pytest.approx(0, abs=1e-9)] * 4
    assert sorted({d.w for d in found}) == [2.0, 4.0]


def test_lone_finger_is_not_judged_but_counts():
    # a single-finger device of another size passes; one of the pair's size pulls its centroid
    lone = Fet("n", "gc", "vss", "dc", "vss", 1.0, 0.5, 40.0, 1.9)
    found = fet_offsets(row("DABBAD") + [lone])
    assert by_name(found) == {"nfet da/ga/tail": 0, "nfet db/gb/tail": 0}
    # hand: four fingers at 7.625 um mean and one at 40 um, so the centroid moves 32.375 / 5 = 6.475 um
    pulled = fet_offsets(row("DABBAD") + [Fet("n", "gc", "vss", "dc", "vss", 2.0, 2.0, 22.875, 1.9)])
    assert by_name(pulled) == {"nfet da/ga/tail": pytest.approx(3.05, abs=1e-6), "nfet db/gb/tail": pytest.approx(3.05, abs=1e-6)}


def test_only_lone_fingers_cannot_be_judged():
    fets = [Fet("n", "g", "vss", "d", "vss", 1.0, 0.5, 0.0, 1.9), Fet("n", "h", "vss", "e", "vss", 1.0, 0.5, 3.0, 1.9)]
    with pytest.raises(CheckError, match="no device of more than one finger"):
        judge_fets("bias", fet_offsets(fets))
