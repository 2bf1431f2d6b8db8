"""The channel's output noise as sampled once a cycle at the end of phi1, read and modelled."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

FS = 1e6
LOW = 1.0
LEAST_RECORD = 8

# op-amp noise as sampled in each configuration, white from cycle to cycle
WHITE = ("a1_reset", "a1_transfer", "a2_transfer", "a2_hold")
FLICKER = ("flicker_a1", "flicker_a2")
SWITCHES = ("c1_in", "c1_cm", "ct_dac", "ct_cm", "c3_cm", "c3_y", "cr_top_cm", "cr_bot_cm", "cr_top_y",
            "cr_bot_out")
# The CDS cancels the reset switch's charge and A1 settles out the precharge, so these reach vout
# with no gain. They are accepted so that the bench can hand over its whole table.
SETTLED_SWITCHES = ("reset", "charge_out0", "charge_out1", "charge_o1")

# budget share of A2's flicker, 10 of 150 uVrms
FLICKER_SHARE = 10 / 150

SAMPLE = re.compile(r"^\s*sample_(\d+)\s*=\s*(.*?)\s*$")


class RecordError(ValueError):
    """A record we cannot read or judge."""


def read_record(text: str, count: int) -> np.ndarray:
    """The samples sample_1 to sample_<count> in volts, as the noise deck's log prints them."""
    if count < LEAST_RECORD:
        raise RecordError(f"a record of {count} samples is too short, at least {LEAST_RECORD}")
    if not text:
        raise RecordError("empty log")

    values: dict[int, float] = {}
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if not match:
            continue
        index, word = int(match.group(1)), match.group(2)
        if not 1 <= index <= count:
            raise RecordError(f"sample_{index} lies outside 1 to {count}")
        if index in values:
            raise RecordError(f"sample_{index} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"sample_{index} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"sample_{index} = {word!r} is not finite")
        values[index] = value

    missing = [index for index in range(1, count + 1) if index not in values]
    if missing:
        shown = ", ".join(str(index) for index in missing[:5])
        raise RecordError(f"{len(missing)} of {count} samples missing (sample_{shown})")
    return np.array([values[index] for index in range(1, count + 1)])


def checked_record(samples) -> np.ndarray:
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) < LEAST_RECORD:
        raise RecordError(f"a record needs at least {LEAST_RECORD} samples in one row")
    if not np.all(np.isfinite(record)):
        raise RecordError("a sample is not finite")
    return record


def record_spectrum(samples, fs: float) -> tuple[np.ndarray, np.ndarray]:
    """Frequency of bins 1 to N/2 and the one-sided power in each (V^2) of the mean-removed record."""
    record = checked_record(samples)
    count = len(record)
    spectrum = np.fft.rfft(record - record.mean())
    power = 2 * np.abs(spectrum[1:]) ** 2 / count ** 2
    if count % 2 == 0:
        power[-1] /= 2
    frequency = np.arange(1, len(spectrum)) * fs / count
    return frequency, power


def record_variance(samples) -> float:
    """The variance from fs/(2N) to fs/2, summed over the periodogram."""
    return float(np.sum(record_spectrum(samples, FS)[1]))


def noise_vrms(samples, fs: float, white_out: float, flicker_out: float, low: float = LOW) -> dict:
    """The record's variance plus the band from low to half the lowest bin.

    The band under the record is white_out * (edge - low) + flicker_out * ln(edge / low), with the
    output-referred levels of the fitted sources (low_band), and never from a bin of the record.
    """
    record = checked_record(samples)
    for name, level in (("white_out", white_out), ("flicker_out", flicker_out)):
        if not (math.isfinite(level) and level >= 0):
            raise RecordError(f"{name} {level} is not a number at least 0")
    edge = fs / (2 * len(record))
    if not edge > low:
        raise RecordError(f"half the lowest bin, {edge:g} Hz, lies at or below {low:g} Hz")

    record_v2 = record_variance(record)
    low_band_v2 = white_out * (edge - low) + flicker_out * math.log(edge / low)
    return {"record_v2": record_v2, "low_band_v2": low_band_v2,
            "total_vrms": math.sqrt(record_v2 + low_band_v2), "lowest_bin_hz": fs / len(record)}


