import math
import sys

import numpy as np
import pytest

from alglayoutkit.blocks.channel import SWITCHES, channel
from alglayoutkit.sizing import trnoise
from alglayoutkit.sizing.trnoise import Fit, NoiseError
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "channel"))
import noise  # noqa: E402

FREQUENCY = np.logspace(0, 9, 181)
WHITE = 2e-15
CORNER = 2e3
FLICKER = WHITE * CORNER
WHITE_BAND = (1e4, 1e9)
FLICKER_BAND = (1.0, 1e4)
ONE_POLE = 1 / (1 + (FREQUENCY / 1e6) ** 2)


def white_and_flicker():
    return WHITE + FLICKER / FREQUENCY


# fit on known spectra

def test_white_spectrum():
    density = np.full_like(FREQUENCY, WHITE)
    alone = trnoise.fit(FREQUENCY, density, WHITE_BAND)
    assert alone.white == pytest.approx(WHITE, rel=1e-9)
    assert alone.corner_hz == 0

    both = trnoise.fit(FREQUENCY, density, WHITE_BAND, FLICKER_BAND)
    assert both.white == pytest.approx(WHITE, rel=1e-9)
    assert both.corner_hz == pytest.approx(0, abs=1e-6)


def test_white_and_flicker_spectrum():
    result = trnoise.fit(FREQUENCY, white_and_flicker(), WHITE_BAND, FLICKER_BAND)
    assert result.white == pytest.approx(WHITE, rel=1e-3)
    assert result.corner_hz == pytest.approx(CORNER, rel=1e-3)
    assert result.flicker == pytest.approx(FLICKER, rel=1e-3)


def test_one_pole_weight_keeps_white_and_flicker():
    result = trnoise.fit(FREQUENCY, white_and_flicker(), WHITE_BAND, FLICKER_BAND, weight=ONE_POLE)
    assert result.white == pytest.approx(WHITE, rel=1e-3)
    assert result.corner_hz == pytest.approx(CORNER, rel=1e-3)


def test_weight_favours_the_band_it_passes():
    high = 4 * WHITE
    density = np.where(FREQUENCY > 1e7, high, WHITE)
    weighted = trnoise.fit(FREQUENCY, density, WHITE_BAND, weight=ONE_POLE).white
    flat = trnoise.fit(FREQUENCY, density, WHITE_BAND).white
    assert WHITE < weighted < high
    assert weighted < flat


# fit on bad input

@pytest.mark.parametrize("white_band,flicker_band", [
    ((1e4, 1.5e4), None),
    (WHITE_BAND, (1.0, 1.5)),
])
def test_too_few_points_in_a_band(white_band, flicker_band):
    with pytest.raises(NoiseError, match="fewer than"):
        trnoise.fit(FREQUENCY, white_and_flicker(), white_band, flicker_band)


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan])
def test_density_not_a_positive_number(value):
    density = white_and_flicker()
    density[90] = value
    with pytest.raises(NoiseError):
        trnoise.fit(FREQUENCY, density, WHITE_BAND, FLICKER_BAND)


@pytest.mark.parametrize("density,weight", [
    (white_and_flicker()[:-1], None),
    (white_and_flicker(), ONE_POLE[:-1]),
    (white_and_flicker().reshape(1, -1), None),
])
def test_shapes_differ(density, weight):
    with pytest.raises(NoiseError, match="shape"):
        trnoise.fit(FREQUENCY, density, WHITE_BAND, FLICKER_BAND, weight=weight)


@pytest.mark.parametrize("white_band,flicker_band", [
    (WHITE_BAND[::-1], FLICKER_BAND),
    (WHITE_BAND, FLICKER_BAND[::-1]),
])
def test_band_given_high_to_low(white_band, flicker_band):
    with pytest.raises(NoiseError):
        trnoise.fit(FREQUENCY, white_and_flicker(), white_band, flicker_band)


def test_bands_swapped_fail_or_fit_the_same():
    # either pair of bands sets white and K/f on this spectrum
    try:
        result = trnoise.fit(FREQUENCY, white_and_flicker(), FLICKER_BAND, WHITE_BAND)
    except NoiseError:
        return
    assert result.white == pytest.approx(WHITE, rel=1e-3)
    assert result.corner_hz == pytest.approx(CORNER, rel=1e-3)


