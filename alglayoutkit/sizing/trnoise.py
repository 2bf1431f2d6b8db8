"""trnoise sources for the channel's noise bench, fitted to .noise spectra of its static pieces.

A source is a white level plus a 1/f part, both one-sided densities in V^2/Hz. ngspice draws a
trnoise source's white part as Gaussian samples of rms NA every NT, linearly interpolated, whose
density is 2 NA^2 NT sinc^4(f NT). Its 1/f part (NALPHA = 1) is Kasdin's filtered sequence with
density NAMP^2 / (pi f) whatever NT is. Both were checked on a 200 us run (doc/channel.md, Noise).

Through a single pole at RC = NT the sinc^4 leaves only 0.66 of the variance, so a switch's
source is raised by the inverse of step_share for its own RC and step.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LEAST_POINTS = 5


class NoiseError(ValueError):
    """A spectrum we cannot read or fit."""


@dataclass(frozen=True)
class Fit:
    """A one-sided density white * (1 + corner_hz / f)."""

    white: float
    corner_hz: float = 0.0

    def __post_init__(self):
        if not (math.isfinite(self.white) and self.white > 0):
            raise NoiseError(f"white level {self.white} is not a positive number")
        if not (math.isfinite(self.corner_hz) and self.corner_hz >= 0):
            raise NoiseError(f"1/f corner {self.corner_hz} is not a number at least 0")

    @property
    def flicker(self) -> float:
        """K of the 1/f part K / f, in V^2."""
        return self.white * self.corner_hz

    def density(self, frequency):
        return self.white * (1 + self.corner_hz / np.asarray(frequency, dtype=float))

    def variance(self, low: float, high: float) -> float:
        """Integral of the density from low to high."""
        if not 0 < low < high:
            raise NoiseError(f"band {low} to {high} Hz is empty or reaches 0 Hz")
        return self.white * (high - low) + self.flicker * math.log(high / low)

    def scaled(self, factor: float) -> "Fit":
        return Fit(self.white * factor, self.corner_hz)


def read_spectrum(path: Path | str, least: int = LEAST_POINTS) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and density in V^2/Hz from wrdata of a frequency vector and a spectrum in V/rtHz.

    The file has a header line of vector names (wr_vecnames) and one scale column (wr_singlescale).
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no spectrum")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")

    if not re.match(r"^\s*[A-Za-z]", lines[0]):
        raise NoiseError(f"{path}: no header line of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: {len(fields)} columns, not 2")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()}") from None

    if len(rows) < least:
        raise NoiseError(f"{path}: {len(rows)} points, fewer than {least}")
    frequency, amplitude = np.array(rows).T
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(amplitude)):
        raise NoiseError(f"{path}: a point is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: a density is not positive")
    return frequency, amplitude ** 2


def fit(frequency, density, white_band: tuple[float, float], flicker_band: tuple[float, float] | None = None,
        weight=None, least: int = LEAST_POINTS, rounds: int = 50) -> Fit:
    """White level and 1/f corner of a density.

    The white level is the density less its 1/f part, averaged over white_band with weight (the
    closed-loop |H|^2 of an op-amp piece, so that the level holds the sampled variance). The 1/f
    part K / f holds the variance of the density less the white level over flicker_band. Without
    flicker_band the fit is white alone.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    w = np.ones_like(f) if weight is None else np.asarray(weight, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.shape != w.shape:
        raise NoiseError("frequency, density and weight differ in shape")
    if len(f) < least:
        raise NoiseError(f"{len(f)} points, fewer than {least}")
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(np.isfinite(w)) and np.all(w > 0)):
        raise NoiseError("a density or weight is not a positive number")
    for band in (white_band, flicker_band):
        if band is None:
            continue
        inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
        if np.count_nonzero(inside) < least:
            raise NoiseError(f"{np.count_nonzero(inside)} points from {band[0]:g} to {band[1]:g} Hz, "
                             f"fewer than {least}")

    if np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies are not rising")
    if flicker_band is not None and flicker_band[1] > white_band[0]:
        raise NoiseError(f"the 1/f band ends at {flicker_band[1]:g} Hz, above the white band's start")

    weighted = integrate(f, s * w, *white_band)
    weight_total = integrate(f, w, *white_band)
    weight_over_f = integrate(f, w / f, *white_band)
    white, k = weighted / weight_total, 0.0
    if flicker_band is not None:
        total = integrate(f, s, *flicker_band)
        span, octaves = flicker_band[1] - flicker_band[0], math.log(flicker_band[1] / flicker_band[0])
        for _ in range(rounds):
            k = max(0.0, (total - white * span) / octaves)
            white = (weighted - k * weight_over_f) / weight_total
    if not white > 0:
        raise NoiseError(f"the white level comes out at {white:g}")
    return Fit(float(white), float(k / white))


def integrate(frequency, density, low: float, high: float) -> float:
    """Integral of a sampled density from low to high, each interval taken as a power law."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies are not positive and rising, or differ in shape from the density")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or not low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > low) & (f < high)
    points = np.concatenate([[low], f[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(f), np.log(s)))

    total = 0.0
    for f0, f1, s0, s1 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def kt_over_c(capacitance: float, temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN) / capacitance


def switch_source(white: Fit, variance: float, capacitance: float, temp_c: float) -> tuple[Fit, float]:
    """A switch's source, raised so that it gives at least kT/C; returns it and the factor used."""
    if not (variance > 0 and capacitance > 0):
        raise NoiseError("a switch needs a positive variance and capacitance")
    factor = max(1.0, kt_over_c(capacitance, temp_c) / variance)
    return white.scaled(factor), factor


def step_share(rc: float, step: float) -> float:
    """Variance through one pole RC of a linearly interpolated white source of step NT, over that of white."""
    if not (rc > 0 and step > 0):
        raise NoiseError(f"RC {rc} and step {step} must be positive")
    # x = tan(theta) / (2 pi RC/NT) puts the pole's width on an even grid at any ratio
    theta = np.linspace(0.0, math.pi / 2, 400_001)[:-1]
    x = np.tan(theta) / (2 * math.pi * rc / step)
    return float(2 / math.pi * np.trapezoid(np.sinc(x) ** 4, theta))


def trnoise_args(source: Fit, step: float) -> tuple[float, float, float, float]:
    """NA, NT, NALPHA and NAMP of the trnoise source that draws this density."""
    if not step > 0:
        raise NoiseError(f"trnoise step {step} is not positive")
    amplitude = math.sqrt(source.white / (2 * step))
    if source.flicker > 0:
        return amplitude, step, 1.0, math.sqrt(math.pi * source.flicker)
    return amplitude, step, 0.0, 0.0


def source_line(name: str, plus: str, minus: str, dc: float, source: Fit | None, step: float) -> str:
    """A voltage source line; with no source, zero amplitude at the same step for the floor run."""
    if source is None:
        args = (0.0, step, 0.0, 0.0)
    else:
        args = trnoise_args(source, step)
    text = " ".join(f"{value:.6g}" for value in args)
    return f"v{name} {plus} {minus} dc {dc:g} trnoise({text})"
