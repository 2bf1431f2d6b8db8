"""Resistor rows: check-centroid --kind resistors and check-dummies --kind resistors."""

from collections import Counter
from dataclasses import replace

import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks import centroid, dummies
from alglayoutkit.checks.centroid import LIMIT_UM, judge_resistors, resistor_offsets
from alglayoutkit.checks.dummies import resistor_faults
from alglayoutkit.checks.resistors import MODELS, Segment, Segments, read_segments, resistors, terminals

MODEL = MODELS[0]
PITCH = 1.17


def seg(x, a, b, y=0.0, l=79.09, body="vss"):
    return Segment(MODEL, *sorted((a, b)), body, l, x, y)


def units(names, ends, y=0.0):
    """A row of two-segment units: names left to right, each unit's ends from ends (a dummy if absent)."""
    found = []
    for position, name in enumerate(names):
        first, last = ends.get(name, ("vss", "vss"))
        middle = "vss" if name not in ends else f"{name}_j"
        found += [seg((2 * position) * PITCH, first, middle, y), seg((2 * position + 1) * PITCH, middle, last, y)]
    return found


def ladder(order):
    """Two 2R legs a and b (units a1 a2, b1 b2) from n to xa and xb, and one unit r from n to out."""
    ends = {"a1": ("n", "ma"), "a2": ("ma", "xa"), "b1": ("n", "mb"), "b2": ("mb", "xb"), "r": ("n", "out")}
    return Segments(units(["d0", *order, "d1"], ends), {"vss", "out"}, Counter({"xa": 1, "xb": 1}))


def by_name(found):
    return {r.name: round(r.offset_um, 6) for r in found}


# resistors in series
def test_segments_join_through_nets_of_two_ends():
    found = resistors(ladder("a1 b1 r b2 a2".split()))
    assert sorted(terminals(chain) for chain in found) == [("n", "out"), ("n", "xa"), ("n", "xb")]
    assert sorted(len(chain) for chain in found) == [2, 4, 4]


def test_port_or_other_device_breaks_a_resistor():
    segments = ladder("a1 b1 r b2 a2".split())
    segments.ports.add("ma")
    assert sorted(terminals(c) for c in resistors(segments)) == [("ma", "n"), ("ma", "xa"), ("n", "out"), ("n", "xb")]
    segments = ladder("a1 b1 r b2 a2".split())
    segments.elsewhere["mb"] += 1
    assert ("mb", "xb") in [terminals(c) for c in resistors(segments)]


# centroid
def test_legs_about_the_middle_pass():
    found = resistor_offsets(resistors(ladder("a1 b1 r b2 a2".split())))
    assert by_name(found) == {"n/xa": 0, "n/xb": 0}
    passed, lines = judge_resistors("dac", found)
    assert passed
    assert lines[-1] == "check-centroid: PASS dac, worst res n/xa at 0.000 um (limit 0.05 um)"


def test_leg_off_the_middle_fails_against_hand():
    # hand: five units of two segments at 2.34 um; a at units 1 and 2, b at 3 and 5, r at 4:
    # all at 3.0 units, a at 1.5 and b at 4.0 units, so a is 1.5 * 2.34 um off and b 1.0 * 2.34 um
    found = resistor_offsets(resistors(ladder("a1 a2 b1 r b2".split())))
    assert by_name(found) == {"n/xa": pytest.approx(3.51), "n/xb": pytest.approx(2.34)}
    passed, lines = judge_resistors("dac", found)
    assert not passed and lines[-1] == "check-centroid: FAIL dac, worst res n/xa at 3.510 um (limit 0.05 um)"


def moved(segments, shifts):
    """The second unit of each leg named in shifts moved right by its shift (um)."""
    def shift(s):
        for leg, delta in shifts.items():
            if f"{leg}2_j" in (s.a, s.b):
                return replace(s, x=s.x + delta)
        return s

    segments.segments = [shift(s) for s in segments.segments]
    return segments


@pytest.mark.parametrize("offset,passes", [(LIMIT_UM - 0.001, True), (LIMIT_UM + 0.001, False)])
def test_just_inside_and_past_the_limit(offset, passes):
    # hand: a2's two segments moved by delta move leg a by delta / 2 and the ten live
    # segments by delta / 5, so leg a lies 0.3 delta off its size's centroid, leg b 0.2 delta
    delta = offset / 0.3
    found = resistor_offsets(resistors(moved(ladder("a1 b1 r b2 a2".split()), {"a": delta})))
    assert by_name(found) == {"n/xa": pytest.approx(offset, abs=1e-6), "n/xb": pytest.approx(delta / 5, abs=1e-6)}
    assert judge_resistors("dac", found)[0] is passes


@pytest.mark.parametrize("first,second", [(0.2, 0.4), (0.4, 0.2)])
def test_worst_resistor_in_either_order(first, second):
    # hand: a lies |first / 2 - (first + second) / 5| off, b |second / 2 - (first + second) / 5|
    found = resistor_offsets(resistors(moved(ladder("a1 b1 r b2 a2".split()), {"a": first, "b": second})))
    common = (first + second) / 5
    assert by_name(found) == {"n/xa": pytest.approx(abs(first / 2 - common)),
                              "n/xb": pytest.approx(abs(second / 2 - common))}
    passed, lines = judge_resistors("dac", found)
    assert not passed and f"worst res {'n/xb' if second > first else 'n/xa'} at 0.080 um" in lines[-1]


