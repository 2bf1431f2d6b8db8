"""Rows of single-finger transistors with their body tap, tracks and risers.

Each finger is one generator instance. In a row the fingers stand side by side with
their gate pads on top and the body tap below. Source and drain nets run on metal2
tracks over the diffusion, gate nets on metal2 tracks above the pads, and every net
but the body leaves on a metal3 riser at the right, where it is labelled. A stripe or
gate on the body net is tied to the tap in metal1, so a dummy is a finger whose three
terminals are all on the body net. Internal nets get their riser but no label.
"""

from __future__ import annotations

from dataclasses import dataclass

from .cell import Cell
from .devices import Mosfet
from .netlist import Netlist
from .tcl import LayoutError, Rect, TclScript, quote

FINGER_SPACE = 1.05
TAP_GAP = 0.4
TAP_H = 0.5
CONTACT_INSET = 0.165
M2_H = 0.32
VIA1 = 0.26
VIA_OVER = 0.03
STRIPE_HALF = 0.115
STRIPE_PATCH = 0.4
GATE_TRACK_FIRST = 0.4
GATE_TRACK_PITCH = 0.6
SD_TRACK_MIN_PITCH = 0.5
ROW_SPACE = 0.5
VIA2 = 0.28
VIA2_M2 = (0.45, 0.37)
M3_W = 0.46
RISER_MIN = 0.7
RISER_GAP = 0.8
RISER_PITCH = 0.8
WELL_OVER = 0.25
STRAP_SPACE = 0.6
STRAP_W = 0.4
IMPLANT_OVER = 0.125
TAPS = {"n": ("psd", "psc"), "p": ("nsd", "nsc")}


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str
    gate: str
    source: str

    def __post_init__(self):
        for text in (self.name, self.drain, self.gate, self.source):
            quote(text)


@dataclass
class Row:
    """Fingers of one device size, left to right, the first at x = offset."""

    device: Mosfet
    fingers: list[Finger]
    offset: float = 0.0

    def __post_init__(self):
        if self.device.pad != "top":
            raise LayoutError("a row's gate pads are on top")
        if not self.fingers:
            raise LayoutError("a row needs at least one finger")

    @property
    def pitch(self) -> float:
        return self.device.l + FINGER_SPACE

    @property
    def stripe_x(self) -> float:
        """Centre of a source or drain stripe from the finger's centre."""
        return self.device.l / 2 + 0.145

    def sd_nets(self, body: str, jumpers: frozenset[str] = frozenset()) -> list[str]:
        nets = []
        for f in self.fingers:
            for net in (f.source, f.drain):
                if net != body and net not in jumpers and net not in nets:
                    nets.append(net)
        return nets

    def gate_nets(self, body: str) -> list[str]:
        nets = []
        for f in self.fingers:
            if f.gate != body and f.gate not in nets:
                nets.append(f.gate)
        return nets


@dataclass(frozen=True)
class RowFrame:
    """Heights of one drawn row (um)."""

    tap: tuple[float, float]
    diffusion: tuple[float, float]
    pad: tuple[float, float]
    sd_tracks: dict[str, float]
    gate_tracks: dict[str, float]
    top: float


