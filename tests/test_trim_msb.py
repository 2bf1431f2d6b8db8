"""The second plan review's case 3 on the real search, through d_cosim, against the discrete-time model."""

import importlib.util
import subprocess

import pytest

from conftest import ROOT, signoff_sim

CONFIG = "signoff/channel.toml"

spec = importlib.util.spec_from_file_location("trim_msb", ROOT / "benches" / "review" / "trim_msb.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def test_search_from_1v4_against_the_model():
    # the bench's baseline and start, as the model's defaults
    vin = model.VCM - 0.9e-3
    expected = {msb: model.search(vin, 1.4, msb) for msb in (8, 16)}
    assert expected[16][0] == 33 and expected[8][0] == 31

    _, printed = signoff_sim(CONFIG, "trim_msb", "--corner", "tt_27")
    got = printed["tt_27"]
    assert got["search_cycles"] == pytest.approx(62, abs=0.01)
    for msb in (8, 16):
        code, residual = expected[msb]
        assert got[f"code_msb{msb}"] == code
        # the extracted DAC against the model's ideal one: within 0.05 LSB
        assert got[f"residual_msb{msb}_mv"] == pytest.approx(residual * 1000, abs=0.05 * model.LSB * 1000)


def test_missing_shared_object_fails(tmp_path):
    text = (ROOT / "benches" / "channel" / "trim_msb.sp").read_text()
    old = '$ROOT/build/rtl/trim_msb.so'
    assert text.count(old) == 1
    deck = ROOT / "build" / "cases" / "trim_msb_no_model.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text.replace(old, "$ROOT/build/rtl/none.so"))
    config = ROOT / "build" / "cases" / "trim_msb_no_model.toml"
    config.write_text((ROOT / CONFIG).read_text().replace('deck = "benches/channel/trim_msb.sp"',
                                                         f'deck = "{deck.relative_to(ROOT)}"'))
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "trim_msb", "--corner", "tt_27",
                           "--schematic"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert "code_msb16=" not in done.stdout
