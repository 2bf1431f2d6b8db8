import pytest

from alglayoutkit.devices import MimCap
from alglayoutkit.tcl import LayoutError, TclScript


def test_mim_generator_call():
    s = TclScript("cell_a")
    MimCap(6.92, 6.92).gencell(s, "unit")
    assert "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 6.92 l 6.92 nx 1 ny 1" in s.text()


def test_mim_spice_line_top_plate_first():
    line = MimCap(6.92, 6.92).spice("c1_0", "c1_top", "c1_bot")
    assert line == "Xc1_0 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"


def test_mim_nominal_value_from_kit_model():
    # 2 fF/um2 on (w + 0.15 um) by (l + 0.15 um)
    assert MimCap(6.92, 6.92).nominal_ff == pytest.approx(99.97, abs=0.01)


@pytest.mark.parametrize("field,args", [("w", (0, 6.92)), ("w", (-1, 6.92)), ("l", (6.92, 0)), ("l", (6.92, -3))])
def test_non_positive_size_names_field(field, args):
    with pytest.raises(LayoutError, match=f"^{field}: .* must be positive"):
        MimCap(*args)


@pytest.mark.parametrize("field,args", [("w", (1.9, 6.92)), ("l", (6.92, 30.5))])
def test_size_outside_generator_range(field, args):
    with pytest.raises(LayoutError, match=f"^{field}: .* outside"):
        MimCap(*args)


def test_garbled_size_names_field():
    with pytest.raises(LayoutError, match="^w: '6.9x' is not a number"):
        MimCap("6.9x", 6.92)


def test_unknown_kit_names_field():
    with pytest.raises(LayoutError, match="^kit: 'nokit'"):
        MimCap(6.92, 6.92, kit="nokit")
