import re

import pytest

from alglayoutkit.cli import main
from alglayoutkit.devices import Mosfet
from alglayoutkit.primitives.tgate import Tgate, tgate
from alglayoutkit.tcl import LayoutError, TclScript


def devices():
    lines = [l for l in tgate().netlist().text().splitlines() if l.startswith("X")]
    return {words[0][1:]: words[1:] for words in (l.split() for l in lines)}


def test_netlist_ports_and_device_count():
    text = tgate().netlist().text()
    assert ".subckt tgate a b phi vdd vss" in text
    assert len(devices()) == 14
    assert not re.search(r"\bm\s*=", text)


def test_switch_fingers_between_a_and_b():
    d = devices()
    for name, gate, body in (("switch_n0", "s2", "vss"), ("switch_n1", "s2", "vss"),
                             ("switch_p0", "s1", "vdd"), ("switch_p1", "s1", "vdd")):
        drain, g, source, b = d[name][:4]
        assert {drain, source} == {"a", "b"} and g == gate and b == body


def test_dummies_half_size_shorted_on_each_side():
    d = devices()
    for kind, switch_w in (("n", "w=3"), ("p", "w=6")):
        for side in "ab":
            drain, gate, source, body, model, w, l = d[f"dummy_{kind}{side}"]
            assert drain == source == side
            assert model == f"sky130_fd_pr__{kind}fet_01v8"
            # one finger of a two-finger switch
            assert w == switch_w and l == "l=0.15"


def test_dummy_gates_trail_their_switch_by_one_inverter():
    d = devices()
    chain = {d[f"{name}_n"][1]: d[f"{name}_n"][0] for name in ("inv1", "inv2", "inv3")}
    assert chain == {"phi": "s1", "s1": "s2", "s2": "s3"}
    assert d["dummy_na"][1] == chain[d["switch_n0"][1]]
    assert d["dummy_pa"][1] == chain[d["switch_p0"][1]]


def test_inverter_devices_share_gate_and_drain():
    d = devices()
    for name in ("inv1", "inv2", "inv3"):
        n, p = d[f"{name}_n"], d[f"{name}_p"]
        assert n[:2] == p[:2] and n[2:4] == ["vss", "vss"] and p[2:4] == ["vdd", "vdd"]


def test_layout_places_every_device_and_labels_every_port():
    text = tgate().layout("../gds/tgate.gds").text()
    placed = re.findall(r"^\s*identify (\S+)$", text, re.M)
    assert sorted(placed) == sorted(devices())
    ports = re.findall(r"label (\S+) c \S+\n\s*port make", text)
    assert sorted(ports) == sorted(tgate().ports)


def test_generator_call_one_finger_no_guard():
    s = TclScript("cell_a")
    Mosfet("p", 6.0, pad="bottom").gencell(s, "dev")
    assert "sky130::sky130_fd_pr__pfet_01v8 dev w 6.0 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1" in s.text()


def test_pad_side_moves_the_diffusion():
    top, bottom = Mosfet("n", 3.0, pad="top"), Mosfet("n", 3.0, pad="bottom")
    assert top.origin_for_diff_edge("top", 0.0) == pytest.approx(-1.345)
    assert bottom.origin_for_diff_edge("top", 0.0) == pytest.approx(-1.655)
    assert top.pad_m1(-1.345) == pytest.approx((0.16, 0.39))


@pytest.mark.parametrize("field,value,says", [
    ("wn", 1.9, "below 2.0 um"), ("wp", -6, "must be positive"), ("inverter_wn", 0.9, "below 1.0 um"),
    ("l", "0.15x", "is not a number"), ("inverter_wp", 7.0, "not be wider"),
])
def test_bad_size_names_field(field, value, says):
    with pytest.raises(LayoutError, match=says):
        Tgate(**{field: value})


@pytest.mark.parametrize("args,says", [
    (("x", 3.0), "neither n nor p"), (("n", 3.0, 0.15, "left"), "neither top nor bottom"),
    (("n", 0.41), "below 0.42 um"), (("p", 3.0, 0.14), "below 0.15 um"),
])
def test_bad_device_fails(args, says):
    with pytest.raises(LayoutError, match=says):
        Mosfet(*args)


def test_unknown_kit_fails():
    with pytest.raises(LayoutError, match="^kit: 'nokit'"):
        tgate(kit="nokit")


def test_cli_lists_the_switches(capsys):
    assert main(["--list-switches"]) == 0
    assert capsys.readouterr().out.split() == ["tgate", "tgate_ring"]
