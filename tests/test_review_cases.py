import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


def figures(text: str, names: list[str]) -> dict[str, float]:
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [n for n in names if n not in found]
    assert not missing, f"the run printed no {', '.join(missing)}"
    return {n: float(found[n]) for n in names}


def test_cr_dump_at_ss_0(root, tmp_path):
    # a review deck that no configuration holds, so a plain ngspice run with the kit's models
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    shutil.copy(combined / "spinit", tmp_path / ".spiceinit")
    title, *body = (root / "benches/review/cr_dump.sp").read_text().splitlines()
    deck = [title, f".lib {combined / 'sky130.lib.spice'} ss", ".temp 0", *body]
    (tmp_path / "cr_dump.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "cr_dump.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    got = figures(done.stdout, ["left_50ns_pct", "left_250ns_pct"])

    # hand: 3.57 kohm a gate at vcm (ss_0, 4.5/9 um), two in series on 1 pF
    by_hand = 100 * math.exp(-50e-9 / (2 * 3.57e3 * 1e-12))
    assert got["left_50ns_pct"] == pytest.approx(by_hand, rel=0.25)
    assert 0 < got["left_50ns_pct"] < 0.2
    assert abs(got["left_250ns_pct"]) < 1e-3


def test_trim_msb_needs_more_cycles(root):
    names = ["msb_8_cycles_residual_mv", "msb_16_cycles_residual_mv"]
    done = subprocess.run([sys.executable, str(root / "benches/review/trim_msb.py")],
                          capture_output=True, text=True, check=True)
    got = figures(done.stdout, names)
    assert got["msb_8_cycles_residual_mv"] < -2
    assert abs(got["msb_16_cycles_residual_mv"]) < 1.76
