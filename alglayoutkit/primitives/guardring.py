"""Guard rings: a p-tap ring, and an n-well ring with n-tap outside it."""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Protocol

from ..cell import Cell
from ..devices import check_kit, positive
from ..netlist import Netlist
from ..tcl import LayoutError, Rect, TclScript, quote

# ring geometry (um)
TAP_W = 0.5
CLEARANCE = 0.6
WELL_GAP = 0.4
WELL_W = 0.9
WELL_ENCLOSURE = 0.2
CONTACT_INSET = 0.165
LI_INSET = 0.05
M1_INSET = 0.1
LABEL_W = 0.5

TAPS = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}


def sides(outer: Rect, width: float) -> list[Rect]:
    """Bottom, top, left and right of a band inside outer; bottom and top run the full length."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0, outer.x0 + width, outer.y1),
        Rect(outer.x1 - width, outer.y0, outer.x1, outer.y1),
    ]


def tap_ring(s: TclScript, kind: str, outer: Rect, net: str) -> None:
    """A tap band with its contacts, local interconnect and metal1, labelled on the bottom side."""
    diffusion, contact = TAPS[kind]
    for side in sides(outer, TAP_W):
        s.paint(diffusion, side)
        s.paint(contact, side.grown(-CONTACT_INSET))
        s.paint("li", side.grown(-LI_INSET))
        s.paint("mcon", side.grown(-CONTACT_INSET))
        s.paint("m1", side.grown(-M1_INSET))
    x0 = outer.x0 + TAP_W + M1_INSET
    s.label(net, "m1", Rect(x0, outer.y0 + M1_INSET, x0 + LABEL_W, outer.y0 + TAP_W - M1_INSET))


@dataclass
class GuardRing(Cell):
    """A p-tap ring CLEARANCE outside the guarded area, and an n-well ring outside that."""

    name: str = "guardring"
    inner: Rect = field(default_factory=lambda: Rect(0.0, 0.0, 10.0, 10.0))
    p_net: str = "vsub"
    n_net: str = "vnw"
    kit: str = "sky130A"

    def __post_init__(self):
        for text in (self.name, self.p_net, self.n_net):
            quote(text)
        check_kit(self.kit)
        if self.p_net == self.n_net:
            raise LayoutError(f"the p-tap and n-well rings need nets of their own, not both {self.p_net}")
        for extent in (self.inner.width, self.inner.height):
            positive("guarded area", extent)

    @property
    def ports(self) -> list[str]:
        return [self.p_net, self.n_net]

    @property
    def p_outer(self) -> Rect:
        return self.inner.grown(CLEARANCE + TAP_W)

    @property
    def well_outer(self) -> Rect:
        return self.p_outer.grown(WELL_GAP + WELL_W)

    def outline(self) -> Rect:
        return self.well_outer

    def draw(self, s: TclScript) -> None:
        s.comment("p-tap ring")
        tap_ring(s, "p", self.p_outer, self.p_net)

        s.comment("n-well ring")
        for side in sides(self.well_outer, WELL_W):
            s.paint("nwell", side)
        tap_ring(s, "n", self.well_outer.grown(-WELL_ENCLOSURE), self.n_net)

    def netlist(self) -> Netlist:
        return Netlist(self.name, self.ports)


class Guarded(Protocol):
    name: str
    kit: str

    @property
    def ports(self) -> list[str]: ...

    def outline(self) -> Rect: ...

    def draw(self, s: TclScript) -> None: ...

    def netlist(self) -> Netlist: ...

    def parts(self) -> list[Cell]: ...


@dataclass
class Ringed(Cell):
    """A primitive drawn inside its guard rings, as one cell named CELL_ring.

    The p-tap ring shares the substrate with any p-tap of the cell, so the extraction
    joins the two: give such a cell's ground as p_net.
    """

    inner: Guarded
    p_net: str = "vsub"
    n_net: str = "vnw"

    def __post_init__(self):
        self.name = f"{self.inner.name}_ring"
        self.kit = self.inner.kit
        self.ring = GuardRing(self.name, self.inner.outline(), self.p_net, self.n_net, self.kit)
        if self.n_net in self.inner.ports:
            raise LayoutError(f"the n-well ring's net {self.n_net} is already a net of {self.inner.name}")

    @property
    def ports(self) -> list[str]:
        return self.inner.ports + [net for net in self.ring.ports if net not in self.inner.ports]

    def outline(self) -> Rect:
        return self.ring.outline()

    def parts(self) -> list[Cell]:
        return self.inner.parts()

    def draw(self, s: TclScript) -> None:
        self.inner.draw(s)
        self.ring.draw(s)

    def netlist(self) -> Netlist:
        n = Netlist(self.name, self.ports)
        for line in self.inner.netlist().lines:
            n.add(line)
        return n


def guardring(kit: str = "sky130A") -> GuardRing:
    return GuardRing(kit=kit)
