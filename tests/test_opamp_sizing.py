import dataclasses
import shutil

import pytest

from alglayoutkit.blocks.opamp import OpAmpSizes
from alglayoutkit.sizing.gmid import TABLES, GmIdError
from alglayoutkit.sizing.opamp import (
    NOISE_HZ, Choices, Role, SizingError, Targets, hand_gain_db, measured, misses, size, vt_sigma_mv,
)
from conftest import ROOT, signoff_sim

CONFIG = "signoff/opamp.toml"


@pytest.fixture(scope="module")
def design():
    return size()


def test_netlist_sizes_are_the_sizing(design):
    assert design.sizes == OpAmpSizes()


def test_supply_current(design):
    # the stages, the unit's diode and two cascode-bias branches of an eighth of a unit
    assert design.supply_a == pytest.approx(23.25e-6)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as tests:opamp_gm2")
def test_design_meets_every_target(design):
    assert misses(design) == []


def test_only_the_second_stage_gm_is_missed(design):
    assert [line.split(" ", 2)[:2] for line in misses(design)] == [["second-stage", "gm"]]


@pytest.mark.parametrize("name,figure,sense", [
    ("dc_gain_db", "dc_gain_db", 1), ("phase_margin_deg", "phase_margin_deg", 1),
    ("ugf_hz", "ugf_hz", 1), ("offset_sigma_mv", "offset_sigma_mv", -1),
])
@pytest.mark.parametrize("past", [True, False])
def test_target_just_past_and_just_inside(design, name, figure, sense, past):
    value = getattr(design, figure)
    step = 1e-3 * abs(value)
    limit = value + sense * step if past else value - sense * step
    found = misses(design, dataclasses.replace(Targets(gm2_s=0.0), **{name: limit}))
    assert bool(found) is past
    if past:
        assert len(found) == 1


def test_offset_sigma_against_the_kit_formula():
    # nfet W = L = 2: 3.356 mV um / 2 um times the kit's size factor of 1.128
    assert vt_sigma_mv("nfet_01v8", 2.0, 2.0) == pytest.approx(3.356 / 2 * 1.128, rel=1e-3)
    assert vt_sigma_mv("pfet_01v8", 8.0, 4.0) == pytest.approx(5.856 / 32 ** 0.5)


def test_kit_matching_constants_are_the_kit_s():
    import os
    import re
    from pathlib import Path

    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    for kind, value in (("nfet_01v8", 3.356), ("pfet_01v8", 5.856)):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind} = ([0-9.e+-]+)", text)
        assert float(found.group(1)) * 1e3 == pytest.approx(value)


def test_unknown_kit_fails_naming_it():
    with pytest.raises(SizingError, match="nokit"):
        size(kit="nokit")


def test_unknown_device_fails_naming_the_field():
    with pytest.raises(SizingError, match="mirror_p: device 'qfet'"):
        size(choices=dataclasses.replace(Choices(), mirror_p=Role("qfet", 4.0, 8.8)))


def test_missing_table_fails(tmp_path):
    shutil.copytree(TABLES, tmp_path / "tables")
    (tmp_path / "tables" / "pfet_01v8_tt_27.csv").unlink()
    with pytest.raises(GmIdError, match="pfet_01v8_tt_27"):
        size(folder=tmp_path / "tables")


def test_garbled_table_fails(tmp_path):
    shutil.copytree(TABLES, tmp_path / "tables")
    table = tmp_path / "tables" / "nfet_01v8_tt_27.csv"
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmIdError, match="nfet_01v8_tt_27"):
        size(folder=tmp_path / "tables")


def test_gm_id_outside_the_table_fails():
    with pytest.raises(GmIdError, match="gm_id"):
        size(choices=dataclasses.replace(Choices(), pair=Role("nfet_01v8", 2.0, 40.0)))


def test_measured_rows_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        measured(tmp_path / "values.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ndc_gain,tt_27,high,dB,schematic\n")
    with pytest.raises(SizingError, match="cannot be read"):
        measured(bad)


def test_measured_rows_take_the_least_and_greatest_in_either_order(tmp_path):
    rows = [("dc_gain", "tt_27", "95.0"), ("dc_gain", "ss_85", "90.0")]
    for order in (rows, rows[::-1]):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dB,schematic\n" for r, w, v in order))
        assert measured(path) == {"dc_gain": ((90.0, "ss_85"), (95.0, "tt_27"))}


def test_noise_expression_against_noise_analysis(design):
    _, printed = signoff_sim(CONFIG, "noise", "--schematic", "--corner", "tt_27")
    bench = printed["tt_27"]
    for frequency, name in zip(NOISE_HZ, ("vn_10hz_nv", "vn_1khz_nv", "vn_100khz_nv")):
        assert design.noise_nv(frequency) == pytest.approx(bench[name], rel=0.25)


