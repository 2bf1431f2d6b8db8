
import pytest

from conftest import ROOT, printed_once, signoff_sim

CONFIG = "signoff/channel.toml"
BENCH = "rate"
PHASES = {"phi1": 200, "phi1e": 187.5, "phi2": 700, "phi2e": 687.5, "phi3": 50, "rst": 250}
VIN = 1.2


@pytest.fixture(scope="module")
def run():
    """Figures printed by signoff, and those read from the run's own log, at tt_27 on the extraction."""
    _, printed = signoff_sim(CONFIG, BENCH, "--corner", "tt_27")
    folder = ROOT / "build" / "signoff" / "channel.sim.rate" / "spec" / BENCH / "tt_27"
    assert "opamp, extracted by Magic" in (folder / "cells.spice").read_text()
    names = ["cpu_s", "cpu_s_per_us", "simulated_us", "analog_clock", "phi1_period_min_ns", "phi1_period_max_ns",
             "vout_error_mv", "vout_change_mv", "vcds_step_v"]
    names += [f"{phase}_{what}" for phase in PHASES for what in ("cycles", "width_ns")]
    return printed["tt_27"], printed_once((folder / "run.log").read_text(), names)


def test_rate_of_a_working_channel(run):
    printed, figures = run

    # the rate, from the CPU time that the deck read back
    assert figures["cpu_s_per_us"] == pytest.approx(printed["cpu_s_per_us"], rel=1e-3)
    assert figures["cpu_s"] > 0
    assert figures["cpu_s_per_us"] * figures["simulated_us"] == pytest.approx(figures["cpu_s"], rel=1e-3)
    assert figures["simulated_us"] >= 20
    assert figures["analog_clock"] == 0

    # every phase ran every cycle at its width, and no clock tick was counted twice
    for phase, width in PHASES.items():
        assert figures[f"{phase}_cycles"] == pytest.approx(20, abs=1e-3)
        assert figures[f"{phase}_width_ns"] == pytest.approx(width, abs=1)
    assert figures["phi1_period_min_ns"] == pytest.approx(1000, abs=0.1)
    assert figures["phi1_period_max_ns"] == pytest.approx(1000, abs=0.1)

    # the channel settled near vin, with vcds stepping by vcm - vin
    assert abs(figures["vout_error_mv"]) < 5
    assert abs(figures["vout_change_mv"]) < 0.5
    assert figures["vcds_step_v"] == pytest.approx(0.9 - VIN, abs=3e-3)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as tests:channel_rate")
def test_rate_fits_the_ci_budget(run):
    # the CI budget's 1 CPU second per simulated microsecond
    assert run[1]["cpu_s_per_us"] <= 1.0


@pytest.mark.parametrize("log,message", [
    ("cpu_s_per_us = 1.9\n", "cpu_s printed 0 times"),
    ("cpu_s = 39\ncpu_s = 40\ncpu_s_per_us = 1.9\n", "cpu_s printed 2 times"),
    ("cpu_s = nan\ncpu_s_per_us = 1.9\n", "cpu_s = nan"),
])
def test_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(ValueError, match=message):
        printed_once(log, ["cpu_s", "cpu_s_per_us"])
    assert printed_once("cpu_s = 39\ncpu_s_per_us = 1.9\n", ["cpu_s", "cpu_s_per_us"]) == {"cpu_s": 39, "cpu_s_per_us": 1.9}
