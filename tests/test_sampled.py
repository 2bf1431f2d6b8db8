import math

import numpy as np
import pytest

from alglayoutkit.sizing import sampled
from alglayoutkit.sizing.sampled import (FS, SWITCHES, Capacitors, RecordError, Sources, dc_gains,
                                         flicker_sequence, low_band, model_vrms, monte_carlo, noise_vrms,
                                         read_record, record_spectrum, record_variance, simulate)

COUNT = 50
DEFAULT = Capacitors()


def log_text(values: dict[int, str]) -> str:
    lines = ["cycles = 62", "sample = 9.000000e-01"]
    lines += [f"sample_{k} = {value}" for k, value in values.items()]
    return "\n".join(lines + ["done"]) + "\n"


def good_values() -> dict[int, str]:
    return {k: f"{0.9 + 1e-5 * k:.6e}" for k in range(1, COUNT + 1)}


def alternating(amplitude: float, count: int = COUNT) -> np.ndarray:
    return amplitude * (-1.0) ** np.arange(count)


def density(record: np.ndarray, fs: float = FS) -> tuple[np.ndarray, np.ndarray]:
    frequency, power = record_spectrum(record, fs)
    return frequency, power / (fs / len(record))


# reading the log

def test_good_log():
    record = read_record(log_text(good_values()), COUNT)
    assert record.shape == (COUNT,)
    assert record[0] == pytest.approx(0.90001)
    assert record[-1] == pytest.approx(0.9005)


def test_samples_out_of_order_read_in_order():
    values = good_values()
    shuffled = dict(reversed(list(values.items())))
    assert np.array_equal(read_record(log_text(shuffled), COUNT), read_record(log_text(values), COUNT))


def test_missing_sample():
    values = good_values()
    del values[17]
    with pytest.raises(RecordError, match="missing"):
        read_record(log_text(values), COUNT)


def test_duplicated_sample():
    text = log_text(good_values()) + "sample_3 = 9.1e-01\n"
    with pytest.raises(RecordError, match="twice"):
        read_record(text, COUNT)


@pytest.mark.parametrize("word", ["9.0e-0x", "nan", "inf", "", "0.9 V"])
def test_garbled_value(word):
    values = good_values()
    values[5] = word
    with pytest.raises(RecordError):
        read_record(log_text(values), COUNT)


@pytest.mark.parametrize("index", [0, COUNT + 1])
def test_sample_outside_the_record(index):
    text = log_text(good_values()) + f"sample_{index} = 9.0e-01\n"
    with pytest.raises(RecordError, match="outside"):
        read_record(text, COUNT)


def test_too_short():
    values = {k: "9.0e-01" for k in range(1, 6)}
    with pytest.raises(RecordError, match="too short"):
        read_record(log_text(values), 5)


@pytest.mark.parametrize("text", ["", None])
def test_empty_log(text):
    with pytest.raises(RecordError):
        read_record(text, COUNT)


# record variance

def test_alternating_record_variance():
    assert record_variance(alternating(3e-4)) == pytest.approx(9e-8, rel=1e-12)
    # an offset is removed first
    assert record_variance(0.9 + alternating(3e-4)) == pytest.approx(9e-8, rel=1e-9)


def test_odd_record_variance():
    record = np.random.default_rng(4).standard_normal(51)
    assert record_variance(record) == pytest.approx(np.var(record), rel=1e-12)


def test_gaussian_record_variance():
    record = 2e-4 * np.random.default_rng(1).standard_normal(10000)
    assert record_variance(record) == pytest.approx(4e-8, rel=0.03)
    assert record_variance(record) == pytest.approx(np.var(record), rel=1e-12)


def test_spectrum_bins():
    frequency, power = record_spectrum(alternating(1.0), FS)
    assert frequency[0] == pytest.approx(20e3)
    assert frequency[-1] == pytest.approx(500e3)
    assert power[-1] == pytest.approx(1.0)
    assert np.all(power[:-1] < 1e-20)


# the figure with its low band

