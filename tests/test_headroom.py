import pytest

from alglayoutkit.sizing.headroom import (DEVICES, LIMIT_MV, HeadroomError, judge, least, main, read_log,
                                          read_runs)
from conftest import ROOT, signoff_sim

CONFIGS = ("signoff/opamp.toml", "signoff/opamp_crossings.toml")


def log_text(margins: dict[str, float]) -> str:
    return "".join(f"{device}_margin_mv = {value}\n" for device, value in margins.items())


def margins(**changed: float) -> dict[str, float]:
    return {**{device: 200.0 for device in DEVICES}, **changed}


def write(folder, corner: str, text: str):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "run.log").write_text(text)


@pytest.mark.parametrize("value,passed", [(LIMIT_MV - 0.01, False), (LIMIT_MV + 0.01, True)])
def test_just_past_the_limit(value, passed):
    assert judge({"ss_0": margins(m3=value)})[0] is passed
    assert judge({"ss_0": margins(m4=value)})[0] is passed


def test_other_devices_are_printed_not_judged():
    assert judge({"sf_85": margins(m1=20.0, m7=-5.0)})[0]


@pytest.mark.parametrize("first,second", [(61.0, 64.0), (64.0, 61.0)])
def test_least_in_either_order(first, second):
    assert least({"ss_0": margins(m3=first, m4=second)})[1:] == ("ss_0", "m3" if first < second else "m4")
    runs = {"tt_0": margins(m3=first), "ss_0": margins(m3=second)}
    assert least(runs) == (min(first, second), "tt_0" if first < second else "ss_0", "m3")


def test_verdict_names_the_worst():
    passed, line = judge({"tt_27": margins(m4=49.0), "ss_0": margins(m3=55.0)})
    assert not passed
    assert line == "headroom: FAIL, least m4 at tt_27 49.0 mV over vdsat (at least 50 mV on m3 and m4)"


@pytest.mark.parametrize("text,message", [
    (log_text(margins()).replace("m3_margin_mv = 200.0\n", ""), "prints no margin for m3"),
    (log_text(margins()).replace("m4_margin_mv = 200.0", "m4_margin_mv = 2OO"), "m4 margin '2OO' is not a number"),
    (log_text(margins()).replace("m3_margin_mv = 200.0", "m3_margin_mv = nan"), "m3 margin 'nan' is not a number"),
    (log_text(margins()) + "m4_margin_mv = 90\n", "m4 is printed twice"),
    ("", "prints no margin for m1"),
])
def test_missing_or_garbled_log_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(HeadroomError, match=message):
        read_log(tmp_path / "run.log")


def test_folder_without_runs_fails(tmp_path, capsys):
    with pytest.raises(HeadroomError, match="no run of cascode_op"):
        read_runs([tmp_path])
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("headroom: FAIL, cannot judge")


def test_shared_corner_must_agree(tmp_path):
    write(tmp_path / "a", "tt_27", log_text(margins()))
    write(tmp_path / "b", "tt_27", log_text(margins()))
    assert list(read_runs([tmp_path / "a", tmp_path / "b"])) == ["tt_27"]
    write(tmp_path / "c", "tt_27", log_text(margins(m3=120.0)))
    with pytest.raises(HeadroomError, match="tt_27 reads differently"):
        read_runs([tmp_path / "a", tmp_path / "c"])


def test_samples_are_left_out(tmp_path):
    write(tmp_path, "tt_27", log_text(margins()))
    write(tmp_path, "tt_27_sample_1", log_text(margins(m3=10.0)))
    assert list(read_runs([tmp_path])) == ["tt_27"]


def test_cascodes_hold_at_every_corner_and_crossing(capsys):
    folders = []
    for config in CONFIGS:
        signoff_sim(config, "cascode_op", "--schematic")
        folders.append(ROOT / "build" / "signoff" / f"{config.split('/')[1][:-5]}.sim.cascode_op" / "spec" / "cascode_op")
    runs = read_runs(folders)
    assert len(runs) == 11 + 3
    assert main([str(f) for f in folders]) == 0, capsys.readouterr().out


def test_margins_against_the_node_voltages():
    # m3's vds is d1 - a1 and m5's is vdd - b1, so a swapped sense or node shows here;
    # vdsat lies below 2 id / gm, the moderate-inversion figure, and above half of it
    _, printed = signoff_sim(CONFIGS[0], "cascode_op", "--schematic")
    assert len(printed) == 11
    for corner, f in printed.items():
        assert f["m3_vds_mv"] == pytest.approx((f["d1_v"] - f["a1_v"]) * 1e3, abs=1.0), corner
        assert f["m5_vds_mv"] == pytest.approx((f["vdd_v"] - f["b1_v"]) * 1e3, abs=1.0), corner
        assert f["m3_margin_mv"] == pytest.approx(f["m3_vds_mv"] - f["m3_vdsat_mv"], abs=0.01), corner
        assert 0.5 < f["m3_vdsat_mv"] / f["m3_two_id_gm_mv"] < 1.0, corner
