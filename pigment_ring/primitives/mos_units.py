"""MOS unit placement shared by mirror_pmos_cc and pair_nmos."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache, reduce
from pathlib import Path

from .. import magic

GRID = 0.005


def on_grid(value: float) -> bool:
    return abs(round(value / GRID) * GRID - value) < 1e-9


# Offsets of the kit generator's nf = 1 unit (guard 0, topc 1, botc 1, full_metal 1), in um from the unit's
# lower-left corner (its n-well edge for a pfet, its diffusion edge for an nfet):
#   dx, dy   extra width and height over L and W;  sd_x   the source/drain metal1 strip's inner and outer x;
#   sd_y     where the strips start in y (they run W up);  g_x  the gate strips' inset in x;
#   g_y      the bottom gate strip's y range (the top one mirrors it).
OFFSETS = {
    "sky130_fd_pr__pfet_01v8": dict(dx=0.94, dy=1.0, sd_x=(0.21, 0.44), sd_y=0.5, g_x=0.49, g_y=(0.065, 0.295)),
    "sky130_fd_pr__pfet_01v8_lvt": dict(dx=0.94, dy=1.0, sd_x=(0.21, 0.44), sd_y=0.5, g_x=0.49, g_y=(0.065, 0.295)),
    "sky130_fd_pr__nfet_01v8": dict(dx=0.58, dy=0.88, sd_x=(0.03, 0.26), sd_y=0.44, g_x=0.31, g_y=(0.05, 0.28)),
}


@dataclass(frozen=True)
class UnitGeometry:
    """Where the metal of one generator unit lies, relative to the unit's lower-left corner (um)."""
    w: float
    l: float
    device: str = "sky130_fd_pr__pfet_01v8"

    @property
    def _o(self) -> dict:
        return OFFSETS[self.device]

    @property
    def width(self) -> float:
        return round(self.l + self._o["dx"], 3)

    @property
    def height(self) -> float:
        return round(self.w + self._o["dy"], 3)

    def sd_strip(self, side: str) -> tuple[float, float, float, float]:
        """Metal1 strip over the left ('L') or right ('R') diffusion contacts."""
        a, b = self._o["sd_x"]
        y1 = self._o["sd_y"]
        y2 = round(y1 + self.w, 3)
        if side == "L":
            return (a, y1, b, y2)
        return (round(self.width - b, 3), y1, round(self.width - a, 3), y2)

    def gate_strip(self, edge: str) -> tuple[float, float, float, float]:
        """Metal1 strip over the poly contacts at the bottom ('B') or top ('T') edge."""
        gx = self._o["g_x"]
        x1, x2 = gx, round(self.width - gx, 3)
        y1, y2 = self._o["g_y"]
        if edge == "B":
            return (x1, y1, x2, y2)
        return (x1, round(self.height - y2, 3), x2, round(self.height - y1, 3))


def dummy_ties(g: UnitGeometry, x: float, y: float) -> list[str]:
    """Metal1 that joins a dummy unit's two diffusion strips to its poly-contact strips (the unit's lower-left
    corner at (x, y)), so drain, source and gate are one net."""
    lines = []
    for (sx1, sy1, sx2, sy2) in (g.sd_strip("L"), g.sd_strip("R")):
        for edge in ("B", "T"):
            gx1, gy1, gx2, gy2 = g.gate_strip(edge)
            bx1, bx2 = (sx1, gx1 + 0.1) if sx1 < gx1 else (gx2 - 0.1, sx2)
            by1, by2 = (gy1, sy1 + 0.1) if edge == "B" else (sy2 - 0.1, gy2)
            lines += [magic.box(round(x + bx1, 3), round(y + by1, 3), round(x + bx2, 3), round(y + by2, 3)),
                      "paint metal1"]
    return lines


def dummy_row_rails(g: UnitGeometry, y: float, x1: float, x2: float) -> list[str]:
    """Metal1 along both poly-contact strips of a row of dummies (the row's lower edge at y), from x1 to x2: the
    ring's sides, so the whole row sits on the ring's net."""
    lines = []
    for edge in ("B", "T"):
        _, gy1, _, gy2 = g.gate_strip(edge)
        lines += [magic.box(x1, round(y + gy1, 3), x2, round(y + gy2, 3)), "paint metal1"]
    return lines


CORNERS = ("tt", "ss", "ff", "sf", "fs")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EPS = 1e-9


@dataclass(frozen=True)
class ModelBin:
    """The (W, L) range of one `.model` card of a device, in um, edges included (as ngspice takes them)."""
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def span(self, axis: str) -> tuple[float, float]:
        return (self.wmin, self.wmax) if axis == "w" else (self.lmin, self.lmax)


def model_files(device: str) -> tuple[Path, ...]:
    """The kit's model files that ngspice reads for `device`: libs.tech/combined (signoff's model set) and each
    corner of libs.tech/ngspice/sky130.lib.spice (its libs.ref pm3 file)."""
    kit = magic.pdk_root() / "sky130A"
    spice = kit / "libs.ref" / "sky130_fd_pr" / "spice"
    return (kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice",
            *(spice / f"{device}__{corner}.pm3.spice" for corner in CORNERS))


