"""Guard rings: ring_nwell (a closed n+ tap ring in n-well) and ring_ptap (a closed p+ tap ring on the p-substrate)."""
from __future__ import annotations

from dataclasses import dataclass

from .. import magic
from ..spice import render
from .params import check_name

# Half-widths about the centre line, from sky130::guard_ring_draw (li 0.17 um) and mcon_draw (metal1 0.03 um over).
LI_HALF = 0.085
MET1_HALF = 0.115
NWELL_HALF = 0.265
PSDM_HALF = 0.21          # p+ implant about the centre line of a p-tap ring (tap 0.085 plus 0.125)
END_SHRINK = 0.3          # contacts stop this far from each corner, as in sky130::guard_ring_draw
MIN_SIDE = 0.6            # sky130::nwell_draw refuses a smaller centre-line box
SIDE_GAP = 0.4            # keep licons this far


@dataclass(frozen=True)
class RingNwell:
    """A closed n+ tap ring in n-well round a centre-line rectangle of width x height (um)."""
    name: str
    width: float
    height: float
    port: str = "NW"
    draw_proc = "sky130::nwell_draw"
    tap_layers = ("nsc", "nsd")
    outer_half = NWELL_HALF
    template = "ring_nwell.spice.j2"

    def __post_init__(self):
        for fname in ("width", "height"):
            value = getattr(self, fname)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ValueError(f"{fname}: {value!r} is not a number; allowed: >= {MIN_SIDE} um")
            if value < MIN_SIDE:
                raise ValueError(f"{fname}: {value} um is below the ring's minimum; allowed: >= {MIN_SIDE} um")
            magic.um(value)  # raises when off the 5 nm grid
        check_name(self.name)
        check_name(self.port, "port")

    @property
    def ports(self) -> list[str]:
        return [self.port]

    def outer(self, x0: float = 0.0, y0: float = 0.0) -> tuple[float, float, float, float]:
        """The ring's outer edge (its n-well or its implant) when its centre line starts at (x0, y0)."""
        h = self.outer_half
        return (round(x0 - h, 3), round(y0 - h, 3), round(x0 + self.width + h, 3), round(y0 + self.height + h, 3))

    def inner_clear(self, x0: float = 0.0, y0: float = 0.0) -> tuple[float, float, float, float]:
        """The hole inside the ring's metal1, where devices go."""
        return (x0 + MET1_HALF, y0 + MET1_HALF, x0 + self.width - MET1_HALF, y0 + self.height - MET1_HALF)

    def sides(self, x0: float, y0: float, half: float) -> list[tuple[float, float, float, float]]:
        x1, y1, x2, y2 = x0, y0, x0 + self.width, y0 + self.height
        return [(x1 - half, y1 - half, x2 + half, y1 + half),   # bottom
                (x1 - half, y2 - half, x2 + half, y2 + half),   # top
                (x1 - half, y1 - half, x1 + half, y2 + half),   # left
                (x2 - half, y1 - half, x2 + half, y2 + half)]   # right

    def paint(self, x0: float = 0.0, y0: float = 0.0, label: bool = True) -> list[str]:
        """Tcl lines that paint the ring with its centre line's lower-left corner at (x0, y0): the kit's own procedure
        (tap, licon and li), then mcon and metal1 all round. A cell inside a ring paints it into its own top cell."""
        lines = [magic.box(x0, y0, x0 + self.width, y0 + self.height), self.draw_proc]
        x1, y1, x2, y2 = x0, y0, x0 + self.width, y0 + self.height
        s = END_SHRINK
        # mcon along each side on the li band, stopping short of the corners like the licons
        for cx1, cy1, cx2, cy2 in ((x1 + s, y1 - LI_HALF, x2 - s, y1 + LI_HALF),
                                   (x1 + s, y2 - LI_HALF, x2 - s, y2 + LI_HALF),
                                   (x1 - LI_HALF, y1 + s, x1 + LI_HALF, y2 - s),
                                   (x2 - LI_HALF, y1 + s, x2 + LI_HALF, y2 - s)):
            lines += [magic.box(cx1, cy1, cx2, cy2), "paint mcon"]
        for side in self.sides(x0, y0, MET1_HALF):
            lines += [magic.box(*side), "paint metal1"]
        if label:
            lx = x0 + self.width / 2
            lines += [magic.box(lx - 0.1, y0 - MET1_HALF, lx + 0.1, y0 + MET1_HALF),
                      f"label {self.port} c metal1", f"port {self.port} make 1"]
        return lines

    def side_gap(self, x0: float, y0: float, y: float) -> list[str]:
        """Tcl lines that take the licons off both upright sides within SIDE_GAP of height y, keeping tap and li."""
        contact, tap = self.tap_layers
        y_lo, y_hi = max(y - SIDE_GAP, y0 + END_SHRINK), min(y + SIDE_GAP, y0 + self.height - END_SHRINK)
        lines = []
        for x in (x0, x0 + self.width):
            lines += [magic.box(round(x - LI_HALF, 3), round(y_lo, 3), round(x + LI_HALF, 3), round(y_hi, 3)),
                      f"erase {contact}", f"paint {tap}", "paint li"]
        return lines

    def frame(self, x0: float = 0.0, y0: float = 0.0) -> list[str]:
        """Tcl lines of the ring's metal1 alone: a frame for a cell's dummies inside a block's shared ring."""
        lines = ["# a metal1 frame for the dummies where the ring would be"]
        for side in self.sides(x0, y0, MET1_HALF):
            lines += [magic.box(*side), "paint metal1"]
        return lines

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        return {self.port: ("metal1", self.sides(0.0, 0.0, MET1_HALF)[0])}

    def netlist(self) -> str:
        return render(self.template, cell=self)

    def tcl(self) -> str:
        return magic.script(self.name, self.paint())


@dataclass(frozen=True)
class RingPtap(RingNwell):
    """A closed p+ tap ring on the p-substrate round a centre-line rectangle of width x height (um)."""
    port: str = "SUB"
    draw_proc = "sky130::subconn_guard_draw"
    tap_layers = ("psc", "psd")
    outer_half = PSDM_HALF
    template = "ring_ptap.spice.j2"
