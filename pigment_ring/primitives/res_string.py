"""res_string: resistors of one res_xhigh_po string, interdigitated, inside a p-tap ring (architecture section 3).

The bandgap's R1, R2, R3 = k R1 and R4 (A CMOS Bandgap Reference Voltage Generator for a CMOS Active Pixel Sensor
Imager, section 2) are made of whole segments of one width and length, so their ratios are segment counts. All
segments are drawn by one call of the kit's generator (magic::gencell sky130::sky130_fd_pr__res_xhigh_po_W, nx =
every segment, guard 0): one row of parallel poly strips at the generator's own pitch (w + 0.48 um), each with a
contact head at both ends. The resistors' segments are interleaved in a common-centroid order (the mirror's
centroid_pattern: at most one resistor with an odd count), so each resistor's segment centroid is the row's
centre; one dummy segment at each end.

Routing: each resistor's segments, left to right, are joined in series on metal2 tracks, alternately over the top
and the bottom heads (a met1 finger from the head out to its track, via1 there); tracks that overlap in x take
different levels. Each resistor's two free ends run on their own metal2 tracks to the right-hand edge, where the
ports are labelled: <R>_1 at its first segment, <R>_2 at its last. The dummies' heads are tied on metal1 to the
ring (SUB). Design review DR9 asks for segments 1.41 um wide or wider; the kit's fixed widths 1.41, 2.85 and
5.73 um are allowed.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import magic
from ..spice import render
from .params import check_name
from .mirror_pmos_cc import centroid_pattern
from .mos_units import on_grid, snap, via1
from .rings import MET1_HALF, RingPtap

WIDTHS = {1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}   # DR9: 1.41 um or wider; the kit's fixed-width devices
RES_SPACING = 0.48       # between segments in the generator's own row (sky130A.tcl, res_xhigh_po_*_draw)
HEAD = 2.08              # poly beyond the resistor body at each end, up to the contact head's edge
# the head's metal1 by segment width: its inset from each side of the segment, and its extent from the body's end
# (inward negative, outward positive)
HEAD_MET1 = {1.41: (0.05, -0.055, 2.05), 2.85: (0.02, -0.025, 2.02), 5.73: (0.02, -0.025, 2.02)}
TRACK_WIDTH = 0.3        # metal2 tracks
TRACK_PITCH = 0.6
TRACK_START = 0.5        # from the head's metal1 edge to the first track's centre
FINGER = 0.3             # metal1 finger from a head to its track
RING_CLEARANCE = 1.2     # from the string's poly (and the outermost track) to the ring's centre line
PORT_REACH = 0.6         # port tracks run this far past the last segment's right edge
DUMMY = "D"
SUB = "SUB"


@dataclass(frozen=True)
class Segment:
    inst: str
    resistor: str        # resistor name or DUMMY
    col: int
    bottom: str          # net at the bottom head
    top: str             # net at the top head


@dataclass(frozen=True)
class Link:
    """A metal2 track: joins heads (columns) on one side, or runs a port from its head to the right edge."""
    net: str
    side: str            # "top" or "bottom"
    cols: tuple[int, ...]
    port: bool = False


@dataclass(frozen=True)
class ResString:
    name: str = "res_string"
    w: float = 1.41
    l: float = 20.0
    resistors: tuple[str, ...] = ("R1", "R3")
    segments: tuple[int, ...] = (4, 8)

    def __post_init__(self):
        check_name(self.name)
        if self.w not in WIDTHS or isinstance(self.w, bool):
            raise ValueError(f"w: {self.w!r} um; allowed: {', '.join(map(str, WIDTHS))} um (the kit's res_xhigh_po "
                             f"widths of 1.41 um or more, design review DR9)")
        lmin = float(magic.generator_defaults(self.device)["lmin"])
        if not isinstance(self.l, (int, float)) or isinstance(self.l, bool):
            raise ValueError(f"l: {self.l!r} is not a number; allowed: >= {lmin} um")
        if self.l < lmin - 1e-9:
            raise ValueError(f"l: {self.l} um is below the kit's minimum; allowed: >= {lmin} um ({self.device})")
        if not on_grid(self.l):
            raise ValueError(f"l: {self.l} um is off the 5 nm grid; allowed: multiples of 0.005 um")
        object.__setattr__(self, "resistors", tuple(self.resistors))
        object.__setattr__(self, "segments", tuple(self.segments))
        if not self.resistors:
            raise ValueError("resistors: empty; allowed: one or more resistor names")
        if len(self.segments) != len(self.resistors):
            raise ValueError(f"segments: {len(self.segments)} counts for {len(self.resistors)} resistors; "
                             f"allowed: one count per resistor")
        if len(set(self.resistors)) != len(self.resistors):
            raise ValueError(f"resistors: {list(self.resistors)} repeats a name; allowed: distinct names")
        for r in self.resistors:
            if not isinstance(r, str) or not r.isalnum() or not r[0].isalpha() or r == DUMMY or r == SUB:
                raise ValueError(f"resistors: {r!r} is not a resistor name; allowed: a letter, then letters and "
                                 f"digits, not {DUMMY!r} or {SUB!r}")
        for r, n in zip(self.resistors, self.segments):
            if not isinstance(n, int) or isinstance(n, bool) or n < 1:
                raise ValueError(f"segments: resistor {r} has {n!r} segments; allowed: whole numbers >= 1")
        try:
            centroid_pattern(self.resistors, self.segments)
        except ValueError as err:
            raise ValueError(f"segments: {list(self.segments)}: {str(err).split('; ', 1)[-1]}") from None

    @property
    def device(self) -> str:
        return f"sky130_fd_pr__res_xhigh_po_{WIDTHS.get(self.w, '1p41')}"

    # ---- the pattern -------------------------------------------------------------------------------------
    @property
    def row(self) -> list[str]:
        """Every segment from the left: resistor names, and D at each end."""
        return [DUMMY] + centroid_pattern(self.resistors, self.segments) + [DUMMY]

    @property
    def ports(self) -> list[str]:
        return [f"{r}_{e}" for r in self.resistors for e in (1, 2)] + [SUB]

    @property
    def segment_list(self) -> list[Segment]:
        out, dummies = [], 0
        seen = {r: 0 for r in self.resistors}
        for col, r in enumerate(self.row):
            if r == DUMMY:
                dummies += 1
                out.append(Segment(f"RD{dummies}", DUMMY, col, SUB, SUB))
                continue
            k, n = seen[r], self.segments[self.resistors.index(r)]
            seen[r] += 1
            # series from the first segment: its bottom is <R>_1; segment k ends at node k + 1, on the top for
            # even k and the bottom for odd k; the last node is <R>_2
            start = f"{r}_1" if k == 0 else f"{r}_n{k}"
            end = f"{r}_2" if k == n - 1 else f"{r}_n{k + 1}"
            bottom, top = (start, end) if k % 2 == 0 else (end, start)
            out.append(Segment(f"R{r}_{k + 1}", r, col, bottom, top))
        return out

    @property
    def dummy_count(self) -> int:
        return 2

    @property
    def resistor_summary(self) -> str:
        return ", ".join(f"{r} {n} segments" for r, n in zip(self.resistors, self.segments))

    @property
    def links(self) -> list[Link]:
        """Every metal2 track: series links between a resistor's segments, and its two port runs."""
        out = []
        for r in self.resistors:
            segs = [s for s in self.segment_list if s.resistor == r]
            for a, b in zip(segs, segs[1:]):
                shared = {a.bottom, a.top} & {b.bottom, b.top}
                (net,) = shared
                side = "top" if a.top == net else "bottom"
                out.append(Link(net, side, (a.col, b.col)))
            for end in (f"{r}_1", f"{r}_2"):
                s = next(s for s in segs if end in (s.bottom, s.top))
                out.append(Link(end, "bottom" if s.bottom == end else "top", (s.col,), port=True))
        return out

    # ---- geometry (um; the lower-left corner of the segments' poly at the origin) --------------------------
    @property
    def pitch(self) -> float:
        return round(self.w + RES_SPACING, 3)

    def centre_x(self, col: int) -> float:
        return round(self.w / 2 + col * self.pitch, 3)

    @property
    def centre_y(self) -> float:
        return round(self.l / 2 + HEAD, 3)

    @property
    def string_size(self) -> tuple[float, float]:
        return (round((len(self.row) - 1) * self.pitch + self.w, 3), round(self.l + 2 * HEAD, 3))

    def head_met1(self, col: int, side: str) -> tuple[float, float, float, float]:
        inset, a, b = HEAD_MET1[self.w]
        xc, yc, h = self.centre_x(col), self.centre_y, self.w / 2 - inset
        if side == "top":
            return (round(xc - h, 3), round(yc + self.l / 2 + a, 3), round(xc + h, 3), round(yc + self.l / 2 + b, 3))
        return (round(xc - h, 3), round(yc - self.l / 2 - b, 3), round(xc + h, 3), round(yc - self.l / 2 - a, 3))

    def span(self, link: Link) -> tuple[float, float]:
        x1 = min(self.centre_x(c) for c in link.cols) - 0.2
        x2 = (self.string_size[0] + PORT_REACH) if link.port else max(self.centre_x(c) for c in link.cols) + 0.2
        return (round(x1, 3), round(x2, 3))

    @property
    def levels(self) -> dict[Link, int]:
        """Track level of each link on its side: the lowest level whose tracks it does not overlap."""
        out: dict[Link, int] = {}
        for side in ("top", "bottom"):
            ends: list[float] = []         # the right end of the last track on each level
            for link in sorted((k for k in self.links if k.side == side), key=lambda k: self.span(k)):
                x1, x2 = self.span(link)
                level = next((i for i, e in enumerate(ends) if e + 0.3 < x1), len(ends))
                if level == len(ends):
                    ends.append(x2)
                else:
                    ends[level] = x2
                out[link] = level
        return out

    def track_y(self, side: str, level: int) -> float:
        top = self.centre_y + self.l / 2 + HEAD_MET1[self.w][2]
        if side == "top":
            return round(top + TRACK_START + level * TRACK_PITCH, 3)
        return round(self.centre_y - (top - self.centre_y) - TRACK_START - level * TRACK_PITCH, 3)

    def track_rect(self, link: Link) -> tuple[float, float, float, float]:
        x1, x2 = self.span(link)
        y = self.track_y(link.side, self.levels[link])
        return (x1, round(y - TRACK_WIDTH / 2, 3), x2, round(y + TRACK_WIDTH / 2, 3))

    @property
    def track_extent(self) -> tuple[float, float]:
        """The lowest and highest y of any track (or the string itself where a side has none)."""
        lv = self.levels
        top_n = max([v for k, v in lv.items() if k.side == "top"], default=-1)
        bot_n = max([v for k, v in lv.items() if k.side == "bottom"], default=-1)
        h = TRACK_WIDTH / 2
        hi = self.track_y("top", top_n) + h if top_n >= 0 else self.string_size[1]
        lo = self.track_y("bottom", bot_n) - h if bot_n >= 0 else 0.0
        return (round(lo, 3), round(hi, 3))

    @property
    def ring_box(self) -> tuple[float, float, float, float]:
        """The ring's centre-line rectangle."""
        lo, hi = self.track_extent
        sw = self.string_size[0]
        c = RING_CLEARANCE
        return (-c, round(min(lo, 0.0) - c, 3), round(sw + PORT_REACH + c, 3), round(max(hi, self.string_size[1]) + c, 3))

    @property
    def ring(self) -> RingPtap:
        x1, y1, x2, y2 = self.ring_box
        return RingPtap(self.name + "_ring", round(x2 - x1, 3), round(y2 - y1, 3), port=SUB)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        x1, y1, _, _ = self.ring_box
        return self.ring.outer(x1, y1)

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        out = {k.net: ("metal2", self.track_rect(k)) for k in self.links if k.port}
        x1, y1, _, _ = self.ring_box
        out[SUB] = ("metal1", self.ring.sides(x1, y1, MET1_HALF)[0])
        return {p: out[p] for p in self.ports}

    # ---- views --------------------------------------------------------------------------------------------
    def netlist(self) -> str:
        return render("res_string.spice.j2", cell=self)

    def body(self) -> list[str]:
        x1, y1, x2, _ = self.ring_box
        lines = ["# every segment, dummies included, in one row drawn by the kit's generator",
                 magic.box(0, 0, 0, 0),
                 f"magic::gencell sky130::{self.device} {self.name}_segments w {self.w} l {self.l} m 1 "
                 f"nx {len(self.row)} guard 0"]
        lines.append("# the ring (p+ tap, licon, li, mcon, metal1 all round)")
        lines += self.ring.paint(x1, y1, label=False)
        lines.append("# the end dummies' heads tied on metal1 to the ring's sides")
        for col, xr in ((0, x1), (len(self.row) - 1, x2)):
            for side in ("top", "bottom"):
                hx1, hy1, hx2, hy2 = self.head_met1(col, side)
                lines += [magic.box(min(hx1, xr), hy1, max(hx2, xr), hy2), "paint metal1"]
        lines.append("# metal2 tracks: series links and port runs; met1 fingers and via1 from each head")
        for link in self.links:
            tx1, ty1, tx2, ty2 = self.track_rect(link)
            yc = round((ty1 + ty2) / 2, 3)
            lines += [magic.box(tx1, ty1, tx2, ty2), "paint metal2"]
            for col in link.cols:
                xc = self.centre_x(col)
                hx1, hy1, hx2, hy2 = self.head_met1(col, link.side)
                f = FINGER / 2
                if link.side == "top":
                    lines += [magic.box(snap(xc - f), hy1, snap(xc + f), snap(yc + 0.2)), "paint metal1"]
                else:
                    lines += [magic.box(snap(xc - f), snap(yc - 0.2), snap(xc + f), hy2), "paint metal1"]
                lines += via1(xc, yc, "y")
        pins = self.pins()
        at_right_end = {p: pins[p][1][2] - 0.3 for p in self.ports if p != SUB}
        return lines + magic.port_labels(self.ports, pins, at_right_end)

    def tcl(self) -> str:
        return magic.script(self.name, self.body())
