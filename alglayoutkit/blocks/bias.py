"""Constant-gm bias of the channel: the op-amps' bias currents and A1's precharge level (schematic only)."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import Resistor
from ..netlist import Netlist
from ..tcl import LayoutError
from .block import Block, whole
from .opamp import Size

PORTS = ["vdd", "vss", "ib_a", "ib_b", "vrep", "phi3"]


@dataclass(frozen=True)
class BiasSizes:
    """W and L (um) of every device; the core's NMOS is `ratio` repeats of the diode's size."""

    nmos: Size = Size(4.0, 2.0)
    ratio: int = 4
    pmos: Size = Size(2.0, 4.0)
    resistor_l: float = 60.0
    # each output is this many repeats of the core's PMOS, so it carries the op-amp's unit current
    output_repeats: int = 4
    # the replica is repeats of one finger of the op-amp's second stage
    replica: Size = Size(4.0, 0.5)
    replica_repeats: int = 6
    boost_units: int = 15
    # the replica's reference runs at the core's current into a stack of nmos units, so each
    # boost unit carries the output current and a copy of the stack, standing, a quarter of it
    diode_stack: int = 4
    boost_switch: Size = Size(4.0, 0.15)
    pull_up: Size = Size(0.42, 20.0)
    pull_up_count: int = 5
    sense: Size = Size(1.0, 1.0)
    kick: Size = Size(1.0, 1.0)

    def __post_init__(self):
        for name in ("ratio", "output_repeats", "replica_repeats", "diode_stack", "boost_units", "pull_up_count"):
            whole(name, getattr(self, name))
        if self.ratio < 2:
            raise LayoutError(f"ratio: {self.ratio} leaves the core without a gm to set")


@dataclass
class Bias(Block):
    """A beta multiplier of about a quarter of the op-amps' current a branch, its copies, the
    replica level and a start-up.

    mn1 is the NMOS diode and mn2 the `ratio` times wider device on the resistor, each fed by a
    PMOS of mp1 and mp2, the diode. mp3 and mp4, each `output_repeats` copies of mp2, give each
    op-amp's ibias its unit current. mp5 feeds the core's current into mn6, a stack of NMOS
    units, so that each mn4 unit carries the unit current; mn3, a second stack, carries a quarter
    of it all the time, and mn4 fifteen times it in phi3, through mpr. mpr is repeats of one
    finger of the op-amp's second stage near its current density, so vrep sits at the quiescent
    level of the first-stage output o1. In the zero-current state mn1's gate is low, the long
    PMOS chain ms1 pulls the start node up, and ms3 pulls the PMOS gates down until current
    flows; then ms2 holds the start node low and the chain draws 13 to 31 nA.
    """

    name: str = "bias"
    sizes: BiasSizes = BiasSizes()
    kit: str = "sky130A"

    port_names = tuple(PORTS)

    def netlist(self) -> Netlist:
        z = self.sizes
        n = Netlist(self.name, self.ports)

        nfet, pfet = self.nfet, self.pfet

        # core
        n.add(nfet(z.nmos).spice("mn1", "vn", "vn", "vss", "vss"))
        for k in range(z.ratio):
            n.add(nfet(z.nmos).spice(f"mn2_{k}", "vp", "vn", "rs", "vss"))
        n.add(pfet(z.pmos).spice("mp1", "vn", "vp", "vdd", "vdd"))
        n.add(pfet(z.pmos).spice("mp2", "vp", "vp", "vdd", "vdd"))
        n.add(Resistor(0.69, z.resistor_l, self.kit).spice("rs", "rs", "vss", "vss"))

        # outputs
        for name, out in (("mp3", "ib_a"), ("mp4", "ib_b")):
            for k in range(z.output_repeats):
                n.add(pfet(z.pmos).spice(f"{name}_{k}", out, "vp", "vdd", "vdd"))
        # the replica's sinks mirror a diode of their own, so the boost's edges stay off the core
        n.add(pfet(z.pmos).spice("mp5", "vb", "vp", "vdd", "vdd"))
        self.stack(n, nfet(z.nmos), "mn6", "vb", "vb", "vss", "vss", z.diode_stack)
        self.stack(n, nfet(z.nmos), "mn3", "vrep", "vb", "vss", "vss", z.diode_stack)
        for k in range(z.boost_units):
            n.add(nfet(z.nmos).spice(f"mn4_{k}", "boost", "vb", "vss", "vss"))
        n.add(nfet(z.boost_switch).spice("mn5", "vrep", "phi3", "boost", "vss"))
        for k in range(z.replica_repeats):
            n.add(pfet(z.replica).spice(f"mpr_{k}", "vrep", "vrep", "vdd", "vdd"))

        # start-up
        for k in range(z.pull_up_count):
            top = "vdd" if k == 0 else f"chain{k - 1}"
            bottom = "start" if k == z.pull_up_count - 1 else f"chain{k}"
            n.add(pfet(z.pull_up).spice(f"ms1_{k}", bottom, "vn", top, "vdd"))
        n.add(nfet(z.sense).spice("ms2", "start", "vn", "vss", "vss"))
        n.add(nfet(z.kick).spice("ms3", "vp", "start", "vss", "vss"))
        return n


def bias(kit: str = "sky130A") -> Bias:
    return Bias(kit=kit)
