import json
import sys

import pytest

from conftest import ROOT, signoff_sim

sys.path.insert(0, str(ROOT / "benches" / "channel"))
import noise  # noqa: E402

CONFIG = "signoff/channel.toml"


@pytest.fixture(scope="module")
def static():
    """The static check at tt_27 on the schematic, and the sources its pieces gave."""
    _, printed = signoff_sim(CONFIG, "noise_static", "--schematic", "--corner", "tt_27", "--samples", "0")
    runs = list((ROOT / "build" / "signoff" / "channel.sim.noise_static" / "spec" / "noise_static").iterdir())
    assert len(runs) == 1
    return printed["tt_27"], json.loads((runs[0] / "sources.json").read_text())


@pytest.mark.parametrize("piece", ["switch", "opamp"])
def test_trnoise_transient_gives_the_noise_variance(static, piece):
    figures, _ = static
    assert 0.9 <= figures[f"{piece}_ratio"] <= 1.1, figures


def test_step_is_the_bench_step(static):
    _, found = static
    assert found["step"] == noise.STEP


def test_switch_levels_are_raised_by_their_step_share(static):
    # each switch draws its level over the share that the step leaves of its own RC
    _, found = static
    for name, switch in found["switches"].items():
        share = noise.trnoise.step_share(switch["rc"], found["step"])
        assert switch["step_share"] == pytest.approx(share, rel=1e-9), name
        assert switch["drawn_white"] == pytest.approx(switch["white"] / share, rel=1e-9), name
        assert share < 1, name


def test_switch_sources_hold_at_least_kt_over_c(static):
    _, found = static
    for name, switch in found["switches"].items():
        assert switch["factor"] >= 1, name
        assert switch["sampled_variance"] >= 0.999 * noise.trnoise.kt_over_c(switch["capacitance"], 27), name


def test_kit_switch_reads_under_kt_over_c(static):
    # the kit's channel noise gives 0.80 kT/C, so kT/C sizes every switch
    _, found = static
    factors = {round(s["factor"], 2) for s in found["switches"].values()}
    assert all(1.15 < f < 1.4 for f in factors), factors


def test_each_opamp_takes_its_larger_configuration(static):
    _, found = static
    for amp in ("a1", "a2"):
        whites = [found["opamps"][name]["white"] for name in found["opamps"] if name.startswith(amp)]
        assert found[amp]["white"] == max(whites)


# a run that cannot read its inputs fails

def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "missing.sp"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    assert noise.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "spectrum.txt").write_text("frequency onoise_spectrum\n1e3 4e-9\n2e3 x\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.trnoise.read_spectrum(tmp_path / "spectrum.txt")
