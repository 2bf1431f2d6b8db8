import re
from pathlib import Path

import pytest

from conftest import ROOT, built, printed_once, signoff_sim

CONFIG = "signoff/channel.toml"
BENCH = "gap"
DECK = ROOT / "benches" / "channel" / "gap.sp"
TICK_NS = 12.5

# ticks from each falling phase to the rising one, from rtl/phasegen.v
TICKS = {
    "phi2_phi3": 1, "phi2e_phi3": 2, "phi3_phi1": 1, "phi3_phi1e": 1,
    "phi1_phi2": 2, "phi1_phi2e": 2, "phi1e_phi2": 3, "phi1e_phi2e": 3,
    "rst_phi2": 3, "rst_phi2e": 3, "phi2_rst": 1, "phi2e_rst": 2,
}
NAMES = [f"gap_{pair}_ns" for pair in TICKS] + ["gap_ns"]

# A gap is its ticks less the difference of the inverter delays, about 0.1 ns. Within
# 1 ns of the ticks, a tick lost (0 ns or an overlap) or gained (25 ns) cannot pass.
WINDOW_NS = 1.0


def gap_figures(log: str) -> dict[str, float]:
    """The bench's gaps from its ngspice log."""
    return printed_once(log, NAMES)


def variant(name: str, edits: dict[str, str]) -> str:
    """The gap bench with some edits, in a configuration of its own under build/cases."""
    text = DECK.read_text()
    for old, new in edits.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    deck = ROOT / "build" / "cases" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    original = 'deck = "benches/channel/gap.sp"'
    config_text = (ROOT / CONFIG).read_text()
    assert config_text.count(original) == 1
    config = ROOT / "build" / "cases" / f"{name}.toml"
    config.write_text(config_text.replace(original, f'deck = "{deck.relative_to(ROOT)}"'))
    return str(config.relative_to(ROOT))


def run_log(config: str) -> str:
    return (ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{BENCH}" / "spec" / BENCH / "tt_27" / "run.log").read_text()


@pytest.fixture(scope="module")
def typical():
    built("tgate")
    assert (ROOT / "build" / "rtl" / "phasegen.so").is_file(), "build the models first (make models)"
    _, printed = signoff_sim(CONFIG, BENCH, "--corner", "tt_27")
    folder = ROOT / "build" / "signoff" / f"channel.sim.{BENCH}"

    # extracted, not the schematic
    assert (folder / "netlists" / "tgate.spice").is_file()
    assert not (folder / "netlists" / "tgate.schematic.spice").exists()
    assert "tgate, extracted by Magic" in (folder / "spec" / BENCH / "tt_27" / "cells.spice").read_text()

    log = run_log(CONFIG)
    figures = gap_figures(log)
    for name in NAMES:
        assert printed["tt_27"][name] == pytest.approx(figures[name], rel=1e-3)
    return log, figures


def test_least_gap_is_one_tick(typical):
    _, figures = typical
    assert figures["gap_ns"] == pytest.approx(TICK_NS, abs=WINDOW_NS)


def test_every_pair_against_its_ticks(typical):
    _, figures = typical
    for pair, ticks in TICKS.items():
        assert figures[f"gap_{pair}_ns"] == pytest.approx(ticks * TICK_NS, abs=WINDOW_NS), pair


def test_least_is_the_least_pair(typical):
    _, figures = typical
    pairs = [figures[f"gap_{pair}_ns"] for pair in TICKS]
    assert figures["gap_ns"] == pytest.approx(min(pairs), abs=0.002)


def test_garbled_or_missing_figure_fails(typical):
    log, _ = typical
    line = re.search(r"^gap_ns = .*$", log, re.M).group(0)
    for broken in ("gap_ns = 12.4O9", "gap_ns = nan", "gap_ns =", ""):
        with pytest.raises(ValueError):
            gap_figures(log.replace(line, broken))
    with pytest.raises(ValueError):
        gap_figures(log + line + "\n")


# phi1 falls only twice in the run, so the window never opens and no measure can be made;
# a first pair whose rising phase has no switch loses that pair alone
@pytest.mark.parametrize("name,old,new", [
    ("gap_no_window", "window when v(xphi1.s2)=half fall=1", "window when v(xphi1.s2)=half fall=3"),
    ("gap_no_switch", "set rises = ( phi3 ", "set rises = ( phi4 "),
])
def test_measure_that_cannot_be_made_fails(name, old, new):
    config = variant(name, {old: new})
    with pytest.raises(AssertionError, match="row phase_gap, not measured"):
        signoff_sim(config, BENCH, "--schematic", "--corner", "tt_27")
    log = run_log(config)
    assert "Error: measure" in log
    assert not re.search(r"^gap_ns =", log, re.M)


def test_overlap_reads_negative():
    # rst is on from tick 57 to 76 and phi1 from 62 to 77: rst to phi1 finds phi1 turning
    # on inside rst, and phi1 to rst finds rst already on when phi1 turns on
    config = variant("gap_overlap", {"set falls = ( phi2 ": "set falls = ( rst phi1 phi2 ",
                                     "set rises = ( phi3 ": "set rises = ( phi1 rst phi3 "})
    _, printed = signoff_sim(config, BENCH, "--schematic", "--corner", "tt_27", misses=True)
    figures = printed["tt_27"]
    assert figures["gap_rst_phi1_ns"] == pytest.approx((62 - 77) * TICK_NS, abs=WINDOW_NS)
    assert figures["gap_phi1_rst_ns"] == pytest.approx((57 - 78) * TICK_NS, abs=WINDOW_NS)
    assert figures["gap_ns"] == pytest.approx(figures["gap_phi1_rst_ns"], abs=0.002)
