"""Post script of the trim benches: the worse residual of the run's searches, after its phases are checked.

    python3 benches/channel/trim.py              trim.sp: two searches at a corner, the first alone in a sample
    python3 benches/channel/trim.py full_scale   trim_full_scale.sp: one search from a full-scale output
"""

import os
import re
import sys

from phases import PhaseError, judge_run, printed, run_folder

# 16 periods for the MSB, 8 for each other bit and 6 more for the last
SEARCH_CYCLES = 62
CODES = 64
CODE_TOLERANCE = 0.01


def expected_searches(mode: str, seed: str | None) -> int:
    """Searches the run must hold: signoff sets SIGNOFF_SEED empty at a corner and to the seed in a sample."""
    if seed is None:
        raise PhaseError("SIGNOFF_SEED is not set")
    if mode == "full_scale":
        return 1
    return 1 if seed.strip() else 2


def searches(log: str, count: int) -> list[dict[str, float]]:
    """Each search's code, baseline and residual, after it ended 62 periods after its start."""
    if printed(log, "searches") != count:
        raise PhaseError(f"the deck ran {printed(log, 'searches'):g} searches, not {count}")
    found = {int(k) for k in re.findall(r"^residual_mv_(\d+) = ", log, re.M)}
    if found - set(range(1, count + 1)):
        raise PhaseError(f"the log holds searches {sorted(found)}, not 1 to {count}")

    results = []
    for k in range(1, count + 1):
        first = printed(log, f"search_first_{k}")
        if f"search_last_{k} = " not in log:
            raise PhaseError(f"search {k} never ended")
        last = printed(log, f"search_last_{k}")
        if last - first != SEARCH_CYCLES:
            raise PhaseError(f"search {k} started in period {first:g} and ended in {last:g}, "
                             f"not {SEARCH_CYCLES} periods later")
        code = printed(log, f"code_{k}")
        if abs(code - round(code)) > CODE_TOLERANCE or not 0 <= round(code) < CODES:
            raise PhaseError(f"search {k} ended on {code:g}, which is no code")
        results.append({
            "code": round(code),
            "baseline_mv": printed(log, f"baseline_mv_{k}"),
            "residual_mv": printed(log, f"residual_mv_{k}"),
        })
    return results


def worse(results: list[dict[str, float]]) -> float:
    """The residual of largest magnitude."""
    if not results:
        raise PhaseError("no search")
    return max((r["residual_mv"] for r in results), key=abs)


def main(argv: list[str]) -> int:
    if argv not in ([], ["full_scale"]):
        print(__doc__, file=sys.stderr)
        return 2
    mode = argv[0] if argv else "trim"
    try:
        folder = run_folder()
        count = expected_searches(mode, os.environ.get("SIGNOFF_SEED"))
        cycles = judge_run(folder)
        results = searches((folder / "run.log").read_text(), count)
    except (PhaseError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"phase_cycles = {cycles}")
    for k, result in enumerate(results, 1):
        print(f"code_{k} = {result['code']}")
        print(f"baseline_mv_{k} = {result['baseline_mv']:.6g}")
        print(f"residual_mv_{k} = {result['residual_mv']:.6g}")
    print(f"residual_offset_mv = {worse(results):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
