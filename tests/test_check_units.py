import shutil

import pytest

from alglayoutkit.checks import CheckError
from alglayoutkit.checks.units import extract, main, read_ext, read_unit, read_units
from conftest import built


@pytest.fixture(scope="module")
def clean(extracted):
    return extracted("caparray_cds").build / "checks" / "caparray_cds"


def test_extract_names_the_cell(tmp_path):
    assert extract(built("caparray_cds"), tmp_path) == "caparray_cds"
    assert (tmp_path / "caparray_cds.ext").is_file() and (tmp_path / "unit.txt").is_file()


@pytest.fixture
def copy(clean, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(clean, folder)
    return folder


def edit_ext(folder, change):
    path = folder / "caparray_cds.ext"
    path.write_text(change(path.read_text()))


def test_clean_array_units(clean):
    units, ports = read_units(clean, "caparray_cds")
    assert len(units) == 63
    assert sum(u.top == u.bottom == "vss" for u in units) == 30
    assert sum((u.top, u.bottom) == ("c1_top", "c1_bot") for u in units) == 16
    assert {"c1_top", "c1_bot", "c2_top", "c2_bot", "ct_top", "ct_bot", "vss"} <= ports
    assert {(u.w, u.l) for u in units} == {(6.92, 6.92)}


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        extract(tmp_path / "none.gds", tmp_path / "run")
    assert main([str(tmp_path / "none.gds"), str(tmp_path / "run")]) == 1


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "caparray_cds.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58not a library")
    with pytest.raises(CheckError, match="cannot be read|top cells"):
        extract(bad, tmp_path / "run")


def test_gds_of_another_name_fails(tmp_path):
    other = tmp_path / "caparray_other.gds"
    shutil.copy(built("caparray_cds"), other)
    assert main([str(other), str(tmp_path / "run")]) == 1


def test_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CheckError, match="PDK_ROOT"):
        extract(built("caparray_cds"), tmp_path / "run")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        read_units(tmp_path, "caparray_cds")


def test_extracted_size_just_inside_drawn(copy):
    edit_ext(copy, lambda t: t.replace("w=1384", "w=1383", 1))
    units, _ = read_units(copy, "caparray_cds")
    assert sorted({u.w for u in units}) == [6.915, 6.92]


# a garbled, truncated or foreign extraction, and what the check must say of it
BAD_EXTRACTIONS = {
    "garbled_size": (lambda t: t.replace("w=1384", "w=13x4", 1), "no whole w and l"),
    "size_past_drawn": (lambda t: t.replace("w=1384", "w=1380", 1),
                        "extracted 6.9 by 6.92 um but drawn 6.92 by 6.92 um"),
    "truncated_between_lines": (lambda t: "\n".join(t.splitlines()[:-10]) + "\n",
                                "10 drawn MIM plates have no extracted capacitor"),
    "truncated_within_a_line": (lambda t: t[: t.rindex("device") + 60], "line 85"),
    "unknown_device": (lambda t: t.replace("csubckt sky130_fd_pr__cap_mim_m3_1 ", "csubckt sky130_fd_pr__cap_mim_m3_2 ", 1),
                       "not a unit capacitor"),
    "third_terminal": (lambda t: t.replace('"vss" 0 23917856,55464', '"vss" 0 0 "vss" 0 23917856,55464', 1),
                       "two terminals"),
    "other_technology": (lambda t: t.replace("tech sky130A", "tech nokit"), "'nokit' is not sky130A"),
    "missing_scale": (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("scale")), "no scale line"),
}


@pytest.mark.parametrize("case", BAD_EXTRACTIONS)
def test_bad_extraction_fails(copy, case):
    change, says = BAD_EXTRACTIONS[case]
    edit_ext(copy, change)
    with pytest.raises(CheckError, match=says):
        read_units(copy, "caparray_cds")


@pytest.mark.parametrize("text", ["", "0.005um", "-0.005"])
def test_garbled_grid_unit_fails(copy, text):
    (copy / "unit.txt").write_text(text)
    with pytest.raises(CheckError, match="no grid unit"):
        read_unit(copy / "unit.txt")


def test_extraction_grid_unit_and_devices(clean):
    extraction = read_ext(clean / "caparray_cds.ext", read_unit(clean / "unit.txt"))
    assert extraction.unit_um == 0.005
    assert len(extraction.devices) == 63
