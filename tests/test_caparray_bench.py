import pytest

from alglayoutkit.devices import MimCap
from conftest import built, signoff_sim

CONFIG = "signoff/primitives.toml"

# hand calculation: 2 fF/um2 on (6.92 + 0.15) um squared, 99.97 fF a unit
UNIT_FF = 2.0 * (6.92 + 0.15) ** 2


def test_unit_value_by_hand():
    assert MimCap(6.92, 6.92).nominal_ff == pytest.approx(UNIT_FF)


def test_bench_on_schematic_matches_hand():
    rows, printed = signoff_sim(CONFIG, "caparray", "--schematic", "--corner", "tt_27")
    got = printed["tt_27"]
    assert got["c1_ff"] == pytest.approx(16 * UNIT_FF, rel=0.005)
    assert got["c2_ff"] == pytest.approx(16 * UNIT_FF, rel=0.005)
    assert got["ct_ff"] == pytest.approx(UNIT_FF, rel=0.005)
    assert abs(rows[("caparray_ratio", "tt_27")]) < 0.01


def test_bench_on_extraction_near_hand():
    built("caparray_cds")
    rows, printed = signoff_sim(CONFIG, "caparray", "--corner", "tt_27")
    got = printed["tt_27"]

    # wiring adds about 5 fF a unit between the plates, well inside a factor of 2
    assert got["c1_ff"] == pytest.approx(16 * UNIT_FF, rel=0.10)
    assert got["c2_ff"] == pytest.approx(16 * UNIT_FF, rel=0.10)
    assert got["ct_ff"] == pytest.approx(UNIT_FF, rel=0.10)
    assert got["c1_ff"] > 10 * got["ct_ff"]
    assert abs(rows[("caparray_ratio", "tt_27")]) < 0.5
