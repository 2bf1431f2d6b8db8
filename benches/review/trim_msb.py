"""Trim search of the plan on a discrete-time model of the low-pass stage (second plan review, case 3)."""

import argparse

VCM = 0.9
VDD = 1.8
CT_OVER_C2 = 1 / 16
POLE = 0.5
LSB = VDD / 64 * CT_OVER_C2


def target(vin: float, code: int) -> float:
    return vin + CT_OVER_C2 * (code * VDD / 64 - VCM)


def search(vin: float, start: float, msb_cycles: int, bit_cycles: int = 8, last_extra: int = 6) -> tuple[int, float]:
    vout = start
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        cycles = msb_cycles if bit == 5 else bit_cycles
        for _ in range(cycles):
            vout = POLE * vout + (1 - POLE) * target(vin, trial)
        # comparator threshold half an LSB above vcm, so the search rounds
        code = trial if vout <= VCM + LSB / 2 else code
    for _ in range(bit_cycles + last_extra):
        vout = POLE * vout + (1 - POLE) * target(vin, code)
    return code, vout - VCM


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--baseline-mv", type=float, default=-0.9)
    parser.add_argument("--start", type=float, default=1.4)
    args = parser.parse_args()
    vin = VCM + args.baseline_mv / 1000
    ideal = (VCM - vin) / LSB + 32
    print(f"ideal_code = {ideal:.2f}")
    for msb in (8, 16):
        code, residual = search(vin, args.start, msb)
        print(f"msb_{msb}_cycles_code = {code}")
        print(f"msb_{msb}_cycles_residual_mv = {residual * 1000:.3f}")


if __name__ == "__main__":
    main()
