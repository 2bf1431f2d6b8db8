"""Resistor segments of a built cell, and the resistors they join into, from Magic's flat extraction."""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import CheckError
from .units import read_ext, read_unit

MODELS = ("sky130_fd_pr__res_xhigh_po_0p69",)


@dataclass(frozen=True)
class Segment:
    """One extracted resistor body: its two ends, its substrate, its length and Magic's point for it (um)."""

    model: str
    a: str
    b: str
    body: str
    l: float
    x: float
    y: float

    @property
    def shorted(self) -> bool:
        return self.a == self.b

    @property
    def dummy(self) -> bool:
        """Both ends on its own substrate net."""
        return self.a == self.b == self.body


@dataclass
class Segments:
    segments: list[Segment]
    ports: set[str]
    # nets of the cell's other devices, with how often each is a terminal
    elsewhere: Counter


def read_segments(folder: Path, cell: str) -> Segments:
    """Resistor segments, ports and the other devices' nets of a cell extracted in folder."""
    extraction = read_ext(folder / f"{cell}.ext", read_unit(folder / "unit.txt"))
    segments, elsewhere = [], Counter()
    for device in extraction.devices:
        if device.model not in MODELS:
            elsewhere.update(device.nets)
            continue
        if len(device.nets) != 3:
            raise CheckError(f"{device.where}: a resistor needs its body region and two ends, "
                             f"the line has {len(device.nets)} terminals")
        a, b = sorted(device.nets[1:])
        segments.append(Segment(device.model, a, b, device.body, round(device.l, 4),
                                round(device.x, 4), round(device.y, 4)))
    if not segments:
        raise CheckError("the layout holds no resistor segment")
    return Segments(segments, extraction.ports, elsewhere)


def resistors(found: Segments) -> list[list[Segment]]:
    """Segments in series, joined where a net meets two segment ends and nothing else.

    Dummies and shorted segments are left out: they join nothing.
    """
    live = [s for s in found.segments if not s.shorted]
    ends = Counter(net for s in live for net in (s.a, s.b))
    joints = {net for net, count in ends.items()
              if count == 2 and net not in found.ports and net not in found.elsewhere}
    owner = list(range(len(live)))

    def root(k: int) -> int:
        while owner[k] != k:
            owner[k] = owner[owner[k]]
            k = owner[k]
        return k

    first: dict[str, int] = {}
    for k, segment in enumerate(live):
        for net in (segment.a, segment.b):
            if net not in joints:
                continue
            if net in first:
                owner[root(k)] = root(first[net])
            else:
                first[net] = k
    groups: dict[int, list[Segment]] = {}
    for k, segment in enumerate(live):
        groups.setdefault(root(k), []).append(segment)
    return sorted(groups.values(), key=lambda g: (min(s.x for s in g), min(s.y for s in g)))


def terminals(chain: list[Segment]) -> tuple[str, ...]:
    """The nets at a resistor's two ends, in name order."""
    ends = Counter(net for s in chain for net in (s.a, s.b))
    return tuple(sorted(net for net, count in ends.items() if count == 1))
