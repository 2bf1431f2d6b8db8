"""Sizing of the op-amp of A1 and A2 from the gm/ID tables, with the thesis's noise expression."""

from __future__ import annotations

import argparse
import cmath
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..blocks.opamp import OpAmpSizes, Size
from ..devices import MimCap, Resistor, check_kit
from ..tcl import LayoutError
from .gmid import BOLTZMANN, DRAIN_SWEEP_V, DRAIN_V, KELVIN, GmIdError, Table, load

TEMPERATURE_C = 27.0
NOISE_HZ = (10.0, 1e3, 1e5)
WIDTH_STEP_UM = 0.5
PAIR_FINGER_UM = 2.0
SIDE_STEP_UM = 0.5
NULLING_W_UM = 0.69
VDS_SLACK_V = 0.01
# thin gate oxide of 41 A, and the share of it a saturated gate sees
COX_F_UM2 = 8.4e-15
GATE_SHARE = 2 / 3

# the extraction's metal4 over metal3 between a MIM's plates, from the op-amp's layout
TOP_OVER_BOTTOM_FF_UM2 = 0.091
# kit mismatch, continuous/models_global.spice and the delvto lines of models_fet.spice
VT_MATCH_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}


def extracted_miller_ff(side: float) -> float:
    """A square cap_mim_m3_1 as the extraction sees it: the device and its top plate over the bottom plate.

    Magic counts the metal4 of the top plate over the metal3 of the bottom plate as wiring
    capacitance between the two plates as well, at 0.091 fF per um2 of the top plate's metal4,
    which is w - 0.39 um on a side.
    """
    return MimCap.plate_ff(side, side) + TOP_OVER_BOTTOM_FF_UM2 * (side - 0.39) ** 2


def vt_sigma_mv(kind: str, w: float, l: float) -> float:
    """Threshold sigma of one device in the kit's mismatch model."""
    sigma = VT_MATCH_MV_UM[kind] / math.sqrt(w * l)
    if kind == "nfet_01v8":
        # the nfet's delvto scales its whole shift with size
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


@dataclass(frozen=True)
class Targets:
    """The Budgets section's targets and the locked rows' limits."""

    tail_a: float = 6e-6
    stage2_a: float = 16e-6
    bias_a: float = 1e-6
    load_f: float = 5e-12
    ugf_hz: float = 4.5e6
    gm2_s: float = 0.3e-3
    dc_gain_db: float = 70.0
    phase_margin_deg: float = 55.0
    offset_sigma_mv: float = 1.5


@dataclass(frozen=True)
class Role:
    """One device's kind, length (um) and chosen gm/ID."""

    kind: str
    l: float
    gm_id: float


@dataclass(frozen=True)
class Choices:
    pair: Role = Role("nfet_01v8", 2.0, 20.7)
    cascode_n: Role = Role("nfet_01v8", 0.5, 19.7)
    mirror_p: Role = Role("pfet_01v8", 2.0, 16.05)
    cascode_p: Role = Role("pfet_01v8", 0.5, 13.9)
    stage2: Role = Role("pfet_01v8", 0.5, 13.7)
    unit: Role = Role("nfet_01v8", 2.0, 14.3)
    bias_p: Role = Role("pfet_01v8", 4.0, 3.9)
    bias_cascode: Role = Role("nfet_01v8", 0.5, 22.7)
    # gm1 falls at the hot corners, so the tt design aims this much above the target
    ugf_margin: float = 1.5
    # the nulling zero just above p2 into 5 pF: no slow doublet in A1's reset, and phase to spare
    zero_over_p2: float = 1.2


@dataclass
class Design:
    sizes: OpAmpSizes
    gm1_s: float
    gm2_s: float
    miller_f: float
    nulling_ohm: float
    ugf_hz: float
    p2_hz: float
    zero_hz: float
    phase_margin_deg: float
    dc_gain_db: float
    offset_sigma_mv: float
    supply_a: float
    noise_v2_hz: dict[float, float] = field(default_factory=dict)

    def noise_nv(self, frequency: float) -> float:
        return math.sqrt(self.noise_v2_hz[frequency]) * 1e9


