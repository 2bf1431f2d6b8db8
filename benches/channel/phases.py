"""Phases of the channel benches: phasegen's vector for their d_source, and the check of each run's phases.

    python3 benches/channel/phases.py vector build/rtl/phases/phases.vcd build/rtl/phases.txt
    python3 benches/channel/phases.py post          (a bench's post script; reads $SIGNOFF_DIR)
"""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

TICK_NS = 12.5
PERIOD_TICKS = 80
PERIOD_NS = TICK_NS * PERIOD_TICKS
# first tick and ticks high in the period that starts with the rise of phi2
SCHEDULE = {
    "phi2": (0, 56),
    "phi2e": (0, 55),
    "phi3": (57, 4),
    "rst": (57, 20),
    "phi1": (62, 16),
    "phi1e": (62, 15),
}
# d_source's outputs, in the order the decks wire them
ORDER = ("phi1", "phi1e", "phi2", "phi2e", "phi3", "rst")
# At a 50 ns longest step the solver steps over the 0.3 ns edges of the dac_bridge, so a
# crossing can read 0.4 ns off; a tick slipped is 12.5 ns.
TOLERANCE_NS = 1.0
# the d_osc's edges wander by a picosecond, the VCD's step
VECTOR_TOLERANCE_NS = 0.002


class PhaseError(Exception):
    pass


def check(edges: dict[str, list[tuple[float, bool]]], end_ns: float, tolerance_ns: float = TOLERANCE_NS):
    """First rise of phi2 and the count of whole periods, every edge in them on its tick.

    edges holds each phase's (time in ns, rising) in time order. Edges after the last whole
    period are not judged.
    """
    for phase in SCHEDULE:
        if phase not in edges:
            raise PhaseError(f"{phase} is missing")
    rises = [t for t, up in edges["phi2"] if up]
    if not rises:
        raise PhaseError("phi2 never rises")
    first = rises[0]
    cycles = math.floor((end_ns - first + tolerance_ns) / PERIOD_NS)
    if cycles < 1:
        raise PhaseError(f"no whole period between {first:.3f} and {end_ns:.3f} ns")
    last = first + cycles * PERIOD_NS

    for phase, (start, width) in SCHEDULE.items():
        expected = []
        for k in range(cycles):
            rise = first + k * PERIOD_NS + start * TICK_NS
            expected += [(rise, True), (rise + width * TICK_NS, False)]
        seen = [(t, up) for t, up in edges[phase] if t < last - tolerance_ns]
        for n, ((t, up), (want, want_up)) in enumerate(zip(seen, expected)):
            if up != want_up or abs(t - want) > tolerance_ns:
                word = "rises" if up else "falls"
                raise PhaseError(f"{phase} {word} at {t:.3f} ns in period {n // 2 + 1}, "
                                 f"where it should {'rise' if want_up else 'fall'} at {want:.3f} ns")
        if len(seen) != len(expected):
            raise PhaseError(f"{phase} has {len(seen)} edges in {cycles} periods, not {len(expected)}")
    return first, cycles


# phasegen's vector