@dataclass(frozen=True)
class Capacitors:
    c1: float = 1.6e-12
    c2: float = 1.6e-12
    ct: float = 0.1e-12
    c3: float = 1e-12
    cr: float = 1e-12
    c4: float = 1e-12

    def __post_init__(self):
        for name in ("c1", "c2", "ct", "c3", "cr", "c4"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value} is not a positive capacitance")

    @property
    def beta_inv(self) -> float:
        return (self.c1 + self.c2 + self.ct) / self.c2

    @property
    def a(self) -> float:
        return self.c4 / (self.c4 + self.cr)

    @property
    def b3(self) -> float:
        return self.c3 / (self.c4 + self.cr)

    @property
    def br(self) -> float:
        return self.cr / (self.c4 + self.cr)


@dataclass
class Sources:
    """Per-sample white variances and 1/f levels K (density K / f), all input-referred, in V^2."""

    a1_reset: float = 0.0
    a1_transfer: float = 0.0
    a2_transfer: float = 0.0
    a2_hold: float = 0.0
    flicker_a1: float = 0.0
    flicker_a2: float = 0.0
    switches: dict[str, float] = field(default_factory=dict)

    def __post_init__(self):
        unknown = sorted(set(self.switches) - set(SWITCHES) - set(SETTLED_SWITCHES))
        if unknown:
            raise ValueError(f"no switch of the channel is named {', '.join(unknown)}")
        levels = [(name, getattr(self, name)) for name in WHITE + FLICKER] + list(self.switches.items())
        for name, value in levels:
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} = {value} is not a variance")

    def level(self, name: str) -> float:
        if name in WHITE or name in FLICKER:
            return getattr(self, name)
        return self.switches.get(name, 0.0)


def held(now: dict) -> np.ndarray | float:
    """A2's noise while it holds vout."""
    return now.get("a2_hold", 0.0) + now.get("flicker_a2", 0.0)


def drive(now: dict, hold_before, capacitors: Capacitors):
    """v[n] - a v[n-1] from the sources of cycle n and A2's hold noise of cycle n-1."""
    c = capacitors

    def part(name):
        return now.get(name, 0.0)

    e1_transfer = part("a1_transfer") + part("flicker_a1")
    e1_reset = part("a1_reset") + part("flicker_a1")
    y_transfer = part("a2_transfer") + part("flicker_a2")

    # charge left on C2 after the CDS
    charge = (c.beta_inv * (e1_transfer - e1_reset) + c.c1 / c.c2 * (part("c1_cm") - part("c1_in"))
              + c.ct / c.c2 * (part("ct_cm") - part("ct_dac")))

    # vout at the end of the transfer
    transfer = (-c.a * hold_before + (1 + c.b3) * y_transfer - c.b3 * charge - c.b3 * part("c3_cm")
                - c.br * (part("cr_top_cm") - part("cr_bot_cm"))
                + c.b3 * part("c3_y") + c.br * part("cr_top_y") - c.br * part("cr_bot_out"))

    return transfer - y_transfer + held(now)


def dc_gains(capacitors: Capacitors = Capacitors()) -> dict[str, float]:
    """Each source's gain to vout at DC, from one cycle of the recursion held at a constant input."""
    gains = {}
    for name in WHITE + FLICKER + SWITCHES + SETTLED_SWITCHES:
        now = {name: 1.0}
        gains[name] = float(drive(now, held(now), capacitors)) / (1 - capacitors.a)
    return gains


