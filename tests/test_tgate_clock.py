import re
from pathlib import Path
from typing import NamedTuple

import pytest

from alglayoutkit.sizing.opamp import CLOCK_NA_PER_SWITCH, COX_F_UM2
from conftest import ROOT, built, printed_once, signoff_sim

CONFIG = "signoff/primitives.toml"
BENCH = "tgate_clock"
NAMES = ("clock_na", "leakage_na")
VDD = 1.8
CLOCK_HZ = 1e6
RAILS = {"vdd", "vss"}

# gate W and L (um) of every device that each clock inverter drives
DRIVEN = {
    "s1": [("pfet", 6, 0.15)] * 2 + [("nfet", 1, 0.15), ("pfet", 2, 0.15)],
    "s2": [("nfet", 3, 0.15)] * 2 + [("pfet", 6, 0.15)] * 2 + [("nfet", 1, 0.15), ("pfet", 2, 0.15)],
    "s3": [("nfet", 3, 0.15)] * 2,
}
# each inverter's drains, their widths and the diffusion beside the gate (um)
INVERTER_W = {"nfet": 1, "pfet": 2}
DRAIN_UM = 0.29


class Model(NamedTuple):
    """Overlap per gate edge (fF/um) and drain junction at zero bias (fF/um2, fF/um) for L = 0.15 um."""

    overlap: float
    area: float
    gate_edge: float
    sidewall: float


# cgso = cgdo, cjs, cjswgs and cjsws of nshort_model.24 and .32 and pshort_model.16 and .32 at tt
MODEL = {
    "nfet": Model(overlap=0.245, area=1.35, gate_edge=0.238, sidewall=0.037),
    "pfet": Model(overlap=0.052, area=0.741, gate_edge=0.239, sidewall=0.099),
}


def hand_nanoamps() -> float:
    """C V f, with C the gate oxide under every driven gate, their overlap and the inverters' drains."""
    gate = sum(COX_F_UM2 * 1e15 * w * l for gates in DRIVEN.values() for _, w, l in gates)
    overlap = sum(2 * MODEL[kind].overlap * w for gates in DRIVEN.values() for kind, w, _ in gates)
    junction = 0.0
    for kind, w in INVERTER_W.items():
        model = MODEL[kind]
        junction += model.area * w * DRAIN_UM + model.gate_edge * w + model.sidewall * (w + 2 * DRAIN_UM)
    farads = (gate + overlap + len(DRIVEN) * junction) * 1e-15
    return farads * VDD * CLOCK_HZ * 1e9


def clock_figures(log: str) -> dict[str, float]:
    """The bench's figures from its ngspice log."""
    return printed_once(log, NAMES)


def devices(netlist: str) -> list[tuple]:
    """(drain, gate, source, kind, w, l) of each transistor in a netlist."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "fet_01v8" in line:
            values = dict(word.split("=") for word in words[6:])
            kind = "nfet" if "nfet" in words[5] else "pfet"
            found.append((words[1], words[2], words[3], kind, float(values["w"]), float(values["l"])))
    return found


def gates_on_driven_nodes(netlist: str) -> dict[str, list]:
    """Every transistor gated by a net that an inverter drives, a net with a rail on one side only."""
    found = devices(netlist)
    driven = {drain for drain, _, source, *_ in found if source in RAILS and drain not in RAILS}
    driven |= {source for drain, _, source, *_ in found if drain in RAILS and source not in RAILS}
    return {net: sorted((kind, w, l) for _, gate, _, kind, w, l in found if gate == net) for net in driven}


class Run(NamedTuple):
    figures: dict
    cells: str
    log: str


def clock_config() -> str:
    """The bench alone at the op-amp's corners under build/cases, on the extraction."""
    config = ROOT / "build" / "cases" / "tgate_clock.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(
        'include = "signoff/opamp.limits.toml"\n\n'
        "[library]\n"
        'cells = ["tgate"]\n'
        'layout = "build/gds/{cell}.gds"\n'
        'schematic = "build/spice/{cell}.spice"\n\n'
        "[[bench]]\n"
        f'name = "{BENCH}"\n'
        f'deck = "benches/primitives/{BENCH}.sp"\n'
    )
    return str(config.relative_to(ROOT))


def run(config: str, corner: str) -> Run:
    built("tgate")
    _, printed = signoff_sim(config, BENCH, "--corner", corner)
    folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{BENCH}"
    # extracted, not the schematic
    assert (folder / "netlists" / "tgate.spice").is_file()
    assert not (folder / "netlists" / "tgate.schematic.spice").exists()
    cells = (folder / "spec" / BENCH / corner / "cells.spice").read_text()
    assert "tgate, extracted by Magic" in cells
    log = (folder / "spec" / BENCH / corner / "run.log").read_text()
    figures = clock_figures(log)
    for name in NAMES:
        assert printed[corner][name] == pytest.approx(figures[name], rel=1e-3)
    return Run(figures, cells, log)


@pytest.fixture(scope="module")
def typical():
    return run(CONFIG, "tt_27")


@pytest.fixture(scope="module")
def fast():
    return run(clock_config(), "ff_85")


def test_current_is_sane(typical, fast):
    for figures in (typical.figures, fast.figures):
        assert 10 < figures["clock_na"] < 1000
        assert 0 < figures["leakage_na"] < figures["clock_na"]


def test_fast_hot_draws_more(typical, fast):
    assert fast.figures["clock_na"] > typical.figures["clock_na"]


def test_channel_estimate_counts_the_fast_hot_figure(fast):
    assert CLOCK_NA_PER_SWITCH == pytest.approx(fast.figures["clock_na"], rel=0.02)


@pytest.mark.parametrize("corner", ["typical", "fast"])
def test_switched_current_against_the_hand_figure(corner, request):
    # 6.3 um2 of gate at 8.4 fF/um2 is 52.9 fF, the overlap 9.8 fF and three
    # inverter drains 5.6 fF, so 68.3 fF at 1.8 V and 1 MHz, 122.8 nA.
    # The leakage is no switched charge and is taken off first.
    figures = request.getfixturevalue(corner).figures
    switched = figures["clock_na"] - figures["leakage_na"]
    assert switched == pytest.approx(hand_nanoamps(), rel=0.3)


def test_hand_count_covers_every_driven_gate(typical):
    # a node or a gate left out of the hand figure fails here, whatever the tolerance
    hand = {net: sorted((kind, float(w), l) for kind, w, l in gates) for net, gates in DRIVEN.items()}
    schematic = (ROOT / "build" / "spice" / "tgate.spice").read_text()
    assert gates_on_driven_nodes(schematic) == hand
    assert gates_on_driven_nodes(typical.cells) == hand


def test_garbled_or_missing_figure_fails(typical):
    line = re.search(r"^clock_na = .*$", typical.log, re.M).group(0)
    for broken in ("clock_na = 1O3.4", "clock_na = nan", "clock_na =", ""):
        with pytest.raises(ValueError):
            clock_figures(typical.log.replace(line, broken))
    with pytest.raises(ValueError):
        clock_figures(typical.log + line + "\n")
