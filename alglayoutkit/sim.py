"""Standalone ngspice runs of a bench deck, for our own comparisons."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = {"tt", "ss", "ff", "sf", "fs"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class SimError(RuntimeError):
    """A run that did not give its figures."""


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimError("PDK_ROOT is not set")
    root = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "spinit"):
        if not (root / name).is_file():
            raise SimError(f"{root / name} is missing")
    return root


def parse_figures(text: str, names: list[str]) -> dict[str, float]:
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            try:
                found[name] = float(value)
            except ValueError:
                raise SimError(f"figure {name} reads {value!r}, not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"the run printed no {', '.join(missing)}")
    return found


def run_bench(deck: Path, netlist: Path | None, folder: Path, names: list[str],
              corner: str = "tt", temp: float = 27, timeout_s: int = 300) -> dict[str, float]:
    if corner not in CORNERS:
        raise SimError(f"corner {corner!r} is not one of {sorted(CORNERS)}")
    for path in (deck, netlist):
        if path is not None and not Path(path).is_file():
            raise SimError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    root = kit_root()

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "spinit", folder / ".spiceinit")
    body = Path(deck).read_text().splitlines()[1:]
    text = "\n".join([
        f"* {Path(deck).stem} standalone at {corner} {temp} C",
        f".lib {root / 'sky130.lib.spice'} {corner}",
        *([f".include {Path(netlist).resolve()}"] if netlist else []),
        f".temp {temp}",
        *body,
    ]) + "\n"
    (folder / "deck.sp").write_text(text)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice ran past {timeout_s} s on {deck}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimError(f"ngspice failed on {deck} (exit {done.returncode}), see {folder / 'run.log'}")
    for line in (done.stdout + done.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimError(f"ngspice: {line.strip()}")
    return parse_figures(done.stdout, names)
