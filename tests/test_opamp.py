import re

import pytest

from alglayoutkit.blocks.opamp import OpAmp, OpAmpSizes, Size, opamp
from alglayoutkit.tcl import LayoutError


def devices():
    lines = [line for line in opamp().netlist().text().splitlines() if line.startswith("X")]
    return {words[0][1:]: words[1:] for words in (line.split() for line in lines)}


def test_ports_and_no_multiplier():
    text = opamp().netlist().text()
    assert text.splitlines()[1] == ".subckt opamp vdd vss inp inn out o1 ibias"
    assert not re.search(r"\bm\s*=", text)


def test_tail_and_sink_are_repeats_of_the_bias_unit():
    d = devices()
    unit = d["mb1"][4:]
    tail = [name for name in d if name.startswith("m9_")]
    sink = [name for name in d if name.startswith("m11_")]
    assert len(tail) == OpAmpSizes().tail_units and len(sink) == OpAmpSizes().sink_units
    assert all(d[name][4:] == unit and d[name][1] == "ibias" for name in tail + sink)


def test_telescopic_path_and_second_stage():
    d = devices()
    # drain gate source body
    assert d["m2_0"][:3] == ["a2", "inp", "tail"] and d["m1_0"][:3] == ["a1", "inn", "tail"]
    assert d["m4_0"][:3] == ["o1", "vcn", "a2"] and d["m8_0"][:3] == ["o1", "vcp", "b2"]
    assert d["m5_0"][1] == d["m6_0"][1] == "d1"
    assert d["m10_0"][:3] == ["out", "o1", "vdd"]
    assert d["rz"][:2] == ["o1", "nz"] and d["cc"][:2] == ["nz", "out"]


def test_no_ideal_element():
    models = {words[-3] if words[-1].startswith("l=") and words[-2].startswith("w=") else words[-2]
              for words in devices().values()}
    assert all(model.startswith("sky130_fd_pr__") for model in models)


@pytest.mark.parametrize("change,message", [
    (dict(tail_units=0), "tail_units"), (dict(sink_units=2.5), "sink_units"), (dict(nulling_l=-1), "nulling_l"),
])
def test_bad_sizes_fail(change, message):
    with pytest.raises(LayoutError, match=message):
        OpAmpSizes(**change)


def test_negative_width_fails():
    with pytest.raises(LayoutError, match="w"):
        Size(-1.0, 1.0)


def test_unknown_kit_fails():
    with pytest.raises(LayoutError, match="nokit"):
        OpAmp(kit="nokit")