def test_falling_frequencies():
    with pytest.raises(NoiseError):
        trnoise.fit(FREQUENCY[::-1], white_and_flicker()[::-1], WHITE_BAND, FLICKER_BAND)


# Fit

@pytest.mark.parametrize("white", [-1e-15, 0.0, math.nan, math.inf])
def test_white_not_a_positive_number(white):
    with pytest.raises(NoiseError):
        Fit(white)


@pytest.mark.parametrize("corner", [-1.0, math.nan])
def test_corner_not_at_least_zero(corner):
    with pytest.raises(NoiseError):
        Fit(WHITE, corner)


def test_variance_hand_figure():
    low, high = 10.0, 1e6
    expected = WHITE * (high - low) + FLICKER * math.log(high / low)
    assert Fit(WHITE, CORNER).variance(low, high) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("low,high", [(0.0, 1e6), (-1.0, 1e6), (1e6, 10.0), (10.0, 10.0)])
def test_variance_band_empty_or_at_zero(low, high):
    with pytest.raises(NoiseError):
        Fit(WHITE, CORNER).variance(low, high)


# integrate

@pytest.mark.parametrize("power,hand", [
    (0, lambda low, high: high - low),
    (-1, lambda low, high: math.log(high / low)),
    (-2, lambda low, high: 1 / low - 1 / high),
])
def test_power_law_integrals(power, hand):
    # band edges between samples
    low, high = 3.3, 7.7e8
    result = trnoise.integrate(FREQUENCY, FREQUENCY ** power, low, high)
    assert result == pytest.approx(hand(low, high), rel=1e-9)


@pytest.mark.parametrize("low,high", [(0.5, 1e4), (1e4, 2e9), (1e9, 1e4)])
def test_integrate_band_outside_data(low, high):
    with pytest.raises(NoiseError):
        trnoise.integrate(FREQUENCY, np.ones_like(FREQUENCY), low, high)


# read_spectrum

GOOD_ROWS = [(1e3, 4e-8), (1e4, 3e-8), (1e5, 2e-8), (1e6, 1e-8), (1e7, 5e-9)]


def spectrum_file(folder, rows=GOOD_ROWS, header="frequency onoise_spectrum"):
    path = folder / "spectrum.txt"
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(f" {line} " for line in lines) + "\n")
    return path


def test_read_good_spectrum(tmp_path):
    frequency, density = trnoise.read_spectrum(spectrum_file(tmp_path))
    assert list(frequency) == [row[0] for row in GOOD_ROWS]
    assert density == pytest.approx([row[1] ** 2 for row in GOOD_ROWS], rel=1e-12)


def test_missing_spectrum(tmp_path):
    with pytest.raises(NoiseError, match="no spectrum"):
        trnoise.read_spectrum(tmp_path / "spectrum.txt")


def test_empty_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("\n \n")
    with pytest.raises(NoiseError, match="empty"):
        trnoise.read_spectrum(path)


@pytest.mark.parametrize("row,message", [
    ("1e5 2e-8x", "not a number"),
    ("1e5 2e-8 0", "3 columns"),
    ("1e5 nan", "not finite"),
])
def test_bad_row(tmp_path, row, message):
    path = spectrum_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match=message):
        trnoise.read_spectrum(path)


@pytest.mark.parametrize("frequency", [1e4, 5e3])
def test_frequency_not_rising(tmp_path, frequency):
    rows = list(GOOD_ROWS)
    rows[2] = (frequency, rows[2][1])
    with pytest.raises(NoiseError, match="rising"):
        trnoise.read_spectrum(spectrum_file(tmp_path, rows))


@pytest.mark.parametrize("value", [0.0, -2e-8])
def test_value_not_positive(tmp_path, value):
    rows = list(GOOD_ROWS)
    rows[2] = (rows[2][0], value)
    with pytest.raises(NoiseError, match="not positive"):
        trnoise.read_spectrum(spectrum_file(tmp_path, rows))


@pytest.mark.parametrize("count", [0, 4])
def test_too_few_points(tmp_path, count):
    with pytest.raises(NoiseError, match="fewer than"):
        trnoise.read_spectrum(spectrum_file(tmp_path, GOOD_ROWS[:count]))


# kT/C and switch sources

def test_kt_over_c():
    assert trnoise.kt_over_c(1e-12, 27) == pytest.approx(4.14e-9, rel=1e-3)


