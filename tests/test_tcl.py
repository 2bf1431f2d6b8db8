import pytest

from alglayoutkit.tcl import LayoutError, Rect, TclScript, quote, snap, um


def test_um_on_grid():
    assert um(1.2345) == "1.235um"
    assert um(0) == "0um"
    assert um(-0.001) == "0um"
    assert um(-4.39) == "-4.39um"
    assert snap(0.0074) == 0.005


def test_rect_without_area_fails():
    with pytest.raises(LayoutError, match="no area"):
        Rect(0, 0, 0, 1)
    with pytest.raises(LayoutError, match="no area"):
        Rect(0, 1, 1, 0)


def test_paint_and_label():
    s = TclScript("cell_a")
    s.paint("m4", Rect(0, 0, 1.5, 0.3))
    s.label("c1_top", "m4", Rect(0, 0, 0.3, 0.3))
    text = s.text()
    assert "box values 0um 0um 1.5um 0.3um\n    paint m4" in text
    assert "label c1_top c m4" in text
    assert "port make" in text


def test_unknown_layer_fails():
    s = TclScript("cell_a")
    with pytest.raises(LayoutError, match="layer 'poly3'"):
        s.paint("poly3", Rect(0, 0, 1, 1))
    with pytest.raises(LayoutError, match="layer 'm9'"):
        s.label("x", "m9", Rect(0, 0, 1, 1))


def test_names_must_be_plain_words():
    for bad in ("", "a b", "x;y", "a[1]", "$v"):
        with pytest.raises(LayoutError, match="plain Tcl word"):
            quote(bad)
    with pytest.raises(LayoutError):
        TclScript("bad name")


def test_script_starts_fresh_and_stops_on_error():
    s = TclScript("cell_a")
    s.finish("../gds/cell_a.gds")
    text = s.text()
    assert text.index("file delete -force cell_a.mag") < text.index("load cell_a")
    assert "if {[catch {" in text and "exit 1" in text
    assert text.rstrip().endswith("quit -noprompt")
    assert "gds write ../gds/cell_a.gds" in text


def test_gencell_and_place():
    s = TclScript("cell_a")
    s.gencell("sky130_fd_pr__cap_mim_m3_1", "unit", {"w": 6.92, "l": 6.92})
    s.place("unit", "u_0_0", 10, 0)
    text = s.text()
    assert "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 6.92 l 6.92" in text
    assert "box position 10um 0um" in text
    assert "getcell $def(unit) child 0 0" in text
    assert "identify u_0_0" in text
