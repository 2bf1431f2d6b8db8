import math
import tomllib

import pytest

from alglayoutkit import cli
from alglayoutkit.cell import Cell
from alglayoutkit.checks import centroid, dummies
from alglayoutkit.primitives.caparray import caparray_cds, caparray_lp
from alglayoutkit.primitives.tgate import tgate

CELL = "caparray_cds_ring"


def run(check, case, capsys):
    status = check.main(["--build", str(case), CELL])
    return status, capsys.readouterr().out.splitlines()


def test_a_block_placing_arrays_is_listed(monkeypatch, capsys):
    class Channel(Cell):
        def parts(self):
            return [caparray_cds(), caparray_lp(), tgate()]

    monkeypatch.setitem(cli.CELLS, "channel", lambda kit="sky130A": Channel())
    assert cli.holding(type(caparray_cds())) == ["caparray_cds", "caparray_lp", CELL, "channel"]
    assert cli.main(["--list-switches"]) == 0
    assert capsys.readouterr().out.split() == ["tgate", "tgate_ring", "channel"]


def test_signed_off_cells_are_the_configurations(root, capsys):
    drawn = []
    for name in ("primitives", "opamp", "channel"):
        config = tomllib.loads((root / "signoff" / f"{name}.toml").read_text())
        blank = {cell["name"] for cell in config.get("cell", []) if cell.get("layout") == ""}
        drawn += [cell for cell in config["library"]["cells"] if cell not in blank and cell not in drawn]
    assert cli.main(["--list-signoff"]) == 0
    listed = capsys.readouterr().out.split()
    assert "guardring" not in listed
    assert sorted(listed) == sorted(drawn)


@pytest.mark.parametrize("check", [centroid, dummies])
def test_clean_ringed_array_passes(extraction, capsys, check):
    status, lines = run(check, extraction(CELL), capsys)
    assert status == 0, lines
    assert lines[-1].startswith(f"check-{check.__name__.split('.')[-1]}: PASS {CELL}")


def test_deleted_ring_dummy_fails_both_checks(extraction, capsys):
    case = extraction(CELL, "no_ring_dummy")
    status, lines = run(centroid, case, capsys)
    assert status == 1
    assert lines[-1].startswith(f"check-centroid: FAIL {CELL}, worst dummies at 0.988 um")

    status, lines = run(dummies, case, capsys)
    assert status == 1
    assert f"dummies {CELL}: no unit at row 6 column 0 (-0.730, 72.120 um)" in lines
    assert lines[-1] == f"check-dummies: FAIL {CELL}, 1 fault"


def test_deleted_ring_dummy_against_hand(extracted):
    # hand: 63 equal units on a 10 by 12.02 um grid, the corner 53.85 um from the centre
    corner = math.hypot(40, 3 * 12.02)
    found = {g.name: g.offset_um for g in centroid.offsets(extracted(CELL, "no_ring_dummy").units)}
    assert found["dummies"] == pytest.approx(corner / 29 - corner / 62, abs=0.002)
    assert found["c1_top/c1_bot"] == pytest.approx(corner / 62, abs=0.002)


@pytest.mark.parametrize("check", [centroid, dummies])
def test_ring_without_its_array_fails(extraction, capsys, check):
    status, lines = run(check, extraction(CELL, "no_array"), capsys)
    assert status == 1
    assert lines == [f"check-{check.__name__.split('.')[-1]}: FAIL {CELL}, cannot judge: "
                     "the layout holds no unit capacitor"]


@pytest.mark.parametrize("check", [centroid, dummies])
def test_array_missing_from_the_extraction_fails(extraction, tmp_path, capsys, check):
    source = extraction(CELL) / "checks" / CELL
    folder = tmp_path / "checks" / CELL
    folder.mkdir(parents=True)
    for name in ("flat.gds", "unit.txt"):
        (folder / name).write_bytes((source / name).read_bytes())
    lines = (source / f"{CELL}.ext").read_text().splitlines(True)
    kept = [line for line in lines if not line.startswith("device ")]
    assert len(lines) - len(kept) == 63
    (folder / f"{CELL}.ext").write_text("".join(kept))

    status, out = run(check, tmp_path, capsys)
    assert status == 1
    assert out == [f"check-{check.__name__.split('.')[-1]}: FAIL {CELL}, cannot judge: "
                   "63 drawn MIM plates have no extracted capacitor, the first at (-4.19, -3.46) um"]