def test_low_band_hand_figure():
    white_out, flicker_out = 2e-12, 3e-10
    figure = noise_vrms(alternating(1e-4), FS, white_out, flicker_out)
    edge = FS / (2 * COUNT)
    assert edge == 10e3
    assert figure["lowest_bin_hz"] == pytest.approx(20e3)
    assert figure["low_band_v2"] == pytest.approx(white_out * (edge - 1) + flicker_out * math.log(edge), rel=1e-12)
    assert figure["record_v2"] == pytest.approx(1e-8, rel=1e-12)
    assert figure["total_vrms"] == pytest.approx(math.sqrt(1e-8 + figure["low_band_v2"]), rel=1e-12)


@pytest.mark.parametrize("target,past", [(250.01e-6, True), (249.99e-6, False)])
def test_just_past_the_limit(target, past):
    white_out, flicker_out = 2e-12, 3e-10
    band = white_out * (FS / (2 * COUNT) - 1) + flicker_out * math.log(FS / (2 * COUNT))
    figure = noise_vrms(alternating(math.sqrt(target ** 2 - band)), FS, white_out, flicker_out)
    assert figure["total_vrms"] == pytest.approx(target, rel=1e-9)
    assert (figure["total_vrms"] > 250e-6) is past
    assert (noise_vrms(alternating(target), FS, 0.0, 0.0)["total_vrms"] > 250e-6) is past


def test_low_band_ignores_the_record():
    quiet = alternating(1e-4)
    slow = quiet + 1.0 * np.cos(2 * np.pi * np.arange(COUNT) / COUNT)
    assert record_spectrum(slow, FS)[1][0] > 0.4
    assert noise_vrms(slow, FS, 2e-12, 3e-10)["low_band_v2"] == noise_vrms(quiet, FS, 2e-12, 3e-10)["low_band_v2"]


@pytest.mark.parametrize("white_out,flicker_out", [(-1e-15, 0.0), (0.0, -1e-15), (math.nan, 0.0), (0.0, math.inf)])
def test_negative_or_odd_level(white_out, flicker_out):
    with pytest.raises(RecordError):
        noise_vrms(alternating(1e-4), FS, white_out, flicker_out)


def test_non_finite_sample():
    record = alternating(1e-4)
    record[7] = math.nan
    with pytest.raises(RecordError):
        noise_vrms(record, FS, 0.0, 0.0)


def test_short_record_and_empty_band():
    with pytest.raises(RecordError):
        noise_vrms(alternating(1e-4, 7), FS, 0.0, 0.0)
    # 50 samples at 100 Hz put half the lowest bin at 1 Hz
    with pytest.raises(RecordError):
        noise_vrms(alternating(1e-4), 100.0, 0.0, 0.0)


# channel model

def test_gains_at_dc():
    gains = dc_gains()
    a, b3 = DEFAULT.a, DEFAULT.b3
    assert gains["a2_hold"] == pytest.approx(1.0)
    assert gains["a2_transfer"] == pytest.approx(b3 / (1 - a))
    assert gains["a1_transfer"] == pytest.approx(-DEFAULT.beta_inv * b3 / (1 - a))
    assert gains["c1_in"] == pytest.approx(1.6 / 1.6 * b3 / (1 - a))
    assert gains["flicker_a2"] == pytest.approx(2.0)
    assert gains["flicker_a1"] == 0.0
    assert gains["reset"] == gains["charge_o1"] == 0.0


def test_gains_follow_the_capacitors():
    changed = Capacitors(c1=3.2e-12, c3=2e-12, cr=0.5e-12)
    a, b3 = changed.a, changed.b3
    gains = dc_gains(changed)
    assert gains["c1_in"] == pytest.approx(2 * b3 / (1 - a))
    assert gains["flicker_a2"] == pytest.approx((1 - a + b3) / (1 - a))


def test_hold_noise_passes_unfiltered():
    record = simulate(Sources(a2_hold=1e-8), cycles=1_000_000)
    assert np.var(record) == pytest.approx(1e-8, rel=0.02)


