import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "channel"))
import sweep  # noqa: E402
from phases import PhaseError  # noqa: E402

VIN = [sweep.FIRST_V + k * sweep.STEP_V for k in range(sweep.STEPS)]


def log_of(vout, vin=VIN, vcds=None, skip=(), extra=""):
    """A run log of the sweep deck with these outputs."""
    vcds = vcds or [1.8 - v for v in vin]
    lines = []
    for k, (a, b, c) in enumerate(zip(vin, vcds, vout)):
        if k not in skip:
            lines += [f"vin_v_{k} = {a}", f"vcds_v_{k} = {b}", f"vout_v_{k} = {c}"]
    return "\n".join(lines) + "\n" + extra


def figures(vout, **kwargs):
    return sweep.figures(sweep.steps(log_of(vout, **kwargs)))


# hand lines

def test_line_of_known_slope_and_offset():
    result = figures([0.9 + 0.995 * (v - 0.9) + 0.002 for v in VIN])
    assert result["gain_error_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert result["inl_pct_span"] == pytest.approx(0, abs=1e-9)
    assert result["offset_at_vcm_mv"] == pytest.approx(2, abs=1e-9)


def test_bowed_line():
    # a parabola 2 mV high in the middle: its best line is its mean, which the ends miss by most
    bow = [0.002 * (1 - ((v - 0.9) / 0.5) ** 2) for v in VIN]
    result = figures([v + b for v, b in zip(VIN, bow)])
    mean = sum(bow) / len(bow)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["inl_pct_span"] == pytest.approx(mean / 1.0 * 100, rel=1e-9)
    assert result["inl_worst_vin_v"] in (0.4, pytest.approx(1.4))


def test_ends_of_both_op_amps():
    vout = list(VIN)
    vcds = [1.8 - v for v in VIN]
    result = figures(vout, vcds=vcds)
    assert (result["a1_out_v_first"], result["a1_out_v_last"]) == (pytest.approx(1.4), pytest.approx(0.4))
    assert (result["a2_out_v_first"], result["a2_out_v_last"]) == (pytest.approx(0.4), pytest.approx(1.4))


# just past each limit, both signs

@pytest.mark.parametrize("slope,inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_gain_error_around_one_percent(slope, inside):
    result = figures([0.9 + slope * (v - 0.9) for v in VIN])
    assert (-1 <= result["gain_error_pct"] <= 1) is inside


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("size_mv,inside", [(4.9, True), (5.1, False)])
def test_deviation_around_half_a_percent_of_span(sign, size_mv, inside):
    # one point off the line by size_mv: the best line takes 1/21 of it at that point
    k = 7
    vout = list(VIN)
    vout[k] += sign * size_mv * 1e-3 / (1 - 1 / 21 - (VIN[k] - 0.9) ** 2 / sum((v - 0.9) ** 2 for v in VIN))
    result = figures(vout)
    assert result["inl_pct_span"] == pytest.approx(size_mv / 10, rel=1e-6)
    assert (result["inl_pct_span"] <= 0.5) is inside


@pytest.mark.parametrize("first,second,expected", [(3e-3, -2e-3, 0.4 + 3 * 0.05), (2e-3, -3e-3, 0.4 + 15 * 0.05)])
def test_largest_deviation_in_either_order(first, second, expected):
    vout = list(VIN)
    vout[3] += first
    vout[15] += second
    result = figures(vout)
    assert result["inl_worst_vin_v"] == pytest.approx(expected)


# missing or garbled records

def test_missing_step_fails():
    with pytest.raises(PhaseError, match=r"missing \[9\]"):
        figures(list(VIN), skip=(9,))


def test_step_past_the_last_fails():
    with pytest.raises(PhaseError, match=r"extra \[21\]"):
        figures(list(VIN), extra="vin_v_21 = 1.45\nvcds_v_21 = 0.35\nvout_v_21 = 1.45\n")


def test_step_off_its_input_fails():
    vin = list(VIN)
    vin[4] += 0.01
    with pytest.raises(PhaseError, match="step 4 reads vin"):
        figures(list(VIN), vin=vin)


@pytest.mark.parametrize("record,message", [
    ("vout_v_5 = 0.65\nvout_v_5 = 0.65", "vout_v_5 printed 2 times"),
    ("vout_v_5 = nan", "vout_v_5 = nan"),
    ("vout_v_5 = 0.65V", "vout_v_5 = 0.65V"),
    ("vout_v_5 0.65", "vout_v_5 printed 0 times"),
])
def test_garbled_record_fails(record, message):
    log = re.sub(r"^vout_v_5 = .*$", record, log_of(list(VIN)), flags=re.M)
    with pytest.raises(PhaseError, match=message):
        sweep.figures(sweep.steps(log))


def test_post_fails_on_a_folder_without_its_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main() == 1
    assert "sweep:" in capsys.readouterr().err
