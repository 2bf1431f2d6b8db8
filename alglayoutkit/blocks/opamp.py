"""Telescopic first stage and Miller second stage, the op-amp of A1 and A2, and its layout."""

from __future__ import annotations

from dataclasses import dataclass

from ..devices import MimCap, Mosfet, Resistor, positive
from ..netlist import Netlist
from ..place import M3_W, RISER_GAP, Finger, Row
from ..tcl import LayoutError, Rect, TclScript
from .block import Block, whole
from .floorplan import (M4_SPACE, PATCH, RES_GAP, RES_IMPLANT, RES_IMPLANT_HALF, RES_PAD, STRAP_W, Drawn, Groups,
                        dummies, pad_y, row_end, share_axis)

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
    miller: Size = Size(26.5, 26.5)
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


# fingers of each matched device in the layout
PAIR_FINGERS = 4
MIRROR_FINGERS = 4
CASCODE_FINGERS = 2
STAGE2_FINGERS = 5
# unit rows: sink, tail with the bias diode in its middle, sink; s sink, t tail, b bias, d dummy
UNIT_ROWS = ("ssssdssss", "tttdbdttt", "ssssdssss")
# the riser column, from the Miller capacitor's side to the nulling resistor's
RISERS = ("out", "tail", "a1", "a2", "xc", "vcn", "inp", "inn", "vcp", "ibias", "b1", "b2", "d1", "o1")
INTERNAL = ("tail", "a1", "a2", "xc", "vcn", "vcp", "b1", "b2", "d1")

# the capacitor's bottom plate beside the matched NMOS rows, this far above the first unit row's tap
CAP_GAP = 1.5
ROW_BELOW_CAP = 1.0

# cap_mim_m3_1 about its centre, for a plate of side w: metal3 bottom plate, metal4 top plate,
# and the metal4 strip on the bottom plate along the right side
def bottom_plate(w: float) -> Rect:
    return Rect(-(w + 1.86) / 2, -(w + 0.4) / 2, (w + 1.86) / 2, (w + 0.4) / 2)


def top_plate(w: float) -> Rect:
    half = (w + 1.86) / 2
    return Rect(-half + 0.395, -(w + 0.4) / 2 + 0.395, half - 1.855, (w + 0.4) / 2 - 0.395)


def plate_strip(w: float) -> Rect:
    half = (w + 1.86) / 2
    return Rect(half - 0.5, -(w + 0.4) / 2 + 0.06, half - 0.02, (w + 0.4) / 2 - 0.06)



@dataclass
class OpAmp(Drawn, Block):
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
        """The drawn fingers without their dummies, so that a simulation sees the layout's widths."""
        z = self.sizes
        n = Netlist(self.name, self.ports)
        self.plan.add_fingers(n)
        n.add(Resistor(0.69, z.nulling_l, self.kit).spice("rz", "o1", "nz", "vss"))
        n.add(MimCap(z.miller.w, z.miller.l, self.kit).spice("cc", "nz", "out"))
        return n


