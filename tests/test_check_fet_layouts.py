"""Both checks on transistor cells drawn with place.py, built and extracted as make checks does."""

import shutil

import pytest

import fet_cells
from alglayoutkit.checks import CheckError, centroid, dummies
from alglayoutkit.checks.fets import read_fets
from alglayoutkit.checks.units import extract

CELLS = ["pair_n", "pair_p", "pair_crossed", "mirror"]
VARIANTS = {"no_left_dummy": "pair_n", "no_cascode_dummy": "mirror"}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Build folders by name: clean holds every cell, each variant its own edited cell."""
    root = tmp_path_factory.mktemp("fet_cells")
    folders = {"clean": root / "clean"}
    drawn = {}
    for cell in fet_cells.cells():
        drawn[cell.name] = fet_cells.build(cell, root / "draw")
        extract(drawn[cell.name], folders["clean"] / "checks" / cell.name)
    for variant, cell in VARIANTS.items():
        folders[variant] = root / variant
        gds = fet_cells.edited(drawn[cell], cell, variant, root / variant / "case")
        extract(gds, root / variant / "checks" / cell)
    return folders


def test_cells_list_matches_the_helper():
    assert [cell.name for cell in fet_cells.cells()] == CELLS


def test_positions_of_the_extracted_fingers(layouts):
    fets, ports = read_fets(layouts["clean"] / "checks" / "pair_n", "pair_n", role="cell")
    # hand: pitch l + 1.05 = 3.05 um; centres 0.5 um tap, 0.4 um gap and half of w = 2 um up
    assert sorted(f.x for f in fets) == pytest.approx([k * 3.05 for k in range(10)], abs=1e-4)
    assert {f.y for f in fets} == {1.9}
    assert [f.dummy for f in sorted(fets, key=lambda f: f.x)] == [True] + [False] * 8 + [True]
    assert {"da", "db", "ga", "gb", "tail", "vss"} <= ports


def test_clean_cells_pass(layouts, capsys):
    build = str(layouts["clean"])
    assert centroid.main(["--build", build, "--kind", "fets", *CELLS]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("check-centroid")] == [
        f"check-centroid: PASS {cell}, worst {worst} at 0.000 um (limit 0.05 um)"
        for cell, worst in zip(CELLS, ["nfet da/ga/tail", "pfet da/ga/tail", "nfet da/ga/tail", "nfet iin/vc/n1"])]
    assert "centroid mirror nfet n2/iin/vss: 2 fingers, 4 um wide at l 1 um, " \
           "0.000 um from the centroid of the nfet fingers of that size" in out

    assert dummies.main(["--build", build, "--kind", "fets", *CELLS]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("check-dummies")] == [
        f"check-dummies: PASS {cell}, 0 faults" for cell in CELLS]
    # hand: the lower row's pad tops out at 3.29 um and its two gate tracks at 4.45 um; 0.5 um on,
    # the upper row's diffusion starts 0.9 um above its tap and is 2 um wide, centre 6.85 um
    assert "dummies pair_crossed: row 0: 6 nfet fingers at y 1.900 um; row 1: 6 nfet fingers at y 6.850 um; 4 dummies" in out


def test_left_end_dummy_deleted_fails(layouts, capsys):
    build = str(layouts["no_left_dummy"])
    assert dummies.main(["--build", build, "--kind", "fets", "pair_n"]) == 1
    assert capsys.readouterr().out.splitlines()[1:] == [
        "dummies pair_n: row 0 (nfet at y 1.900 um): the left end at x 3.050 um is no dummy: "
        "gate ga, source tail, drain da, body vss",
        "check-dummies: FAIL pair_n, 1 fault",
    ]
    # the centroids leave dummies out
    assert centroid.main(["--build", build, "--kind", "fets", "pair_n"]) == 0


def test_cascode_end_dummy_deleted_fails(layouts, capsys):
    build = str(layouts["no_cascode_dummy"])
    assert dummies.main(["--build", build, "--kind", "fets", "mirror"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[1:] == [
        "dummies mirror: row 1 (nfet at y 6.250 um): the right end at x 6.200 um is no dummy: "
        "gate vc, source n1, drain iin, body vss",
        "check-dummies: FAIL mirror, 1 fault",
    ]


@pytest.fixture
def pair_ext(layouts, tmp_path):
    shutil.copytree(layouts["clean"] / "checks" / "pair_n", tmp_path / "checks" / "pair_n")
    return tmp_path


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("check,name", [(centroid, "check-centroid"), (dummies, "check-dummies")])
def test_garbled_width_cannot_be_judged(pair_ext, capsys, check, name):
    garble(pair_ext / "checks" / "pair_n" / "pair_n.ext", "w=400", "w=4o0")
    assert check.main(["--build", str(pair_ext), "--kind", "fets", "pair_n"]) == 1
    assert capsys.readouterr().out.startswith(f"{name}: FAIL pair_n, cannot judge: pair_n.ext line ")


def test_cut_device_line_cannot_be_judged(pair_ext):
    path = pair_ext / "checks" / "pair_n" / "pair_n.ext"
    line = next(l for l in path.read_text().splitlines() if l.startswith("device msubckt"))
    garble(path, line, line.rsplit('"', 2)[0] + '"')
    with pytest.raises(CheckError, match="cannot be read"):
        read_fets(pair_ext / "checks" / "pair_n", "pair_n", role="cell")


def test_no_transistor_cannot_be_judged(pair_ext, capsys):
    path = pair_ext / "checks" / "pair_n" / "pair_n.ext"
    path.write_text("".join(l for l in path.read_text().splitlines(True) if not l.startswith("device")))
    for check in (centroid, dummies):
        assert check.main(["--build", str(pair_ext), "--kind", "fets", "pair_n"]) == 1
        assert "cannot judge: the layout holds no transistor" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["pair_n.ext", "unit.txt"])
def test_missing_extraction_fails(pair_ext, capsys, missing):
    (pair_ext / "checks" / "pair_n" / missing).unlink()
    for check in (centroid, dummies):
        assert check.main(["--build", str(pair_ext), "--kind", "fets", "pair_n"]) == 1
        assert "FAIL pair_n, cannot judge" in capsys.readouterr().out
