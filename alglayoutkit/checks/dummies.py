"""Dummies of a built cell: the full ring of a capacitor array, both sides of a switch, and both ends of every row of transistor fingers or resistor segments."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import CheckError, run_cells
from .fets import Fet, read_fets
from .resistors import Segments, read_segments
from .units import Unit, read_units

# units and fingers are placed on the 5 nm grid, so a site's or a row's centres agree far closer than this
SITE_TOLERANCE_UM = 0.01
# a switch's dummies add up to half its width, within the 1% that LVS allows a size
HALF_TOLERANCE = 0.01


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
    return verdict(cell, *faults(units, ports, dummy_net))


def inverted(fets: list[Fet]) -> dict[str, set[str]]:
    """Outputs of the inverters in the cell, by their input net."""
    def pulls(kind):
        rails = {f.body for f in fets if f.kind == kind}
        found = set()
        for f in fets:
            others = {f.source, f.drain} - rails
            if f.kind == kind and not f.shorted and len(others) == 1:
                found.add((f.gate, others.pop()))
        return found

    outputs: dict[str, set[str]] = {}
    for gate, out in pulls("n") & pulls("p"):
        outputs.setdefault(gate, set()).add(out)
    return outputs


def switch_faults(fets: list[Fet], ports: set[str]) -> tuple[str, list[str]]:
    """A summary line and one line for each fault of the switch's dummies."""
    supplies = {f.body for f in fets}
    fingers = [f for f in fets if not f.shorted and not {f.source, f.drain} & supplies]
    dummies = [f for f in fets if f.shorted and f.source not in supplies]
    if not fingers:
        raise CheckError("the layout holds no switch transistor")
    drives = inverted(fets)

    found, parts, placed = [], [], []
    for kind in ("n", "p"):
        group = [f for f in fingers if f.kind == kind]
        if not group:
            continue
        name = f"{kind}fet"
        gates = sorted({f.gate for f in group})
        sides = sorted({f.source for f in group} | {f.drain for f in group})
        lengths = sorted({f.l for f in group})
        if len(gates) != 1 or len(sides) != 2 or len(lengths) != 1:
            found.append(f"the {name} switch fingers have gates {', '.join(gates)} and join {', '.join(sides)}, "
                         "not one gate between two sides")
            continue
        gate, length = gates[0], lengths[0]
        width = sum(f.w for f in group)
        parts.append(f"{name} switch {width:g} um on {sides[0]} and {sides[1]}, gate {gate}")
        for side in sides:
            if side not in ports:
                found.append(f"side {side} of the {name} switch is not a port")
            mine = [d for d in dummies if d.kind == kind and d.source == side]
            placed += mine
            if not mine:
                found.append(f"no {name} dummy on side {side}")
                continue
            total = sum(d.w for d in mine)
            if abs(total / (width / 2) - 1) > HALF_TOLERANCE:
                found.append(f"the {name} dummies on {side} are {total:g} um wide, not half of the switch's {width:g} um")
            for d in mine:
                if d.l != length:
                    found.append(f"a {name} dummy on {side} is {d.l:g} um long, the switch {length:g} um")
                if d.gate not in drives.get(gate, set()):
                    found.append(f"a {name} dummy on {side} is gated by {d.gate}, not by an inverter of the switch gate {gate}")
    for d in dummies:
        if d not in placed:
            found.append(f"a shorted {d.kind}fet on {d.source} lies on no side of a switch")
    summary = "; ".join(parts) + f"; {len(dummies)} dummies" if parts else f"{len(dummies)} dummies"
    return summary, found


def rows_of(items: list, kind=lambda item: None) -> list[list]:
    """Items of one kind whose centres agree in y, bottom to top, each row left to right."""
    rows: list[list] = []
    for item in sorted(items, key=lambda i: (i.y, i.x)):
        # rows are kept in order of their lowest centre, so only the last of a kind can take this one
        row = next((r for r in reversed(rows) if kind(r[0]) == kind(item)), None)
        if row is None or item.y - row[0].y > SITE_TOLERANCE_UM:
            rows.append([item])
        else:
            row.append(item)
    for row in rows:
        row.sort(key=lambda i: i.x)
    return rows


def fet_rows(fets: list[Fet]) -> list[list[Fet]]:
    """Fingers of one kind whose centres agree in y, bottom to top, each row left to right."""
    return rows_of(fets, lambda f: f.kind)


