import csv
import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root() -> Path:
    return ROOT


def built(cell: str) -> Path:
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), "build the layouts first (make layouts)"
    return gds


def run_magic(script: Path, folder: Path, **env: str) -> None:
    """Run one of our Tcl cases in folder; env reaches the script as $env(NAME)."""
    from alglayoutkit.checks.units import run_magic as magic

    folder.mkdir(parents=True, exist_ok=True)
    done = magic(script, folder, env)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


def signoff_sim(config: str, bench: str, *options: str, misses: bool = False) -> tuple[dict, dict]:
    """Row values from values.csv (a list for each row and corner), and every printed figure by corner.

    misses allows a run whose rows are missed.
    """
    done = subprocess.run(["signoff", "sim", config, bench, *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)
    missed = done.returncode == 1 and re.search(r"^row \S+, missed on", done.stdout, re.M)
    assert done.returncode == 0 or (misses and missed), done.stdout[-2000:] + done.stderr[-2000:]
    name = Path(config).stem
    with open(ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv", newline="") as table:
        rows = {}
        for r in csv.DictReader(table):
            rows.setdefault((r["row"], r["where"]), []).append(float(r["value"]))
    printed = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"^{bench} (\S+): (.*)$", line)
        if match:
            printed[match.group(1)] = {k: figure(v) for k, v in re.findall(r"(\w+)=(\S+?)(?:,|$)", match.group(2))}
    return rows, printed


def printed_once(log: str, names) -> dict[str, float]:
    """Each name's value from an ngspice log, printed exactly once as a finite number."""
    figures = {}
    for name in names:
        printed = re.findall(rf"^{name} = (.*)$", log, re.M)
        if len(printed) != 1:
            raise ValueError(f"{name} printed {len(printed)} times")
        value = float(printed[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {printed[0]}")
        figures[name] = value
    return figures


def figure(text: str):
    """A printed figure, or the least and greatest of a figure printed more than once."""
    if ".." in text:
        low, high = text.split("..")
        return float(low), float(high)
    return float(text)


class Case(NamedTuple):
    units: list
    ports: set
    build: Path


@pytest.fixture(scope="session")
def extraction(tmp_path_factory):
    """A built cell, or one of our variants of it in tests/cases, extracted as make checks does: its build folder."""
    from alglayoutkit.checks.units import extract

    done = {}

    def case(cell: str, variant: str | None = None) -> Path:
        key = (cell, variant)
        if key not in done:
            build = tmp_path_factory.mktemp(variant or cell)
            gds = built(cell)
            if variant:
                run_magic(CASES / "variant.tcl", build / "case", SOURCE_GDS=str(gds), CELL=cell,
                          EDIT=str(CASES / f"{cell}_{variant}.tcl"))
                gds = build / "case" / f"{cell}.gds"
            extract(gds, build / "checks" / cell)
            done[key] = build
        return done[key]

    return case


@pytest.fixture(scope="session")
def extracted(extraction):
    """The units and ports of an extracted array."""
    from alglayoutkit.checks.units import read_units

    def case(cell: str, variant: str | None = None) -> Case:
        build = extraction(cell, variant)
        return Case(*read_units(build / "checks" / cell, cell), build)

    return case
