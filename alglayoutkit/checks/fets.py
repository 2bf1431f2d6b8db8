"""Transistors of a built cell, from Magic's flat extraction."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..devices import MimCap
from . import CheckError
from .resistors import MODELS as RESISTORS
from .units import read_ext, read_unit

KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
# the kit's passives that a cell of transistor rows may also hold; the checks pass them over
PASSIVES = (MimCap.model, *RESISTORS)


@dataclass(frozen=True)
class Fet:
    """One extracted transistor; x and y are the centre of its channel (um)."""

    kind: str
    gate: str
    source: str
    drain: str
    body: str
    w: float
    l: float
    x: float = 0.0
    y: float = 0.0

    @property
    def shorted(self) -> bool:
        return self.source == self.drain

    @property
    def dummy(self) -> bool:
        """Gate, source and drain all on its own body."""
        return self.gate == self.source == self.drain == self.body


def read_fets(folder: Path, cell: str, role: str = "switch") -> tuple[list[Fet], set[str]]:
    """Transistors and ports of a cell extracted in folder; role names the cell in a fault."""
    skip = PASSIVES if role == "cell" else ()
    extraction = read_ext(folder / f"{cell}.ext", read_unit(folder / "unit.txt"), skip)
    fets = []
    for device in extraction.devices:
        kind = KINDS.get(device.model)
        if kind is None:
            raise CheckError(f"{device.where}: device {device.model} is not a transistor of the {role}")
        if len(device.nets) != 3:
            raise CheckError(f"{device.where}: a transistor needs gate, source and drain, the line has {len(device.nets)} terminals")
        gate, source, drain = device.nets
        # Magic gives the channel's lower-left corner; the generators draw the gate
        # upright, so the channel is l across and w high
        x, y = device.x + device.l / 2, device.y + device.w / 2
        fets.append(Fet(kind, gate, source, drain, device.body, round(device.w, 4), round(device.l, 4),
                        round(x, 4), round(y, 4)))
    if not fets:
        raise CheckError("the layout holds no transistor")
    return fets, extraction.ports