def read_vcd(text: str) -> tuple[dict[str, list[tuple[int, bool]]], int]:
    """Each named wire's edges (time in ps, rising) and the last time stamp, from ngspice's eprvcd."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(ps|ns)\s+\$end", text)
    if not scale:
        raise PhaseError("the VCD has no timescale of ps or ns")
    step = int(scale.group(1)) * (1000 if scale.group(2) == "ns" else 1)
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise PhaseError("the VCD names no wire")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise PhaseError("the VCD has no end of definitions")
    level = {code: None for code in names}
    edges = {name: [] for name in names.values()}
    now = None
    for line in body[1].split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise PhaseError(f"unreadable time stamp {line!r}")
            now = int(line[1:]) * step
            continue
        value, code = line[0], line[1:]
        if code not in names or value not in "01":
            raise PhaseError(f"unreadable value change {line!r}")
        high = value == "1"
        if now is not None and level[code] is not None and level[code] != high:
            edges[names[code]].append((now, high))
        level[code] = high
    if now is None:
        raise PhaseError("the VCD holds no time stamp")
    for code, high in level.items():
        if high is None:
            raise PhaseError(f"{names[code]} has no starting value")
    return edges, now


def vector(vcd: str) -> str:
    """The d_source file of the phases, after every whole period is checked to the picosecond."""
    edges, end = read_vcd(vcd)
    _, cycles = check({name: [(t / 1000, up) for t, up in found] for name, found in edges.items()},
                      end / 1000, tolerance_ns=VECTOR_TOLERANCE_NS)
    times = sorted({t for name in ORDER for t, _ in edges[name]})
    level = dict.fromkeys(ORDER, "0s")
    lines = ["* phases of rtl/phasegen.v through d_cosim; written by benches/channel/phases.py",
             f"* {cycles} whole periods; time in s, then " + " ".join(ORDER),
             "0 " + " ".join(level.values())]
    for t in times:
        for name in ORDER:
            for when, up in edges[name]:
                if when == t:
                    level[name] = "1s" if up else "0s"
        lines.append(f"{t}e-12 " + " ".join(level[name] for name in ORDER))
    return "\n".join(lines) + "\n"


# a run's phases

def read_wrdata(path: Path) -> dict[str, list[tuple[float, bool]]]:
    """Each phase's crossings of half its swing (ns, rising), from ngspice's wrdata with one scale and names."""
    if not path.is_file():
        raise PhaseError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word) for word in lines[0].split()]
    if not header or header[0] != "time" or sorted(header[1:]) != sorted(SCHEDULE):
        raise PhaseError(f"{path.name}: the header names {header}, not time and the six phases")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PhaseError(f"{path.name} line {number} is unreadable") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise PhaseError(f"{path.name} line {number} is unreadable")
        rows.append(values)
    if len(rows) < 2:
        raise PhaseError(f"{path.name} holds fewer than two time points")

    edges = {}
    for column, phase in enumerate(header[1:], 1):
        trace = [row[column] for row in rows]
        low, high = min(trace), max(trace)
        if high - low < 0.5:
            raise PhaseError(f"{phase} swings {high - low:.3f} V, so it never switches")
        half = (low + high) / 2
        found = []
        for a, b in zip(rows, rows[1:]):
            va, vb = a[column], b[column]
            if (va < half) != (vb < half):
                t = a[0] + (b[0] - a[0]) * (half - va) / (vb - va)
                found.append((t * 1e9, vb > va))
        edges[phase] = found
    edges["end_ns"] = rows[-1][0] * 1e9
    return edges


def printed(log: str, name: str) -> float:
    """A figure that the deck printed exactly once as a finite number."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise PhaseError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise PhaseError(f"{name} = {found[0]}") from None
    if not math.isfinite(value):
        raise PhaseError(f"{name} = {found[0]}")
    return value


def judge_run(folder: Path) -> int:
    """The least count of whole periods in the run's phase files, each at least the deck's cycles."""
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    wanted = printed(log, "cycles")
    files = sorted(folder.glob("phases*.txt"))
    if not files:
        raise PhaseError(f"no phases*.txt in {folder}")
    least = None
    for path in files:
        edges = read_wrdata(path)
        end = edges.pop("end_ns")
        _, cycles = check(edges, end)
        if cycles < wanted:
            raise PhaseError(f"{path.name} holds {cycles} whole periods, fewer than the deck's {wanted:g}")
        least = cycles if least is None else min(least, cycles)
    return least


def run_folder() -> Path:
    if "SIGNOFF_DIR" not in os.environ:
        raise PhaseError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def main(argv: list[str]) -> int:
    try:
        if argv[:1] == ["vector"] and len(argv) == 3:
            Path(argv[2]).write_text(vector(Path(argv[1]).read_text()))
        elif argv == ["post"]:
            print(f"phase_cycles = {judge_run(run_folder())}")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (PhaseError, OSError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
