import re

from alglayoutkit.blocks.bias import BiasSizes, bias
from block_lists import extracted_devices, fingers, netlist_fets, placed


def test_every_netlist_device_is_drawn_once():
    drawn, _ = fingers(bias().plan)
    assert sorted(drawn) == sorted(netlist_fets(bias().netlist().text()))
    assert len({name for name, *_ in drawn}) == len(drawn)


def test_resistor_segments_and_dummies_are_drawn_once():
    text = bias().netlist().text()
    assert not re.search(r"\bm\s*=", text)
    resistors = [line.split()[0][1:] for line in text.splitlines() if "res_xhigh" in line]
    z = BiasSizes()
    assert resistors == ["rd_0"] + [f"rs_{k}" for k in range(z.resistor_segments)] + ["rd_1"]
    drawn, dummies = fingers(bias().plan)
    script = bias().layout("../gds/bias.gds").text()
    assert sorted(placed(script)) == sorted([name for name, *_ in drawn + dummies] + resistors)


def test_ratios_of_the_drawn_rows():
    z = BiasSizes()
    drawn, _ = fingers(bias().plan)
    names = [name for name, *_ in drawn]
    assert sum(name.startswith("mn2_") for name in names) == z.ratio
    assert sum(name.startswith("mn4_") for name in names) == z.boost_units
    assert sum(name.startswith(("mp3_", "mp4_")) for name in names) == 2 * z.output_repeats
    # the stacks and the boost units are one size, so the stacks set the units' current
    sizes = {(w, l) for name, _, _, _, _, w, l in drawn if name.startswith(("mn3_", "mn4_", "mn6_"))}
    assert sizes == {(z.replica_unit.w, z.replica_unit.l)}


def test_extraction_holds_the_drawn_devices(extraction):
    fets, passives, ports = extracted_devices(extraction("bias"), "bias")
    drawn, dummies = fingers(bias().plan)
    assert fets == len(drawn) + len(dummies)
    assert passives == {"sky130_fd_pr__res_xhigh_po_0p69": BiasSizes().resistor_segments + 2}
    assert set(bias().ports) <= ports
