"""Unit capacitors of a built array, from its GDS and Magic's flat extraction."""

from __future__ import annotations

import os
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..devices import MimCap
from . import CheckError

# sky130 GDS layer of the MIM top plate (capm drawing)
CAPM = (89, 44)
MIM_MODEL = MimCap.model
MAGIC_TIMEOUT_S = 600

EXTRACT_TCL = """\
crashbackups stop
if {[catch {
    drc off
    gds read flat.gds
    if {[cellname list exists %(cell)s] eq 0} { error "cell %(cell)s is not in flat.gds" }
    load %(cell)s
    select top cell
    extract do local
    extract no all
    extract all
    set out [open unit.txt w]
    puts $out [cif scale out]
    close $out
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
"""


@dataclass(frozen=True)
class Unit:
    top: str
    bottom: str
    x: float
    y: float
    w: float
    l: float

    @property
    def cap_ff(self) -> float:
        return MimCap.plate_ff(self.w, self.l)

    @property
    def shorted(self) -> bool:
        return self.top == self.bottom


@dataclass(frozen=True)
class Device:
    """One extracted device: lower-left point, size, body and terminal nets in Magic's order.

    A resistor has w 0, and its first terminal is its own body region, then its two ends.
    """

    model: str
    x: float
    y: float
    w: float
    l: float
    body: str
    nets: tuple[str, ...]
    where: str


@dataclass
class Extraction:
    unit_um: float
    ports: set[str]
    devices: list[Device]


def flatten(gds: Path, folder: Path) -> str:
    # Flatten in KLayout, not with Magic's flatten: after Magic's own, every signal
    # unit's top plate was extracted as a net of its own, cut from its metal5 wire.
    layout, top = read_gds(gds)
    top.flatten(-1, True)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "flat.gds"))
    return top.name


