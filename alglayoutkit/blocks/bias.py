"""Constant-gm bias of the channel: the op-amps' bias currents and A1's precharge level."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet, Resistor
from ..netlist import Netlist
from ..place import Finger, Row
from ..tcl import LayoutError, Rect, TclScript
from .block import Block, whole
from .floorplan import (RES_GAP, RES_IMPLANT, RES_IMPLANT_HALF, RES_PITCH, Drawn, Groups, dummies, pad_rect, pad_y,
                        row_end, share_axis)
from .opamp import Size

PORTS = ["vdd", "vss", "ib_a", "ib_b", "vrep", "phi3"]
# the riser column, the resistor's net last, beside it
RISERS = ("ib_a", "ib_b", "vrep", "phi3", "boost", "vb", "start", "vn", "vp", "rs")
INTERNAL = ("boost", "vb", "start", "vn", "vp", "rs")
# a dummy segment of the resistor on each side
RES_DUMMIES = 1
RES_STRAP_W = 0.4


@dataclass(frozen=True)
class BiasSizes:
    """W and L (um) of every device; the core's NMOS is `ratio` repeats of the diode's size."""

    nmos: Size = Size(4.0, 2.0)
    ratio: int = 4
    pmos: Size = Size(2.0, 4.0)
    # the resistor is segments in series, side by side
    resistor_l: float = 15.0
    resistor_segments: int = 4
    # each output is this many repeats of the core's PMOS, so it carries the op-amp's unit current
    output_repeats: int = 4
    # the replica is repeats of one finger of the op-amp's second stage
    replica: Size = Size(4.0, 0.5)
    replica_repeats: int = 6
    boost_units: int = 12
    # the replica's reference runs at the core's current into a stack of replica units, so each
    # boost unit carries the output current and a copy of the stack, standing, a quarter of it;
    # the unit has the density of the core's nmos at another size, so it centres on its own
    replica_unit: Size = Size(2.0, 1.0)
    diode_stack: int = 4
    boost_switch: Size = Size(4.0, 0.15)
    pull_up: Size = Size(0.5, 20.0)
    pull_up_count: int = 1
    sense: Size = Size(4.0, 1.0)
    kick: Size = Size(4.0, 1.0)

    def __post_init__(self):
        for name in ("ratio", "output_repeats", "replica_repeats", "diode_stack", "boost_units", "pull_up_count",
                     "resistor_segments"):
            whole(name, getattr(self, name))
        if self.ratio < 2:
            raise LayoutError(f"ratio: {self.ratio} leaves the core without a gm to set")
        for name, value, step in (("ratio", self.ratio, 2), ("output_repeats", self.output_repeats, 4),
                                  ("boost_units", self.boost_units, 4)):
            if value % step:
                raise LayoutError(f"{name}: {value} does not split evenly over the layout's rows")
        if self.sense != self.kick:
            raise LayoutError("the start-up's sense and kick devices share one row and one size")


@dataclass
class Bias(Drawn, Block):
    """A beta multiplier of about a quarter of the op-amps' current a branch, its copies, the
    replica level and a start-up.

    mn1 is the NMOS diode and mn2 the `ratio` times wider device on the resistor, each fed by a
    PMOS of mp1 and mp2, the diode. mp3 and mp4, each `output_repeats` copies of mp2, give each
    op-amp's ibias its unit current. mp5 feeds the core's current into mn6, a stack of NMOS
    units, so that each mn4 unit carries the unit current; mn3, a second stack, carries a quarter
    of it all the time, and mn4 twelve times it in phi3, through mpr. mpr is repeats of one
    finger of the op-amp's second stage near its current density, so vrep sits at the quiescent
    level of the first-stage output o1. In the zero-current state mn1's gate is low, the long
    PMOS ms1 pulls the start node up, and ms3 pulls the PMOS gates down until current
    flows; then ms2 holds the start node low, and ms1 goes on drawing 0.07 to 0.19 uA.
    """

    name: str = "bias"
    sizes: BiasSizes = BiasSizes()
    kit: str = "sky130A"

    port_names = tuple(PORTS)

    def netlist(self) -> Netlist:
        """The drawn fingers without their dummies, and the resistor's segments with theirs."""
        plan = self.plan
        n = Netlist(self.name, self.ports)
        plan.add_fingers(n)
        for name, first, second in plan.segments():
            n.add(plan.resistor.spice(name, first, second, "vss"))
        return n