def fet_faults(fets: list[Fet], ports: set[str]) -> tuple[str, list[str]]:
    """A summary line and one line for each fault of the dummies at the row ends."""
    if not fets:
        raise CheckError("the layout holds no transistor")
    rows = fet_rows(fets)
    found = []
    for body in sorted({f.body for f in fets}):
        if body not in ports:
            found.append(f"the body net {body} is not a port of the cell")
    for number, row in enumerate(rows):
        where = f"row {number} ({row[0].kind}fet at y {row[0].y:.3f} um)"
        ends = [("left end", row[0]), ("right end", row[-1])] if len(row) > 1 else [("only finger", row[0])]
        for end, fet in ends:
            if not fet.dummy:
                found.append(f"{where}: the {end} at x {fet.x:.3f} um is no dummy: gate {fet.gate}, "
                             f"source {fet.source}, drain {fet.drain}, body {fet.body}")
        for fet in row[1:-1]:
            if fet.shorted and fet.source == fet.body and fet.gate != fet.body:
                found.append(f"{where}: the dummy at x {fet.x:.3f} um has its gate on {fet.gate}, not on its body {fet.body}")
        sizes = sorted({(f.w, f.l) for f in row if not f.dummy})
        if len(sizes) > 1:
            found.append(f"{where}: the fingers are of {len(sizes)} sizes, "
                         + ", ".join(f"{w:g} by {l:g} um" for w, l in sizes))
        elif sizes:
            w, l = sizes[0]
            for fet in row:
                if fet.dummy and (fet.w, fet.l) != (w, l):
                    found.append(f"{where}: the dummy at x {fet.x:.3f} um is {fet.w:g} by {fet.l:g} um (w by l), "
                                 f"the row's fingers {w:g} by {l:g} um")

    dummies = sum(1 for f in fets if f.dummy)
    summary = "; ".join(f"row {n}: {len(r)} {r[0].kind}fet fingers at y {r[0].y:.3f} um" for n, r in enumerate(rows))
    summary += f"; {dummies} dumm{'y' if dummies == 1 else 'ies'}"
    return summary, found


def resistor_faults(extracted: Segments) -> tuple[str, list[str]]:
    """A summary line and one line for each fault of the dummies at the ends of the resistor rows."""
    rows = rows_of(extracted.segments)
    found = []
    for body in sorted({s.body for s in extracted.segments}):
        if body not in extracted.ports:
            found.append(f"the substrate net {body} of the resistors is not a port of the cell")
    for number, row in enumerate(rows):
        where = f"resistor row {number} (y {row[0].y:.3f} um)"
        ends = [("left end", row[0]), ("right end", row[-1])] if len(row) > 1 else [("only segment", row[0])]
        for end, segment in ends:
            if not segment.dummy:
                found.append(f"{where}: the {end} at x {segment.x:.3f} um is no dummy: ends {segment.a} "
                             f"and {segment.b}, substrate {segment.body}")
        for segment in row:
            if segment.shorted and not segment.dummy:
                found.append(f"{where}: the segment at x {segment.x:.3f} um is shorted on {segment.a}, "
                             f"not a dummy on its substrate {segment.body}")
        sizes = sorted({(s.model, s.l) for s in row})
        if len(sizes) > 1:
            found.append(f"{where}: the segments are of {len(sizes)} sizes, "
                         + ", ".join(f"{model} of l {l:g} um" for model, l in sizes))
    dummies = sum(1 for s in extracted.segments if s.dummy)
    summary = "; ".join(f"resistor row {n}: {len(r)} segments at y {r[0].y:.3f} um" for n, r in enumerate(rows))
    summary += f"; {dummies} dumm{'y' if dummies == 1 else 'ies'}"
    return summary, found


def verdict(cell: str, summary: str, found: list[str]) -> tuple[bool, list[str]]:
    lines = [f"dummies {cell}: {summary}"] + [f"dummies {cell}: {line}" for line in found]
    state = "FAIL" if found else "PASS"
    lines.append(f"check-dummies: {state} {cell}, {len(found)} fault{'' if len(found) == 1 else 's'}")
    return not found, lines


def judge_switch(cell: str, fets: list[Fet], ports: set[str]) -> tuple[bool, list[str]]:
    return verdict(cell, *switch_faults(fets, ports))


def judge_fets(cell: str, fets: list[Fet], ports: set[str]) -> tuple[bool, list[str]]:
    return verdict(cell, *fet_faults(fets, ports))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="check-dummies")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--kind", choices=("array", "switch", "fets", "resistors"), default="array")
    parser.add_argument("--dummy-net", default="vss", help="the net of an array's dummies")
    args = parser.parse_args(argv)

    def judge_cell(cell: str) -> tuple[bool, list[str]]:
        folder = args.build / "checks" / cell
        if args.kind == "switch":
            return judge_switch(cell, *read_fets(folder, cell))
        if args.kind == "fets":
            return judge_fets(cell, *read_fets(folder, cell, role="cell"))
        if args.kind == "resistors":
            return verdict(cell, *resistor_faults(read_segments(folder, cell)))
        units, ports = read_units(folder, cell)
        return judge(cell, units, ports, args.dummy_net)

    return run_cells("check-dummies", args.cells, judge_cell)


if __name__ == "__main__":
    sys.exit(main())