def test_switch_under_kt_over_c_is_raised():
    floor = trnoise.kt_over_c(1e-12, 27)
    source, factor = trnoise.switch_source(Fit(WHITE), 0.80 * floor, 1e-12, 27)
    assert factor == pytest.approx(1.25, rel=1e-12)
    assert source.white == pytest.approx(1.25 * WHITE, rel=1e-12)


@pytest.mark.parametrize("share,expected", [(0.99, 1 / 0.99), (1.01, 1.0)])
def test_switch_either_side_of_kt_over_c(share, expected):
    floor = trnoise.kt_over_c(1e-12, 27)
    source, factor = trnoise.switch_source(Fit(WHITE), share * floor, 1e-12, 27)
    assert factor == pytest.approx(expected, rel=1e-12)
    assert source.white == pytest.approx(expected * WHITE, rel=1e-12)


@pytest.mark.parametrize("variance,capacitance", [(0.0, 1e-12), (4e-9, 0.0), (-4e-9, 1e-12)])
def test_switch_source_needs_positive_inputs(variance, capacitance):
    with pytest.raises(NoiseError):
        trnoise.switch_source(Fit(WHITE), variance, capacitance, 27)


# step share

@pytest.mark.parametrize("ratio,share", [(1, 0.661), (2, 0.803), (0.5, 0.476), (10, 0.955)])
def test_step_share_hand_figures(ratio, share):
    assert trnoise.step_share(ratio * 1e-9, 1e-9) == pytest.approx(share, abs=1e-3)


def test_step_share_rises_towards_one():
    shares = [trnoise.step_share(ratio * 1e-9, 1e-9) for ratio in (10, 100, 1000)]
    assert shares == sorted(shares)
    assert shares[-1] < 1


@pytest.mark.parametrize("rc,step", [(0.0, 1e-9), (1e-9, 0.0), (-1e-9, 1e-9), (1e-9, -1e-9)])
def test_step_share_needs_positive_inputs(rc, step):
    with pytest.raises(NoiseError):
        trnoise.step_share(rc, step)


# trnoise arguments

def test_trnoise_args_with_flicker():
    amplitude, step, alpha, flicker_amplitude = trnoise.trnoise_args(Fit(WHITE, CORNER), 2e-9)
    assert amplitude == pytest.approx(math.sqrt(WHITE / 4e-9), rel=1e-12)
    assert step == 2e-9
    assert alpha == 1
    assert flicker_amplitude == pytest.approx(math.sqrt(math.pi * FLICKER), rel=1e-12)


def test_trnoise_args_white_alone():
    amplitude, step, alpha, flicker_amplitude = trnoise.trnoise_args(Fit(WHITE), 2e-9)
    assert amplitude == pytest.approx(math.sqrt(WHITE / 4e-9), rel=1e-12)
    assert (step, alpha, flicker_amplitude) == (2e-9, 0, 0)


@pytest.mark.parametrize("step", [0.0, -1e-9])
def test_trnoise_step_not_positive(step):
    with pytest.raises(NoiseError):
        trnoise.trnoise_args(Fit(WHITE), step)


def test_source_line_without_source():
    assert trnoise.source_line("ref", "ref", "0", 0.9, None, 2e-9) == "vref ref 0 dc 0.9 trnoise(0 2e-09 0 0)"


# switch sources in the channel netlist

OTHER = """.subckt other a b on vdd vss
xreset a b on vdd vss tgate
.ends
"""


def channel_text():
    return channel().netlist().text()


def test_every_switch_gets_a_source():
    lines = noise.with_sources(channel_text()).splitlines()
    for switch in SWITCHES:
        name = switch.name
        source = f"vn_{name} {switch.a} nz_{name} dc 0 trnoise({{na_{name}}} {{noise_step}} 0 0)"
        index = lines.index(source)
        assert lines[index + 1] == f"x{name} nz_{name} {switch.b} {switch.phase} vdd vss tgate"
    assert len(lines) == len(channel_text().splitlines()) + len(SWITCHES)


def test_other_lines_untouched():
    text = OTHER + channel_text() + OTHER
    lines = noise.with_sources(text).splitlines()
    assert lines[:3] == OTHER.splitlines()
    assert lines[-3:] == OTHER.splitlines()
    assert sum(line.startswith("vn_") for line in lines) == len(SWITCHES)


