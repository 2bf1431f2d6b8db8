"""Telescopic first stage and Miller second stage, the op-amp of A1 and A2 (schematic only)."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import MimCap, Resistor, positive
from ..netlist import Netlist
from ..tcl import LayoutError
from .block import Block, whole

PORTS = ["vdd", "vss", "inp", "inn", "out", "o1", "ibias"]
# the kit's pfet models end at l = 20 um, so a longer branch PMOS is a stack of 16 um devices
BRANCH_SEGMENT_SHARE = 4


@dataclass(frozen=True)
class Size:
    w: float
    l: float

    def __post_init__(self):
        positive("w", self.w)
        positive("l", self.l)


@dataclass(frozen=True)
class OpAmpSizes:
    """Every device's W and L (um); the tail and sink are repeats of the bias unit."""

    pair: Size = Size(16.0, 2.0)
    cascode_n: Size = Size(4.0, 0.5)
    mirror_p: Size = Size(32.0, 2.0)
    cascode_p: Size = Size(4.0, 0.5)
    unit: Size = Size(1.0, 2.0)
    tail_units: int = 6
    sink_units: int = 16
    stage2: Size = Size(20.0, 0.5)
    bias_p: Size = Size(0.5, 4.0)
    bias_cascode: Size = Size(8.0, 0.5)
    miller: Size = Size(27.0, 27.0)
    nulling_l: float = 5.5
    # each cascode-bias branch carries the unit's current over branch_share
    branch_share: int = 8

    def __post_init__(self):
        for name in ("tail_units", "sink_units", "branch_share"):
            whole(name, getattr(self, name))
        positive("nulling_l", self.nulling_l)
        if self.branch_share % BRANCH_SEGMENT_SHARE:
            raise LayoutError(f"branch_share: {self.branch_share} is not a multiple of {BRANCH_SEGMENT_SHARE}")

    # drawn sizes of the cascode-bias devices, each at its reference's current density
    @property
    def branch_sink(self) -> Size:
        return Size(self.unit.w, self.unit.l * self.branch_share)

    @property
    def branch_p(self) -> Size:
        """One device of a stack of branch_segments in series."""
        return Size(self.bias_p.w, self.bias_p.l * BRANCH_SEGMENT_SHARE)

    @property
    def branch_segments(self) -> int:
        return self.branch_share // BRANCH_SEGMENT_SHARE

    @property
    def branch_n(self) -> Size:
        return Size(self.bias_cascode.w / self.branch_share, self.bias_cascode.l)


@dataclass
class OpAmp(Block):
    """Ports: supply, inputs, output, the first-stage output o1 and the bias current input.

    The bias current enters ibias, the diode of the NMOS unit whose repeats make the tail and
    the second stage's sink. A longer unit pulls an eighth of the unit's current through a weak
    PMOS diode for the PMOS cascode gates (vcp), and a PMOS copy of that diode feeds two
    stacked NMOS diodes for the NMOS cascode gates (vcn).
    """

    name: str = "opamp"
    sizes: OpAmpSizes = OpAmpSizes()
    kit: str = "sky130A"

    port_names = tuple(PORTS)

    def netlist(self) -> Netlist:
        z = self.sizes
        n = Netlist(self.name, self.ports)
        nfet, pfet = self.nfet, self.pfet

        # first stage
        n.add(nfet(z.pair).spice("m1", "a1", "inn", "tail", "vss"))
        n.add(nfet(z.pair).spice("m2", "a2", "inp", "tail", "vss"))
        n.add(nfet(z.cascode_n).spice("m3", "d1", "vcn", "a1", "vss"))
        n.add(nfet(z.cascode_n).spice("m4", "o1", "vcn", "a2", "vss"))
        n.add(pfet(z.mirror_p).spice("m5", "b1", "d1", "vdd", "vdd"))
        n.add(pfet(z.mirror_p).spice("m6", "b2", "d1", "vdd", "vdd"))
        n.add(pfet(z.cascode_p).spice("m7", "d1", "vcp", "b1", "vdd"))
        n.add(pfet(z.cascode_p).spice("m8", "o1", "vcp", "b2", "vdd"))
        for k in range(z.tail_units):
            n.add(nfet(z.unit).spice(f"m9_{k}", "tail", "ibias", "vss", "vss"))

        # second stage and compensation
        n.add(pfet(z.stage2).spice("m10", "out", "o1", "vdd", "vdd"))
        for k in range(z.sink_units):
            n.add(nfet(z.unit).spice(f"m11_{k}", "out", "ibias", "vss", "vss"))
        n.add(Resistor(0.69, z.nulling_l, self.kit).spice("rz", "o1", "nz", "vss"))
        n.add(MimCap(z.miller.w, z.miller.l, self.kit).spice("cc", "nz", "out"))

        # bias
        n.add(nfet(z.unit).spice("mb1", "ibias", "ibias", "vss", "vss"))
        n.add(nfet(z.branch_sink).spice("mb2", "vcp", "ibias", "vss", "vss"))
        self.stack(n, pfet(z.branch_p), "mb3", "vcp", "vcp", "vdd", "vdd", z.branch_segments)
        self.stack(n, pfet(z.branch_p), "mb4", "vcn", "vcp", "vdd", "vdd", z.branch_segments)
        n.add(nfet(z.branch_n).spice("mb5", "vcn", "vcn", "xc", "vss"))
        n.add(nfet(z.branch_n).spice("mb6", "xc", "xc", "vss", "vss"))
        return n



def opamp(kit: str = "sky130A") -> OpAmp:
    return OpAmp(kit=kit)
