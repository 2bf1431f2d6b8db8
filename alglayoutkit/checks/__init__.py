"""Checks of built layouts that extraction and LVS cannot make."""


class CheckError(RuntimeError):
    """A check that could not read or judge its input."""
