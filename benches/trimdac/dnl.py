"""DNL, INL, LSB, worst-code supply current and output resistance of the trim DAC from dnl.dat."""

import math
import os
import sys
from pathlib import Path

CODES = 64


class DnlError(ValueError):
    pass


def read(path: Path) -> tuple[list[float], list[float], list[float]]:
    """vdac, supply current and output resistance of every code, as ngspice's wrdata wrote them."""
    if not path.is_file():
        raise DnlError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise DnlError(f"{path.name} line {number} holds {len(words)} columns, not 6")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise DnlError(f"{path.name} line {number} cannot be read: {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise DnlError(f"{path.name} line {number} is not finite")
        rows.append(values)
    if len(rows) != CODES:
        raise DnlError(f"{path.name} holds {len(rows)} codes, not {CODES}")
    for code, row in enumerate(rows):
        if any(round(row[k]) != code for k in (0, 2, 4)):
            raise DnlError(f"{path.name} row {code + 1} is not code {code}")
    return [r[1] for r in rows], [r[3] for r in rows], [r[5] for r in rows]


def figures(vout: list[float], isup: list[float], rout: list[float]) -> dict[str, float]:
    """Endpoint LSB, the largest DNL and INL in LSB, the worst supply current and output resistance."""
    if len(vout) != CODES:
        raise DnlError(f"{len(vout)} codes, not {CODES}")
    lsb = (vout[-1] - vout[0]) / (CODES - 1)
    if not lsb > 0:
        raise DnlError(f"the output falls or stands still from code 0 to code {CODES - 1}")
    dnl = [(b - a) / lsb - 1 for a, b in zip(vout, vout[1:])]
    inl = [(v - vout[0]) / lsb - code for code, v in enumerate(vout)]
    worst = max(range(CODES), key=lambda c: rout[c])
    return {
        "dnl_lsb": max(abs(d) for d in dnl),
        "dnl_code": max(range(CODES - 1), key=lambda c: abs(dnl[c])) + 1,
        "inl_lsb": max(abs(i) for i in inl),
        "lsb_mv": lsb * 1e3,
        "supply_ua": max(isup) * 1e6,
        "rout_kohm": rout[worst] / 1e3,
        "rout_code": worst,
    }


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(*read(folder / "dnl.dat"))
    except DnlError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
