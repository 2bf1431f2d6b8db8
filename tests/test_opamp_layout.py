import re
import subprocess

import pytest

from alglayoutkit.blocks.opamp import OpAmpSizes, opamp
from alglayoutkit.sizing.opamp import (LOOP_CORNERS, SizingError, extracted_miller_ff, loop_gain, read_figures,
                                       wiring_ff)
from block_lists import fingers as drawn_fingers
from block_lists import extracted_devices, netlist_fets, placed
from conftest import ROOT, signoff_sim

CONFIG = "signoff/opamp.toml"
LOOP_LOG = "dc_gain_db = 112.5\nugf_hz              =  4.591e+06\nphase_margin_deg = 69.5\n"


def fingers():
    return drawn_fingers(opamp().plan)


def netlist_devices():
    return netlist_fets(opamp().netlist().text())


def test_every_netlist_device_is_drawn_once():
    drawn, _ = fingers()
    assert sorted(drawn) == sorted(netlist_devices())
    assert len({name for name, *_ in drawn}) == len(drawn)


def test_no_multiplier_and_one_capacitor_and_resistor():
    text = opamp().netlist().text()
    assert not re.search(r"\bm\s*=", text)
    assert [line.split()[0] for line in text.splitlines() if "cap_mim" in line or "res_xhigh" in line] == ["Xrz", "Xcc"]
    script = opamp().layout("../gds/opamp.gds").text()
    drawn, dummies = fingers()
    assert sorted(placed(script)) == sorted([name for name, *_ in drawn + dummies] + ["cc", "rz"])


def test_drawn_widths_add_up_to_the_sizes():
    z = OpAmpSizes()
    drawn, _ = fingers()

    def total(prefix):
        return sum(w for name, *_, w, _l in drawn if re.fullmatch(rf"{prefix}_\d+", name))

    for prefix, size in (("m1", z.pair), ("m2", z.pair), ("m3", z.cascode_n), ("m4", z.cascode_n),
                         ("m5", z.mirror_p), ("m6", z.mirror_p), ("m7", z.cascode_p), ("m8", z.cascode_p),
                         ("m10", z.stage2)):
        assert total(prefix) == pytest.approx(size.w), prefix
    assert total("m9") == pytest.approx(z.tail_units * z.unit.w)
    assert total("m11") == pytest.approx(z.sink_units * z.unit.w)


def test_extraction_holds_the_drawn_devices(extraction):
    fets, passives, ports = extracted_devices(extraction("opamp"), "opamp")
    drawn, dummies = fingers()
    assert fets == len(drawn) + len(dummies)
    assert passives == {"sky130_fd_pr__cap_mim_m3_1": 1, "sky130_fd_pr__res_xhigh_po_0p69": 1}
    assert {"vdd", "vss", "inp", "inn", "out", "o1", "ibias"} <= ports


@pytest.fixture(scope="module")
def extracted_netlist():
    done = subprocess.run(["signoff", "extract", CONFIG, "opamp"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return ROOT / "build" / "extracted" / "opamp.spice"


def test_plate_overlap_against_the_extraction(extracted_netlist):
    # Magic counts the top plate's metal4 over the bottom plate again, between nz and out
    z = OpAmpSizes()
    text = extracted_netlist.read_text()
    between = [float(w[3]) for w in (line.split() for line in text.splitlines())
               if w and w[0].upper().startswith("C") and set(w[1:3]) == {"nz", "out"}]
    assert len(between) == 1
    device = extracted_miller_ff(z.miller.w) - 2 * (z.miller.w + 0.15) ** 2
    assert between[0] * 1e15 == pytest.approx(device, rel=0.1)


def test_wiring_of_the_output_nodes(extracted_netlist):
    for net in ("o1", "out", "nz"):
        assert 0 < wiring_ff(extracted_netlist, net) < 200


def test_wiring_of_a_missing_net_or_netlist_fails(tmp_path, extracted_netlist):
    with pytest.raises(SizingError, match="no wiring capacitance"):
        wiring_ff(extracted_netlist, "nonet")
    with pytest.raises(SizingError, match="is missing"):
        wiring_ff(tmp_path / "none.spice", "o1")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C1 o1 vss 2.3ff\n")
    with pytest.raises(SizingError, match="gives no capacitance"):
        wiring_ff(garbled, "o1")


def write_runs(folder, text, corners=LOOP_CORNERS):
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(text)


def test_loop_gain_reads_meas_and_echo_lines(tmp_path):
    write_runs(tmp_path, LOOP_LOG)
    found = loop_gain(tmp_path)
    assert found["ss_0"] == {"dc_gain_db": 112.5, "phase_margin_deg": 69.5, "ugf_hz": 4.591e6}


@pytest.mark.parametrize("text,message", [
    (LOOP_LOG.replace("phase_margin_deg = 69.5\n", ""), "prints phase_margin_deg 0 times"),
    (LOOP_LOG.replace("4.591e+06", "4.591e+O6"), "ugf_hz '4.591e\\+O6' is not a number"),
    (LOOP_LOG.replace("112.5", "nan"), "dc_gain_db 'nan' is not a number"),
    (LOOP_LOG + "dc_gain_db = 90\n", "prints dc_gain_db 2 times"),
])
def test_missing_or_garbled_extracted_run_fails(tmp_path, text, message):
    write_runs(tmp_path, text)
    with pytest.raises(SizingError, match=message):
        loop_gain(tmp_path)


def test_missing_corner_or_folder_fails(tmp_path):
    write_runs(tmp_path, LOOP_LOG, corners=("tt_27", "ff_85"))
    with pytest.raises(SizingError, match="no run at ss_0"):
        loop_gain(tmp_path)
    with pytest.raises(SizingError, match="holds no loop-gain run"):
        read_figures(tmp_path / "none", ("dc_gain_db",), "loop-gain")


def test_extracted_loop_gain_holds_the_targets():
    _, printed = signoff_sim(CONFIG, "loopgain", "--corner", "ss_0")
    runs = loop_gain(ROOT / "build" / "signoff" / "opamp.sim.loopgain" / "spec" / "loopgain", ("ss_0",))
    assert runs["ss_0"]["ugf_hz"] == pytest.approx(printed["ss_0"]["ugf_hz"], rel=1e-3)
    assert runs["ss_0"]["ugf_hz"] >= 4.5e6
    assert runs["ss_0"]["phase_margin_deg"] >= 55


def test_deleted_tail_dummy_fails_check_dummies(extraction, capsys):
    from alglayoutkit.checks import dummies

    # the case deletes the tail row's right-end dummy by name
    assert opamp().plan.nrows[2].fingers[-1].name == "dn6"
    case = extraction("opamp", "no_tail_dummy")
    assert dummies.main(["--build", str(case), "--kind", "fets", "opamp"]) == 1
    out = capsys.readouterr().out
    assert "dummies opamp: row 2 (nfet at y 8.100 um): the right end at x " in out
    assert out.splitlines()[-1] == "check-dummies: FAIL opamp, 1 fault"


def test_deleted_pair_finger_fails_check_centroid(extraction, capsys):
    from alglayoutkit.checks import centroid

    case = extraction("opamp", "no_pair_finger")
    assert centroid.main(["--build", str(case), "--kind", "fets", "opamp"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("check-centroid: FAIL opamp, worst nfet ")