class SizingError(ValueError):
    """A sizing that cannot be made from its inputs."""


def tables(corner: str = "tt_27", kit: str = "sky130A", folder: Path | None = None) -> dict[str, Table]:
    try:
        check_kit(kit)
    except LayoutError as error:
        raise SizingError(str(error)) from None
    return {kind: load(kind, corner, folder, kit) for kind in ("nfet_01v8", "pfet_01v8")}


def width(table: Table, role: Role, current: float, step: float = WIDTH_STEP_UM) -> float:
    """W for the current at the chosen gm/ID, rounded to the step."""
    bias = table.at_gm_id(role.l, role.gm_id)
    return max(step, round(current / bias.id_w / step) * step)


def gm_id_at(table: Table, l: float, id_w: float, vds: float = DRAIN_V) -> float:
    """gm/ID of a device at this current per um of width, by bisection on the table's branch."""
    low, high = table.gm_id_range(l, vds)
    if not table.at_gm_id(l, high, vds).id_w <= id_w <= table.at_gm_id(l, low, vds).id_w:
        raise SizingError(f"id_w {id_w:.3g} A/um lies outside the {table.kind} table at l={l:g} um")
    for _ in range(60):
        middle = (low + high) / 2
        if table.at_gm_id(l, middle, vds).id_w > id_w:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def nulling_length(ohm: float) -> float:
    """res_xhigh_po length at the 0.69 um width for a resistance, by the kit's formula at tt."""
    squares = (ohm - Resistor.end_ohm(NULLING_W_UM)) / Resistor.sheet_ohm
    return squares * Resistor._weff(NULLING_W_UM) + Resistor.dl_um


def loop_crossing(a0: float, ugf0: float, poles: tuple[float, ...], zeros: tuple[float, ...]) -> tuple[float, float]:
    """Unity crossing and phase margin of a0 / (1 + s/p1) times the other poles and zeros, p1 = ugf0 / a0."""
    p1 = ugf0 / a0

    def gain(f: float) -> complex:
        s = 1j * f
        value = a0 / (1 + s / p1)
        for p in poles:
            value /= 1 + s / p
        for z in zeros:
            value *= 1 + s / z
        return value

    low, high = p1, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(gain(low)))


def drain_noise(table: Table, role: Role, gm: float, w: float, frequency: float) -> float:
    """Drain-current density: 4 k T gamma gm plus KF gm^2 / (W L f), the thesis's equation 3.19."""
    bias = table.at_gm_id(role.l, role.gm_id)
    kt = BOLTZMANN * (TEMPERATURE_C + KELVIN)
    kf = table.kf(role.l, role.gm_id, frequency)
    return 4 * kt * bias.gamma * gm + kf * 1e-12 * gm ** 2 / (w * 1e-6 * role.l * 1e-6 * frequency)


