"""Post script of the sweep bench: the best line through the 21 steps, after the run's phases are checked.

Prints gain_error_pct, the best line's slope against +1, and inl_pct_span, the largest
deviation of vout from that line in % of the input span, with both op-amps' outputs at
the two ends of the sweep.
"""

import math
import re
import sys

from phases import PhaseError, judge_run, printed, run_folder

STEPS = 21
FIRST_V = 0.4
STEP_V = 0.05
# vin is a PWL source, so each step lands within the solver's rounding
STEP_TOLERANCE_V = 1e-4


def steps(log: str) -> list[tuple[float, float, float]]:
    """Each step's (vin, A1's output, vout), the 21 steps of 50 mV from 0.4 V in order."""
    found = {int(k) for k in re.findall(r"^vin_v_(\d+) = ", log, re.M)}
    if found != set(range(STEPS)):
        missing = sorted(set(range(STEPS)) - found)
        extra = sorted(found - set(range(STEPS)))
        raise PhaseError(f"the log holds steps {sorted(found)}: missing {missing}, extra {extra}")
    rows = []
    for k in range(STEPS):
        vin = printed(log, f"vin_v_{k}")
        want = FIRST_V + k * STEP_V
        if abs(vin - want) > STEP_TOLERANCE_V:
            raise PhaseError(f"step {k} reads vin = {vin:.6f} V, not {want:.2f} V")
        rows.append((vin, printed(log, f"vcds_v_{k}"), printed(log, f"vout_v_{k}")))
    return rows


def fit(x: list[float], y: list[float]) -> tuple[float, float]:
    """Least-squares slope and intercept of y against x."""
    n = len(x)
    if n < 3 or len(y) != n:
        raise PhaseError(f"a line through {n} points")
    mx = sum(x) / n
    my = sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise PhaseError("every input is the same")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return slope, my - slope * mx


def figures(rows: list[tuple[float, float, float]]) -> dict[str, float]:
    """Gain error and the largest deviation from the best line, with the ends' op-amp outputs."""
    x = [r[0] for r in rows]
    y = [r[2] for r in rows]
    slope, intercept = fit(x, y)
    deviation = [b - (slope * a + intercept) for a, b in zip(x, y)]
    worst = max(range(len(deviation)), key=lambda k: abs(deviation[k]))
    span = max(x) - min(x)
    return {
        "gain_error_pct": (slope - 1) * 100,
        "inl_pct_span": abs(deviation[worst]) / span * 100,
        "inl_worst_vin_v": x[worst],
        "offset_at_vcm_mv": (slope * 0.9 + intercept - 0.9) * 1000,
        "a1_out_v_first": rows[0][1],
        "a1_out_v_last": rows[-1][1],
        "a2_out_v_first": rows[0][2],
        "a2_out_v_last": rows[-1][2],
    }


def main() -> int:
    try:
        folder = run_folder()
        cycles = judge_run(folder)
        result = figures(steps((folder / "run.log").read_text()))
    except (PhaseError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"phase_cycles = {cycles}")
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"sweep: {name} = {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
