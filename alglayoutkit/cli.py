"""Command line: write the layout scripts and netlists of the signed-off cells."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .blocks.bias import Bias, bias
from .blocks.channel import channel
from .blocks.opamp import OpAmp, opamp
from .blocks.trimdac import TrimDac, trimdac
from .primitives.caparray import CapArray, caparray_cds, caparray_lp
from .primitives.diffpair import DiffPair, diffpair_cc, diffpair_id
from .primitives.guardring import GuardRing, Ringed, guardring
from .primitives.mirror import Mirror, mirror_n, mirror_p
from .primitives.resarray import ResArray, resarray
from .primitives.tgate import Tgate, tgate
from .tcl import LayoutError


def tgate_ring(kit: str = "sky130A") -> Ringed:
    return Ringed(tgate(kit), p_net="vss")


def caparray_cds_ring(kit: str = "sky130A") -> Ringed:
    return Ringed(caparray_cds(kit))


CELLS = {
    "caparray_cds": caparray_cds,
    "caparray_lp": caparray_lp,
    "tgate": tgate,
    "guardring": guardring,
    "tgate_ring": tgate_ring,
    "caparray_cds_ring": caparray_cds_ring,
    "diffpair_id_ring": diffpair_id,
    "diffpair_cc_ring": diffpair_cc,
    "mirror_n": mirror_n,
    "mirror_p": mirror_p,
    "resarray": resarray,
    "opamp": opamp,
    "bias": bias,
    "trimdac": trimdac,
}

# no layout yet: the netlist alone
SCHEMATICS = {
    "channel": channel,
}

# built as an input of the ring check only: a ring alone holds no device for LVS to match
CHECK_INPUTS = {"guardring"}

def holding(kinds: type | tuple[type, ...]) -> list[str]:
    """Every cell that draws a primitive of these kinds, inside rings or a block included."""
    return [name for name, make in CELLS.items() if any(isinstance(part, kinds) for part in make().parts())]


def ring_spec(name: str) -> str | None:
    """CELL:p=NET,n=NET for a cell drawn with guard rings, the argument of the ring check."""
    cell = CELLS[name]()
    ring = cell if isinstance(cell, GuardRing) else getattr(cell, "ring", None)
    if ring is None:
        return None
    return f"{name}:p={ring.p_net},n={ring.n_net}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="alglayoutkit")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--list", action="store_true", help="print the cell names")
    parser.add_argument("--list-schematics", action="store_true", help="print the cells that have a netlist only")
    parser.add_argument("--list-signoff", action="store_true", help="print the cells that are signed off")
    parser.add_argument("--list-arrays", action="store_true", help="print the capacitor arrays' names")
    parser.add_argument("--list-switches", action="store_true", help="print the switches' names")
    parser.add_argument("--list-rings", action="store_true", help="print each ringed cell with its rings' nets")
    parser.add_argument("--list-fets", action="store_true", help="print the cells of matched transistor rows")
    parser.add_argument("--list-rows", action="store_true", help="print every cell of transistor rows with dummies")
    parser.add_argument("--list-resistors", action="store_true", help="print every cell of resistor rows with dummies")
    parser.add_argument("--list-ladders", action="store_true", help="print the cells of resistors matched about one centroid")
    args = parser.parse_args(argv)

    if args.list:
        print(" ".join(CELLS))
        return 0
    if args.list_schematics:
        print(" ".join(SCHEMATICS))
        return 0
    if args.list_signoff:
        print(" ".join(name for name in CELLS if name not in CHECK_INPUTS))
        return 0
    if args.list_arrays:
        print(" ".join(holding(CapArray)))
        return 0
    if args.list_switches:
        print(" ".join(holding(Tgate)))
        return 0
    if args.list_fets:
        print(" ".join(holding((DiffPair, Mirror, OpAmp, Bias))))
        return 0
    if args.list_rows:
        print(" ".join(holding((DiffPair, Mirror, OpAmp, Bias, TrimDac))))
        return 0
    if args.list_resistors:
        print(" ".join(holding((ResArray, Bias))))
        return 0
    if args.list_ladders:
        print(" ".join(holding(TrimDac)))
        return 0
    if args.list_rings:
        print(" ".join(spec for spec in map(ring_spec, CELLS) if spec))
        return 0
    makers = CELLS | SCHEMATICS
    names = args.cells or list(makers)
    unknown = [n for n in names if n not in makers]
    if unknown:
        print(f"alglayoutkit: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        for name in names:
            makers[name](kit=args.kit).build(Path(args.build))
    except LayoutError as error:
        print(f"alglayoutkit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
