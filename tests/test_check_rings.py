import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks.rings import CONTACT_UM, RingSpec, judge, kit_layers, main, parse_spec, read_layers

SPECS = [RingSpec("p", "vsub"), RingSpec("n", "vnw")]
LAYER = {
    "nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "label": (68, 5),
    "diff": (65, 20), "poly": (66, 20), "capm": (89, 44),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met3_label": (70, 5), "met4_label": (71, 5),
}
TEXTS = ("label", "met3_label", "met4_label")
WIDTH = 0.5


def band(x0, y0, x1, y1, width):
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


class Drawing:
    """A small GDS of our own: rings and pieces on the kit's layer numbers, in um."""

    def __init__(self):
        import klayout.db as db

        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rings")
        self.shapes = {name: db.Region() for name in LAYER}

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(self.db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def cut(self, layers, x0, y0, x1, y1):
        hole = self.db.Region(self.db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        for layer in layers:
            self.shapes[layer] -= hole

    def label(self, text, x, y, layer="label"):
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(self.db.DText(text, x, y))

    def ring(self, kind, outer, net, skip=()):
        x0, y0, x1, y1 = outer
        if kind == "n":
            for side in band(x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2, WIDTH + 0.4):
                self.box("nwell", *side)
        for k, side in enumerate(band(x0, y0, x1, y1, WIDTH)):
            if k not in skip:
                self.tap(kind, *side)
        self.label(net, x0 + 1.0, y0 + WIDTH / 2)

    def tap(self, kind, x0, y0, x1, y1):
        """A tap with its contacts, local interconnect and metal1."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for layer, inset in (("licon1", 0.165), ("li1", 0.05), ("mcon", 0.165), ("met1", 0.1)):
            self.box(layer, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def pair(self, p_skip=(), n_skip=()):
        self.ring("p", (0, 0, 10, 10), "vsub", p_skip)
        self.ring("n", (-1.5, -1.5, 11.5, 11.5), "vnw", n_skip)
        return self

    def write(self, folder, name="rings"):
        for layer, region in self.shapes.items():
            if layer not in TEXTS:
                self.top.shapes(self.layout.layer(*LAYER[layer])).insert(region)
        gds = folder / f"{name}.gds"
        self.layout.write(str(gds))
        return gds


def check(tmp_path, drawing, specs=SPECS):
    return judge(drawing.write(tmp_path), kit_layers(), "rings", specs)


def test_closed_rings_pass(tmp_path):
    passed, lines = check(tmp_path, Drawing().pair())
    assert passed, lines
    assert lines[-1] == "check-rings: PASS rings, 2 rings, widest gap 0 um in tap of the p-tap ring on vsub, 0 faults"


@pytest.mark.parametrize("gap,passes", [(CONTACT_UM + 0.005, False), (CONTACT_UM - 0.005, True)])
def test_gap_against_a_contact(tmp_path, gap, passes):
    drawing = Drawing().pair()
    drawing.cut(["tap", "licon1", "li1", "mcon", "met1"], 5.0, -1, 5.0 + gap, 1)
    passed, lines = check(tmp_path, drawing)
    assert passed is passes, lines
    measured = 0.176 if gap > CONTACT_UM else 0.166
    assert f"widest gap {measured:g} um in tap of the p-tap ring on vsub" in lines[-1]


def test_gap_in_metal1_alone_fails(tmp_path):
    drawing = Drawing().pair()
    drawing.cut(["met1"], -2, 5.0, 12, 5.3)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert "rings rings: the n-tap ring on vnw has a gap of 0.3 um in met1, wider than a 0.17 um contact" in lines
    assert "rings rings: the p-tap ring on vsub has a gap of 0.3 um in met1, wider than a 0.17 um contact" in lines


@pytest.mark.parametrize("order", [SPECS, SPECS[::-1]])
@pytest.mark.parametrize("p_gap,n_gap", [(0.1, 0.15), (0.15, 0.1)])
def test_widest_of_two_unequal_gaps(tmp_path, order, p_gap, n_gap):
    drawing = Drawing().pair()
    drawing.cut(["met1"], 3.0, -0.1, 3.0 + p_gap, 0.6)
    drawing.cut(["met1"], 3.0, -1.6, 3.0 + n_gap, -0.9)
    passed, lines = check(tmp_path, drawing, order)
    assert passed
    widest = "p-tap ring on vsub" if p_gap > n_gap else "n-tap ring on vnw"
    assert f"widest gap 0.15 um in met1 of the {widest}" in lines[-1]


def test_missing_side_fails(tmp_path):
    passed, lines = check(tmp_path, Drawing().pair(p_skip=(3,)))
    assert not passed
    assert "rings rings: the p-tap ring on vsub has no tap on its right side" in lines
    assert "widest gap open in tap of the p-tap ring on vsub" in lines[-1]


def test_side_without_contacts_fails(tmp_path):
    drawing = Drawing().pair()
    drawing.cut(["licon1"], -2.0, 2.0, 0.6, 8.0)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert [line for line in lines if "licon1" in line] == [
        "rings rings: the p-tap ring on vsub has no licon1 on its left side",
        "rings rings: the n-tap ring on vnw has no licon1 on its left side",
    ]


def test_ring_shorted_to_a_signal_fails(tmp_path):
    drawing = Drawing().pair()
    drawing.box("met1", 0.3, 4.0, 3.0, 4.3)
    drawing.label("a", 2.8, 4.15)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert "rings rings: the p-tap ring on vsub also carries a" in lines


def stack_to_metal3(drawing, x, y):
    for layer in ("via", "via2"):
        drawing.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for layer in ("met2", "met3"):
        drawing.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def test_ring_shorted_through_metal3_fails(tmp_path):
    drawing = Drawing().pair()
    stack_to_metal3(drawing, 0.25, 4.0)
    drawing.box("met3", 0.05, 3.8, 6.0, 4.2)
    drawing.label("c1_bot", 5.5, 4.0, "met3_label")
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert "rings rings: the p-tap ring on vsub also carries c1_bot" in lines


def test_via3_on_a_mim_plate_joins_metal4_alone(tmp_path):
    # a MIM unit: bottom plate on metal3, top plate reached by via3 from metal4
    drawing = Drawing().pair()
    stack_to_metal3(drawing, 0.25, 4.0)
    drawing.box("met3", 0.05, 2.0, 8.0, 8.0)
    drawing.box("capm", 3.0, 3.0, 7.0, 7.0)
    drawing.box("via3", 4.8, 4.8, 5.2, 5.2)
    drawing.box("met4", 4.5, 4.5, 5.5, 5.5)
    drawing.label("c1_top", 5.0, 5.0, "met4_label")
    assert check(tmp_path, drawing)[0]


def test_rings_shorted_together_fail(tmp_path):
    drawing = Drawing().pair()
    drawing.box("met1", -1.3, 4.0, 0.3, 4.3)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert "rings rings: the p-tap ring on vsub also carries vnw" in lines
    assert "rings rings: the n-tap ring on vnw also carries vsub" in lines


def test_well_joined_to_an_inner_well_fails(tmp_path):
    drawing = Drawing().pair()
    drawing.box("nwell", 0.8, 0.8, 9.2, 9.2)
    drawing.box("nwell", 9.0, 4.0, 12.0, 5.0)
    drawing.tap("n", 4.0, 4.0, 4.5, 4.5)
    drawing.label("vdd", 4.25, 4.25)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert "rings rings: the n-tap ring on vnw also carries vdd" in lines


@pytest.mark.parametrize("layer", ["diff", "poly", "capm"])
def test_device_inside_passes_and_outside_fails(tmp_path, layer):
    drawing = Drawing().pair()
    drawing.box(layer, 4.0, 4.0, 6.0, 6.0)
    assert check(tmp_path, drawing)[0]
    drawing.box(layer, 13.0, 4.0, 14.0, 6.0)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert "rings rings: the p-tap ring on vsub leaves 1 pieces of diffusion, poly or MIM plate outside, " \
           "from (13, 4) um" in lines
    assert "rings rings: the n-tap ring on vnw leaves 1 pieces of diffusion, poly or MIM plate outside, " \
           "from (13, 4) um" in lines


def test_device_across_the_ring_fails(tmp_path):
    drawing = Drawing().pair()
    drawing.box("poly", 9.0, 4.0, 10.8, 4.15)
    passed, lines = check(tmp_path, drawing)
    assert not passed
    assert any("p-tap ring on vsub leaves 1 pieces" in line for line in lines)


def inner_tap(drawing):
    drawing.tap("p", 3.0, 3.0, 7.0, 3.5)
    drawing.label("vsub", 3.5, 3.25)


@pytest.mark.parametrize("inner_first", [True, False])
def test_ring_is_the_widest_tap_on_its_net(tmp_path, inner_first):
    drawing = Drawing()
    if inner_first:
        inner_tap(drawing)
    drawing.pair()
    if not inner_first:
        inner_tap(drawing)
    passed, lines = check(tmp_path, drawing)
    assert passed, lines


def test_unlabelled_ring_fails(tmp_path):
    passed, lines = check(tmp_path, Drawing().pair(), [RingSpec("p", "vss"), RingSpec("n", "vnw")])
    assert not passed
    assert "rings rings: no p-tap ring carries the label vss" in lines


def test_ring_of_the_other_kind_fails(tmp_path):
    passed, lines = check(tmp_path, Drawing().pair(), [RingSpec("n", "vsub")])
    assert not passed
    assert "rings rings: no n-tap ring carries the label vsub" in lines


def test_missing_gds_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "ghost:p=vsub,n=vnw"]) == 1
    assert "check-rings: FAIL ghost, cannot judge:" in capsys.readouterr().out


def test_garbled_layer_map_fails(tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_bytes(kit_layers().read_bytes()[:4000])
    with pytest.raises(CheckError, match="gives no"):
        read_layers(garbled)
    garbled.write_text("<name>tap.drawing - 65/x44</name>\n")
    with pytest.raises(CheckError, match="gives no"):
        read_layers(garbled)
    with pytest.raises(CheckError, match="is missing"):
        read_layers(tmp_path / "none.lyp")


def test_garbled_layer_map_fails_the_cell(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    Drawing().pair().write(tmp_path / "gds")
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("not a layer map\n")
    assert main(["--build", str(tmp_path), "--layers", str(garbled), "rings:p=vsub,n=vnw"]) == 1
    assert "check-rings: FAIL rings, cannot judge: layer map" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["rings", "rings:", "rings:q=vss", "rings:p=", ":p=vss"])
def test_garbled_ring_argument_fails(text, capsys):
    with pytest.raises(CheckError):
        parse_spec(text)
    assert main([text]) == 1
    assert "check-rings: FAIL" in capsys.readouterr().out


def test_built_rings_pass(root):
    from alglayoutkit.cli import CELLS, ring_spec

    specs = [spec for spec in map(ring_spec, CELLS) if spec]
    assert [spec.split(":")[0] for spec in specs] == [
        "guardring", "tgate_ring", "caparray_cds_ring", "diffpair_id_ring", "diffpair_cc_ring", "opamp", "bias", "trimdac"]
    assert main(["--build", str(root / "build")] + specs) == 0
