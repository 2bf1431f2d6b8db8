"""What the schematic-only blocks share: their name and kit, their ports, their devices."""

from __future__ import annotations

from pathlib import Path

from ..devices import Mosfet, check_kit
from ..netlist import Netlist
from ..tcl import LayoutError, quote


def whole(name: str, value: object, least: int = 1) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LayoutError(f"{name}: {value!r} must be a whole number of at least {least}")


class Block:
    name: str
    kit: str
    port_names: tuple[str, ...]

    def __post_init__(self):
        quote(self.name)
        check_kit(self.kit)

    @property
    def ports(self) -> list[str]:
        return list(self.port_names)

    def nfet(self, size) -> Mosfet:
        return Mosfet("n", size.w, size.l, "top", self.kit)

    def pfet(self, size) -> Mosfet:
        return Mosfet("p", size.w, size.l, "top", self.kit)

    @staticmethod
    def stack(n: Netlist, device: Mosfet, name: str, drain: str, gate: str, source: str, body: str,
              count: int) -> None:
        """count devices in series from source to drain on one gate, NAME_0 at the source."""
        nodes = [source] + [f"{name}_{k}" for k in range(1, count)] + [drain]
        for k in range(count):
            n.add(device.spice(f"{name}_{k}", nodes[k + 1], gate, nodes[k], body))

    def build(self, root: Path) -> None:
        self.netlist().write(root / "spice" / f"{self.name}.spice")
