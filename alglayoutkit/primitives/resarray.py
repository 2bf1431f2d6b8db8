"""Row of equal res_xhigh_po units for the 6-bit R-2R trim DAC, a dummy at each end, in a p-tap ring.

A unit is SEGMENTS straight bodies in series, side by side at the generator's own pitch,
joined in metal1 at alternate ends. With two segments both ends of a unit lie at the
bottom of the row.

Unit value at tt, from the kit's model of sky130_fd_pr__res_xhigh_po (w = 0.69 um):
    weff = 0.69 - 0.056 = 0.634 um
    one head = 188.2 / (0.634 + 1.41) = 92.07 ohm, two at each segment
    one segment of l = 79.25 um: 2000 ohm/sq * (79.25 - 0.0592) / 0.634 + 184.15 = 249,997 ohm
    two segments: 499,995 ohm

The DAC takes 19 units. Each of the six bit legs and the termination is a 2R of two units
in series, and each of the five series arms between bit nodes is one unit.
"""

from __future__ import annotations

from dataclasses import dataclass

from ..cell import Cell
from ..devices import Resistor, check_kit, positive
from ..netlist import Netlist
from ..tcl import LayoutError, Rect, TclScript, quote
from .guardring import TAP_W, tap_ring

DUMMY = "dummy"

# the DAC's unit
UNIT_W = 0.69
UNIT_SEGMENTS = 2
SEGMENT_L = 79.25
LADDER_UNITS = 19

# generator geometry about a segment's centre (um), y measured from the body's end at l / 2
RES_SPACING = 0.48
PAD_M1_INSET = 0.05
PAD_M1_Y = (-0.055, 2.05)
IMPLANT_Y = 2.28
IMPLANT_SIDE = 0.2
IMPLANT_HALF_MIN = 0.635

# ring and straps
CLEARANCE = 0.6
# Magic grows the tap's p implant this far past its diffusion in the GDS
IMPLANT_OVER = 0.125
STRAP_W = 0.4
RING_M1_INSET = 0.1