def size(targets: Targets = Targets(), choices: Choices = Choices(), corner: str = "tt_27",
         kit: str = "sky130A", folder: Path | None = None) -> Design:
    t = tables(corner, kit, folder)
    for name in ("pair", "cascode_n", "mirror_p", "cascode_p", "stage2", "unit", "bias_p", "bias_cascode"):
        role = getattr(choices, name)
        if role.kind not in t:
            raise SizingError(f"{name}: device {role.kind!r} is not nfet_01v8 or pfet_01v8")
    n, p = t["nfet_01v8"], t["pfet_01v8"]
    side_a = targets.tail_a / 2

    # widths
    pair_w = width(n, choices.pair, side_a, PAIR_FINGER_UM)
    cascode_n_w = width(n, choices.cascode_n, side_a)
    mirror_w = width(p, choices.mirror_p, side_a)
    cascode_p_w = width(p, choices.cascode_p, side_a)
    stage2_w = width(p, choices.stage2, targets.stage2_a)
    unit_w = width(n, choices.unit, targets.bias_a)
    bias_p_w = width(p, choices.bias_p, targets.bias_a)
    bias_cascode_w = width(n, choices.bias_cascode, targets.bias_a)
    tail_units = round(targets.tail_a / targets.bias_a)
    sink_units = round(targets.stage2_a / targets.bias_a)

    # transconductances at the drawn widths
    def at(table, role, current, w):
        g = gm_id_at(table, role.l, current / w)
        return g * current, table.at_gm_id(role.l, g)

    gm1, pair = at(n, choices.pair, side_a, pair_w)
    gm3, cascode_n = at(n, choices.cascode_n, side_a, cascode_n_w)
    gm5, mirror = at(p, choices.mirror_p, side_a, mirror_w)
    gm7, cascode_p = at(p, choices.cascode_p, side_a, cascode_p_w)
    gm2, stage2 = at(p, choices.stage2, targets.stage2_a, stage2_w)
    _, sink = at(n, choices.unit, targets.bias_a, unit_w)

    # compensation
    miller = gm1 / (2 * math.pi * targets.ugf_hz * choices.ugf_margin)
    side = min((SIDE_STEP_UM * k for k in range(4, 121)), key=lambda s: abs(extracted_miller_ff(s) * 1e-15 - miller))
    miller = extracted_miller_ff(side) * 1e-15
    p2 = gm2 / (2 * math.pi * targets.load_f)
    nulling = 1 / gm2 + 1 / (2 * math.pi * choices.zero_over_p2 * p2 * miller)
    nulling_l = round(nulling_length(nulling) / WIDTH_STEP_UM) * WIDTH_STEP_UM
    nulling = Resistor(NULLING_W_UM, nulling_l).nominal_ohm
    zero = 1 / (2 * math.pi * miller * (nulling - 1 / gm2))

    # gain: the cascoded first stage into the second
    ro = lambda gm, bias: bias.gm_gds / gm
    out1 = 1 / (1 / (gm3 * ro(gm3, cascode_n) * ro(gm1, pair)) + 1 / (gm7 * ro(gm7, cascode_p) * ro(gm5, mirror)))
    sink_gm = sink.gm_id * targets.stage2_a
    out2 = 1 / (1 / ro(gm2, stage2) + 1 / ro(sink_gm, sink))
    a0 = gm1 * out1 * gm2 * out2
    ugf0 = gm1 / (2 * math.pi * miller)
    # the mirror's pole at d1, with its zero an octave above in a mirror-loaded pair
    mirror_pole = gm5 / (2 * math.pi * 2 * GATE_SHARE * COX_F_UM2 * mirror_w * choices.mirror_p.l)
    ugf, margin = loop_crossing(a0, ugf0, (p2, mirror_pole), (zero, 2 * mirror_pole))

    # offset: the pair and the PMOS mirror
    sigma = math.sqrt(2 * vt_sigma_mv("nfet_01v8", pair_w, choices.pair.l) ** 2
                      + 2 * (vt_sigma_mv("pfet_01v8", mirror_w, choices.mirror_p.l) * gm5 / gm1) ** 2)

    # noise: the input pair and its PMOS loads, both sides, referred to the input
    noise = {}
    for f in NOISE_HZ:
        s_n = drain_noise(n, replace(choices.pair, gm_id=pair.gm_id), gm1, pair_w, f)
        s_p = drain_noise(p, replace(choices.mirror_p, gm_id=mirror.gm_id), gm5, mirror_w, f)
        noise[f] = 2 * (s_n + s_p) / gm1 ** 2

    sizes = OpAmpSizes(
        pair=Size(pair_w, choices.pair.l), cascode_n=Size(cascode_n_w, choices.cascode_n.l),
        mirror_p=Size(mirror_w, choices.mirror_p.l), cascode_p=Size(cascode_p_w, choices.cascode_p.l),
        unit=Size(unit_w, choices.unit.l), tail_units=tail_units, sink_units=sink_units,
        stage2=Size(stage2_w, choices.stage2.l), bias_p=Size(bias_p_w, choices.bias_p.l),
        bias_cascode=Size(bias_cascode_w, choices.bias_cascode.l), miller=Size(side, side), nulling_l=nulling_l,
    )
    supply = targets.tail_a + targets.stage2_a + (1 + 2 / sizes.branch_share) * targets.bias_a
    return Design(sizes, gm1, gm2, miller, nulling, ugf, p2, zero, margin, 20 * math.log10(a0), sigma, supply, noise)


