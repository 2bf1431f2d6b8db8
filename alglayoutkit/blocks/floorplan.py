"""NMOS rows under PMOS rows on one column of risers, inside a p-tap ring and an n-well ring."""

from __future__ import annotations

from ..cell import Cell
from ..netlist import Netlist
from ..place import M3_W, RISER_GAP, RISER_PITCH, FetRows, Finger, Row
from ..primitives.guardring import TAP_W, WELL_ENCLOSURE, GuardRing
from ..tcl import LayoutError, Rect, TclScript

GROUP_GAP = 1.5
VIA1 = 0.26
VIA2 = 0.28
VIA3 = 0.32
PATCH = 0.6
STRAP_W = 0.6
M4_SPACE = 0.3

# res_xhigh_po about the body's centre: metal1 pads from -0.055 to 2.05 um past each end,
# its implant 2.28 um past each end and 0.635 um to each side, and the generator's pitch
RES_PAD = (-0.055, 2.05)
RES_PAD_HALF = 0.295
RES_IMPLANT = 2.28
RES_IMPLANT_HALF = 0.635
RES_PITCH = 1.17
RES_GAP = 1.5


def square(x: float, y: float, size: float) -> Rect:
    return Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad_y(centre: float, l: float, end: str) -> float:
    """Centre of a resistor's metal1 pad at its top or bottom end."""
    middle = (RES_PAD[0] + RES_PAD[1]) / 2
    return centre + l / 2 + middle if end == "top" else centre - l / 2 - middle


def pad_rect(x: float, centre: float, l: float, end: str) -> Rect:
    y = pad_y(centre, l, end)
    half = (RES_PAD[1] - RES_PAD[0]) / 2
    return Rect(x - RES_PAD_HALF, y - half, x + RES_PAD_HALF, y + half)


def dummies(prefix: str, body: str):
    """A maker of dummy fingers named prefix0, prefix1 and so on."""
    count = iter(range(10000))
    return lambda: Finger(f"{prefix}{next(count)}", body, body, body)


def row_end(row: Row) -> float:
    return FetRows.finger_x(row, len(row.fingers) - 1) + row.pitch / 2


def share_axis(rows: list[Row], right: float) -> float:
    """Centre matched rows on one vertical axis, the widest ending at right."""
    axis = right - max(len(row.fingers) * row.pitch for row in rows) / 2
    for row in rows:
        row.offset = round((axis - (len(row.fingers) - 1) * row.pitch / 2) / 0.005) * 0.005
    return axis


