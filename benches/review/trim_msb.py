"""Trim search of the plan on a discrete-time model of the low-pass stage (second plan review, case 3)."""

import argparse
import sys
from pathlib import Path

VCM = 0.9
VDD = 1.8
CT_OVER_C2 = 1 / 16
POLE = 0.5
LSB = VDD / 64 * CT_OVER_C2


IDEAL_LEVELS = [code * VDD / 64 for code in range(64)]


def target(vin: float, code: int, levels: list[float] = IDEAL_LEVELS, offset: float = 0.0) -> float:
    """The settled output at a code, for the DAC's levels and the channel's own offset."""
    return vin + offset + CT_OVER_C2 * (levels[code] - VCM)


def search(vin: float, start: float, msb_cycles: int, bit_cycles: int = 8, last_extra: int = 6,
           levels: list[float] = IDEAL_LEVELS, offset: float = 0.0) -> tuple[int, float]:
    if len(levels) != 64:
        raise ValueError(f"{len(levels)} DAC levels, not 64")
    vout = start
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        cycles = msb_cycles if bit == 5 else bit_cycles
        for _ in range(cycles):
            vout = POLE * vout + (1 - POLE) * target(vin, trial, levels, offset)
        # comparator threshold half an LSB above vcm, so the search rounds
        code = trial if vout <= VCM + LSB / 2 else code
    for _ in range(bit_cycles + last_extra):
        vout = POLE * vout + (1 - POLE) * target(vin, code, levels, offset)
    return code, vout - VCM


def read_levels(path: Path) -> list[float]:
    """The DAC's output at each code, from the DNL bench's dnl.dat."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trimdac"))
    import dnl

    return dnl.read(path)[0]


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--baseline-mv", type=float, default=-0.9)
    parser.add_argument("--start", type=float, default=1.4)
    parser.add_argument("--levels", type=Path, help="dnl.dat of the DNL bench; an ideal DAC without it")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="the channel's own offset")
    args = parser.parse_args()
    levels = read_levels(args.levels) if args.levels else IDEAL_LEVELS
    offset = args.offset_mv / 1000
    vin = VCM + args.baseline_mv / 1000
    ideal = (VCM - vin - offset) / LSB + 32
    print(f"ideal_code = {ideal:.2f}")
    for msb in (8, 16):
        code, residual = search(vin, args.start, msb, levels=levels, offset=offset)
        print(f"msb_{msb}_cycles_code = {code}")
        print(f"msb_{msb}_cycles_residual_mv = {residual * 1000:.3f}")


if __name__ == "__main__":
    main()
