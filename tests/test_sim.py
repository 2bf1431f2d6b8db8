import pytest

from alglayoutkit.sim import SimError, parse_figures, run_bench


def test_parse_figures():
    text = "noise\nc1_ff = 1688.44\nratio_error_pct = -0.0242413\n"
    assert parse_figures(text, ["c1_ff", "ratio_error_pct"]) == {"c1_ff": 1688.44, "ratio_error_pct": -0.0242413}


def test_missing_figure_fails():
    with pytest.raises(SimError, match="printed no ct_ff"):
        parse_figures("c1_ff = 1.0\n", ["c1_ff", "ct_ff"])


@pytest.mark.parametrize("value", ["", "abc", "1.0e", "nan?"])
def test_garbled_figure_fails(value):
    with pytest.raises(SimError, match="not a number"):
        parse_figures(f"c1_ff = {value}\n", ["c1_ff"])


def test_missing_netlist_fails(root, tmp_path):
    with pytest.raises(SimError, match="missing"):
        run_bench(root / "benches/primitives/caparray.sp", tmp_path / "none.spice", tmp_path / "run", ["c1_ff"])


def test_garbled_netlist_fails(root, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt caparray_cds a b\nXq a b nosuchmodel_at_all\n")
    with pytest.raises(SimError):
        run_bench(root / "benches/primitives/caparray.sp", bad, tmp_path / "run", ["c1_ff"])


def test_unknown_corner_fails(root, tmp_path):
    with pytest.raises(SimError, match="corner 'nokit'"):
        run_bench(root / "benches/primitives/caparray.sp", tmp_path / "x", tmp_path / "run", ["c1_ff"], corner="nokit")
