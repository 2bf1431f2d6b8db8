"""6-bit R-2R trim DAC across the supply, from the 500 kohm res_xhigh_po units of resarray."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Mosfet
from ..netlist import Netlist
from ..place import M3_W, RISER_GAP, Finger, Row
from ..primitives.resarray import LADDER_UNITS, UNIT_SEGMENTS, ResArray
from ..tcl import LayoutError, Rect, TclScript
from .block import Block
from .floorplan import PATCH, VIA1, VIA2, VIA3, Drawn, Groups, dummies, square
from .opamp import Size

BITS = 6
PORTS = ["vdd", "vss", "vdac"] + [f"d{k}" for k in range(BITS)]
# the units left to right: each 2R leg and the termination about the middle, the MSB's innermost
ORDER = ("s0", "s1", "ta", "l0a", "l1a", "l2a", "l3a", "l4a", "l5a", "s2",
         "l5b", "l4b", "l3b", "l2b", "l1b", "l0b", "tb", "s3", "s4")
RISERS = ("vdd", *(f"d{k}" for k in range(BITS)), *(f"db{k}" for k in range(BITS)),
          *(f"x{k}" for k in range(BITS)), "xt")
INTERNAL = (*(f"db{k}" for k in range(BITS)), *(f"x{k}" for k in range(BITS)), "xt")
# metal4 tracks of the ladder's nets between the switches and the units
TRACK_W = 0.5
TRACK_PITCH = 0.9
TRACK_GAP = 1.5


@dataclass(frozen=True)
class TrimDacSizes:
    """W and L (um) of the leg switches and of the buffers that drive them."""

    switch_n: Size = Size(4.0, 0.15)
    switch_p: Size = Size(4.0, 0.15)
    buffer_n: Size = Size(3.0, 0.15)
    buffer_p: Size = Size(3.0, 0.15)


@dataclass
class TrimDac(Drawn, Block):
    """Ladder nodes n0 to n4 and vdac, the MSB's node; each leg is two units in series (2R).

    Leg k runs from node k to x_k, which its switch ties to vdd when d_k is high and to vss
    when it is low, through a buffer, so vdac = vdd * code / 64 for an ideal ladder. The
    termination is a 2R leg from n0 to xt, held at vss by an NMOS of the leg switches' size
    with its gate tied high, the path that every low leg sees; its PMOS half would be off at
    every code and is not drawn. Five single units join the nodes.
    """

    name: str = "trimdac"
    sizes: TrimDacSizes = TrimDacSizes()
    kit: str = "sky130A"

    port_names = tuple(PORTS)

    @property
    def node(self):
        return [f"n{k}" for k in range(BITS - 1)] + ["vdac"]

    def units(self) -> list[tuple[str, str, str]]:
        """Every unit with its two ends: the legs, the termination and the series units."""
        node = self.node
        found = []
        for k in range(BITS):
            found += [(f"l{k}a", node[k], f"m{k}"), (f"l{k}b", f"m{k}", f"x{k}")]
        found += [("ta", node[0], "mt"), ("tb", "mt", "xt")]
        found += [(f"s{k}", node[k], node[k + 1]) for k in range(BITS - 1)]
        return found

    def switches(self) -> list[tuple[str, Mosfet, str, str, str, str]]:
        """(name, device, drain, gate, source, body) of the buffers and leg switches."""
        z = self.sizes
        n_sw, p_sw = self.nfet(z.switch_n), self.pfet(z.switch_p)
        n_buf, p_buf = self.nfet(z.buffer_n), self.pfet(z.buffer_p)
        found = []
        for k in range(BITS):
            found += [(f"bn{k}", n_buf, f"db{k}", f"d{k}", "vss", "vss"),
                      (f"bp{k}", p_buf, f"db{k}", f"d{k}", "vdd", "vdd"),
                      (f"sn{k}", n_sw, f"x{k}", f"db{k}", "vss", "vss"),
                      (f"sp{k}", p_sw, f"x{k}", f"db{k}", "vdd", "vdd")]
        found += [("snt", n_sw, "xt", "vdd", "vss", "vss")]
        return found

    def parts(self):
        return [self, self.plan.array]

    def netlist(self) -> Netlist:
        n = Netlist(self.name, self.ports)
        ends = {unit: (first, last) for unit, first, last in self.units()}
        array = self.plan.array
        for unit in array.row:
            first, last = ends.get(unit, ("vss", "vss"))
            nodes = [first] + [f"{unit}_j{k}" for k in range(1, array.segments)] + [last]
            if unit not in ends:
                nodes = ["vss"] * len(nodes)
            for k in range(array.segments):
                n.add(array.segment.spice(f"{unit}_{k}", nodes[k], nodes[k + 1], "vss"))
        self.plan.add_fingers(n)
        return n


class DacFloorplan(Groups):
    """Switch rows at the bottom, the ladder's metal4 tracks over them, the units on top.

    Each unit's two ends come down in metal2 to the track of their net; the tracks of the
    switch outputs run on to their risers.
    """

    def __init__(self, dac: TrimDac):
        self.dac = dac
        z = dac.sizes
        if sorted(ORDER) != sorted(unit for unit, _, _ in dac.units()) or len(ORDER) != LADDER_UNITS:
            raise LayoutError("the unit order does not name every unit of the ladder once")
        self.array = ResArray(f"{dac.name}_units", order=ORDER, labelled=False, segments=UNIT_SEGMENTS, kit=dac.kit)
        devices = {name: (device, drain, gate, source) for name, device, drain, gate, source, _ in dac.switches()}
        ndummy, pdummy = dummies("dn", "vss"), dummies("dp", "vdd")

        def row(names, dummy):
            device = devices[names[0]][0]
            fingers = [Finger(name, devices[name][1], devices[name][2], devices[name][3]) for name in names]
            return Row(device, [dummy()] + fingers + [dummy()])

        legs = [str(k) for k in range(BITS)]
        self.nrows = [row([f"bn{k}" for k in legs], ndummy), row([f"sn{k}" for k in legs] + ["snt"], ndummy)]
        self.prows = [row([f"sp{k}" for k in legs], pdummy), row([f"bp{k}" for k in legs], pdummy)]

        # the risers right of the units, so that none rises through the units' stubs
        units = self.array.outline()
        probe = max(self._x_end(self.nrows), self._x_end(self.prows))
        self.place(self.nrows, self.prows, RISERS, INTERNAL, column=max(probe, units.x1) + RISER_GAP)

        # tracks over the PMOS rows, the units' outline over the tracks
        rows = self.rows_outline()
        self.nets = sorted({net for _, first, last in dac.units() for net in (first, last)})
        self.track_y = {net: rows.y1 + TRACK_GAP + k * TRACK_PITCH for k, net in enumerate(self.nets)}
        top_track = max(self.track_y.values()) + TRACK_W / 2
        self.array_dy = top_track + TRACK_GAP - units.y0
        self.rings(dac.name, Rect(min(rows.x0, units.x0), rows.y0, max(rows.x1, units.x1),
                                  units.y1 + self.array_dy), dac.kit)

    @staticmethod
    def _x_end(rows) -> float:
        return max(row.offset + (len(row.fingers) - 0.5) * row.pitch for row in rows)

    def ends(self) -> list[tuple[str, float, float]]:
        """Net and pad centre of every unit end, in the cell's coordinates."""
        found = []
        array, units = self.array, {unit: (first, last) for unit, first, last in self.dac.units()}
        for position, unit in enumerate(array.row):
            if unit not in units:
                continue
            first = array.pad(array.segment_x(position, 0), "bottom")
            last = array.pad(array.segment_x(position, array.segments - 1), array.ends(array.segments - 1)[1])
            for net, pad in zip(units[unit], (first, last)):
                found.append((net, (pad.x0 + pad.x1) / 2, (pad.y0 + pad.y1) / 2 + self.array_dy))
        return found

    def draw(self, s: TclScript) -> None:
        self.draw_groups(s)
        s.comment("units")
        with s.shifted(0.0, self.array_dy):
            self.array.draw(s)

        s.comment("unit ends down to their tracks")
        spans: dict[str, list[float]] = {}
        for net, x, y in self.ends():
            ty = self.track_y[net]
            s.paint("via1", square(x, y, VIA1))
            s.paint("m2", Rect(x - PATCH / 4, ty - PATCH / 2, x + PATCH / 4, y + PATCH / 2))
            s.paint("m2", square(x, ty, PATCH))
            s.paint("via2", square(x, ty, VIA2))
            s.paint("m3", square(x, ty, PATCH))
            s.paint("via3", square(x, ty, VIA3))
            spans.setdefault(net, []).append(x)

        s.comment("tracks, the switch outputs' on to their risers")
        for net, xs in spans.items():
            ty = self.track_y[net]
            right = max(xs)
            if net in self.riser_x:
                right = self.riser_x[net]
                self.riser_to(s, net, ty)
            s.paint("m4", Rect(min(xs) - PATCH / 2, ty - TRACK_W / 2, right + M3_W / 2, ty + TRACK_W / 2))
        s.label("vdac", "m4", Rect(min(spans["vdac"]) - PATCH / 2, self.track_y["vdac"] - TRACK_W / 2,
                                   min(spans["vdac"]) + PATCH / 2, self.track_y["vdac"] + TRACK_W / 2))

        s.comment("the termination's gate riser up to the PMOS taps")
        x = self.riser_x["vdd"]
        y = self.p_dy + sum(self.p.frames[0].tap) / 2
        low = self.n.risers["vdd"]
        s.paint("m3", Rect(x - M3_W / 2, low.y0, x + M3_W / 2, y + M3_W / 2))
        s.paint("via1", square(x, y, VIA1))
        s.paint("m2", square(x, y, PATCH))
        s.paint("via2", square(x, y, VIA2))
        self.draw_rings(s)


TrimDac.floorplan = DacFloorplan


def trimdac(kit: str = "sky130A") -> TrimDac:
    return TrimDac(kit=kit)
