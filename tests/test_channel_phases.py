import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "channel"))
import phases  # noqa: E402
from phases import PERIOD_NS, SCHEDULE, TICK_NS, TOLERANCE_NS, PhaseError  # noqa: E402

FIRST = 32.25


def ideal(cycles, first=FIRST):
    edges = {}
    for phase, (start, width) in SCHEDULE.items():
        found = []
        for k in range(cycles):
            rise = first + k * PERIOD_NS + start * TICK_NS
            found += [(rise, True), (rise + width * TICK_NS, False)]
        edges[phase] = found
    return edges


def moved(edges, phase, index, by):
    edges = {name: list(found) for name, found in edges.items()}
    t, up = edges[phase][index]
    edges[phase][index] = (t + by, up)
    return edges


def test_whole_periods_of_ideal_phases():
    assert phases.check(ideal(3), FIRST + 3 * PERIOD_NS + 50) == (FIRST, 3)


def test_a_partial_last_period_is_not_judged():
    edges = ideal(4)
    edges["phi1"] = edges["phi1"][:-1]
    assert phases.check(edges, FIRST + 3.9 * PERIOD_NS) == (FIRST, 3)


@pytest.mark.parametrize("phase,index", [("phi1", 2), ("phi1", 3), ("rst", 5), ("phi2e", 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_an_edge_just_past_the_tolerance_fails(phase, index, sign):
    end = FIRST + 3 * PERIOD_NS
    assert phases.check(moved(ideal(3), phase, index, sign * 0.99 * TOLERANCE_NS), end) == (FIRST, 3)
    with pytest.raises(PhaseError, match=phase):
        phases.check(moved(ideal(3), phase, index, sign * 1.01 * TOLERANCE_NS), end)


def test_a_period_of_phi1_a_tick_long_fails():
    edges = ideal(3)
    edges["phi1"] = [(t + (TICK_NS if n >= 2 else 0), up) for n, (t, up) in enumerate(edges["phi1"])]
    with pytest.raises(PhaseError, match="phi1 rises at 1819.750 ns in period 2"):
        phases.check(edges, FIRST + 3 * PERIOD_NS)


@pytest.mark.parametrize("edit,message", [
    (lambda e: e.pop("phi3"), "phi3 is missing"),
    (lambda e: e.update(phi2=[]), "phi2 never rises"),
    (lambda e: e["rst"].pop(3), "rst"),
    (lambda e: e["phi1e"].insert(0, (10.0, True)), "phi1e rises at 10.000 ns"),
])
def test_a_missing_or_extra_edge_fails(edit, message):
    edges = ideal(3)
    edit(edges)
    with pytest.raises(PhaseError, match=message):
        phases.check(edges, FIRST + 3 * PERIOD_NS)


def test_a_run_shorter_than_one_period_fails():
    with pytest.raises(PhaseError, match="no whole period"):
        phases.check(ideal(1), FIRST + 900)


# phasegen's vector

def vcd(changes, timescale="1 ps"):
    codes = dict(zip(phases.ORDER, "!\"#$%&"))
    head = [f"$timescale {timescale} $end"]
    head += [f"$var wire 1 {codes[name]} {name} $end" for name in phases.ORDER]
    head += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in phases.ORDER] + ["$end"]
    body = []
    for t, name, value in changes:
        body += [f"#{t}", f"{value}{codes[name]}"]
    return "\n".join(head + body) + "\n"


def ideal_changes(cycles, first_ps=32250):
    changes = []
    for phase, (start, width) in SCHEDULE.items():
        for k in range(cycles):
            rise = first_ps + k * 1000000 + start * 12500
            changes += [(rise, phase, 1), (rise + width * 12500, phase, 0)]
    return sorted(changes) + [(first_ps + cycles * 1000000 + 100, "phi2", 1)]


def test_vector_of_ideal_phases():
    text = phases.vector(vcd(ideal_changes(2)))
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == "0 0s 0s 0s 0s 0s 0s"
    assert lines[1] == "32250e-12 0s 0s 1s 1s 0s 0s"
    assert lines[2] == "719750e-12 0s 0s 1s 0s 0s 0s"
    # phi1, phi1e, phi2, phi2e, phi3, rst after phi3 falls in the first period
    assert "794750e-12 0s 0s 0s 0s 0s 1s" in lines
    assert "* 2 whole periods" in text


def test_vector_in_steps_of_100_ps_reads_the_same():
    coarse = [(t // 100, name, value) for t, name, value in ideal_changes(2, first_ps=32000)]
    assert "32000e-12" in phases.vector(vcd(coarse, "100 ps"))


def test_vector_with_an_edge_two_picoseconds_off_fails():
    changes = ideal_changes(2)
    t, name, value = changes[5]
    changes[5] = (t + 3, name, value)
    with pytest.raises(PhaseError):
        phases.vector(vcd(changes))


@pytest.mark.parametrize("edit,message", [
    (lambda v: v.replace("$timescale 1 ps $end", ""), "no timescale"),
    (lambda v: v.replace("$enddefinitions $end", ""), "no end of definitions"),
    (lambda v: v.replace("#32250\n1#", "#32250\nx#"), "unreadable value change"),
    (lambda v: v.replace("#32250", "#3x250"), "unreadable time stamp"),
    (lambda v: v.split("$var")[0], "names no wire"),
])
def test_garbled_vcd_fails(edit, message):
    with pytest.raises(PhaseError, match=message):
        phases.vector(edit(vcd(ideal_changes(2))))


# a run's phases

def wrdata(path, cycles, step_ns=0.1, end_ns=None, vdd=1.8):
    edges = ideal(cycles)
    end = end_ns or FIRST + cycles * PERIOD_NS + 100
    lines = [" time v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)"]
    t = 0.0
    while t <= end:
        row = [t * 1e-9]
        for name in phases.ORDER:
            high = sum(1 for when, up in edges[name] if when <= t and up) > sum(
                1 for when, up in edges[name] if when <= t and not up)
            row.append(vdd if high else 0.0)
        lines.append(" ".join(f"{v:.10e}" for v in row))
        t += step_ns
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    wrdata(folder / "phases.txt", 3, step_ns=0.25)
    (folder / "run.log").write_text("cycles = 3\n")
    return folder


def test_a_run_with_its_periods_passes(run_folder):
    assert phases.judge_run(run_folder) == 3


def test_crossings_from_wrdata(run_folder):
    edges = phases.read_wrdata(run_folder / "phases.txt")
    assert edges["end_ns"] == pytest.approx(FIRST + 3 * PERIOD_NS + 100, abs=0.3)
    assert edges["phi3"][0] == (pytest.approx(FIRST + 57 * TICK_NS, abs=0.25), True)
    assert edges["rst"][1] == (pytest.approx(FIRST + 77 * TICK_NS, abs=0.25), False)


def test_fewer_periods_than_the_deck_ran_fails(tmp_path, run_folder):
    (tmp_path / "phases.txt").write_text((run_folder / "phases.txt").read_text())
    (tmp_path / "run.log").write_text("cycles = 4\n")
    with pytest.raises(PhaseError, match="fewer than the deck's 4"):
        phases.judge_run(tmp_path)


@pytest.mark.parametrize("log,message", [
    ("", "cycles printed 0 times"),
    ("cycles = 3\ncycles = 3\n", "cycles printed 2 times"),
    ("cycles = nan\n", "cycles = nan"),
])
def test_missing_or_garbled_period_count_fails(tmp_path, run_folder, log, message):
    (tmp_path / "phases.txt").write_text((run_folder / "phases.txt").read_text())
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(PhaseError, match=message):
        phases.judge_run(tmp_path)


def test_a_run_without_its_phase_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("cycles = 3\n")
    with pytest.raises(PhaseError, match="no phases"):
        phases.judge_run(tmp_path)


@pytest.mark.parametrize("edit,message", [
    (lambda lines: lines[:1] + lines[1:4] + ["1.0e-09 0.0 0.0 oops 0.0 0.0 0.0"] + lines[4:], "line 5 is unreadable"),
    (lambda lines: lines[:1] + lines[1:4] + ["1.0e-09 0.0 0.0"] + lines[4:], "line 5 is unreadable"),
    (lambda lines: [lines[0].replace("v(rst)", "v(reset)")] + lines[1:], "header"),
    (lambda lines: lines[:2], "fewer than two"),
])
def test_garbled_phase_file_fails(tmp_path, run_folder, edit, message):
    lines = (run_folder / "phases.txt").read_text().splitlines()
    (tmp_path / "phases.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(PhaseError, match=message):
        phases.read_wrdata(tmp_path / "phases.txt")


def test_a_phase_that_never_switches_fails(tmp_path):
    wrdata(tmp_path / "phases.txt", 2, step_ns=1.0)
    lines = (tmp_path / "phases.txt").read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:4] + ["0.0"] + line.split()[5:]) for line in lines[1:]]
    (tmp_path / "phases.txt").write_text("\n".join(flat) + "\n")
    with pytest.raises(PhaseError, match="phi2e swings 0.000 V"):
        phases.read_wrdata(tmp_path / "phases.txt")


def test_post_without_its_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert phases.main(["post"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_built_vector_holds_its_periods():
    text = (ROOT / "build" / "rtl" / "phases.txt").read_text()
    assert "* 299 whole periods" in text
    first = [line for line in text.splitlines() if not line.startswith("*")][1]
    assert first == "32250e-12 0s 0s 1s 1s 0s 0s"