def test_dc_gain_against_the_tables(design):
    _, printed = signoff_sim(CONFIG, "opamp_op", "--schematic", "--corner", "tt_27")
    nodes = {name[:-2]: value for name, value in printed["tt_27"].items() if name.endswith("_v")}
    _, loop = signoff_sim(CONFIG, "loopgain", "--schematic", "--corner", "tt_27")
    assert hand_gain_db(design.sizes, nodes) == pytest.approx(loop["tt_27"]["dc_gain_db"], abs=4.0)


def test_hand_gain_needs_every_node(design):
    with pytest.raises(SizingError, match="nodes: b2"):
        hand_gain_db(design.sizes, {"tail": 0.26, "a2": 0.47, "o1": 0.74, "out": 0.9, "vdd": 1.8})


def test_offset_sigma_against_mismatch_samples(design):
    import re
    import statistics

    from conftest import ROOT

    signoff_sim(CONFIG, "loopgain", "--schematic", "--corner", "tt_27", "--samples", "40")
    runs = ROOT / "build" / "signoff" / "opamp.sim.loopgain" / "spec" / "loopgain"
    offsets = []
    for log in sorted(runs.glob("tt_27_sample_*/run.log")):
        found = re.search(r"^offset_mv = (\S+)$", log.read_text(), re.M)
        assert found, f"{log} prints no offset"
        offsets.append(float(found.group(1)))
    assert len(offsets) == 40
    # 40 samples read a sigma to about 11 % either way
    assert statistics.pstdev(offsets) == pytest.approx(design.offset_sigma_mv, rel=0.35)


def psrr_values(config: str) -> list[float]:
    rows, _ = signoff_sim(config, "psrr", "--schematic", misses=True)
    return [value for (row, _), found in rows.items() if row == "psrr" for value in found]


def test_psrr_stretch_row_at_every_corner():
    values = psrr_values(CONFIG)
    assert len(values) == 11
    assert min(values) >= 50.0


def test_psrr_stretch_row_at_the_crossings():
    values = psrr_values("signoff/opamp_crossings.toml")
    assert len(values) == 5
    assert min(values) >= 50.0


LOG = "opamp_ua = 24.3\nbias_ua = 2.1\nibias_ua = 1.0\nboost_ua = 15.2\n"


def test_supplies_read_every_current(tmp_path):
    from alglayoutkit.sizing.opamp import supplies

    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text(LOG)
    assert supplies(tmp_path) == {"tt_27": {"opamp_ua": 24.3, "bias_ua": 2.1, "ibias_ua": 1.0, "boost_ua": 15.2}}


@pytest.mark.parametrize("log,message", [
    (LOG.replace("ibias_ua = 1.0\n", ""), "prints ibias_ua 0 times, not once"),
    (LOG.replace("boost_ua = 15.2", "boost_ua = 1,5"), "boost_ua '1,5' is not a number"),
    (LOG.replace("bias_ua = 2.1", "bias_ua = nan"), "bias_ua 'nan' is not a number"),
    (LOG.replace("opamp_ua = 24.3", "opamp_ua = -24.3"), "opamp_ua -24.3 is not a current drawn"),
    (LOG + "boost_ua = 15.2\n", "prints boost_ua 2 times, not once"),
])
def test_supplies_fail_on_a_missing_or_garbled_current(tmp_path, log, message):
    from alglayoutkit.sizing.opamp import supplies

    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "run.log").write_text(log)
    with pytest.raises(SizingError, match=message):
        supplies(tmp_path)
    with pytest.raises(SizingError, match="no loop-gain run"):
        supplies(tmp_path / "none")


def test_channel_share_by_hand():
    from alglayoutkit.sizing.opamp import channel_ua

    # block 2.1 + 1.0 + 0.05 * 15.2 = 3.86 uA; the DAC 4.08 uA; 14 switches at 221 nA are 3.094 uA
    block, share, channel = channel_ua({"opamp_ua": 24.3, "bias_ua": 2.1, "ibias_ua": 1.0, "boost_ua": 15.2})
    assert block == pytest.approx(3.86)
    assert share == pytest.approx(24.3 + 1.93)
    assert channel == pytest.approx(2 * 26.23 + 4.08 + 3.094)


def test_channel_supply_estimate_under_the_limit():
    from alglayoutkit.sizing.opamp import CHANNEL_LIMIT_UA, channel_ua, supplies

    signoff_sim(CONFIG, "loopgain", "--schematic", "--corner", "ff_85")
    runs = supplies(ROOT / "build" / "signoff" / "opamp.sim.loopgain" / "spec" / "loopgain")
    channel = channel_ua(runs["ff_85"])[2]
    assert channel <= CHANNEL_LIMIT_UA
    # 3 uA under the third reading's 79.6 uA, before the op-amp and bias are drawn
    assert channel <= 77.0
