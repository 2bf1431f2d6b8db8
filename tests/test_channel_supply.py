import sys

import pytest

from conftest import ROOT, printed_once, signoff_sim

sys.path.insert(0, str(ROOT / "benches" / "channel"))
import supply  # noqa: E402
from phases import PhaseError  # noqa: E402

CONFIG = "signoff/channel.toml"


@pytest.mark.parametrize("first,second,expected", [(55.2, 54.9, (55.2, 42)), (54.9, 55.2, (55.2, 21))])
def test_the_worse_code_in_either_order(first, second, expected):
    assert supply.worse(f"supply_ua_42 = {first}\nsupply_ua_21 = {second}\n") == expected


@pytest.mark.parametrize("log,message", [
    ("supply_ua_42 = 55.2\n", "supply_ua_21 printed 0 times"),
    ("supply_ua_42 = 55.2\nsupply_ua_21 = 54.9\nsupply_ua_21 = 54.9\n", "supply_ua_21 printed 2 times"),
    ("supply_ua_42 = 55.2\nsupply_ua_21 = nan\n", "supply_ua_21 = nan"),
    ("supply_ua_42 = 55.2uA\nsupply_ua_21 = 54.9\n", "supply_ua_42 = 55.2uA"),
])
def test_missing_or_garbled_record_fails(log, message):
    with pytest.raises(PhaseError, match=message):
        supply.worse(log)


def test_post_fails_on_a_folder_without_its_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main() == 1
    assert "supply:" in capsys.readouterr().err


def settings_run(*options):
    """Figures of the supply bench at tt_27 on the schematic, from its post script and from its log."""
    signoff_sim(CONFIG, "supply", "--schematic", "--corner", "tt_27", *options)
    runs = list((ROOT / "build" / "signoff" / "channel.sim.supply" / "spec" / "supply").iterdir())
    assert len(runs) == 1
    post = printed_once((runs[0] / "post.log").read_text(), ["phase_cycles", "supply_code", "supply_current_ua"])
    names = [f"{what}_{code}" for what in ("supply_ua", "vout_v", "vdac_v") for code in supply.CODES]
    return post, printed_once((runs[0] / "run.log").read_text(), names)


@pytest.fixture(scope="module")
def bench():
    return settings_run()


@pytest.fixture(scope="module")
def tight(bench):
    return settings_run("--at", "tight=1")


def test_supply_bench_reads_its_codes(bench):
    printed, figures = bench
    assert printed["phase_cycles"] == 16
    worse = max(supply.CODES, key=lambda code: figures[f"supply_ua_{code}"])
    assert printed["supply_current_ua"] == figures[f"supply_ua_{worse}"]
    assert printed["supply_code"] == worse
    for code in supply.CODES:
        # the ladder's output near vdd code / 64, and vout near vcm at its baseline
        assert figures[f"vdac_v_{code}"] == pytest.approx(1.8 * code / 64, abs=2e-3)
        assert figures[f"vout_v_{code}"] == pytest.approx(0.9, abs=5e-3)


def test_settings_against_a_tight_run(bench, tight):
    printed, figures = bench
    tight_printed, tight_figures = tight
    assert printed["supply_current_ua"] == pytest.approx(tight_printed["supply_current_ua"], abs=0.2)
    for code in supply.CODES:
        assert figures[f"supply_ua_{code}"] == pytest.approx(tight_figures[f"supply_ua_{code}"], abs=0.2)
        assert figures[f"vout_v_{code}"] == pytest.approx(tight_figures[f"vout_v_{code}"], abs=1e-4)
