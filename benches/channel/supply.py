"""Post script of the supply bench: the worse of its two codes, after each run's phases are checked."""

import sys

from phases import PhaseError, judge_run, printed, run_folder

CODES = (42, 21)


def worse(log: str) -> tuple[float, int]:
    """The larger average supply current (uA) of the two codes, and its code."""
    currents = {code: printed(log, f"supply_ua_{code}") for code in CODES}
    code = max(CODES, key=lambda c: currents[c])
    return currents[code], code


def main() -> int:
    try:
        folder = run_folder()
        cycles = judge_run(folder)
        current, code = worse((folder / "run.log").read_text())
    except (PhaseError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"phase_cycles = {cycles}")
    print(f"supply_code = {code}")
    print(f"supply_current_ua = {current}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
