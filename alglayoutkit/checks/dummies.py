"""Dummy units of a built capacitor array: a full grid, a closed ring, every dummy on its net."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import CheckError, run_cells
from .units import Unit, read_units

# units are placed on the 5 nm grid, so a site's centres agree far closer than this
SITE_TOLERANCE_UM = 0.01


def axis(values: list[float], name: str) -> list[float]:
    """Positions of the grid lines; a centre within the tolerance of a line is on it."""
    positions: list[float] = []
    for value in sorted(values):
        if not positions or value - positions[-1] > SITE_TOLERANCE_UM:
            positions.append(value)
    gaps = [b - a for a, b in zip(positions, positions[1:])]
    if gaps and max(gaps) - min(gaps) > SITE_TOLERANCE_UM:
        raise CheckError(f"the {name} are not evenly spaced (pitch from {min(gaps):.3f} to {max(gaps):.3f} um), "
                         "so a whole line of units is missing or moved")
    return positions


def line_of(value: float, positions: list[float]) -> int:
    return min(range(len(positions)), key=lambda k: abs(positions[k] - value))


def faults(units: list[Unit], ports: set[str], dummy_net: str) -> tuple[str, list[str]]:
    """A summary line and one line for each fault found."""
    if not units:
        raise CheckError("the layout holds no unit capacitor")
    xs = axis([u.x for u in units], "columns")
    ys = axis([u.y for u in units], "rows")
    if len(xs) < 3 or len(ys) < 3:
        raise CheckError(f"{len(ys)} rows by {len(xs)} columns leave no core inside a ring")
    sites: dict[tuple[int, int], Unit] = {}
    for unit in units:
        site = line_of(unit.y, ys), line_of(unit.x, xs)
        if site in sites:
            raise CheckError(f"two units sit at row {site[0]} column {site[1]}")
        sites[site] = unit

    found = []
    if dummy_net not in ports:
        found.append(f"the dummy net {dummy_net} is not a port of the cell")
    last_row, last_col = len(ys) - 1, len(xs) - 1
    for row in range(len(ys)):
        for col in range(len(xs)):
            where = f"row {row} column {col} ({xs[col]:.3f}, {ys[row]:.3f} um)"
            unit = sites.get((row, col))
            if unit is None:
                found.append(f"no unit at {where}")
                continue
            on_ring = row in (0, last_row) or col in (0, last_col)
            dummy = unit.shorted or dummy_net in (unit.top, unit.bottom)
            if (on_ring or dummy) and not unit.top == unit.bottom == dummy_net:
                role = "ring dummy" if on_ring else "dummy"
                plates = f"shorted on {unit.top}" if unit.shorted else f"on {unit.top} and {unit.bottom}"
                found.append(f"{role} at {where} has its plates {plates}, not both on {dummy_net}")

    dummies = sum(1 for u in units if u.top == u.bottom == dummy_net)
    pitch_x = (xs[-1] - xs[0]) / last_col
    pitch_y = (ys[-1] - ys[0]) / last_row
    summary = (f"{len(ys)} rows by {len(xs)} columns at {pitch_x:.3f} by {pitch_y:.3f} um, "
               f"{len(units)} units, {dummies} dummies on {dummy_net}")
    return summary, found


def judge(cell: str, units: list[Unit], ports: set[str], dummy_net: str) -> tuple[bool, list[str]]:
    summary, found = faults(units, ports, dummy_net)
    lines = [f"dummies {cell}: {summary}"] + [f"dummies {cell}: {line}" for line in found]
    verdict = "FAIL" if found else "PASS"
    lines.append(f"check-dummies: {verdict} {cell}, {len(found)} fault{'' if len(found) == 1 else 's'}")
    return not found, lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-dummies")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--dummy-net", default="vss")
    args = parser.parse_args(argv)

    def judge_cell(cell: str) -> tuple[bool, list[str]]:
        units, ports = read_units(args.build / "checks" / cell, cell)
        return judge(cell, units, ports, args.dummy_net)

    return run_cells("check-dummies", args.cells, judge_cell)


if __name__ == "__main__":
    sys.exit(main())
