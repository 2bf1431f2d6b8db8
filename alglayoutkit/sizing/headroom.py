"""Headroom of the op-amp's first-stage devices over vdsat, from the runs of benches/opamp/cascode_op.sp."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8")
# the NMOS cascodes must stay this far over vdsat at every corner and crossing
CASCODES = ("m3", "m4")
LIMIT_MV = 50.0

FIGURE = re.compile(r"^(m\d+)_margin_mv = (.*)$")


class HeadroomError(ValueError):
    """Runs that cannot be read."""


def read_log(log: Path) -> dict[str, float]:
    """Each device's vds less vdsat (mV) as one run printed it."""
    margins: dict[str, float] = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        device, text = match.groups()
        if device in margins:
            raise HeadroomError(f"{log}: {device} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise HeadroomError(f"{log}: {device} margin {text!r} is not a number") from None
        if not math.isfinite(value):
            raise HeadroomError(f"{log}: {device} margin {text!r} is not a number")
        margins[device] = value
    missing = [d for d in DEVICES if d not in margins]
    if missing:
        raise HeadroomError(f"{log} prints no margin for {', '.join(missing)}")
    return margins


def read_runs(folders: list[Path]) -> dict[str, dict[str, float]]:
    """Margins by corner from the bench's run folders; mismatch samples are left out."""
    runs: dict[str, dict[str, float]] = {}
    for folder in folders:
        logs = sorted(folder.glob("*/run.log"))
        if not logs:
            raise HeadroomError(f"{folder} holds no run of cascode_op")
        for log in logs:
            corner = log.parent.name
            if "sample" in corner:
                continue
            margins = read_log(log)
            # a corner that two configurations share must read the same
            if corner in runs and runs[corner] != margins:
                raise HeadroomError(f"corner {corner} reads differently in two runs")
            runs[corner] = margins
    return runs


def least(runs: dict[str, dict[str, float]], devices: tuple[str, ...] = CASCODES) -> tuple[float, str, str]:
    """The smallest margin of these devices, with its corner and device."""
    if not runs:
        raise HeadroomError("no run to judge")
    return min((margins[d], corner, d) for corner, margins in runs.items() for d in devices)


def judge(runs: dict[str, dict[str, float]], limit_mv: float = LIMIT_MV) -> tuple[bool, str]:
    value, corner, device = least(runs)
    passed = value >= limit_mv
    verdict = "PASS" if passed else "FAIL"
    return passed, (f"headroom: {verdict}, least {device} at {corner} {value:.1f} mV over vdsat "
                    f"(at least {limit_mv:g} mV on {' and '.join(CASCODES)})")


def table(runs: dict[str, dict[str, float]]) -> list[str]:
    lines = ["| corner | " + " | ".join(DEVICES) + " |", "|---|" + "---|" * len(DEVICES)]
    for corner, margins in runs.items():
        lines.append(f"| {corner} | " + " | ".join(f"{margins[d]:.0f}" for d in DEVICES) + " |")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="headroom")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the cascode_op bench")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.runs)
        passed, line = judge(runs)
    except (HeadroomError, OSError) as error:
        print(f"headroom: FAIL, cannot judge: {error}")
        return 1
    print("\n".join(table(runs)))
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
