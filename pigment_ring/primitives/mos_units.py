"""MOS unit placement shared by mirror_pmos_cc and, later, pair_nmos (architecture section 3).

A unit is one sky130_fd_pr MOSFET drawn by Magic's generator (magic::gencell) with nf = 1, no guard ring of its
own and full metal: the gate runs along y, its poly contacts sit in a metal1 strip along the top and the bottom
edge, and source and drain are two vertical metal1 strips at the left and right edge. The offsets below are those
of the kit's generator (sky130A.tcl, sky130::mos_draw) for nf = 1, guard 0, topc 1, botc 1, full_metal 1; the
test tests/test_magic.py::test_unit_geometry_matches_generator compares them with a drawn unit.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import magic

GRID = 0.005


def on_grid(value: float) -> bool:
    return abs(round(value / GRID) * GRID - value) < 1e-9


@dataclass(frozen=True)
class UnitGeometry:
    """Where the metal of one generator unit lies, relative to the unit's lower-left corner (um)."""
    w: float
    l: float

    @property
    def width(self) -> float:
        return round(self.l + 0.94, 3)

    @property
    def height(self) -> float:
        return round(self.w + 1.0, 3)

    def sd_strip(self, side: str) -> tuple[float, float, float, float]:
        """Metal1 strip over the left ('L') or right ('R') diffusion contacts."""
        y1, y2 = 0.5, round(0.5 + self.w, 3)
        if side == "L":
            return (0.21, y1, 0.44, y2)
        return (round(self.width - 0.44, 3), y1, round(self.width - 0.21, 3), y2)

    def gate_strip(self, edge: str) -> tuple[float, float, float, float]:
        """Metal1 strip over the poly contacts at the bottom ('B') or top ('T') edge."""
        x1, x2 = 0.49, round(self.width - 0.49, 3)
        if edge == "B":
            return (x1, 0.065, x2, 0.295)
        return (x1, round(self.height - 0.295, 3), x2, round(self.height - 0.065, 3))


def check_size(field_prefix: str, device: str, w: float, l: float) -> dict[str, str]:
    """Validate a unit's W and L against the kit generator's own minimums, read from sky130A.tcl now.

    Magic's generator would clamp a size below its minimum with only a stderr line (design review DR6), so a
    parameter set outside the range is refused here, naming the field, the value and the allowed range.
    """
    defaults = magic.generator_defaults(device)
    wmin, lmin = float(defaults["wmin"]), float(defaults["lmin"])
    for name, value, low in ((f"{field_prefix}w", w, wmin), (f"{field_prefix}l", l, lmin)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{name}: {value!r} is not a number; allowed: >= {low} um ({device})")
        if value < low - 1e-9:
            raise ValueError(f"{name}: {value} um is below the kit's minimum; allowed: >= {low} um ({device})")
        if not on_grid(value):
            raise ValueError(f"{name}: {value} um is off the 5 nm grid; allowed: multiples of 0.005 um")
    return defaults


def gencell_call(device: str, inst: str, w: float, l: float) -> str:
    """The Magic command that draws one unit with the kit's generator at the current box."""
    return (f"magic::gencell sky130::{device} {inst} w {w} l {l} m 1 nf 1 guard 0 "
            f"topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100")


def place_unit(device: str, inst: str, w: float, l: float, x: float, y: float) -> list[str]:
    """Tcl lines that draw a unit with its lower-left corner at (x, y)."""
    return [magic.box(x, y, x, y), gencell_call(device, inst, w, l)]