def low_band(sources: Sources, capacitors: Capacitors = Capacitors(), fs: float = FS) -> tuple[float, float]:
    """white_out (one-sided V^2/Hz) and flicker_out (V^2, density flicker_out / f) at vout at low frequency."""
    gains = dc_gains(capacitors)
    white = WHITE + SWITCHES + SETTLED_SWITCHES
    white_out = 2 / fs * sum(sources.level(name) * gains[name] ** 2 for name in white)
    flicker_out = sum(sources.level(name) * gains[name] ** 2 for name in FLICKER)
    return white_out, flicker_out


def flicker_sequence(k: float, count: int, fs: float, rng: np.random.Generator) -> np.ndarray:
    """White Gaussian noise shaped to a one-sided density k / f over the record, with nothing at DC."""
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / fs)
    scale = np.zeros(len(frequency))
    # unit white noise has a one-sided density of 2 / fs
    scale[1:] = np.sqrt(k * fs / (2 * frequency[1:]))
    return np.fft.irfft(spectrum * scale, n=count)


def one_pole(inputs: np.ndarray, a: float) -> np.ndarray:
    """v[n] = a v[n-1] + inputs[n] from rest."""
    inputs = np.asarray(inputs, dtype=float)
    if a == 0 or len(inputs) == 0:
        return inputs.copy()

    # Within a block the sum runs over inputs scaled by a^-j, so the block is kept short enough
    # that a^-length stays under 1e150.
    length = int(min(1024, max(1, 150 * math.log(10) / -math.log(abs(a)))))
    blocks = -(-len(inputs) // length)
    padded = np.zeros(blocks * length)
    padded[:len(inputs)] = inputs
    rows = padded.reshape(blocks, length)

    # each block from rest
    steps = np.arange(length)
    local = np.cumsum(rows * a ** -steps, axis=1) * a ** steps

    # carry the state across blocks
    starts = np.zeros(blocks)
    carry = a ** length
    for block in range(1, blocks):
        starts[block] = carry * starts[block - 1] + local[block - 1, -1]
    output = local + starts[:, None] * a ** (steps + 1)
    return output.reshape(-1)[:len(inputs)]


def settle_cycles(a: float) -> int:
    """Cycles for the start from rest to fall under 1e-9."""
    if a == 0:
        return 1
    return int(math.ceil(math.log(1e-9) / math.log(abs(a)))) + 1


def simulate(sources: Sources, capacitors: Capacitors = Capacitors(), cycles: int = 1_000_000,
             fs: float = FS, seed: int = 1) -> np.ndarray:
    """vout's deviation at the end of phi1, one per cycle."""
    rng = np.random.default_rng(seed)
    settle = settle_cycles(capacitors.a)
    count = settle + cycles

    now = {}
    for name in WHITE + SWITCHES:
        if sources.level(name) > 0:
            now[name] = math.sqrt(sources.level(name)) * rng.standard_normal(count)
    for name in FLICKER:
        if sources.level(name) > 0:
            now[name] = flicker_sequence(sources.level(name), count, fs, rng)

    hold = np.zeros(count) + held(now)
    hold_before = np.concatenate([[0.0], hold[:-1]])
    inputs = np.zeros(count) + drive(now, hold_before, capacitors)
    return one_pole(inputs, capacitors.a)[settle:]


def model_vrms(sources: Sources, capacitors: Capacitors = Capacitors(), cycles: int = 1_000_000,
               fs: float = FS, seed: int = 1, low: float = LOW, high: float | None = None) -> float:
    """The rms of a simulated record over the periodogram's bins from low to high (fs/2 if None)."""
    high = fs / 2 if high is None else high
    frequency, power = record_spectrum(simulate(sources, capacitors, cycles, fs, seed), fs)
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.sum(power[band])))