def hand_gain_db(sizes: OpAmpSizes, nodes: dict[str, float], targets: Targets = Targets(),
                 corner: str = "tt_27", kit: str = "sky130A", folder: Path | None = None) -> float:
    """DC gain from the tables' gm and gds, each device at its drain voltage in nodes.

    nodes holds tail, a2, b2, o1, out and vdd (V), as benches/opamp/opamp_op.sp prints them.
    The cascodes' body transconductance is left out, so the figure reads a little low.
    """
    for name in ("tail", "a2", "b2", "o1", "out", "vdd"):
        if name not in nodes:
            raise SizingError(f"nodes: {name} is missing")
    t = tables(corner, kit, folder)
    n, p = t["nfet_01v8"], t["pfet_01v8"]
    side_a = targets.tail_a / 2

    def device(table, size, current, vds):
        # a drain a few mV past the table's last voltage reads as that voltage
        low, high = min(DRAIN_SWEEP_V), max(DRAIN_SWEEP_V)
        if low - VDS_SLACK_V <= vds <= high + VDS_SLACK_V:
            vds = min(max(vds, low), high)
        g = gm_id_at(table, size.l, current / size.w, vds)
        gm = g * current
        return gm, table.at_gm_id(size.l, g, vds).gm_gds / gm

    gm1, ro1 = device(n, sizes.pair, side_a, nodes["a2"] - nodes["tail"])
    gm3, ro3 = device(n, sizes.cascode_n, side_a, nodes["o1"] - nodes["a2"])
    gm5, ro5 = device(p, sizes.mirror_p, side_a, nodes["vdd"] - nodes["b2"])
    gm7, ro7 = device(p, sizes.cascode_p, side_a, nodes["b2"] - nodes["o1"])
    gm2, ro2 = device(p, sizes.stage2, targets.stage2_a, nodes["vdd"] - nodes["out"])
    _, ro_unit = device(n, sizes.unit, targets.bias_a, nodes["out"])
    out1 = 1 / (1 / (gm3 * ro3 * ro1) + 1 / (gm7 * ro7 * ro5))
    out2 = 1 / (1 / ro2 + sizes.sink_units / ro_unit)
    return 20 * math.log10(gm1 * out1 * gm2 * out2)


def misses(design: Design, targets: Targets = Targets()) -> list[str]:
    """Each target the design does not reach, with its figure."""
    found = []
    checks = (
        ("unity-gain frequency", design.ugf_hz / 1e6, targets.ugf_hz / 1e6, "MHz", 1),
        ("second-stage gm", design.gm2_s * 1e3, targets.gm2_s * 1e3, "mS", 1),
        ("DC gain", design.dc_gain_db, targets.dc_gain_db, "dB", 1),
        ("phase margin", design.phase_margin_deg, targets.phase_margin_deg, "deg", 1),
        ("offset sigma", design.offset_sigma_mv, targets.offset_sigma_mv, "mV", -1),
    )
    for name, value, limit, unit, sense in checks:
        if sense * (value - limit) < 0:
            relation = "under" if sense > 0 else "over"
            found.append(f"{name} {value:.4g} {unit}, {relation} the target of {limit:.4g} {unit}")
    return found


def measured(values: Path) -> dict[str, tuple[tuple[float, str], tuple[float, str]]]:
    """Least and greatest value of each row in a signoff values.csv, with where each stands."""
    if not values.is_file():
        raise SizingError(f"{values} is missing: run signoff run signoff/opamp.toml first")
    found: dict[str, tuple[tuple[float, str], tuple[float, str]]] = {}
    with open(values, newline="") as table:
        for row in csv.DictReader(table):
            try:
                value = float(row["value"])
                name, where = row["row"], row["where"]
            except (KeyError, TypeError, ValueError):
                raise SizingError(f"{values} holds a row that cannot be read: {row}") from None
            least, greatest = found.get(name, ((value, where), (value, where)))
            found[name] = (min(least, (value, where)), max(greatest, (value, where)))
    if not found:
        raise SizingError(f"{values} holds no row")
    return found