class Groups:
    """An NMOS group and a PMOS group above it that share one riser column at the right.

    The n-well ring is on vdd, joined to the PMOS rows' taps in metal2 across the p-tap
    ring, so a block keeps its ports.
    """

    def place(self, nrows: list[Row], prows: list[Row], risers: tuple[str, ...], internal: tuple[str, ...],
              n_jumpers: tuple[str, ...] = (), p_jumpers: tuple[str, ...] = (), column: float | None = None) -> None:
        probe_n = FetRows(nrows, "vss", internal, n_jumpers)
        probe_p = FetRows(prows, "vdd", internal, p_jumpers)
        if column is None:
            column = max(probe_n.x_end, probe_p.x_end) + RISER_GAP
        self.riser_x = {net: column + k * RISER_PITCH for k, net in enumerate(risers)}
        self.n = FetRows(nrows, "vss", internal, n_jumpers, riser_x=self.riser_x)
        self.p = FetRows(prows, "vdd", internal, p_jumpers, riser_x=self.riser_x)
        self.p_dy = self.n.outline().y1 - self.p.outline().y0 + GROUP_GAP

    @property
    def column_end(self) -> float:
        return max(self.riser_x.values()) + M3_W / 2

    def rows_outline(self) -> Rect:
        n, p = self.n.outline(), self.p.outline().moved(0.0, self.p_dy)
        return Rect(min(n.x0, p.x0), n.y0, max(n.x1, p.x1), p.y1)

    def draw_groups(self, s: TclScript) -> None:
        s.comment("NMOS rows")
        self.n.draw(s, "n")
        s.comment("PMOS rows")
        with s.shifted(0.0, self.p_dy):
            self.p.draw(s, "p")

        s.comment("risers of both groups joined")
        for net in self.riser_x:
            if net in self.n.risers and net in self.p.risers:
                low = self.n.risers[net]
                high = self.p.risers[net].moved(0.0, self.p_dy)
                s.paint("m3", Rect(low.x0, low.y0, low.x1, high.y1))

    def riser_to(self, s: TclScript, net: str, y: float) -> None:
        """Stretch a net's riser to y and land a metal4 strap on it there."""
        x = self.riser_x[net]
        rects = [self.n.risers[net]] if net in self.n.risers else []
        rects += [self.p.risers[net].moved(0.0, self.p_dy)] if net in self.p.risers else []
        if not rects:
            raise LayoutError(f"{net} has no riser to land on")
        low, high = min(r.y0 for r in rects), max(r.y1 for r in rects)
        if y - M3_W / 2 < low:
            s.paint("m3", Rect(x - M3_W / 2, y - M3_W / 2, x + M3_W / 2, low + M3_W))
        if y + M3_W / 2 > high:
            s.paint("m3", Rect(x - M3_W / 2, high - M3_W, x + M3_W / 2, y + M3_W / 2))
        s.paint("via3", square(x, y, VIA3))

    @staticmethod
    def stack(s: TclScript, x: float, y: float) -> None:
        """Metal1 up to metal4 at one point."""
        s.paint("via1", square(x, y, VIA1))
        s.paint("m2", square(x, y, PATCH))
        s.paint("via2", square(x, y, VIA2))
        s.paint("m3", square(x, y, PATCH))
        s.paint("via3", square(x, y, VIA3))
        s.paint("m4", square(x, y, PATCH))

    def pad_to_riser(self, s: TclScript, x: float, y: float, net: str) -> None:
        """A resistor pad right of the column up to metal4 and across to the net's riser."""
        self.stack(s, x, y)
        x_net = self.riser_x[net]
        s.paint("m4", Rect(x_net - M3_W / 2, y - STRAP_W / 2, x + PATCH / 2, y + STRAP_W / 2))
        self.riser_to(s, net, y)

    def rings(self, name: str, inner: Rect, kit: str) -> GuardRing:
        self.ring = GuardRing(name, inner, "vss", "vdd", kit)
        return self.ring

    def draw_rings(self, s: TclScript) -> None:
        s.comment("guard rings")
        self.ring.draw(s)

        s.comment("n-well ring joined to the PMOS rows' vdd")
        p = self.p
        x_strap = p.x_left + 0.1 + 0.2
        y = self.p_dy + (p.frames[0].tap[0] + p.frames[-1].tap[1]) / 2
        x_ring = self.ring.well_outer.x0 + WELL_ENCLOSURE + TAP_W / 2
        s.paint("m2", Rect(x_ring - PATCH / 2, y - PATCH / 2, x_strap + PATCH / 2, y + PATCH / 2))
        s.paint("via1", square(x_ring, y, VIA1))
        s.paint("via1", square(x_strap, y, VIA1))

    def add_fingers(self, n: Netlist) -> None:
        """The drawn transistors without their dummies."""
        for rows, body in ((self.n.rows, "vss"), (self.p.rows, "vdd")):
            for row in rows:
                for f in row.fingers:
                    if not f.drain == f.gate == f.source == body:
                        n.add(row.device.spice(f.name, f.drain, f.gate, f.source, body))


class Drawn(Cell):
    """A block that its floorplan draws; the subclass names the floorplan's class."""

    floorplan: type

    def build(self, root) -> None:
        Cell.build(self, root)

    def parts(self) -> list[Cell]:
        return [self]

    @property
    def plan(self) -> Groups:
        if "_plan" not in self.__dict__:
            self.__dict__["_plan"] = self.floorplan(self)
        return self.__dict__["_plan"]

    @property
    def ring(self) -> GuardRing:
        return self.plan.ring

    def outline(self) -> Rect:
        return self.plan.ring.outline()

    def draw(self, s: TclScript) -> None:
        self.plan.draw(s)
