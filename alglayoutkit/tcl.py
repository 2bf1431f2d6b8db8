"""Writer of Magic 8.3 Tcl scripts."""

from __future__ import annotations

from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.005

LAYERS = {
    "nwell", "psd", "nsd", "psc", "nsc",
    "li", "mcon",
    "m1", "m2", "m3", "m4", "m5",
    "via1", "via2", "via3", "via4",
    "mimcap", "mimcc",
}


class LayoutError(ValueError):
    """A layout request that cannot be drawn."""


def snap(value_um: float) -> float:
    steps = round(value_um / GRID_UM)
    return round(steps * GRID_UM, 3)


def um(value_um: float) -> str:
    text = f"{snap(value_um):.3f}".rstrip("0").rstrip(".")
    if text in ("-0", ""):
        text = "0"
    return f"{text}um"


def quote(text: str) -> str:
    if not text or any(ch in text for ch in ' \t\n"{}[]$\\;'):
        raise LayoutError(f"name {text!r} is not a plain Tcl word")
    return text


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"rectangle {self} has no area")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, by: float) -> "Rect":
        return Rect(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)


@dataclass
class TclScript:
    cell: str
    lines: list[str] = field(default_factory=list)
    # every box and placement is moved by this much (um)
    offset: tuple[float, float] = (0.0, 0.0)

    def __post_init__(self):
        quote(self.cell)
        self.lines += [
            "drc off",
            "snap internal",
            f"file delete -force {self.cell}.mag",
            f"load {self.cell} -silent",
            "tech unlock *",
        ]

    def comment(self, text: str) -> None:
        self.lines += ["", f"# {text}"]

    @contextmanager
    def shifted(self, dx: float, dy: float):
        """Draw what follows moved by dx, dy."""
        saved = self.offset
        self.offset = (saved[0] + dx, saved[1] + dy)
        try:
            yield
        finally:
            self.offset = saved

    def box(self, rect: Rect) -> None:
        rect = rect.moved(*self.offset)
        self.lines.append(
            f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"
        )

    def paint(self, layer: str, rect: Rect) -> None:
        if layer not in LAYERS:
            raise LayoutError(f"layer {layer!r} is not one the writer knows")
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def label(self, text: str, layer: str, rect: Rect, port: bool = True) -> None:
        if layer not in LAYERS:
            raise LayoutError(f"layer {layer!r} is not one the writer knows")
        self.box(rect)
        self.lines.append(f"label {quote(text)} c {layer}")
        if port:
            self.lines.append("port make")

    def gencell(self, generator: str, instance: str, params: dict[str, object]) -> None:
        words = " ".join(f"{quote(k)} {quote(str(v))}" for k, v in params.items())
        self.lines += [
            "box values 0 0 0 0",
            f"magic::gencell sky130::{quote(generator)} {quote(instance)} {words}",
            f"set def({quote(instance)}) [instance list celldef {instance}]",
            f"select cell {instance}",
            "delete",
        ]

    def place(self, master: str, instance: str, x: float, y: float) -> None:
        self.lines += [
            f"box position {um(x + self.offset[0])} {um(y + self.offset[1])}",
            f"getcell $def({quote(master)}) child 0 0",
            f"identify {quote(instance)}",
            "select clear",
        ]

    def finish(self, gds_path: str) -> None:
        self.lines += [
            "",
            "select top cell",
            "port renumber",
            f"save {self.cell}",
            f"gds write {quote(gds_path)}",
        ]

    def text(self) -> str:
        body = "\n".join("    " + line if line else "" for line in self.lines)
        return (
            f"# {self.cell}: written by alglayoutkit\n"
            "if {[catch {\n"
            f"{body}\n"
            "} message]} {\n"
            "    puts stderr \"alglayoutkit: $message\"\n"
            "    exit 1\n"
            "}\n"
            "quit -noprompt\n"
        )

    def write(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