# the rest of the channel's supply at ff_85: the extracted trim DAC's worst code
# (benches/trimdac/dnl.sp, held by tests/test_trimdac.py), and 14 switches at the clock
# current of the extracted tgate (benches/primitives/tgate_clock.sp, held by tests/test_tgate_clock.py)
DAC_UA = 4.08
SWITCHES = 14
CLOCK_NA_PER_SWITCH = 221.0
CLOCKS_UA = SWITCHES * CLOCK_NA_PER_SWITCH / 1e3
CHANNEL_LIMIT_UA = 80.0
# phi3 takes 4 of the 80 ticks of a cycle
PHI3_DUTY = 0.05
CURRENTS = ("opamp_ua", "bias_ua", "ibias_ua", "boost_ua")


LOOP = ("dc_gain_db", "phase_margin_deg", "ugf_hz")
# the loop gain on the extraction is reported at these corners beside the schematic's
LOOP_CORNERS = ("tt_27", "ss_0", "ff_85")


def read_figures(runs: Path, names: tuple[str, ...], what: str) -> dict[str, dict[str, float]]:
    """Figures printed once each in every corner's run.log of a bench, mismatch samples left out."""
    found = {}
    for log in sorted(runs.glob("*/run.log")):
        corner = log.parent.name
        if "sample" in corner:
            continue
        text = log.read_text()
        values = {}
        for name in names:
            printed = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(printed) != 1:
                raise SizingError(f"{log} prints {name} {len(printed)} times, not once")
            try:
                values[name] = float(printed[0])
            except ValueError:
                raise SizingError(f"{log}: {name} {printed[0]!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise SizingError(f"{log}: {name} {printed[0]!r} is not a number")
        found[corner] = values
    if not found:
        raise SizingError(f"{runs} holds no {what} run")
    return found


def supplies(runs: Path) -> dict[str, dict[str, float]]:
    """The loop-gain bench's supply currents (uA) at each corner."""
    found = read_figures(runs, CURRENTS, "loop-gain")
    for corner, values in found.items():
        for name, value in values.items():
            if value < 0:
                raise SizingError(f"{runs / corner / 'run.log'}: {name} {value!r} is not a current drawn")
    return found


def loop_gain(runs: Path, corners: tuple[str, ...] = LOOP_CORNERS) -> dict[str, dict[str, float]]:
    """DC gain, phase margin and unity-gain frequency at these corners."""
    found = read_figures(runs, LOOP, "loop-gain")
    missing = [c for c in corners if c not in found]
    if missing:
        raise SizingError(f"{runs} holds no run at {', '.join(missing)}")
    return {c: found[c] for c in corners}


def wiring_ff(netlist: Path, net: str) -> float:
    """Wiring capacitance of a net in an extracted netlist: every C line with the net on one side."""
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing")
    total, count = 0.0, 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or net not in words[1:3]:
            continue
        if len(words) < 4:
            raise SizingError(f"{netlist}: {line!r} cannot be read")
        try:
            total += float(words[3])
        except ValueError:
            raise SizingError(f"{netlist}: {line!r} gives no capacitance") from None
        count += 1
    if not count:
        raise SizingError(f"{netlist} gives {net} no wiring capacitance")
    return total * 1e15


def channel_ua(currents: dict[str, float]) -> tuple[float, float, float]:
    """The whole bias block, one op-amp with half of it, and the channel.

    The bench's block already feeds A1's ibias; A2's takes as much again, and the phi3
    boost runs for PHI3_DUTY of the cycle.
    """
    block = currents["bias_ua"] + currents["ibias_ua"] + PHI3_DUTY * currents["boost_ua"]
    share = currents["opamp_ua"] + block / 2
    return block, share, 2 * share + DAC_UA + CLOCKS_UA


def report(design: Design, targets: Targets, rows: dict[str, tuple[float, str]], commit: str,
           currents: dict[str, tuple[float, float]] | None = None) -> str:
    z = design.sizes
    lines = [
        "<!-- generated by python -m alglayoutkit.sizing.opamp --report reports/opamp_sizing.md"
        " after signoff run signoff/opamp.toml and signoff sim signoff/opamp.toml loopgain --schematic -->",
        "# Op-amp sizing",
        "",
        "`alglayoutkit/sizing/opamp.py` sizes the op-amp of A1 and A2 from the gm/ID tables of "
        "`alglayoutkit/sizing/tables` at tt_27, and `alglayoutkit/blocks/opamp.py` writes its netlist from the result.",
        "",
        "| device | role | W / L (um) |",
        "|---|---|---|",
        f"| m1, m2 | input pair | {z.pair.w:g} / {z.pair.l:g} |",
        f"| m3, m4 | NMOS cascodes | {z.cascode_n.w:g} / {z.cascode_n.l:g} |",
        f"| m5, m6 | PMOS mirror | {z.mirror_p.w:g} / {z.mirror_p.l:g} |",
        f"| m7, m8 | PMOS cascodes | {z.cascode_p.w:g} / {z.cascode_p.l:g} |",
        f"| m9 | tail, {z.tail_units} units | {z.unit.w:g} / {z.unit.l:g} each |",
        f"| m10 | second stage | {z.stage2.w:g} / {z.stage2.l:g} |",
        f"| m11 | sink, {z.sink_units} units | {z.unit.w:g} / {z.unit.l:g} each |",
        f"| mb1 | bias unit's diode | {z.unit.w:g} / {z.unit.l:g} |",
        f"| mb2 | cascode-bias sink, 1/{z.branch_share} of a unit | {z.branch_sink.w:g} / {z.branch_sink.l:g} |",
        f"| mb3, mb4 | PMOS cascode bias, {z.branch_segments} in series each | {z.branch_p.w:g} / {z.branch_p.l:g} each |",
        f"| mb5, mb6 | NMOS cascode bias | {z.branch_n.w:g} / {z.branch_n.l:g} |",
        f"| cc | Miller capacitor, {design.miller_f * 1e12:.3f} pF as extracted | {z.miller.w:g} / {z.miller.l:g} |",
        f"| rz | nulling resistor, {design.nulling_ohm / 1e3:.1f} kohm | 0.69 / {z.nulling_l:g} |",
        "",
        "| figure | sizing at tt_27 | target |",
        "|---|---|---|",
        f"| supply current | {design.supply_a * 1e6:.1f} uA | about 23 uA |",
        f"| input pair gm | {design.gm1_s * 1e6:.1f} uS | |",
        f"| second-stage gm | {design.gm2_s * 1e3:.3f} mS | at least {targets.gm2_s * 1e3:g} mS |",
        f"| p2, nulling zero | {design.p2_hz / 1e6:.2f} MHz, {design.zero_hz / 1e6:.2f} MHz | |",
        f"| unity-gain frequency | {design.ugf_hz / 1e6:.2f} MHz | at least {targets.ugf_hz / 1e6:g} MHz |",
        f"| phase margin, from p1, p2, the mirror's pole and zero and the nulling zero | {design.phase_margin_deg:.1f} deg | at least {targets.phase_margin_deg:g} deg |",
        f"| DC gain, every device at 0.6 V | {design.dc_gain_db:.1f} dB | at least {targets.dc_gain_db:g} dB |",
        f"| offset sigma | {design.offset_sigma_mv:.3f} mV | at most {targets.offset_sigma_mv:g} mV |",
    ]
    for f in NOISE_HZ:
        lines.append(f"| input noise at {f:g} Hz, thesis expression | {design.noise_nv(f):.1f} nV/rtHz | |")
    missed = misses(design, targets)
    lines += ["", "Targets the sizing misses: " + ("; ".join(missed) if missed else "none") + ".", ""]
    lines += [
        f"The rows below are the extremes of `signoff run signoff/opamp.toml` at commit {commit}, "
        "over the 11 corners or the 40 mismatch samples at tt_27, with the op-amp, the bias block and the "
        "switch extracted.",
        "",
        "| row | least | where | greatest | where | limit |",
        "|---|---|---|---|---|---|",
    ]
    limits = {
        "dc_gain": f"at least {targets.dc_gain_db:g} dB", "phase_margin": f"at least {targets.phase_margin_deg:g} deg",
        "psrr": "at least 50 dB (stretch)", "reset_residual": "-1 to 1 mV (ours)",
        "bias_startup": "at least 0.95 (ours)", "replica_level": "0 to 50 mV (ours)",
    }
    for name, ((least, low_at), (greatest, high_at)) in sorted(rows.items()):
        limit = limits.get(name.removesuffix("_mismatch"), "")
        lines.append(f"| `{name}` | {least:.4g} | {low_at} | {greatest:.4g} | {high_at} | {limit} |")
    if currents:
        lines += [
            "",
            "The supply currents come from the same run's loop-gain bench, where the op-amp and the bias block "
            "have supplies of their own. The whole bias block is the bench's, which feeds A1's bias, with A2's "
            f"bias added and the phi3 boost for {PHI3_DUTY:.0%} of the cycle. One op-amp's share adds half the "
            f"block, and the channel is two shares, the extracted trim DAC's {DAC_UA:g} uA at its worst code at ff_85 "
            "and the clock inverters of "
            f"{SWITCHES} switches at {CLOCK_NA_PER_SWITCH:g} nA each ({CLOCKS_UA:.2f} uA, the extracted `tgate` "
            f"at ff_85), against the specification's {CHANNEL_LIMIT_UA:g} uA. The clock figure of ff_85 stands "
            "at every corner, and the switch draws less elsewhere (104 nA at tt_27).",
            "",
            "| corner | op-amp (uA) | bias block (uA) | one op-amp's share (uA) | channel (uA) |",
            "|---|---|---|---|---|",
        ]
        for corner, values in currents.items():
            block, share, channel = channel_ua(values)
            lines.append(f"| {corner} | {values['opamp_ua']:.1f} | {block:.2f} | {share:.1f} | {channel:.1f} |")
    return "\n".join(lines) + "\n"


def loop_section(extracted: dict[str, dict[str, float]], schematic: dict[str, dict[str, float]],
                 wiring: dict[str, float]) -> list[str]:
    lines = [
        "",
        "The loop gain on the extraction, from the same run, beside the schematic's from "
        "`signoff sim signoff/opamp.toml loopgain --schematic` on the same commit. The extraction adds "
        + ", ".join(f"{value:.1f} fF of wiring on `{net}`" for net, value in wiring.items()) + ".",
        "",
        "| corner | DC gain, schematic (dB) | extracted (dB) | phase margin, schematic (deg) | extracted (deg) "
        "| unity-gain frequency, schematic (MHz) | extracted (MHz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, ext in extracted.items():
        sch = schematic[corner]
        lines.append(f"| {corner} | {sch['dc_gain_db']:.1f} | {ext['dc_gain_db']:.1f} | {sch['phase_margin_deg']:.1f} "
                     f"| {ext['phase_margin_deg']:.1f} | {sch['ugf_hz'] / 1e6:.2f} | {ext['ugf_hz'] / 1e6:.2f} |")
    return lines


def head_commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7,}", done.stdout.strip()):
        raise SizingError("git gives no commit for the report")
    return done.stdout.strip()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="opamp-sizing")
    parser.add_argument("--report", type=Path, help="write the sizing and the measured rows here")
    parser.add_argument("--measured", type=Path, default=Path("build/signoff/opamp/spec/values.csv"))
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/opamp/spec/loopgain"))
    parser.add_argument("--schematic-runs", type=Path,
                        default=Path("build/signoff/opamp.sim.loopgain/spec/loopgain"))
    parser.add_argument("--extracted", type=Path, default=Path("build/signoff/opamp/netlists/opamp.spice"))
    args = parser.parse_args(argv)
    try:
        design = size()
        if args.report:
            text = report(design, Targets(), measured(args.measured), head_commit(), supplies(args.runs))
            wiring = {net: wiring_ff(args.extracted, net) for net in ("o1", "nz", "out")}
            text += "\n".join(loop_section(loop_gain(args.runs), loop_gain(args.schematic_runs), wiring)) + "\n"
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
    except (SizingError, GmIdError) as error:
        print(f"opamp-sizing: {error}", file=sys.stderr)
        return 1
    for line in misses(design):
        print(f"opamp-sizing: miss: {line}")
    print(f"opamp-sizing: {design.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
