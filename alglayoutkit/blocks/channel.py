"""The readout channel: correlated double sampler, switched-capacitor low-pass stage and trim DAC."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import check_kit
from ..netlist import Netlist
from ..tcl import LayoutError, quote

BITS = 6
PHASES = ("phi1", "phi1e", "phi2", "phi2e", "phi3", "rst")
PORTS = ("vdd", "vss", "vin", "vcm", "vout", *PHASES, *(f"d{k}" for k in range(BITS)), "vcm_cds", "vcm_lp")


@dataclass(frozen=True)
class Switch:
    name: str
    a: str
    b: str
    phase: str
    role: str


# the 14 switches of the phase table
SWITCHES = (
    Switch("reset", "x", "vcds", "rst", "shorts C2, A1 in unity gain"),
    Switch("c1_in", "c1_bot", "vin", "phi2", "C1's bottom plate to the sensor"),
    Switch("c1_cm", "c1_bot", "vcm", "rst", "C1's bottom plate to vcm"),
    Switch("ct_dac", "ct_bot", "vdac", "phi2", "Ct's bottom plate to the DAC"),
    Switch("ct_cm", "ct_bot", "vcm", "rst", "Ct's bottom plate to vcm"),
    Switch("charge_out0", "vcds", "vcm", "phi3", "precharges A1's output"),
    Switch("charge_out1", "vcds", "vcm", "phi3", "precharges A1's output"),
    Switch("charge_o1", "o1", "vrep", "phi3", "precharges A1's first stage to the replica level"),
    Switch("c3_cm", "c3_top", "vcm", "rst", "C3's top plate to vcm"),
    Switch("c3_y", "c3_top", "y", "phi2e", "C3's top plate to A2's summing node"),
    Switch("cr_top_cm", "cr_top", "vcm", "rst", "dumps Cr"),
    Switch("cr_bot_cm", "cr_bot", "vcm", "rst", "dumps Cr"),
    Switch("cr_top_y", "cr_top", "y", "phi2e", "Cr across C4"),
    Switch("cr_bot_out", "cr_bot", "vout", "phi2", "Cr across C4"),
)


@dataclass
class Channel:
    """A1 and A2 (one opamp cell each), the bias block, both capacitor arrays, the switches and the DAC.

    A1's summing node is x and its output vcds; A2's are y and vout. A1 and A2 take their
    references from vcm_cds and vcm_lp, and every switch that returns a plate to the reference
    goes to vcm. phi1 and phi1e reach no switch: rst covers phi3 and phi1e, and phi1 marks
    the output's read time for the benches.
    """

    name: str = "channel"
    kit: str = "sky130A"

    def __post_init__(self):
        quote(self.name)
        check_kit(self.kit)
        names = [s.name for s in self.switches]
        if len(set(names)) != len(names):
            raise LayoutError(f"{self.name}: two switches share a name")
        for s in self.switches:
            if s.phase not in PHASES:
                raise LayoutError(f"{self.name}: switch {s.name} on {s.phase}, which is no phase")

    switches = SWITCHES

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    def parts(self) -> list:
        """No layout yet, so nothing for our layout checks."""
        return []

    def netlist(self) -> Netlist:
        n = Netlist(self.name, self.ports)
        bits = " ".join(f"d{k}" for k in range(BITS))

        # bias, op-amps, DAC
        n.add("xbias vdd vss ib_a ib_b vrep phi3 bias")
        n.add("xa1 vdd vss vcm_cds x vcds o1 ib_a opamp")
        n.add("xa2 vdd vss vcm_lp y vout o1_lp ib_b opamp")
        n.add(f"xdac vdd vss vdac {bits} trimdac")

        # arrays: C1, C2 and Ct on x; C3 from vcds, Cr, C4 from y to vout
        n.add("xcds x c1_bot x vcds x ct_bot vss caparray_cds")
        n.add("xlp c3_top vcds cr_top cr_bot y vout vss caparray_lp")

        for s in self.switches:
            n.add(f"x{s.name} {s.a} {s.b} {s.phase} vdd vss tgate")
        return n

    def build(self, root) -> None:
        self.netlist().write(root / "spice" / f"{self.name}.spice")


def channel(kit: str = "sky130A") -> Channel:
    return Channel(kit=kit)