def test_switch_missing():
    text = "\n".join(line for line in channel_text().splitlines() if not line.startswith("xct_cm "))
    with pytest.raises(noise.BenchError):
        noise.with_sources(text)


def test_switch_not_in_table():
    text = channel_text().replace(".ends", "xspare x vcm rst vdd vss tgate\n.ends")
    with pytest.raises(noise.BenchError, match="spare"):
        noise.with_sources(text)


# includes

def settings_text():
    return (ROOT / "benches" / "channel" / "settings.sp").read_text().replace("$ROOT", str(ROOT)).rstrip("\n")


def test_expand_settings():
    result = noise.expand(".include $ROOT/benches/channel/settings.sp\n.include sources.sp")
    assert result == settings_text() + "\n.include sources.sp"
    assert "$ROOT" not in result


def test_expand_recursive():
    result = noise.expand(".include $ROOT/benches/channel/noise.sp")
    assert settings_text() in result
    assert ".include $ROOT" not in result
    assert ".include sources.sp" in result


# wave variance

def wave_file(folder, values, step=1e-9):
    path = folder / "wave.txt"
    times = np.arange(len(values)) * step
    np.savetxt(path, np.column_stack([times, values]))
    return path


def test_wave_variance_after_start(tmp_path):
    values = np.concatenate([np.full(500, 5e-3), 1e-3 * (-1.0) ** np.arange(1500)])
    variance, length = noise.wave_variance(wave_file(tmp_path, values), 500e-9)
    assert variance == pytest.approx(1e-6, rel=1e-9)
    assert length == pytest.approx(1499e-9, rel=1e-9)


def test_missing_wave(tmp_path):
    with pytest.raises(noise.BenchError, match="no wave"):
        noise.wave_variance(tmp_path / "wave.txt", 0)


def test_garbled_wave(tmp_path):
    path = wave_file(tmp_path, np.zeros(2000))
    path.write_text(path.read_text().replace("0.0", "zero", 1))
    with pytest.raises(noise.BenchError):
        noise.wave_variance(path, 0)


def test_short_wave(tmp_path):
    with pytest.raises(noise.BenchError, match="999 rows"):
        noise.wave_variance(wave_file(tmp_path, np.zeros(999)), 0)


def test_wave_ends_before_start(tmp_path):
    with pytest.raises(noise.BenchError):
        noise.wave_variance(wave_file(tmp_path, np.zeros(2000)), 10e-6)


# sources deck

FOUND = {
    "step": 1.23e-9,
    "switches": {"reset": {"drawn_white": 4e-17}, "c1_in": {"drawn_white": 1e-17}},
    "a1": {"white": WHITE, "corner_hz": CORNER},
    "a2": {"white": 3e-15, "corner_hz": 0.0},
}


def deck_lines(floor):
    return noise.sources_deck(FOUND, floor).splitlines()


def test_sources_deck():
    lines = deck_lines(False)
    assert lines[0] == ".param noise_step = 1.23e-09"
    for line, name in zip(lines[1:3], ("reset", "c1_in")):
        assert line.startswith(f".param na_{name} = ")
        amplitude = math.sqrt(FOUND["switches"][name]["drawn_white"] / (2 * FOUND["step"]))
        assert float(line.split()[-1]) == pytest.approx(amplitude, rel=1e-5)
    assert lines[3] == trnoise.source_line("noise_a1", "vcm_cds", "0", 0.9, Fit(WHITE, CORNER), 1.23e-9)
    assert lines[3].startswith("vnoise_a1 vcm_cds 0 dc 0.9 trnoise(")
    assert lines[4] == "vnoise_a2 vcm_lp 0 dc 0.9 trnoise(0.00110432 1.23e-09 0 0)"
    assert len(lines) == 5


def test_floor_deck():
    assert deck_lines(True) == [
        ".param noise_step = 1.23e-09",
        ".param na_reset = 0",
        ".param na_c1_in = 0",
        "vnoise_a1 vcm_cds 0 dc 0.9 trnoise(0 1.23e-09 0 0)",
        "vnoise_a2 vcm_lp 0 dc 0.9 trnoise(0 1.23e-09 0 0)",
    ]


# command line

def test_unknown_argument():
    assert noise.main(["bogus"]) == 1


def test_environment_not_set(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([]) == 1
    assert "is not set" in capsys.readouterr().err
