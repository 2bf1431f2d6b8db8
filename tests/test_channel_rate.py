import pytest

from conftest import ROOT, printed_once, signoff_sim

CONFIG = "signoff/channel.toml"
BENCH = "rate"
CYCLES = 20
VIN = 1.2
# the CI time section's rate for the sweep, trim and supply benches
BUDGET_CPU_S_PER_US = 1.2


@pytest.fixture(scope="module")
def run():
    """The post script's figure and those of the run's own log, at tt_27 on the schematic."""
    signoff_sim(CONFIG, BENCH, "--schematic", "--corner", "tt_27", "--at", f"cycles={CYCLES}")
    folders = list((ROOT / "build" / "signoff" / "channel.sim.rate" / "spec" / BENCH).iterdir())
    assert len(folders) == 1
    names = ["cpu_s", "cpu_s_per_us", "simulated_us", "timepoints", "cycles", "vout_error_mv", "vout_change_mv",
             "vcds_step_v"]
    post = printed_once((folders[0] / "post.log").read_text(), ["phase_cycles"])
    return post, printed_once((folders[0] / "run.log").read_text(), names)


def test_rate_of_a_working_channel(run):
    printed, figures = run

    # the rate, from the CPU time that the deck read back
    assert figures["cpu_s"] > 0
    assert figures["cpu_s_per_us"] * figures["simulated_us"] == pytest.approx(figures["cpu_s"], rel=1e-3)
    assert figures["simulated_us"] == pytest.approx(CYCLES + 0.1)

    # the post script found every period on its ticks
    assert figures["cycles"] == CYCLES
    assert printed["phase_cycles"] == CYCLES

    # the channel settled near vin, with vcds stepping by vcm - vin
    assert abs(figures["vout_error_mv"]) < 5
    assert abs(figures["vout_change_mv"]) < 0.5
    assert figures["vcds_step_v"] == pytest.approx(0.9 - VIN, abs=3e-3)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as tests:channel_rate")
def test_rate_fits_the_ci_budget(run):
    assert run[1]["cpu_s_per_us"] <= BUDGET_CPU_S_PER_US


@pytest.mark.parametrize("log,message", [
    ("cpu_s_per_us = 1.9\n", "cpu_s printed 0 times"),
    ("cpu_s = 39\ncpu_s = 40\ncpu_s_per_us = 1.9\n", "cpu_s printed 2 times"),
    ("cpu_s = nan\ncpu_s_per_us = 1.9\n", "cpu_s = nan"),
])
def test_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(ValueError, match=message):
        printed_once(log, ["cpu_s", "cpu_s_per_us"])
    assert printed_once("cpu_s = 39\ncpu_s_per_us = 1.9\n", ["cpu_s", "cpu_s_per_us"]) == {"cpu_s": 39, "cpu_s_per_us": 1.9}