def monte_carlo(true_vrms: float = 150e-6, cycles: int = 50, settle: int = 12, trials: int = 10000,
                seed: int = 1, limit: float = 250e-6, a: float = 0.5,
                flicker_share: float = FLICKER_SHARE) -> dict:
    """noise_vrms on synthetic records of true_vrms from 1 Hz to 500 kHz, through a one-pole stage.

    A white input runs through v[n] = a v[n-1] + (1 - a) u[n], and a 1/f part of flicker_share times
    true_vrms in rms is added at the output, as A2's would be. Each trial is read with the source's
    exact white_out and flicker_out.
    """
    if not 0 <= flicker_share < 1:
        raise ValueError(f"flicker share {flicker_share} is not between 0 and 1")
    if not 0 <= a < 1:
        raise ValueError(f"pole {a} is not between 0 and 1")

    # Split the true variance. The white part's 0 to 1 Hz sliver, 6e-6 of it at a = 0.5, is neglected.
    flicker_v2 = (flicker_share * true_vrms) ** 2
    white_v2 = true_vrms ** 2 - flicker_v2
    k = flicker_v2 / math.log(FS / 2 / LOW)
    input_v2 = white_v2 * (1 + a) / (1 - a)
    white_out = 2 * input_v2 / FS

    rng = np.random.default_rng(seed)
    span = settle + cycles

    # white part through the stage
    inputs = math.sqrt(input_v2) * rng.standard_normal((trials, span))
    records = np.empty((trials, span))
    state = np.zeros(trials)
    for n in range(span):
        state = a * state + (1 - a) * inputs[:, n]
        records[:, n] = state

    # The 1/f part is cut from one sequence of at least fs / low samples, so that it reaches
    # down to 1 Hz as the true figure assumes.
    length = max(trials * span, int(math.ceil(FS / LOW)))
    records += flicker_sequence(k, length, FS, rng)[:trials * span].reshape(trials, span)

    readings = np.array([noise_vrms(record[settle:], FS, white_out, k)["total_vrms"] for record in records])
    return {"failed_fraction": float(np.mean(readings > limit)), "mean_vrms": float(np.mean(readings)),
            "trials": trials}


# the Budgets section's rows
GROUPS = {
    "ktc_cds": ("c1_in", "c1_cm", "ct_dac", "ct_cm", "reset"),
    "ktc_lp": ("c3_cm", "c3_y", "cr_top_cm", "cr_bot_cm", "cr_top_y", "cr_bot_out"),
    "a1_thermal": ("a1_reset", "a1_transfer"),
    "a2_thermal": ("a2_transfer", "a2_hold"),
    "a1_flicker": ("flicker_a1",),
    "a2_flicker": ("flicker_a2",),
    "precharge": ("charge_out0", "charge_out1", "charge_o1"),
}


def shares(sources: Sources, capacitors: Capacitors = Capacitors(), cycles: int = 200_000,
           seed: int = 1) -> dict[str, float]:
    """The model's rms from 1 Hz to 500 kHz of each group of sources alone."""
    result = {}
    for group, names in GROUPS.items():
        alone = Sources(**{name: getattr(sources, name) for name in WHITE + FLICKER if name in names},
                        switches={name: sources.switches[name] for name in names if name in sources.switches})
        if all(alone.level(name) == 0 for name in names):
            result[group] = 0.0
            continue
        result[group] = model_vrms(alone, capacitors, cycles=cycles, seed=seed)
    return result


def model_reads(sources: Sources, capacitors: Capacitors = Capacitors(), stretches: int = 4000,
                cycles: int = 50, settle: int = 12, seed: int = 3) -> np.ndarray:
    """noise_vrms of the model's own record, cut into stretches as the bench reads the channel's."""
    if stretches < 1 or cycles < LEAST_RECORD or settle < 0:
        raise ValueError(f"{stretches} stretches of {cycles} cycles after {settle} is no reading")
    white_out, flicker_out = low_band(sources, capacitors)
    span = settle + cycles
    record = simulate(sources, capacitors, cycles=stretches * span, seed=seed)
    return np.array([noise_vrms(record[k * span + settle:(k + 1) * span], FS, white_out, flicker_out)["total_vrms"]
                     for k in range(stretches)])