class BiasFloorplan(Groups):
    """The core, its copies and the replica in matched rows, the resistor right of the risers."""

    def __init__(self, bias: Bias):
        self.bias = bias
        z = bias.sizes
        self.nrows = self._nmos_rows(z)
        self.prows = self._pmos_rows(z)
        long_end = max(row_end(row) for row in (self.prows[-1],))
        share_axis(self.nrows[1:4] + self.prows[:4], long_end)
        self.place(self.nrows, self.prows, RISERS, INTERNAL,
                   n_jumpers=tuple(f"{name}_{k}" for name in ("mn6", "mn3") for k in range(1, z.diode_stack)))

        # the resistor's segments right of the risers, their lower ends level with the core row's tap
        self.resistor = Resistor(0.69, z.resistor_l, bias.kit)
        self.res_count = z.resistor_segments + 2 * RES_DUMMIES
        self.res_x0 = self.column_end + RES_GAP + RES_IMPLANT_HALF
        core = self.n.frames[1]
        self.res_y = core.tap[0] + z.resistor_l / 2 + RES_IMPLANT
        rows = self.rows_outline()
        right = self.res_x0 + (self.res_count - 1) * RES_PITCH + RES_IMPLANT_HALF
        top = max(rows.y1, self.res_y + z.resistor_l / 2 + RES_IMPLANT)
        self.rings(bias.name, Rect(rows.x0, rows.y0, right, top), bias.kit)

    def _nmos_rows(self, z: BiasSizes) -> list[Row]:
        kit = self.bias.kit
        dummy = dummies("dn", "vss")

        def row(size, fingers):
            return Row(Mosfet("n", size.w, size.l, "top", kit), [dummy()] + fingers + [dummy()])

        half = z.ratio // 2
        core = ([Finger(f"mn2_{k}", "vp", "vn", "rs") for k in range(half)] + [Finger("mn1", "vn", "vn", "vss")]
                + [Finger(f"mn2_{k}", "vp", "vn", "rs") for k in range(half, z.ratio)])

        def stack(name, drain):
            nodes = ["vss"] + [f"{name}_{k}" for k in range(1, z.diode_stack)] + [drain]
            return [Finger(f"{name}_{k}", nodes[k + 1], "vb", nodes[k]) for k in range(z.diode_stack)]

        quarter = z.boost_units // 4
        units = iter(range(z.boost_units))

        def boost(count):
            return [Finger(f"mn4_{next(units)}", "boost", "vb", "vss") for _ in range(count)]

        return [
            row(z.sense, [Finger("ms2", "start", "vn", "vss"), Finger("ms3", "vp", "start", "vss")]),
            row(z.nmos, core),
            row(z.replica_unit, boost(quarter) + stack("mn6", "vb") + boost(quarter)),
            row(z.replica_unit, boost(quarter) + stack("mn3", "vrep") + boost(quarter)),
            row(z.boost_switch, [Finger("mn5", "vrep", "phi3", "boost")]),
        ]

    def _pmos_rows(self, z: BiasSizes) -> list[Row]:
        kit = self.bias.kit
        dummy = dummies("dp", "vdd")

        def row(size, fingers):
            return Row(Mosfet("p", size.w, size.l, "top", kit), [dummy()] + fingers + [dummy()])

        count = {"mp3": 0, "mp4": 0}

        def outputs():
            fingers = []
            for name in ["mp3", "mp4"] * (z.output_repeats // 4) + ["mp4", "mp3"] * (z.output_repeats // 4):
                fingers.append(Finger(f"{name}_{count[name]}", "ib_a" if name == "mp3" else "ib_b", "vp", "vdd"))
                count[name] += 1
            return fingers

        if z.pull_up_count != 1:
            raise LayoutError(f"the layout draws one start-up pull-up, not {z.pull_up_count}")
        return [
            row(z.replica, [Finger(f"mpr_{k}", "vrep", "vrep", "vdd") for k in range(z.replica_repeats)]),
            row(z.pmos, outputs()),
            row(z.pmos, [Finger("mp1", "vn", "vp", "vdd"), Finger("mp2", "vp", "vp", "vdd"),
                         Finger("mp5", "vb", "vp", "vdd")]),
            row(z.pmos, outputs()),
            row(z.pull_up, [Finger("ms1_0", "start", "vn", "vdd")]),
        ]

    def segments(self) -> list[tuple[str, str, str]]:
        """Each segment's name and its two nets, left to right, the dummies on vss."""
        z = self.bias.sizes
        ends = ["rs"] + [f"rs_{k}" for k in range(1, z.resistor_segments)] + ["vss"]
        found = [(f"rd_{k}", "vss", "vss") for k in range(RES_DUMMIES)]
        found += [(f"rs_{k}", ends[k], ends[k + 1]) for k in range(z.resistor_segments)]
        found += [(f"rd_{k}", "vss", "vss") for k in range(RES_DUMMIES, 2 * RES_DUMMIES)]
        return found

    def draw(self, s: TclScript) -> None:
        self.draw_groups(s)
        self._resistor(s)
        self.draw_rings(s)

    def _resistor(self, s: TclScript) -> None:
        l = self.resistor.l
        self.resistor.gencell(s, "segment")
        s.comment("resistor segments")
        xs = [self.res_x0 + k * RES_PITCH for k in range(self.res_count)]
        for x, (name, _, _) in zip(xs, self.segments()):
            s.place("segment", name, x, self.res_y)

        s.comment("segments joined at alternate ends")
        first = RES_DUMMIES
        last = first + self.bias.sizes.resistor_segments - 1
        for k in range(first, last):
            end = "top" if (k - first) % 2 == 0 else "bottom"
            left, right = pad_rect(xs[k], self.res_y, l, end), pad_rect(xs[k + 1], self.res_y, l, end)
            s.paint("m1", Rect(left.x0, left.y0, right.x1, left.y1))
        if (last - first) % 2 == 0:
            raise LayoutError("an odd count of segments leaves the resistor's ends apart")

        s.comment("rs up to its riser, the other end and the dummies to the p-tap ring")
        self.pad_to_riser(s, xs[first], pad_y(self.res_y, l, "bottom"), "rs")
        ring_top = self.ring.p_outer.y0 + 0.1
        ties = [xs[last]] + xs[:first] + xs[last + 1:]
        for x in ties:
            pad = pad_rect(x, self.res_y, l, "bottom")
            s.paint("m1", Rect(x - RES_STRAP_W / 2, ring_top, x + RES_STRAP_W / 2, pad.y1))
        for x in xs[:first] + xs[last + 1:]:
            high = pad_rect(x, self.res_y, l, "top")
            side = -1 if x < xs[first] else 1
            edge = x + side * (RES_IMPLANT_HALF + 0.3)
            s.paint("m1", Rect(min(x, edge) - RES_STRAP_W / 2, high.y0, max(x, edge) + RES_STRAP_W / 2, high.y1))
            s.paint("m1", Rect(edge - RES_STRAP_W / 2, ring_top, edge + RES_STRAP_W / 2, high.y1))


Bias.floorplan = BiasFloorplan


def bias(kit: str = "sky130A") -> Bias:
    return Bias(kit=kit)