class Floorplan(Groups):
    """The op-amp's rows, its Miller capacitor and nulling resistor, and their wiring.

    NMOS rows at the bottom and PMOS rows above them share one column of metal3 risers
    at the right, so a net's risers in both groups are one wire. The capacitor sits left of
    the matched NMOS rows, where no track runs under its bottom plate, and the resistor right
    of the risers. The straps of out and nz run in metal4 over the rows' taps.
    """

    def __init__(self, amp: OpAmp):
        self.amp = amp
        z = amp.sizes
        self.nrows = self._nmos_rows(z)
        self.prows = self._pmos_rows(z)

        # the long bias rows start at x = 0; the matched rows share one axis and end with them
        long_end = max(row_end(row) for row in (self.nrows[0], *self.prows[3:]))
        self.axis = share_axis(self.nrows[1:] + self.prows[:3], long_end)
        self.place(self.nrows, self.prows, RISERS, INTERNAL, p_jumpers=("mb3_1", "mb4_1"),
                   column=long_end + RISER_GAP)

        # the capacitor left of the matched NMOS rows, where no track runs
        self.cap_w = z.miller.w
        plate = bottom_plate(self.cap_w)
        start = min(row.offset - row.pitch / 2 for row in self.nrows[1:])
        self.cap_x = start - CAP_GAP - plate.x1
        if self.cap_x + plate.x0 < self.n.x_left + CAP_GAP:
            raise LayoutError("the Miller capacitor does not fit left of the matched NMOS rows")
        self.cap_y = self.n.frames[1].tap[0] + ROW_BELOW_CAP - plate.y0
        if self.cap_y + plate.y1 > self.n.frames[-1].top:
            raise LayoutError("the Miller capacitor is taller than the NMOS rows beside it")

        # straps in metal4 over the rows' taps: out from the strip, nz under the capacitor
        strip = plate_strip(self.cap_w).moved(self.cap_x, self.cap_y)
        taps = [sum(frame.tap) / 2 for frame in self.n.frames[1:]]
        beside = [y for y in taps if strip.y0 + STRAP_W < y < strip.y1 - STRAP_W]
        if not beside:
            raise LayoutError("no row tap lies beside the capacitor's strip")
        self.out_y = min(beside, key=lambda y: abs(y - self.cap_y))
        self.nz_y = taps[0]
        if strip.y0 - (self.nz_y + STRAP_W / 2) < M4_SPACE:
            raise LayoutError("the nz strap runs too close under the capacitor's strip")

        # the resistor right of the risers, its lower pad on the nz strap
        self.res_l = z.nulling_l
        self.res_x = self.column_end + RES_GAP + RES_IMPLANT_HALF
        self.res_y = self.nz_y + self.res_l / 2 + (RES_PAD[0] + RES_PAD[1]) / 2

        rows = self.rows_outline()
        inner = Rect(min(rows.x0, self.cap_x + plate.x0), min(rows.y0, self.res_y - self.res_l / 2 - RES_IMPLANT),
                     max(rows.x1, self.res_x + RES_IMPLANT_HALF), rows.y1)
        self.rings(amp.name, inner, amp.kit)

    # rows
    def _nmos_rows(self, z: OpAmpSizes) -> list[Row]:
        amp = self.amp
        dummy = dummies("dn", "vss")

        def row(size, fingers, w=None, l=None):
            device = Mosfet("n", w or size.w, l or size.l, "top", amp.kit)
            return Row(device, [dummy()] + fingers + [dummy()])

        unit_fingers = {"s": ("m11", "out"), "t": ("m9", "tail"), "b": ("mb1", "ibias")}
        used = {"m11": 0, "m9": 0, "mb1": 0}
        units = []
        for pattern in UNIT_ROWS:
            fingers = []
            for letter in pattern:
                if letter == "d":
                    fingers.append(dummy())
                    continue
                name, drain = unit_fingers[letter]
                fingers.append(Finger(name if name == "mb1" else f"{name}_{used[name]}", drain, "ibias", "vss"))
                used[name] += 1
            units.append(row(z.unit, fingers))
        if used != {"m11": z.sink_units, "m9": z.tail_units, "mb1": 1}:
            raise LayoutError(f"the unit rows hold {used}, not the sizes' units")

        pair_w = self._finger_w("pair", z.pair.w, PAIR_FINGERS)
        pair = {"a": ("m1", "a1", "inn"), "b": ("m2", "a2", "inp")}
        placed = {"a": 0, "b": 0}

        def pair_row(letters):
            fingers = []
            for letter in letters:
                name, drain, gate = pair[letter]
                fingers.append(Finger(f"{name}_{placed[letter]}", drain, gate, "tail"))
                placed[letter] += 1
            return row(z.pair, fingers, w=pair_w)

        half = PAIR_FINGERS // 2
        casc_w = self._finger_w("cascode_n", z.cascode_n.w, CASCODE_FINGERS)
        cascodes = [Finger("m3_0", "d1", "vcn", "a1"), Finger("m4_0", "o1", "vcn", "a2"),
                    Finger("m4_1", "o1", "vcn", "a2"), Finger("m3_1", "d1", "vcn", "a1")]
        return [
            row(z.branch_sink, [Finger("mb2", "vcp", "ibias", "vss")]),
            *units,
            row(z.branch_n, [Finger("mb5", "vcn", "vcn", "xc"), Finger("mb6", "xc", "xc", "vss")]),
            row(z.cascode_n, cascodes, w=casc_w),
            pair_row("ab" * half),
            pair_row("ba" * half),
        ]

    def _pmos_rows(self, z: OpAmpSizes) -> list[Row]:
        amp = self.amp
        dummy = dummies("dp", "vdd")

        def row(size, fingers, w=None):
            device = Mosfet("p", w or size.w, size.l, "top", amp.kit)
            return Row(device, [dummy()] + fingers + [dummy()])

        stage2_w = self._finger_w("stage2", z.stage2.w, STAGE2_FINGERS)
        casc_w = self._finger_w("cascode_p", z.cascode_p.w, CASCODE_FINGERS)
        mirror_w = self._finger_w("mirror_p", z.mirror_p.w, MIRROR_FINGERS)
        mirror = []
        placed = {"m5": 0, "m6": 0}
        for name in ["m5", "m6", "m6", "m5"] * (MIRROR_FINGERS // 2):
            mirror.append(Finger(f"{name}_{placed[name]}", "b1" if name == "m5" else "b2", "d1", "vdd"))
            placed[name] += 1
        if z.branch_segments != 2:
            raise LayoutError(f"the layout draws each cascode-bias PMOS as two devices, not {z.branch_segments}")
        return [
            row(z.stage2, [Finger(f"m10_{k}", "out", "o1", "vdd") for k in range(STAGE2_FINGERS)], w=stage2_w),
            row(z.cascode_p, [Finger("m7_0", "d1", "vcp", "b1"), Finger("m8_0", "o1", "vcp", "b2"),
                              Finger("m8_1", "o1", "vcp", "b2"), Finger("m7_1", "d1", "vcp", "b1")], w=casc_w),
            row(z.mirror_p, mirror, w=mirror_w),
            row(z.branch_p, [Finger("mb3_0", "mb3_1", "vcp", "vdd"), Finger("mb3_1", "vcp", "vcp", "mb3_1")]),
            row(z.branch_p, [Finger("mb4_0", "mb4_1", "vcp", "vdd"), Finger("mb4_1", "vcn", "vcp", "mb4_1")]),
        ]

    @staticmethod
    def _finger_w(name: str, w: float, fingers: int) -> float:
        each = round(w / fingers, 3)
        if abs(each * fingers - w) > 1e-9 or round(each / 0.005) * 0.005 != each:
            raise LayoutError(f"{name}: {w} um does not split into {fingers} fingers on the grid")
        return each

    # drawing
    def draw(self, s: TclScript) -> None:
        self.draw_groups(s)
        self._passives(s)
        self.draw_rings(s)

    def _passives(self, s: TclScript) -> None:
        z = self.amp.sizes
        cap = MimCap(z.miller.w, z.miller.l, self.amp.kit)
        res = Resistor(0.69, self.res_l, self.amp.kit)
        cap.gencell(s, "miller")
        res.gencell(s, "nulling")

        s.comment("Miller capacitor and nulling resistor")
        s.place("miller", "cc", self.cap_x, self.cap_y)
        s.place("nulling", "rz", self.res_x, self.res_y)

        s.comment("out: the bottom plate's strip to its riser")
        strip = plate_strip(self.cap_w).moved(self.cap_x, self.cap_y)
        x_out = self.riser_x["out"]
        s.paint("m4", Rect(strip.x0, self.out_y - STRAP_W / 2, x_out + M3_W / 2, self.out_y + STRAP_W / 2))
        self.riser_to(s, "out", self.out_y)

        s.comment("nz: the top plate down past the strip and across to the resistor's lower pad")
        plate = top_plate(self.cap_w).moved(self.cap_x, self.cap_y)
        x_nz = plate.x1 - 1.0
        s.paint("m4", Rect(x_nz - 0.5, self.nz_y - STRAP_W / 2, x_nz + 0.5, plate.y0 + 0.5))
        s.paint("m4", Rect(x_nz - 0.5, self.nz_y - STRAP_W / 2, self.res_x + PATCH / 2, self.nz_y + STRAP_W / 2))
        self.stack(s, self.res_x, pad_y(self.res_y, self.res_l, "bottom"))

        s.comment("o1: the resistor's upper pad to its riser")
        self.pad_to_riser(s, self.res_x, pad_y(self.res_y, self.res_l, "top"), "o1")


OpAmp.floorplan = Floorplan


def opamp(kit: str = "sky130A") -> OpAmp:
    return OpAmp(kit=kit)