def test_transfer_noise_through_the_pole():
    # u[n] = b3 yT[n] into v[n] = a v[n-1] + u[n]
    a, b3 = DEFAULT.a, DEFAULT.b3
    record = simulate(Sources(a2_transfer=1e-8), cycles=1_000_000)
    assert np.var(record) == pytest.approx(1e-8 * b3 ** 2 / (1 - a ** 2), rel=0.02)


def test_white_level_at_low_frequency():
    sources = Sources(a1_reset=2e-9, a1_transfer=3e-9, a2_transfer=1e-9, a2_hold=1e-9,
                      switches={name: 1e-9 for name in SWITCHES} | {"reset": 5e-8})
    white_out, flicker_out = low_band(sources)
    assert flicker_out == 0.0
    frequency, level = density(simulate(sources, cycles=1_000_000))
    assert np.mean(level[frequency <= 5e3]) == pytest.approx(white_out, rel=0.10)


def test_flicker_of_a2_doubles():
    k = 1e-11
    white_out, flicker_out = low_band(Sources(flicker_a2=k))
    assert white_out == 0.0
    assert flicker_out == pytest.approx(4 * k)
    frequency, level = density(simulate(Sources(flicker_a2=k), cycles=1_000_000))
    low = frequency <= 2e3
    assert np.mean(level[low] * frequency[low]) == pytest.approx(flicker_out, rel=0.10)


def test_flicker_of_a1_cancels():
    assert low_band(Sources(flicker_a1=1e-10)) == (0.0, 0.0)
    assert np.all(simulate(Sources(flicker_a1=1e-10), cycles=10000) == 0.0)


def test_model_vrms_over_the_band():
    sources = Sources(a2_hold=1e-8)
    assert model_vrms(sources, cycles=100_000) == pytest.approx(1e-4, rel=0.02)
    assert model_vrms(sources, cycles=100_000, high=250e3) == pytest.approx(1e-4 / math.sqrt(2), rel=0.03)


def test_flicker_density_by_octave():
    k, count, records = 1e-10, 4096, 32
    rng = np.random.default_rng(1)
    level = np.mean([density(flicker_sequence(k, count, FS, rng))[1] for _ in range(records)], axis=0)
    frequency = np.arange(1, count // 2 + 1) * FS / count
    for octave in range(3, 10):
        bins = slice(2 ** octave - 1, 2 ** (octave + 1) - 1)
        assert np.mean(level[bins] * frequency[bins]) == pytest.approx(k, rel=0.15), octave


# reading 50 cycles

def test_fifty_cycles_fail_under_one_percent():
    result = monte_carlo(trials=10000, seed=1)
    assert result["trials"] == 10000
    assert result["failed_fraction"] < 0.01
    assert result["mean_vrms"] == pytest.approx(150e-6, rel=0.05)


def test_at_the_limit_about_half_fail():
    result = monte_carlo(true_vrms=250e-6, trials=2000, seed=1)
    assert 0.35 < result["failed_fraction"] < 0.65
    assert result["mean_vrms"] == pytest.approx(250e-6, rel=0.05)


# the model read as the bench reads the channel

def test_model_reads_scatter_about_the_model():
    sources = sampled.Sources(a2_hold=1e-8, switches={"c3_cm": 4e-9})
    reads = sampled.model_reads(sources, stretches=400, seed=5)
    whole = sampled.model_vrms(sources, cycles=200_000, seed=5)
    assert np.mean(reads ** 2) == pytest.approx(whole ** 2, rel=0.08)
    assert 0.05 < np.std(reads) / np.mean(reads) < 0.2


@pytest.mark.parametrize("stretches,cycles,settle", [(0, 50, 12), (10, 7, 12), (10, 50, -1)])
def test_model_reads_refuse_no_reading(stretches, cycles, settle):
    with pytest.raises(ValueError):
        sampled.model_reads(sampled.Sources(a2_hold=1e-8), stretches=stretches, cycles=cycles, settle=settle)
