import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

RTL = ROOT / "rtl"
FAULTS = ROOT / "tests" / "faults"

# a guard only: every testbench ends itself on a count of clock cycles
GUARD_S = 120


def verdict(name: str, output: str) -> str | None:
    """PASS or FAIL N errors from the testbench's output, or None unless it printed exactly one verdict."""
    found = re.findall(rf"^tb_{name}: (PASS|FAIL [1-9]\d* errors)$", output, re.M)
    return found[0] if len(found) == 1 else None


def passed(name: str, status: int, output: str) -> bool:
    return status == 0 and verdict(name, output) == "PASS"


def run_testbench(name: str, folder: Path, rtl: Path = RTL, guard: float = GUARD_S) -> tuple[int, str]:
    """vvp's exit status and output of tb_NAME, compiled with rtl/NAME.v into folder and run there.

    A missing tool, a compile error or a run past the guard fails here.
    """
    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    for tool, path in tools.items():
        assert path, f"{tool} is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"tb_{name}.vvp"

    try:
        built = subprocess.run([tools["iverilog"], "-g2012", "-o", str(image), str(rtl / f"{name}.v"),
                                str(rtl / f"tb_{name}.v")], cwd=folder, capture_output=True, text=True,
                               timeout=guard)
        assert built.returncode == 0, f"iverilog failed on tb_{name}:\n{built.stdout}{built.stderr}"
        done = subprocess.run([tools["vvp"], image.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=guard)
    except subprocess.TimeoutExpired as expired:
        raise AssertionError(f"tb_{name} timed out after {guard} s") from expired
    return done.returncode, done.stdout + done.stderr


def patched(fault: str, folder: Path) -> Path:
    """A copy of rtl/ in folder with the fault's patch applied."""
    shutil.copytree(RTL, folder / "rtl")
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULTS / f"{fault}.patch")], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rtl"


# testbenches
@pytest.mark.parametrize("name", ["phasegen", "trimsearch"])
def test_testbench_passes(tmp_path, name):
    status, output = run_testbench(name, tmp_path)
    assert passed(name, status, output), output[-3000:]


# planted faults
@pytest.mark.parametrize("fault,name,shows", [
    ("phase_one_tick_short", "phasegen", r"phi1 high for 15 ticks, expected 16"),
    ("search_msb_short", "trimsearch", r"d changed to \d{6} at edge 8 after start"),
])
def test_fault_fails_its_testbench(tmp_path, fault, name, shows):
    rtl = patched(fault, tmp_path / "copy")
    assert (rtl / f"{name}.v").read_text() != (RTL / f"{name}.v").read_text()

    status, output = run_testbench(name, tmp_path / "run", rtl)
    assert status != 0
    assert (verdict(name, output) or "").startswith("FAIL"), output[-3000:]
    assert re.search(shows, output), output[-3000:]


# verdict reading
def test_pass_needs_the_verdict_line_and_exit_status_zero():
    assert passed("phasegen", 0, "tb_phasegen: PASS\nphasegen.v:60: $finish called at 1 (100ps)\n")
    assert not passed("phasegen", 1, "tb_phasegen: PASS\n")
    assert not passed("phasegen", 0, "tb_phasegen: FAIL 3 errors\n")


@pytest.mark.parametrize("output", [
    "",
    "tick 80: phi1 high for 15 ticks, expected 16\n",
    "tb_phasegen: PA",
    "tb_phasegen: PASS with errors\n",
    "tb_phasegen: FAIL 0 errors\n",
    "tb_trimsearch: PASS\n",
    "tb_phasegen: PASS\ntb_phasegen: FAIL 1 errors\n",
])
def test_garbled_output_has_no_verdict(output):
    assert verdict("phasegen", output) is None
    assert not passed("phasegen", 0, output)


def test_fail_line_is_read():
    output = "tick 80: phi1 high for 15 ticks, expected 16\ntb_phasegen: FAIL 12 errors\n"
    assert verdict("phasegen", output) == "FAIL 12 errors"
    assert not passed("phasegen", 0, output)


# runs that cannot be made
def test_without_iverilog_and_vvp_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(AssertionError, match="iverilog is not on PATH"):
        run_testbench("phasegen", tmp_path)


def test_without_vvp_fails(tmp_path, monkeypatch):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(iverilog)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(AssertionError, match="vvp is not on PATH"):
        run_testbench("phasegen", tmp_path / "run")


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    bench = rtl / "tb_phasegen.v"
    bench.write_text(bench.read_text().replace("endmodule", ""))
    with pytest.raises(AssertionError, match="iverilog failed"):
        run_testbench("phasegen", tmp_path / "run", rtl)


def test_run_past_the_guard_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "idle.v").write_text("module idle;\nendmodule\n")
    (rtl / "tb_idle.v").write_text("module tb_idle;\n    reg clk = 1'b0;\n    always #1 clk = ~clk;\nendmodule\n")
    with pytest.raises(AssertionError, match="timed out"):
        run_testbench("idle", tmp_path / "run", rtl, guard=2)
