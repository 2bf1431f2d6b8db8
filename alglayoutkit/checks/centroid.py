"""Centroid coincidence of the unit groups of a built capacitor array."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import CheckError, run_cells
from .units import Unit, read_units

LIMIT_UM = 0.05
DUMMIES = "dummies"


@dataclass(frozen=True)
class GroupCentroid:
    name: str
    units: int
    cap_ff: float
    offset_um: float


def group_name(unit: Unit) -> str:
    return DUMMIES if unit.shorted else f"{unit.top}/{unit.bottom}"


def weighted_centre(units: list[Unit]) -> tuple[float, float]:
    total = sum(u.cap_ff for u in units)
    return sum(u.cap_ff * u.x for u in units) / total, sum(u.cap_ff * u.y for u in units) / total


def offsets(units: list[Unit]) -> list[GroupCentroid]:
    """Distance of each group's capacitance-weighted centroid from the array's."""
    if not units:
        raise CheckError("the layout holds no unit capacitor")
    array_x, array_y = weighted_centre(units)
    groups: dict[str, list[Unit]] = {}
    for unit in units:
        groups.setdefault(group_name(unit), []).append(unit)
    found = []
    for name, members in groups.items():
        x, y = weighted_centre(members)
        found.append(GroupCentroid(name, len(members), sum(u.cap_ff for u in members),
                                   math.hypot(x - array_x, y - array_y)))
    return sorted(found, key=lambda g: (g.name == DUMMIES, g.name))


def worst(found: list[GroupCentroid]) -> GroupCentroid:
    return max(found, key=lambda g: g.offset_um)


def judge(cell: str, found: list[GroupCentroid], limit_um: float = LIMIT_UM) -> tuple[bool, list[str]]:
    lines = []
    for g in found:
        count = f"{g.units} unit{'s' if g.units > 1 else ''}"
        lines.append(f"centroid {cell} {g.name}: {count}, {g.cap_ff:.1f} fF, {g.offset_um:.3f} um from the array's centroid")
    far = worst(found)
    passed = far.offset_um <= limit_um
    verdict = "PASS" if passed else "FAIL"
    lines.append(f"check-centroid: {verdict} {cell}, worst {far.name} at {far.offset_um:.3f} um (limit {limit_um} um)")
    return passed, lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-centroid")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build", type=Path)
    args = parser.parse_args(argv)

    def judge_cell(cell: str) -> tuple[bool, list[str]]:
        units, _ = read_units(args.build / "checks" / cell, cell)
        return judge(cell, offsets(units))

    return run_cells("check-centroid", args.cells, judge_cell)


if __name__ == "__main__":
    sys.exit(main())
