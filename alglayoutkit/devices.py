"""Devices drawn by Magic's own sky130 generators."""

from __future__ import annotations

from dataclasses import dataclass

from .tcl import LayoutError, TclScript

KITS = ("sky130A",)


def check_kit(kit: str) -> str:
    if kit not in KITS:
        raise LayoutError(f"kit: {kit!r} is not on this machine (known: {', '.join(KITS)})")
    return kit


def positive(field: str, value: object) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LayoutError(f"{field}: {value!r} is not a number") from None
    if not number > 0:
        raise LayoutError(f"{field}: {value!r} must be positive")
    return number


@dataclass(frozen=True)
class MimCap:
    """cap_mim_m3_1: top plate on metal4 over the mimcap, bottom plate on metal3."""

    w: float
    l: float
    kit: str = "sky130A"

    generator = "sky130_fd_pr__cap_mim_m3_1"
    model = "sky130_fd_pr__cap_mim_m3_1"
    size_range_um = (2.0, 30.0)
    # kit model: C = ca (w + dw)(l + dw)
    area_ff_um2 = 2.0
    edge_grow_um = 0.15

    def __post_init__(self):
        check_kit(self.kit)
        low, high = self.size_range_um
        for field in ("w", "l"):
            value = positive(field, getattr(self, field))
            if not low <= value <= high:
                raise LayoutError(f"{field}: {value} um is outside {low} to {high} um")

    @classmethod
    def plate_ff(cls, w: float, l: float) -> float:
        return cls.area_ff_um2 * (w + cls.edge_grow_um) * (l + cls.edge_grow_um)

    @property
    def nominal_ff(self) -> float:
        return self.plate_ff(self.w, self.l)

    def gencell(self, script: TclScript, name: str) -> None:
        script.gencell(self.generator, name, {"w": self.w, "l": self.l, "nx": 1, "ny": 1})

    def spice(self, name: str, top: str, bottom: str) -> str:
        return f"X{name} {top} {bottom} {self.model} w={self.w:g} l={self.l:g}"
