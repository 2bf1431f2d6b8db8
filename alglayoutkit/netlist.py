"""The cell's own SPICE netlist, written from its device list."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .tcl import LayoutError, quote


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)

    def __post_init__(self):
        quote(self.cell)
        if len(set(self.ports)) != len(self.ports):
            raise LayoutError(f"ports of {self.cell} repeat a name: {self.ports}")
        for port in self.ports:
            quote(port)

    def add(self, line: str) -> None:
        if " m=" in line.lower():
            raise LayoutError(f"m= on a device line of {self.cell}: repeat the instance")
        self.lines.append(line)

    def text(self) -> str:
        head = [
            f"* {self.cell}: written by alglayoutkit from its device list",
            f".subckt {self.cell} {' '.join(self.ports)}",
        ]
        return "\n".join(head + self.lines + [".ends", ""])

    def write(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
