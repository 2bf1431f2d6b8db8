import re
from collections import Counter

import pytest

from alglayoutkit import cli
from alglayoutkit.blocks.channel import SWITCHES, Channel, Switch, channel
from alglayoutkit.tcl import LayoutError
from conftest import ROOT

SUBCIRCUIT_PORTS = {
    "bias": 6, "opamp": 7, "trimdac": 9, "caparray_cds": 7, "caparray_lp": 7, "tgate": 5,
}


def instances(text):
    found = []
    for line in text.splitlines():
        if line.startswith("x"):
            *nets, subcircuit = line.split()[1:]
            found.append((line.split()[0], nets, subcircuit))
    return found


@pytest.fixture(scope="module")
def netlist():
    return channel().netlist().text()


def test_ports_are_the_channel_ports_table(netlist):
    head = re.search(r"^\.subckt channel (.*)$", netlist, re.M).group(1).split()
    assert head == ["vdd", "vss", "vin", "vcm", "vout", "phi1", "phi1e", "phi2", "phi2e", "phi3", "rst",
                    "d0", "d1", "d2", "d3", "d4", "d5", "vcm_cds", "vcm_lp"]


def test_blocks_and_switches(netlist):
    found = instances(netlist)
    assert Counter(sub for _, _, sub in found) == {
        "tgate": 14, "opamp": 2, "bias": 1, "trimdac": 1, "caparray_cds": 1, "caparray_lp": 1}
    for name, nets, sub in found:
        assert len(nets) == SUBCIRCUIT_PORTS[sub], name
    assert " m=" not in netlist.lower()


def test_built_netlist_is_the_block(netlist):
    assert (ROOT / "build" / "spice" / "channel.spice").read_text() == netlist


def test_switches_by_phase():
    gates = Counter(s.phase for s in SWITCHES)
    assert gates == {"rst": 6, "phi2": 3, "phi2e": 2, "phi3": 3}
    # the summing nodes open on rst, which falls with phi1e, or on phi2e
    for s in SWITCHES:
        if {"x", "y"} & {s.a, s.b}:
            assert s.phase in ("rst", "phi2e"), s.name


def test_op_amps_take_their_own_references(netlist):
    found = {name: nets for name, nets, _ in instances(netlist)}
    assert found["xa1"][:5] == ["vdd", "vss", "vcm_cds", "x", "vcds"]
    assert found["xa2"][:5] == ["vdd", "vss", "vcm_lp", "y", "vout"]
    # both cap arrays: C1, C2 and Ct on x, C3 from vcds, C4 from y to vout with Cr beside it
    assert found["xcds"] == ["x", "c1_bot", "x", "vcds", "x", "ct_bot", "vss"]
    assert found["xlp"] == ["c3_top", "vcds", "cr_top", "cr_bot", "y", "vout", "vss"]


def test_every_inner_net_joins_two_pins(netlist):
    ports = set(channel().ports)
    pins = Counter(net for _, nets, _ in instances(netlist) for net in nets)
    inner = {net: count for net, count in pins.items() if net not in ports}
    # A2's first stage is not precharged, so its o1 is open
    assert inner.pop("o1_lp") == 1
    assert inner and all(count >= 2 for count in inner.values()), inner


def test_phi1_and_phi1e_reach_no_switch(netlist):
    pins = Counter(net for _, nets, _ in instances(netlist) for net in nets)
    assert pins["phi1"] == pins["phi1e"] == 0


@pytest.mark.parametrize("switches,message", [
    (SWITCHES + (Switch("reset", "a", "b", "rst", ""),), "share a name"),
    (SWITCHES[:-1] + (Switch("spare", "a", "b", "phi4", ""),), "no phase"),
])
def test_bad_switch_list_fails(monkeypatch, switches, message):
    monkeypatch.setattr(Channel, "switches", switches)
    with pytest.raises(LayoutError, match=message):
        Channel()


def test_wrong_kit_fails():
    with pytest.raises(LayoutError):
        channel(kit="nokit")


def test_channel_is_built_but_not_drawn(capsys):
    assert cli.main(["--list-schematics"]) == 0
    assert capsys.readouterr().out.split() == ["channel"]
    for option in ("--list", "--list-signoff", "--list-arrays", "--list-switches", "--list-fets"):
        assert cli.main([option]) == 0
        assert "channel" not in capsys.readouterr().out.split(), option
