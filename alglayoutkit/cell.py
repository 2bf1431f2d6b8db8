"""A cell that draws itself into one Magic script and writes its own netlist."""

from __future__ import annotations

from pathlib import Path

from .tcl import TclScript


class Cell:
    name: str

    def layout(self, gds_path: str) -> TclScript:
        s = TclScript(self.name)
        self.draw(s)
        s.finish(gds_path)
        return s

    def build(self, root: Path) -> None:
        self.layout(f"../gds/{self.name}.gds").write(root / "mag" / f"{self.name}.tcl")
        self.netlist().write(root / "spice" / f"{self.name}.spice")

    def parts(self) -> list["Cell"]:
        """The primitives drawn in this cell, which our layout checks judge."""
        return [self]
