"""Checks of a parameter set that the primitives share."""
from __future__ import annotations


def check_name(value, field: str = "name") -> None:
    """A cell (or port) name: letters, digits and _, not starting with a digit."""
    if not isinstance(value, str) or not value.isidentifier():
        raise ValueError(f"{field}: {value!r} is not a {'cell' if field == 'name' else 'port'} name; allowed: "
                         f"letters, digits and _")


def check_whole(field: str, value, low: int, high: int) -> None:
    """A whole number from low to high (a bool is not one)."""
    if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
        raise ValueError(f"{field}: {value!r}; allowed: whole numbers {low}..{high}")


DUMMIES = ("rows", "ends", "none")


def check_ring_dummies(ring, dummies, ring_kind: str) -> None:
    """A MOS cell's own ring (true) or a block's shared one (false), and the dummies it keeps: a cell with its own
    ring keeps its dummy rows."""
    if not isinstance(ring, bool):
        raise ValueError(f"ring: {ring!r}; allowed: true (its own {ring_kind} ring) or false (inside a block's "
                         f"shared ring)")
    if dummies not in DUMMIES:
        raise ValueError(f"dummies: {dummies!r}; allowed: {', '.join(DUMMIES)} (a dummy at each row end and a row "
                         f"above and below, the row ends only, or none)")
    if ring and dummies != "rows":
        raise ValueError(f"dummies: {dummies!r} with its own ring; allowed: rows (a cell with fewer dummies sits "
                         f"inside a block's shared ring: ring = false)")