@lru_cache(maxsize=None)
def model_bins(path: Path, device: str) -> tuple[ModelBin, ...]:
    """The bins of the `.model` cards in `device`'s subcircuit of one model file, read now."""
    if not path.is_file():
        raise magic.MagicError(f"the kit's model file is missing: {path}")
    text = path.read_text(errors="replace")
    block = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b" % re.escape(device), text, re.S | re.M | re.I)
    cards = re.findall(r"^\.model\s.*?(?=^\.|\Z)", block.group(0), re.S | re.M | re.I) if block else []
    if not cards:
        raise ValueError(f"device: {device} has no .model bins in the kit's model file {path}")
    bins = []
    for card in cards:
        body = "\n".join(line for line in card.splitlines() if not line.startswith("*"))
        size = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*({NUMBER})(?=\s|$)", body, re.I)
            if not found:
                raise ValueError(f"device: the model card {card.split()[1]} of {device} has no number for {key} "
                                 f"in the kit's model file {path}")
            size[key] = round(float(found.group(1)) * 1e6, 6)
        bins.append(ModelBin(**size))
    return tuple(bins)


def _spans(bins: tuple[ModelBin, ...], axis: str, at: float | None = None) -> list[tuple[float, float]]:
    """The merged spans of `axis` ('w' or 'l') over the bins, or over those that hold the other size `at`."""
    other = "l" if axis == "w" else "w"
    picked = sorted(b.span(axis) for b in bins
                    if at is None or b.span(other)[0] - EPS <= at <= b.span(other)[1] + EPS)
    merged: list[tuple[float, float]] = []
    for lo, hi in picked:
        if merged and lo <= merged[-1][1] + EPS:
            merged[-1] = (merged[-1][0], max(merged[-1][1], hi))
        else:
            merged.append((lo, hi))
    return merged


def _common(a: list[tuple[float, float]], b: list[tuple[float, float]]) -> list[tuple[float, float]]:
    return [(max(a1, b1), min(a2, b2)) for a1, a2 in a for b1, b2 in b if max(a1, b1) <= min(a2, b2) + EPS]


def _inside(spans: list[tuple[float, float]], value: float) -> bool:
    return any(lo - EPS <= value <= hi + EPS for lo, hi in spans)


def _shown(path: Path) -> str:
    kit = magic.pdk_root() / "sky130A"
    return str(path.relative_to(kit)) if path.is_relative_to(kit) else str(path)


def check_bins(field_prefix: str, device: str, w: float, l: float) -> None:
    """Refuse a unit whose (W, L) falls in no model bin of one of `device`'s model files (nf = 1, so W is the
    finger's width): ngspice would stop with 'could not find a valid modelname'."""
    files = {path: model_bins(path, device) for path in model_files(device)}
    for axis, value, at in (("w", w, None), ("l", l, w)):
        allowed = reduce(_common, (_spans(bins, axis, at) for bins in files.values()))
        if _inside(allowed, value):
            continue
        anywhere = reduce(_common, (_spans(bins, axis) for bins in files.values()))
        where = "" if allowed == anywhere else f" at w = {w} um"
        shown = " or ".join(f"{lo:g} to {hi:g} um" for lo, hi in allowed) or "none"
        missed = ", ".join(_shown(p) for p, bins in files.items() if not _inside(_spans(bins, axis, at), value))
        raise ValueError(f"{field_prefix}{axis}: {value} um is past the kit's model bins of {device}; allowed{where}: "
                         f"{shown} (no bin in {missed})")


def check_size(field_prefix: str, device: str, w: float, l: float) -> dict[str, str]:
    """Validate a unit's W and L against the kit generator's own minimums, read from sky130A.tcl now, and against
    the kit's model bins, read from its model files (check_bins).

    Magic's generator would clamp a size below its minimum with only a stderr line, so a parameter set outside the
    range is refused here, naming the field, the value and the allowed range.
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
    check_bins(field_prefix, device, w, l)
    return defaults


def gencell_call(device: str, inst: str, w: float, l: float) -> str:
    """The Magic command that draws one unit with the kit's generator at the current box."""
    return (f"magic::gencell sky130::{device} {inst} w {w} l {l} m 1 nf 1 guard 0 "
            f"topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100")


def place_unit(device: str, inst: str, w: float, l: float, x: float, y: float) -> list[str]:
    """Tcl lines that draw a unit with its lower-left corner at (x, y)."""
    return [magic.box(x, y, x, y), gencell_call(device, inst, w, l)]


VIA1 = 0.26        # Magic's via1 contact (0.15 um cut with its metal enclosure)
VIA1_PAD = 0.035   # metal1 past the contact in one direction (via.5a asks 0.03 um more than the contact)
VIA2 = 0.28        # Magic's via2 contact (0.2 um cut with its metal2 enclosure)


snap = magic.snap   # the nearest point of the 5 nm manufacturing grid


def via1(xc: float, yc: float, along: str) -> list[str]:
    """A via1 at (xc, yc) with a metal1 pad 0.035 um past the contact along the metal1 strip under it ('x' or
    'y'), since a 0.23 um strip is narrower than Magic's via1 contact (0.26 um)."""
    xc, yc, h = snap(xc), snap(yc), VIA1 / 2
    px, py = (h + VIA1_PAD, h) if along == "x" else (h, h + VIA1_PAD)
    return [magic.box(round(xc - px, 3), round(yc - py, 3), round(xc + px, 3), round(yc + py, 3)), "paint metal1",
            magic.box(round(xc - h, 3), round(yc - h, 3), round(xc + h, 3), round(yc + h, 3)), "paint via1"]


def via2(xc: float, yc: float) -> list[str]:
    """A via2 at (xc, yc) between a horizontal metal2 track and a vertical metal3 strap, with metal3 0.065 um
    round the cut."""
    xc, yc, h = snap(xc), snap(yc), VIA2 / 2
    return [magic.box(round(xc - 0.2, 3), round(yc - 0.205, 3), round(xc + 0.2, 3), round(yc + 0.205, 3)),
            "paint metal3",
            magic.box(round(xc - h, 3), round(yc - h, 3), round(xc + h, 3), round(yc + h, 3)), "paint via2"]
