import re
import shutil
import subprocess
import sys

import pytest

from alglayoutkit.blocks.bias import Bias, BiasSizes, bias
from alglayoutkit.blocks.opamp import Size
from alglayoutkit.tcl import LayoutError
from conftest import ROOT, signoff_sim

CONFIG = "signoff/opamp.toml"


def devices():
    lines = [line for line in bias().netlist().text().splitlines() if line.startswith("X")]
    return {words[0][1:]: words[1:] for words in (line.split() for line in lines)}


def test_ports_and_no_multiplier():
    text = bias().netlist().text()
    assert text.splitlines()[1] == ".subckt bias vdd vss ib_a ib_b vrep phi3"
    assert not re.search(r"\bm\s*=", text)


def test_only_kit_devices():
    models = {word for words in devices().values() for word in words if word.startswith("sky130")}
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po_0p69"}


def test_core_is_a_beta_multiplier():
    d = devices()
    assert d["mn1"][:3] == ["vn", "vn", "vss"] and d["mp2"][:3] == ["vp", "vp", "vdd"]
    wide = [name for name in d if name.startswith("mn2_")]
    assert len(wide) == BiasSizes().ratio and all(d[name][:3] == ["vp", "vn", "rs"] for name in wide)
    # the resistor's segments in series from rs to vss, and a dummy segment on each side
    segments = [name for name in d if name.startswith("rs_")]
    assert len(segments) == BiasSizes().resistor_segments
    assert d["rs_0"][:2] == ["rs", "rs_1"] and d[segments[-1]][1:3] == ["vss", "vss"]
    assert all(d[name][:3] == ["vss", "vss", "vss"] for name in ("rd_0", "rd_1"))


def test_start_up_pulls_the_pmos_gates_down():
    d = devices()
    assert d["ms3"][:3] == ["vp", "start", "vss"]
    assert d["ms2"][:3] == ["start", "vn", "vss"]


def test_replica_boost_only_in_phi3():
    d = devices()
    assert d["mn5"][:3] == ["vrep", "phi3", "boost"]
    assert all(d[f"mpr_{k}"][:3] == ["vrep", "vrep", "vdd"] for k in range(6))


@pytest.mark.parametrize("change,message", [(dict(ratio=1), "ratio"), (dict(boost_units=-1), "boost_units"),
                                            (dict(pull_up_count=0), "pull_up_count")])
def test_bad_sizes_fail(change, message):
    with pytest.raises(LayoutError, match=message):
        BiasSizes(**change)


def test_unknown_kit_fails():
    with pytest.raises(LayoutError, match="nokit"):
        Bias(kit="nokit")


def case(name: str, deck: str | None = None, bench: str = "reset") -> str:
    """A copy of the op-amp configuration under build/cases that reads its netlists from build/cases/NAME."""
    folder = ROOT / "build" / "cases" / name
    config = ROOT / "build" / "cases" / f"{name}.toml"
    text = (ROOT / CONFIG).read_text().replace('schematic = "build/spice/{cell}.spice"',
                                               f'schematic = "build/cases/{name}/spice/{{cell}}.spice"')
    if deck:
        text = text.replace(f'deck = "benches/opamp/{bench}.sp"', f'deck = "{deck}"')
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(text)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    for cell in ("opamp", "bias", "tgate"):
        shutil.copy(ROOT / "build" / "spice" / f"{cell}.spice", folder / "spice" / f"{cell}.spice")
    return str(config.relative_to(ROOT))


