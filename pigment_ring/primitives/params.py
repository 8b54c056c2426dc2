"""Checks of a parameter set that every primitive shares: each names the field, the value and the allowed range
(architecture section 3: a primitive validates on construction, and nothing is clamped)."""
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
