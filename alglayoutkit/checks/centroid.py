"""Centroid coincidence of the unit groups of a built capacitor array, of the devices of a transistor cell, and of the resistors of a ladder."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import CheckError, run_cells
from .fets import Fet, read_fets
from .resistors import Segment, read_segments, resistors, terminals
from .units import Unit, read_units
from ..primitives.resarray import UNIT_SEGMENTS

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


def worst(found: list):
    """The group, device or resistor farthest from its centroid."""
    return max(found, key=lambda g: g.offset_um)


def closing(cell: str, found: list, lines: list[str], limit_um: float, kind: str = "") -> tuple[bool, list[str]]:
    far = worst(found)
    passed = far.offset_um <= limit_um
    verdict = "PASS" if passed else "FAIL"
    lines.append(f"check-centroid: {verdict} {cell}, worst {kind}{far.name} at {far.offset_um:.3f} um (limit {limit_um} um)")
    return passed, lines


def judge(cell: str, found: list[GroupCentroid], limit_um: float = LIMIT_UM) -> tuple[bool, list[str]]:
    lines = []
    for g in found:
        count = f"{g.units} unit{'s' if g.units > 1 else ''}"
        lines.append(f"centroid {cell} {g.name}: {count}, {g.cap_ff:.1f} fF, {g.offset_um:.3f} um from the array's centroid")
    return closing(cell, found, lines, limit_um)


@dataclass(frozen=True)
class DeviceCentroid:
    kind: str
    name: str
    fingers: int
    w: float
    l: float
    offset_um: float


def device_name(fet: Fet) -> str:
    """Kind, then drain/gate/source; Magic's order of source and drain is its own, so they go in name order."""
    first, second = sorted((fet.drain, fet.source))
    return f"{fet.kind}fet {first}/{fet.gate}/{second}"


def fet_centre(fets: list[Fet]) -> tuple[float, float]:
    total = sum(f.w for f in fets)
    return sum(f.w * f.x for f in fets) / total, sum(f.w * f.y for f in fets) / total


def fet_offsets(fets: list[Fet]) -> list[DeviceCentroid]:
    """Distance of each device's width-weighted centroid from that of all fingers of its kind and size.

    A device is the fingers on one gate between the same two nets; dummies are left out.
    Each finger size has its own centroid: the cascodes of a mirror are drawn at another
    length in a row of their own, and match each other, not the bottom devices. A device of
    one finger has no centroid to place, so it counts in its size's centroid but is not judged:
    a lone bias device passes, and a reference finger off the centre moves the others.
    """
    fingers = [f for f in fets if not f.dummy]
    if not fingers:
        raise CheckError("the layout holds no transistor but dummies")
    sizes: dict[tuple[str, float, float], list[Fet]] = {}
    for fet in fingers:
        sizes.setdefault((fet.kind, fet.w, fet.l), []).append(fet)
    found = []
    for (kind, w, l), members in sizes.items():
        centre_x, centre_y = fet_centre(members)
        devices: dict[str, list[Fet]] = {}
        for fet in members:
            devices.setdefault(device_name(fet), []).append(fet)
        for name, own in devices.items():
            if len(own) < 2:
                continue
            x, y = fet_centre(own)
            found.append(DeviceCentroid(kind, name, len(own), round(sum(f.w for f in own), 4), l,
                                        math.hypot(x - centre_x, y - centre_y)))
    return sorted(found, key=lambda d: (d.name, d.l))


def judge_fets(cell: str, found: list[DeviceCentroid], limit_um: float = LIMIT_UM) -> tuple[bool, list[str]]:
    if not found:
        raise CheckError("the layout holds no device of more than one finger")
    lines = []
    for d in found:
        lines.append(f"centroid {cell} {d.name}: {d.fingers} fingers, {d.w:g} um wide at l {d.l:g} um, "
                     f"{d.offset_um:.3f} um from the centroid of the {d.kind}fet fingers of that size")
    return closing(cell, found, lines, limit_um)


@dataclass(frozen=True)
class ResistorCentroid:
    name: str
    segments: int
    l: float
    offset_um: float


def resistor_offsets(chains: list[list[Segment]]) -> list[ResistorCentroid]:
    """Distance of each resistor's centroid from that of all live segments of its model and length.

    A resistor is the segments in series between two nets; dummies are left out. A resistor
    of one unit (its segments side by side) has no centroid to place, so it counts in the
    centroid of its size but is not judged, as a device of one finger is not.
    """
    sizes: dict[tuple[str, float], list[list[Segment]]] = {}
    for chain in chains:
        for size in {(s.model, s.l) for s in chain}:
            sizes.setdefault(size, []).append([s for s in chain if (s.model, s.l) == size])
    found = []
    for (model, l), members in sizes.items():
        every = [s for chain in members for s in chain]
        centre_x, centre_y = segment_centre(every)
        for chain in members:
            if len(chain) <= UNIT_SEGMENTS:
                continue
            x, y = segment_centre(chain)
            ends = terminals(chain)
            name = "/".join(ends) if ends else f"loop at x {chain[0].x:.3f} um"
            found.append(ResistorCentroid(name, len(chain), l, math.hypot(x - centre_x, y - centre_y)))
    return sorted(found, key=lambda r: (r.name, r.l))


def segment_centre(segments: list[Segment]) -> tuple[float, float]:
    return (sum(s.x for s in segments) / len(segments), sum(s.y for s in segments) / len(segments))


def judge_resistors(cell: str, found: list[ResistorCentroid], limit_um: float = LIMIT_UM) -> tuple[bool, list[str]]:
    if not found:
        raise CheckError(f"the layout holds no resistor of more than {UNIT_SEGMENTS} segments")
    lines = []
    for r in found:
        lines.append(f"centroid {cell} res {r.name}: {r.segments} segments of l {r.l:g} um, "
                     f"{r.offset_um:.3f} um from the centroid of the segments of that length")
    return closing(cell, found, lines, limit_um, "res ")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-centroid")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--kind", choices=("array", "fets", "resistors"), default="array")
    args = parser.parse_args(argv)

    def judge_cell(cell: str) -> tuple[bool, list[str]]:
        folder = args.build / "checks" / cell
        if args.kind == "fets":
            fets, _ = read_fets(folder, cell, role="cell")
            return judge_fets(cell, fet_offsets(fets))
        if args.kind == "resistors":
            return judge_resistors(cell, resistor_offsets(resistors(read_segments(folder, cell))))
        units, _ = read_units(folder, cell)
        return judge(cell, offsets(units))

    return run_cells("check-centroid", args.cells, judge_cell)


if __name__ == "__main__":
    sys.exit(main())