class FetRows:
    """Rows of one transistor kind on one body net, stacked from the bottom.

    A jumper net joins a finger's drain to the next finger's source in metal1 and gets no
    track. riser_x places the risers, so that groups stacked above each other share them.
    """

    def __init__(self, rows: list[Row], body: str, internal: tuple[str, ...] = (),
                 jumpers: tuple[str, ...] = (), riser_x: dict[str, float] | None = None):
        quote(body)
        self.internal = set(internal)
        self.jumpers = frozenset(jumpers)
        kinds = {row.device.kind for row in rows}
        if len(kinds) != 1:
            raise LayoutError("all rows must hold one transistor kind")
        self.kind = kinds.pop()
        self.rows = rows
        self.body = body
        names = [f.name for row in rows for f in row.fingers]
        if len(set(names)) != len(names):
            raise LayoutError("finger names repeat")
        for row in rows:
            count = len(row.sd_nets(body, self.jumpers))
            if count and row.device.w / count < SD_TRACK_MIN_PITCH:
                raise LayoutError(f"{count} source and drain nets do not fit over a {row.device.w} um finger")
        self.joins = self._joins()
        self.frames = self._frames()
        self.x_left = -max(row.pitch for row in rows) / 2 - (STRAP_SPACE if len(rows) > 1 else 0.0)
        self.x_end = max(self.finger_x(row, len(row.fingers) - 1) + row.pitch / 2 for row in rows)
        self.nets = []
        for row in rows:
            for net in row.sd_nets(body, self.jumpers) + row.gate_nets(body):
                if net not in self.nets:
                    self.nets.append(net)
        if riser_x is None:
            riser_x = {net: self.x_end + RISER_GAP + k * RISER_PITCH for k, net in enumerate(self.nets)}
        missing = [net for net in self.nets if net not in riser_x]
        if missing:
            raise LayoutError(f"no riser for {', '.join(missing)}")
        if min(riser_x[net] for net in self.nets) < self.x_end + RISER_GAP - 1e-9:
            raise LayoutError("a riser stands over the fingers")
        self.riser_x = {net: riser_x[net] for net in self.nets}
        self.risers = {}
        for net, x in self.riser_x.items():
            ys = [frame.sd_tracks[net] for frame in self.frames if net in frame.sd_tracks]
            ys += [frame.gate_tracks[net] for frame in self.frames if net in frame.gate_tracks]
            low, high = min(ys) - M3_W / 2, max(max(ys) + M3_W / 2, min(ys) - M3_W / 2 + RISER_MIN)
            self.risers[net] = Rect(x - M3_W / 2, low, x + M3_W / 2, high)
        self.x_right = (max(self.riser_x.values()) + M3_W / 2 + 0.3) if self.nets else self.x_end

    @staticmethod
    def finger_x(row: Row, k: int) -> float:
        return row.offset + k * row.pitch

    def _joins(self) -> list[tuple[int, int]]:
        """Row and finger of each jumper: finger k's drain meets finger k + 1's source."""
        joins = []
        for net in sorted(self.jumpers):
            ends = [(r, k, side) for r, row in enumerate(self.rows) for k, f in enumerate(row.fingers)
                    for side, n in (("source", f.source), ("drain", f.drain)) if n == net]
            if len(ends) != 2 or ends[0][2] != "drain" or ends[1][2] != "source" \
                    or ends[0][0] != ends[1][0] or ends[1][1] != ends[0][1] + 1:
                raise LayoutError(f"jumper {net} must be one finger's drain and the next finger's source")
            joins.append(ends[0][:2])
        return joins

    def _frames(self) -> list[RowFrame]:
        frames = []
        y = 0.0
        for row in self.rows:
            tap = (y, y + TAP_H)
            diffusion = (tap[1] + TAP_GAP, tap[1] + TAP_GAP + row.device.w)
            origin = row.device.origin_for_diff_edge("bottom", diffusion[0])
            pad = row.device.pad_m1(origin)
            nets = row.sd_nets(self.body, self.jumpers)
            sd = {net: diffusion[0] + (k + 0.5) * row.device.w / len(nets) for k, net in enumerate(nets)}
            gates = {net: pad[1] + GATE_TRACK_FIRST + k * GATE_TRACK_PITCH
                     for k, net in enumerate(row.gate_nets(self.body))}
            top = (max(gates.values()) + M2_H / 2) if gates else pad[1]
            frames.append(RowFrame(tap, diffusion, pad, sd, gates, top))
            y = top + ROW_SPACE
        return frames

    def outline(self) -> Rect:
        first, last = self.frames[0], self.frames[-1]
        bottom = first.tap[0] - (0.2 if self.kind == "p" else IMPLANT_OVER)
        top = max([last.top] + [riser.y1 for riser in self.risers.values()])
        if self.kind == "p":
            top = max(top, last.pad[1] + WELL_OVER)
        side = 0.2 if self.kind == "p" else IMPLANT_OVER
        return Rect(self.x_left - side, bottom, self.x_right + side, top)

    def ports(self) -> list[str]:
        return [net for net in self.nets if net not in self.internal] + [self.body]

    def netlist_lines(self) -> list[str]:
        return [row.device.spice(f.name, f.drain, f.gate, f.source, self.body)
                for row in self.rows for f in row.fingers]

    def draw(self, s: TclScript, prefix: str = "") -> None:
        masters = {}
        for row in self.rows:
            key = (row.device.w, row.device.l)
            if key not in masters:
                masters[key] = f"{prefix}fet{len(masters)}"
                row.device.gencell(s, masters[key])

        s.comment("fingers")
        for row, frame in zip(self.rows, self.frames):
            origin = row.device.origin_for_diff_edge("bottom", frame.diffusion[0])
            for k, f in enumerate(row.fingers):
                s.place(masters[(row.device.w, row.device.l)], f.name, self.finger_x(row, k), origin)

        s.comment("sources and drains")
        for row, frame in zip(self.rows, self.frames):
            for k, f in enumerate(row.fingers):
                x = self.finger_x(row, k)
                for side, net in ((-1, f.source), (1, f.drain)):
                    xs = x + side * row.stripe_x
                    if net in self.jumpers:
                        continue
                    if net == self.body:
                        s.paint("m1", Rect(xs - STRIPE_HALF, frame.tap[1] - 0.1, xs + STRIPE_HALF, frame.diffusion[0] + 0.2))
                    else:
                        # the via is wider than the stripe; its patch stays on the diffusion, clear of the pad
                        y = frame.sd_tracks[net]
                        low, high = max(y - STRIPE_PATCH, frame.diffusion[0]), min(y + STRIPE_PATCH, frame.diffusion[1])
                        s.paint("m1", Rect(xs - VIA1 / 2, low, xs + VIA1 / 2, high))
                        s.paint("via1", _square(xs, y, VIA1))
            for net, y in frame.sd_tracks.items():
                xs = [self.finger_x(row, k) + side * row.stripe_x
                      for k, f in enumerate(row.fingers) for side, n in ((-1, f.source), (1, f.drain)) if n == net]
                self._track(s, net, min(xs), y)

        for r, k in self.joins:
            row, frame = self.rows[r], self.frames[r]
            x0 = self.finger_x(row, k) + row.stripe_x - STRIPE_HALF
            x1 = self.finger_x(row, k + 1) - row.stripe_x + STRIPE_HALF
            s.paint("m1", Rect(x0, frame.diffusion[0], x1, frame.diffusion[1]))

        s.comment("gates")
        for row, frame in zip(self.rows, self.frames):
            for k, f in enumerate(row.fingers):
                x = self.finger_x(row, k)
                if f.gate == self.body:
                    # dummy: gate pad and both stripes joined over the gate
                    s.paint("m1", Rect(x - row.stripe_x - STRIPE_HALF, frame.diffusion[1] - 0.3,
                                       x + row.stripe_x + STRIPE_HALF, frame.pad[1]))
                    continue
                y = frame.gate_tracks[f.gate]
                half = VIA1 / 2 + VIA_OVER
                s.paint("m1", Rect(x - half, frame.pad[0], x + half, y + half))
                s.paint("via1", _square(x, y, VIA1))
            for net, y in frame.gate_tracks.items():
                xs = [self.finger_x(row, k) for k, f in enumerate(row.fingers) if f.gate == net]
                self._track(s, net, min(xs), y)

        s.comment("risers")
        for net, riser in self.risers.items():
            s.paint("m3", riser)
            if net not in self.internal:
                s.label(net, "m3", Rect(riser.x0, riser.y0, riser.x1, riser.y0 + M3_W))

        s.comment("body taps")
        diffusion, contact = TAPS[self.kind]
        for frame in self.frames:
            y0, y1 = frame.tap
            s.paint(diffusion, Rect(self.x_left, y0, self.x_right, y1))
            s.paint(contact, Rect(self.x_left + 0.2, y0 + CONTACT_INSET, self.x_right - 0.2, y1 - CONTACT_INSET))
            s.paint("li", Rect(self.x_left + 0.1, y0 + 0.05, self.x_right - 0.1, y1 - 0.05))
            s.paint("mcon", Rect(self.x_left + 0.2, y0 + CONTACT_INSET, self.x_right - 0.2, y1 - CONTACT_INSET))
            s.paint("m1", Rect(self.x_left + 0.1, y0 + 0.1, self.x_right - 0.1, y1 - 0.1))
        y0, y1 = self.frames[0].tap
        s.label(self.body, "m1", Rect(self.x_left + 0.1, y0 + 0.1, self.x_left + 0.6, y1 - 0.1))
        # the taps of all rows joined in metal, not through the substrate alone
        if len(self.frames) > 1:
            s.paint("m1", Rect(self.x_left + 0.1, y0 + 0.1, self.x_left + 0.1 + STRAP_W, self.frames[-1].tap[1] - 0.1))
        if self.kind == "p":
            s.paint("nwell", self.outline())

    def _track(self, s: TclScript, net: str, x0: float, y: float) -> None:
        """A metal2 track from the leftmost via to the net's riser, with the via2 there."""
        xr = self.riser_x[net]
        s.paint("m2", Rect(x0 - VIA1 / 2 - VIA_OVER, y - M2_H / 2, xr + M3_W / 2, y + M2_H / 2))
        s.paint("m2", Rect(xr - VIA2_M2[0] / 2, y - VIA2_M2[1] / 2, xr + VIA2_M2[0] / 2, y + VIA2_M2[1] / 2))
        s.paint("via2", _square(xr, y, VIA2))
        s.paint("m3", _square(xr, y, M3_W))


def _square(x: float, y: float, size: float) -> Rect:
    return Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def netlist(name: str, rows: FetRows, ports: list[str] | None = None) -> Netlist:
    n = Netlist(name, ports or rows.ports())
    for line in rows.netlist_lines():
        n.add(line)
    return n


class RowsCell(Cell):
    """A cell that is its rows of fingers and nothing else."""

    name: str
    rows: FetRows

    @property
    def ports(self) -> list[str]:
        return self.rows.ports()

    def outline(self) -> Rect:
        return self.rows.outline()

    def draw(self, s: TclScript) -> None:
        self.rows.draw(s)

    def netlist(self) -> Netlist:
        return netlist(self.name, self.rows, self.ports)