def test_one_unit_resistors_are_not_judged():
    with pytest.raises(CheckError, match="no resistor of more than 2 segments"):
        judge_resistors("row", resistor_offsets(resistors(ladder(["r"]))))


# dummies
def test_row_with_end_dummies_passes():
    summary, found = resistor_faults(ladder("a1 b1 r b2 a2".split()))
    assert found == []
    assert summary == "resistor row 0: 14 segments at y 0.000 um; 4 dummies"


@pytest.mark.parametrize("order,end", [(["d0", "a1", "b1", "r", "b2", "a2"], "right end"),
                                       (["a1", "b1", "r", "b2", "a2", "d1"], "left end")])
def test_missing_end_dummy_fails(order, end):
    ends = {"a1": ("n", "ma"), "a2": ("ma", "xa"), "b1": ("n", "mb"), "b2": ("mb", "xb"), "r": ("n", "out")}
    _, found = resistor_faults(Segments(units(order, ends), {"vss"}, Counter()))
    assert len(found) == 1 and f"the {end} at" in found[0] and "is no dummy" in found[0]


def test_shorted_segment_other_size_or_private_substrate_fails():
    segments = ladder("a1 b1 r b2 a2".split())
    segments.segments[5] = seg(segments.segments[5].x, "n", "n")
    segments.segments[6] = seg(segments.segments[6].x, "ma", "xa", l=40.0)
    _, found = resistor_faults(segments)
    assert any("shorted on n, not a dummy" in line for line in found)
    assert any("segments are of 2 sizes" in line for line in found)
    segments.ports.discard("vss")
    assert any("substrate net vss" in line for line in resistor_faults(segments)[1])


def test_each_row_judged_on_its_own():
    ends = {"a1": ("n", "ma"), "a2": ("ma", "xa")}
    segments = Segments(units(["d0", "a1", "d1"], ends) + units(["a2", "d0"], ends, y=90.0), {"vss"}, Counter())
    _, found = resistor_faults(segments)
    assert len(found) == 1 and found[0].startswith("resistor row 1 (y 90.000 um): the left end")


# reading Magic's extraction
EXT = """\
tech sky130A
scale 1000 1 5
port "vss" 1 0 0 10 10 m1
device rsubckt {model} 0 0 1 1 l=15818 "vss" "a_0_0#" 0 0 "vss" 276 59616,1140 "vss" 0 0
device rsubckt {model} 234 0 235 1 l=15818 "vss" "a_234_0#" 0 0 "n" 138 59616,1140 "m" 138 59616,1140
device msubckt sky130_fd_pr__nfet_01v8 900 0 901 1 l=30 w=600 "vss" "g" 60 0 "vss" 600 34800,1316 "n" 600 34800,1316
"""


def write(folder, text):
    (folder / "cell.ext").write_text(text)
    (folder / "unit.txt").write_text("0.005\n")


def test_extraction_reads_segments_and_other_nets(tmp_path):
    write(tmp_path, EXT.format(model=MODEL))
    found = read_segments(tmp_path, "cell")
    assert found.segments == [seg(0.0, "vss", "vss", l=79.09), seg(1.17, "n", "m", l=79.09)]
    assert found.segments[0].dummy and not found.segments[1].shorted
    assert found.elsewhere == Counter({"g": 1, "vss": 1, "n": 1})


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace(' "vss" 0 0\ndevice', "\ndevice", 1), "needs its body region and two ends"),
    (lambda t: t.replace("l=15818", "l=1.5e4", 1), "has no whole l"),
    (lambda t: t.replace(MODEL, "sky130_fd_pr__nfet_01v8"), "no resistor segment"),
    (lambda t: t.replace('"vss" 0 0\n', '"vss 0 0\n', 1), "cannot be read"),
])
def test_garbled_extraction_fails(tmp_path, edit, message):
    write(tmp_path, edit(EXT.format(model=MODEL)))
    with pytest.raises(CheckError, match=message):
        read_segments(tmp_path, "cell")


def test_missing_extraction_fails_the_commands(tmp_path, capsys):
    assert centroid.main(["--build", str(tmp_path), "--kind", "resistors", "trimdac"]) == 1
    assert dummies.main(["--build", str(tmp_path), "--kind", "resistors", "trimdac"]) == 1
    out = capsys.readouterr().out
    assert "check-centroid: FAIL trimdac, cannot judge" in out and "check-dummies: FAIL trimdac, cannot judge" in out


# the built ladder and its variant
def test_built_dac_passes_both(extraction, capsys):
    build = extraction("trimdac")
    assert centroid.main(["--build", str(build), "--kind", "resistors", "trimdac"]) == 0
    lines = capsys.readouterr().out.splitlines()
    # six legs and the termination, each of two units
    assert sum(" res " in line and "4 segments" in line for line in lines) == 7
    assert dummies.main(["--build", str(build), "--kind", "resistors", "trimdac"]) == 0
    assert "42 segments" in capsys.readouterr().out


def test_dac_without_its_right_dummy_fails(extraction, capsys):
    build = extraction("trimdac", "no_end_dummy")
    assert dummies.main(["--build", str(build), "--kind", "resistors", "trimdac"]) == 1
    out = capsys.readouterr().out
    assert "the right end at" in out and "check-dummies: FAIL trimdac, 1 fault" in out
    # the legs stay about the middle of the live segments
    assert centroid.main(["--build", str(build), "--kind", "resistors", "trimdac"]) == 0
