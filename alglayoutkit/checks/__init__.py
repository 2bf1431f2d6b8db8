"""Checks of built layouts that extraction and LVS cannot make."""

from __future__ import annotations

from typing import Callable


class CheckError(RuntimeError):
    """A check that could not read or judge its input."""


def run_cells(check: str, cells: list[str], judge_cell: Callable[[str], tuple[bool, list[str]]]) -> int:
    """Judge every cell, print its lines, and return 1 if any failed or could not be judged."""
    status = 0
    for cell in cells:
        try:
            passed, lines = judge_cell(cell)
        except CheckError as error:
            passed, lines = False, [f"{check}: FAIL {cell}, cannot judge: {error}"]
        print("\n".join(lines))
        status |= not passed
    return status