@dataclass
class ResArray(Cell):
    """Units in one row from left to right: a dummy, r0 to r(N-1), a dummy.

    Every dummy pad is strapped to the p-tap ring, which carries vss.
    """

    name: str = "resarray"
    units: int = LADDER_UNITS
    w: float = UNIT_W
    l: float = SEGMENT_L
    segments: int = UNIT_SEGMENTS
    kit: str = "sky130A"
    # the units' names left to right, r0 to r(N-1) unless given, and whether their ends are ports
    order: tuple[str, ...] = ()
    labelled: bool = True

    def __post_init__(self):
        quote(self.name)
        check_kit(self.kit)
        for field in ("units", "segments"):
            value = getattr(self, field)
            if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
                raise LayoutError(f"{field}: {value!r} must be a positive whole number")
        if positive("w", self.w) < UNIT_W:
            raise LayoutError(f"w: {self.w} um is below {UNIT_W} um")
        if self.order and (len(self.order) != self.units or len(set(self.order)) != self.units):
            raise LayoutError(f"order: {len(self.order)} names for {self.units} units, or a name repeats")
        for name in self.order:
            quote(name)
        self.segment = Resistor(self.w, self.l, self.kit)
        self.pitch = self.w + RES_SPACING

    @property
    def ports(self) -> list[str]:
        names = []
        for i in range(self.units):
            names += [f"r{i}_a", f"r{i}_b"]
        return names + ["vss"]

    @property
    def row(self) -> list[str]:
        units = list(self.order) or [f"r{i}" for i in range(self.units)]
        return [f"{DUMMY}0"] + units + [f"{DUMMY}1"]

    @property
    def unit_ohm(self) -> float:
        return self.segments * self.segment.nominal_ohm

    # geometry
    def segment_x(self, position: int, k: int) -> float:
        return (position * self.segments + k) * self.pitch

    def pad(self, x: float, end: str) -> Rect:
        """Metal1 of a segment's end contact, top or bottom."""
        half = self.w / 2 - PAD_M1_INSET
        low, high = self.l / 2 + PAD_M1_Y[0], self.l / 2 + PAD_M1_Y[1]
        if end == "top":
            return Rect(x - half, low, x + half, high)
        return Rect(x - half, -high, x + half, -low)

    def ends(self, k: int) -> tuple[str, str]:
        """Where segment k starts and ends. The unit's first segment runs up."""
        return ("bottom", "top") if k % 2 == 0 else ("top", "bottom")

    def core(self) -> Rect:
        """Extent of the segments' implants."""
        half = max(self.w / 2 + IMPLANT_SIDE, IMPLANT_HALF_MIN)
        last = self.segment_x(len(self.row) - 1, self.segments - 1)
        return Rect(-half, -self.l / 2 - IMPLANT_Y, last + half, self.l / 2 + IMPLANT_Y)

    def ring_outer(self) -> Rect:
        return self.core().grown(CLEARANCE + TAP_W)

    def outline(self) -> Rect:
        """Extent of everything drawn: the ring's p implant."""
        return self.ring_outer().grown(IMPLANT_OVER)

    def draw(self, s: TclScript) -> None:
        self.segment.gencell(s, "segment")

        s.comment("segments")
        for position, unit in enumerate(self.row):
            for k in range(self.segments):
                s.place("segment", f"{unit}_{k}", self.segment_x(position, k), 0.0)

        s.comment("joins between segments")
        for position in range(len(self.row)):
            for k in range(self.segments - 1):
                end = self.ends(k)[1]
                left = self.pad(self.segment_x(position, k), end)
                right = self.pad(self.segment_x(position, k + 1), end)
                s.paint("m1", Rect(left.x0, left.y0, right.x1, left.y1))

        s.comment("signal ends")
        for position, unit in enumerate(self.row):
            if unit.startswith(DUMMY):
                continue
            first = self.pad(self.segment_x(position, 0), "bottom")
            last = self.pad(self.segment_x(position, self.segments - 1), self.ends(self.segments - 1)[1])
            for terminal, pad in (("a", first), ("b", last)):
                s.paint("m1", pad)
                if self.labelled:
                    s.label(f"{unit}_{terminal}", "m1", pad)

        s.comment("p-tap ring on vss")
        outer = self.ring_outer()
        tap_ring(s, "p", outer, "vss")

        s.comment("dummies strapped to the ring")
        for position, unit in enumerate(self.row):
            if not unit.startswith(DUMMY):
                continue
            x0 = self.segment_x(position, 0)
            x1 = self.segment_x(position, self.segments - 1)
            for end in ("bottom", "top"):
                left, right = self.pad(x0, end), self.pad(x1, end)
                s.paint("m1", Rect(left.x0, left.y0, right.x1, left.y1))
                middle = (x0 + x1) / 2
                if end == "bottom":
                    strap = Rect(middle - STRAP_W / 2, outer.y0 + RING_M1_INSET, middle + STRAP_W / 2, left.y1)
                else:
                    strap = Rect(middle - STRAP_W / 2, left.y0, middle + STRAP_W / 2, outer.y1 - RING_M1_INSET)
                s.paint("m1", strap)

    def netlist(self) -> Netlist:
        n = Netlist(self.name, self.ports)
        for unit in self.row:
            dummy = unit.startswith(DUMMY)
            nodes = [f"{unit}_a"] + [f"{unit}_join{k}" for k in range(1, self.segments)] + [f"{unit}_b"]
            if dummy:
                nodes = ["vss"] * len(nodes)
            for k in range(self.segments):
                n.add(self.segment.spice(f"{unit}_{k}", nodes[k], nodes[k + 1], "vss"))
        return n


def resarray(kit: str = "sky130A") -> ResArray:
    return ResArray(kit=kit)
