import math

import pytest

from alglayoutkit.sim import run_bench


def test_cr_dump_at_ss_0(root, tmp_path):
    got = run_bench(root / "benches/review/cr_dump.sp", None, tmp_path / "run",
                    ["left_50ns_pct", "left_250ns_pct"], corner="ss", temp=0)

    # hand: 3.57 kohm a gate at vcm (ss_0, 4.5/9 um), two in series on 1 pF
    by_hand = 100 * math.exp(-50e-9 / (2 * 3.57e3 * 1e-12))
    assert got["left_50ns_pct"] == pytest.approx(by_hand, rel=0.25)
    assert 0 < got["left_50ns_pct"] < 0.2
    assert abs(got["left_250ns_pct"]) < 1e-3


def test_trim_msb_needs_more_cycles(root):
    import subprocess
    import sys

    from alglayoutkit.sim import parse_figures

    names = ["msb_8_cycles_residual_mv", "msb_16_cycles_residual_mv"]
    done = subprocess.run([sys.executable, str(root / "benches/review/trim_msb.py")],
                          capture_output=True, text=True, check=True)
    got = parse_figures(done.stdout, names)
    assert got["msb_8_cycles_residual_mv"] < -2
    assert abs(got["msb_16_cycles_residual_mv"]) < 1.76