def read_gds(gds: Path):
    import klayout.db as db

    if not gds.is_file():
        raise CheckError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def run_magic(script: Path, folder: Path, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Magic with the kit's rc file, in folder, on one Tcl script."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise CheckError(f"{rcfile} is missing")
    if shutil.which("magic") is None:
        raise CheckError("magic is not on PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, env=dict(os.environ, **(env or {})),
                              capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"magic ran past {MAGIC_TIMEOUT_S} s on {script}") from None


def extract(gds: Path, folder: Path) -> str:
    """Flatten the GDS, extract it with Magic in folder, and return the cell name."""
    cell = flatten(gds, folder)
    for stale in (f"{cell}.ext", "unit.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(EXTRACT_TCL % {"cell": cell})
    done = run_magic(Path("extract.tcl"), folder)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / f"{cell}.ext").is_file():
        raise CheckError(f"magic could not extract {gds}, see {folder / 'extract.log'}")
    return cell


def read_unit(path: Path) -> float:
    try:
        value = float(path.read_text().strip())
    except (OSError, ValueError):
        raise CheckError(f"{path} gives no grid unit") from None
    if not value > 0:
        raise CheckError(f"{path} gives no grid unit")
    return round(value, 6)


def read_ext(path: Path, unit_um: float, skip: tuple[str, ...] = ()) -> Extraction:
    """Ports and devices of an extraction; devices of the models in skip are passed over."""
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = path.read_text().splitlines()
    keys = {line.split(" ", 1)[0] for line in lines if line}
    for needed in ("tech", "scale"):
        if needed not in keys:
            raise CheckError(f"{path} has no {needed} line")
    ports: set[str] = set()
    devices = []
    for number, line in enumerate(lines, 1):
        where = f"{path.name} line {number}"
        try:
            words = shlex.split(line)
        except ValueError:
            raise CheckError(f"{where} cannot be read: {line[:60]!r}") from None
        if not words:
            continue
        if words[0] == "tech" and words[1:] != ["sky130A"]:
            raise CheckError(f"{where}: technology {' '.join(words[1:])!r} is not sky130A")
        if words[0] == "port":
            if len(words) < 2:
                raise CheckError(f"{where} names no port")
            ports.add(words[1])
        if words[0] == "device":
            if len(words) > 2 and words[2] in skip:
                continue
            devices.append(_device(words, where, unit_um))
    return Extraction(unit_um, ports, devices)


def _device(words: list[str], where: str, unit_um: float) -> Device:
    if len(words) < 7:
        raise CheckError(f"{where}: a device line of {len(words)} words cannot be read")
    try:
        llx, lly = (int(v) for v in words[3:5])
    except ValueError:
        raise CheckError(f"{where}: device position {words[3:5]} is not a pair of numbers") from None
    rest = words[7:]
    params = {}
    while rest and "=" in rest[0]:
        key, _, value = rest.pop(0).partition("=")
        params[key] = value
    # a resistor's width is in its model name, so Magic gives its length alone
    sizes = ("l",) if words[1] == "rsubckt" else ("w", "l")
    try:
        found = {key: int(params[key]) * unit_um for key in sizes}
    except (KeyError, ValueError):
        raise CheckError(f"{where}: device has no whole {' and '.join(sizes)}") from None
    w, l = found.get("w", 0.0), found["l"]
    if not rest:
        raise CheckError(f"{where}: device names no body")
    terminals = rest[1:]
    # each terminal is its net, a length and its attributes
    if len(terminals) % 3:
        raise CheckError(f"{where}: the terminals of device {words[2]} cannot be read")
    nets = tuple(terminals[0::3])
    return Device(words[2], llx * unit_um, lly * unit_um, w, l, rest[0], nets, where)


def capm_boxes(flat_gds: Path) -> list[tuple[float, float, float, float]]:
    import klayout.db as db

    layout, top = read_gds(flat_gds)
    layer = layout.find_layer(*CAPM)
    if layer is None:
        return []
    region = db.Region(top.shapes(layer))
    region.merge()
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            box = polygon.bbox()
            raise CheckError(f"the MIM plate at ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um is not a rectangle")
        box = polygon.bbox()
        boxes.append(tuple(v * layout.dbu for v in (box.left, box.bottom, box.right, box.top)))
    return boxes


def match(boxes, extraction: Extraction) -> list[Unit]:
    """Pair every extracted capacitor with the drawn plate at its position."""
    grid = extraction.unit_um
    units = []
    free = list(boxes)
    for device in extraction.devices:
        if device.model != MIM_MODEL:
            raise CheckError(f"{device.where}: device {device.model} is not a unit capacitor")
        if len(device.nets) != 2:
            raise CheckError(f"{device.where}: a capacitor needs two terminals, the line has {len(device.nets)}")
        llx, lly, w, l = device.x, device.y, device.w, device.l
        top, bottom = device.nets
        x, y = llx + grid / 2, lly + grid / 2
        hits = [b for b in free if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        if len(hits) != 1:
            raise CheckError(f"the capacitor extracted at ({llx:g}, {lly:g}) um lies on {len(hits)} drawn plates, not one")
        box = hits[0]
        free.remove(box)
        # extracted and drawn sizes agree within one grid step
        if round(abs(box[2] - box[0] - w), 6) > grid or round(abs(box[3] - box[1] - l), 6) > grid:
            raise CheckError(f"the capacitor at ({llx:g}, {lly:g}) um is extracted {w:g} by {l:g} um "
                             f"but drawn {box[2] - box[0]:g} by {box[3] - box[1]:g} um")
        units.append(Unit(top, bottom, round((box[0] + box[2]) / 2, 4), round((box[1] + box[3]) / 2, 4), w, l))
    if free:
        box = free[0]
        raise CheckError(f"{len(free)} drawn MIM plates have no extracted capacitor, the first at ({box[0]:g}, {box[1]:g}) um")
    if not units:
        raise CheckError("the layout holds no unit capacitor")
    return units


def read_units(folder: Path, cell: str) -> tuple[list[Unit], set[str]]:
    """Units and ports of a cell extracted in folder."""
    extraction = read_ext(folder / f"{cell}.ext", read_unit(folder / "unit.txt"))
    return match(capm_boxes(folder / "flat.gds"), extraction), extraction.ports


def main(argv: list[str] | None = None) -> int:
    if argv is None:
        argv = sys.argv[1:]
    if len(argv) != 2:
        print("usage: python -m alglayoutkit.checks.units CELL.gds FOLDER", file=sys.stderr)
        return 2
    gds, folder = Path(argv[0]), Path(argv[1])
    try:
        cell = extract(gds, folder)
    except CheckError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    if cell != gds.stem:
        print(f"extract: {gds} holds cell {cell}, not {gds.stem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