def sim_fails(config: str, bench: str) -> subprocess.CompletedProcess:
    return subprocess.run(["signoff", "sim", config, bench, "--schematic", "--corner", "tt_27"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_missing_bias_netlist_fails():
    config = case("bias_missing")
    (ROOT / "build" / "cases" / "bias_missing" / "spice" / "bias.spice").unlink()
    done = sim_fails(config, "powerup")
    assert done.returncode != 0 and "bias_startup_ratio" not in done.stdout.split("row ")[0]


def test_garbled_bias_netlist_fails():
    config = case("bias_garbled")
    netlist = ROOT / "build" / "cases" / "bias_garbled" / "spice" / "bias.spice"
    netlist.write_text(netlist.read_text().replace(".ends", "").replace("Xmn1 vn vn", "Xmn1 vn"))
    done = sim_fails(config, "powerup")
    assert done.returncode != 0


def test_start_up_removed_leaves_no_current(tmp_path):
    shutil.copytree(ROOT / "alglayoutkit", tmp_path / "alglayoutkit")
    patch = ROOT / "tests" / "faults" / "startup_removed.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    config = case("startup_removed")
    subprocess.run([sys.executable, "-m", "alglayoutkit", "--build", str(ROOT / "build" / "cases" / "startup_removed"),
                    "bias"], cwd=tmp_path, check=True, capture_output=True)
    _, printed = signoff_sim(config, "powerup", "--schematic", "--corner", "tt_27", misses=True)
    assert printed["tt_27"]["bias_startup_ratio"] < 0.05


@pytest.fixture(scope="module")
def reset_runs():
    _, printed = signoff_sim(CONFIG, "reset", "--corner", "tt_0")
    _, other = signoff_sim(CONFIG, "reset", "--corner", "ss_85")
    return {**printed, **other}


def test_reset_reports_the_larger_residual_in_either_order(reset_runs):
    # on the extraction the falling output leaves more at tt_0, the rising one at ss_85
    orders = set()
    for corner, figures in reset_runs.items():
        falling, rising = figures["residual_falling_mv"], figures["residual_rising_mv"]
        assert abs(falling) != abs(rising)
        orders.add(abs(falling) > abs(rising))
        assert figures["reset_residual_mv"] == (falling if abs(falling) > abs(rising) else rising)
    assert orders == {True, False}


def test_reset_without_precharge_leaves_far_more():
    deck = ROOT / "build" / "cases" / "reset_no_precharge.sp"
    text = (ROOT / "benches" / "opamp" / "reset.sp").read_text()
    text = text.replace("xcharge_o1 o1 vrep phi3 vdd vss tgate", "xcharge_o1 o1 vrep vss vdd vss tgate")
    for k in (0, 1):
        text = text.replace(f"xcharge_out{k} vcds vcm phi3 vdd vss tgate", f"xcharge_out{k} vcds vcm vss vdd vss tgate")
    assert text.count("vcm vss vdd vss tgate") == 2 and "vrep vss vdd" in text
    deck.write_text(text)
    config = case("reset_no_precharge", str(deck.relative_to(ROOT)))
    _, bare = signoff_sim(config, "reset", "--schematic", "--corner", "tt_27", misses=True)
    _, precharged = signoff_sim(CONFIG, "reset", "--schematic", "--corner", "tt_27")
    falling = abs(bare["tt_27"]["residual_falling_mv"])
    assert falling > 2.0
    assert falling > 20 * abs(precharged["tt_27"]["residual_falling_mv"])


def powerup_variant(name: str, old: str, new: str) -> str:
    """The power-up bench with one edit, in a configuration of its own."""
    text = (ROOT / "benches" / "opamp" / "powerup.sp").read_text()
    assert text.count(old) == 1
    deck = ROOT / "build" / "cases" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text.replace(old, new))
    return case(name, str(deck.relative_to(ROOT)), "powerup")


@pytest.mark.parametrize("ratios", [(0.91, 0.95, 0.99), (0.99, 0.91, 0.95), (0.95, 0.99, 0.91)])
def test_powerup_reports_the_least_of_the_three(ratios):
    names = ("ratio_fast", "ratio_slow", "ratio_held")
    forced = "".join(f"let {name} = {value}\n" for name, value in zip(names, ratios))
    config = powerup_variant(f"powerup_order_{ratios.index(min(ratios))}", "let least = ratio_fast\n",
                             forced + "let least = ratio_fast\n")
    _, printed = signoff_sim(config, "powerup", "--schematic", "--corner", "tt_27", misses=True)
    assert printed["tt_27"]["bias_startup_ratio"] == pytest.approx(min(ratios))


@pytest.mark.parametrize("old,new", [
    ("meas tran bias_end find i(vsense) at=10u", "meas tran bias_end find i(vsense) at=20u"),
    ("let const.currents[3] = bias_end", "let const.currents[3] = bias_held"),
])
def test_powerup_with_its_third_case_missing_fails(old, new):
    config = powerup_variant("powerup_missing", old, new)
    done = sim_fails(config, "powerup")
    assert done.returncode != 0
    assert "bias_startup_ratio" not in done.stdout.split("row ")[0]

