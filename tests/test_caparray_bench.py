import subprocess

import pytest

from alglayoutkit.devices import MimCap
from alglayoutkit.primitives.caparray import caparray_cds
from alglayoutkit.sim import run_bench

FIGURES = ["c1_ff", "c2_ff", "ct_ff", "ratio_error_pct"]

# hand calculation: 2 fF/um2 on (6.92 + 0.15) um squared, 99.97 fF a unit
UNIT_FF = 2.0 * (6.92 + 0.15) ** 2


def test_unit_value_by_hand():
    assert MimCap(6.92, 6.92).nominal_ff == pytest.approx(UNIT_FF)


def test_bench_on_schematic_matches_hand(root, tmp_path):
    netlist = tmp_path / "caparray_cds.spice"
    caparray_cds().netlist().write(netlist)
    got = run_bench(root / "benches/primitives/caparray.sp", netlist, tmp_path / "run", FIGURES)
    assert got["c1_ff"] == pytest.approx(16 * UNIT_FF, rel=0.005)
    assert got["c2_ff"] == pytest.approx(16 * UNIT_FF, rel=0.005)
    assert got["ct_ff"] == pytest.approx(UNIT_FF, rel=0.005)
    assert abs(got["ratio_error_pct"]) < 0.01


def test_bench_on_extraction_near_hand(root, tmp_path):
    gds = root / "build/gds/caparray_cds.gds"
    assert gds.is_file(), "build the layouts first (make layouts)"
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", "caparray_cds"],
                   cwd=root, check=True, capture_output=True)
    netlist = root / "build/extracted/caparray_cds.spice"
    got = run_bench(root / "benches/primitives/caparray.sp", netlist, tmp_path / "run", FIGURES)

    # wiring adds about 5 fF a unit between the plates, well inside a factor of 2
    assert got["c1_ff"] == pytest.approx(16 * UNIT_FF, rel=0.10)
    assert got["c2_ff"] == pytest.approx(16 * UNIT_FF, rel=0.10)
    assert got["ct_ff"] == pytest.approx(UNIT_FF, rel=0.10)
    assert got["c1_ff"] > 10 * got["ct_ff"]
