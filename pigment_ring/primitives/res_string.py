"""res_string: resistors of one res_xhigh_po string, interdigitated."""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from functools import cached_property

from .. import magic
from ..spice import render
from .params import check_name
from .mirror_pmos_cc import centroid_pattern
from .mos_units import on_grid, snap, via1
from .rings import MET1_HALF, RingNwell, RingPtap

WIDTHS = {1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}   # the kit's fixed widths of 1.41 um or more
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
ROWS_MAX = 9             # a folded string: odd row counts 1..ROWS_MAX
VERTICAL_PITCH = 0.6     # metal1 verticals of a folded string in the right margin: 0.3 um wide, 0.3 um apart
VERTICAL_WIDTH = 0.3
ROW_GAP = 0.6            # between one row's highest metal (or poly) and the next row's lowest
DUMMY = "D"
SUB = "SUB"
NWELL = "nwell"
# a folded string's bottom-left dummy sits this much lower than its row: Magic's extresist then takes the substrate
# tile under the string as north-south and joins each row's substrate terminals into one node (a column's otherwise)
DROP = 0.005
ROW_DROP = 0.1           # lower a lone row's dummy


@dataclass(frozen=True)
class Segment:
    inst: str
    resistor: str        # resistor name or DUMMY
    col: int
    bottom: str          # net at the bottom head
    top: str             # net at the top head
    row: int = 0         # from the bottom


@dataclass(frozen=True)
class Link:
    """A metal2 track: joins heads (columns) on one side, or runs a port from its head to the right edge."""
    net: str
    side: str            # "top" or "bottom"
    cols: tuple[int, ...]
    port: bool = False   # runs from its head to the right: to the right-hand edge, or to its vertical
    row: int = 0
    vertical: int | None = None     # a folded string's chunk end: the index of the metal1 vertical it stops at


def fold_shares(n: int, rows: int) -> list[int]:
    """One resistor's segments per row, from the bottom: the outer rows the even number nearest n / rows (the
    lower on a tie; less while they would hold more than n), the middle row the rest."""
    if rows == 1:
        return [n]
    target = Fraction(n, rows)
    even = 2 * (target // 2)
    if even + 2 - target < target - even:
        even += 2
    while (rows - 1) * even > n:
        even -= 2
    return [even] * (rows // 2) + [n - (rows - 1) * even] + [even] * (rows // 2)


@dataclass(frozen=True)
class ResString:
    name: str = "res_string"
    w: float = 1.41
    l: float = 20.0
    resistors: tuple[str, ...] = ("R1", "R3")
    segments: tuple[int, ...] = (4, 8)
    rows: int = 1
    ring: bool | str = True

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.ring, bool) and self.ring != NWELL:
            raise ValueError(f"ring: {self.ring!r}; allowed: true (its own p-tap ring), {NWELL!r} (an n-well under "
                             f"the string with its n+ tap ring, both on SUB) or false (a metal1 frame for "
                             f"the dummies, the substrate tied by the block's rings)")
        if self.w not in WIDTHS or isinstance(self.w, bool):
            raise ValueError(f"w: {self.w!r} um; allowed: {', '.join(map(str, WIDTHS))} um (the kit's res_xhigh_po "
                             f"widths of 1.41 um or more, for the resistor ratios' matching)")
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
        if (not isinstance(self.rows, int) or isinstance(self.rows, bool) or not 1 <= self.rows <= ROWS_MAX
                or self.rows % 2 == 0):
            raise ValueError(f"rows: {self.rows!r}; allowed: odd whole numbers 1..{ROWS_MAX} (the string folded "
                             f"symmetrically about its middle row)")

    @property
    def device(self) -> str:
        return f"sky130_fd_pr__res_xhigh_po_{WIDTHS.get(self.w, '1p41')}"

    # ---- the pattern -------------------------------------------------------------------------------------
    @cached_property
    def shares(self) -> list[tuple[int, ...]]:
        """Each row's segments of each resistor (in the resistors' order), rows from the bottom."""
        split = [fold_shares(n, self.rows) for n in self.segments]
        return [tuple(s[i] for s in split) for i in range(self.rows)]

    @cached_property
    def row_patterns(self) -> list[list[str]]:
        """Every row from the bottom, every segment from the left: resistor names, and D for the dummies (one at
        each end, and the padding to the longest row)."""
        cores = [centroid_pattern(self.resistors, s) for s in self.shares]
        middle = len(cores[self.rows // 2])
        width = max(len(c) for c in cores)
        width += (width - middle) % 2              # the middle row is padded equally at both ends
        out = []
        for i, core in enumerate(cores):
            pad = width - len(core)
            left = pad // 2 + (pad % 2 if i < self.rows // 2 else 0)
            out.append([DUMMY] * (1 + left) + core + [DUMMY] * (1 + pad - left))
        return out

    @property
    def row(self) -> list[str]:
        """Every segment from the left: resistor names, and D at each end (the one row of rows = 1)."""
        if self.rows != 1:
            raise ValueError(f"rows: {self.rows}; row is the pattern of rows = 1; see row_patterns")
        return self.row_patterns[0]

    @property
    def columns(self) -> int:
        return len(self.row_patterns[0])

    @property
    def ports(self) -> list[str]:
        return [f"{r}_{e}" for r in self.resistors for e in (1, 2)] + [SUB]

    @cached_property
    def segment_list(self) -> list[Segment]:
        """Every segment, rows from the bottom, each row from the left; a resistor's series order is this order."""
        out, dummies = [], 0
        seen = {r: 0 for r in self.resistors}
        for row, pattern in enumerate(self.row_patterns):
            for col, r in enumerate(pattern):
                if r == DUMMY:
                    dummies += 1
                    out.append(Segment(f"RD{dummies}", DUMMY, col, SUB, SUB, row))
                    continue
                k, n = seen[r], self.segments[self.resistors.index(r)]
                seen[r] += 1
                # series from the first segment: its bottom is <R>_1; segment k ends at node k + 1, on the top
                # for even k and the bottom for odd k; the last node is <R>_2
                start = f"{r}_1" if k == 0 else f"{r}_n{k}"
                end = f"{r}_2" if k == n - 1 else f"{r}_n{k + 1}"
                bottom, top = (start, end) if k % 2 == 0 else (end, start)
                out.append(Segment(f"R{r}_{k + 1}", r, col, bottom, top, row))
        return out

    @property
    def dummy_count(self) -> int:
        return sum(p.count(DUMMY) for p in self.row_patterns)

    @property
    def resistor_summary(self) -> str:
        return ", ".join(f"{r} {n} segments" for r, n in zip(self.resistors, self.segments))

    @cached_property
    def links(self) -> list[Link]:
        """Every metal2 track: series links between a resistor's segments in a row, the runs of each chunk's ends
        to their verticals (a folded string), and each resistor's two port runs."""
        out, vertical = [], 0
        for r in self.resistors:
            segs = [s for s in self.segment_list if s.resistor == r]
            for a, b in zip(segs, segs[1:]):
                shared = {a.bottom, a.top} & {b.bottom, b.top}
                (net,) = shared
                side = "top" if a.top == net else "bottom"
                if a.row == b.row:
                    out.append(Link(net, side, (a.col, b.col), row=a.row))
                else:
                    # chunk ends in two rows, on the same side (the node's side follows its index): each runs to
                    # the vertical that joins them
                    out.append(Link(net, side, (a.col,), True, a.row, vertical))
                    out.append(Link(net, side, (b.col,), True, b.row, vertical))
                    vertical += 1
            for end in (f"{r}_1", f"{r}_2"):
                s = next(s for s in segs if end in (s.bottom, s.top))
                out.append(Link(end, "bottom" if s.bottom == end else "top", (s.col,), port=True, row=s.row))
        return out

    @cached_property
    def verticals(self) -> list[tuple[Link, Link]]:
        """The metal1 verticals of a folded string, by index: the two chunk-end runs each joins."""
        ends: dict[int, list[Link]] = {}
        for k in self.links:
            if k.vertical is not None:
                ends.setdefault(k.vertical, []).append(k)
        return [tuple(ends[v]) for v in range(len(ends))]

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
        """One row's poly: its width and height."""
        return (round((self.columns - 1) * self.pitch + self.w, 3), round(self.l + 2 * HEAD, 3))

    def head_met1(self, col: int, side: str, row: int = 0) -> tuple[float, float, float, float]:
        inset, a, b = HEAD_MET1[self.w]
        xc, yc, h = self.centre_x(col), self.centre_y + self.row_y(row), self.w / 2 - inset
        if side == "top":
            return (round(xc - h, 3), round(yc + self.l / 2 + a, 3), round(xc + h, 3), round(yc + self.l / 2 + b, 3))
        return (round(xc - h, 3), round(yc - self.l / 2 - b, 3), round(xc + h, 3), round(yc - self.l / 2 - a, 3))

    def vertical_x(self, index: int) -> float:
        """The centre line of a folded string's metal1 vertical."""
        return round(self.string_size[0] + PORT_REACH + VERTICAL_PITCH / 2 + index * VERTICAL_PITCH, 3)

    @property
    def right_edge(self) -> float:
        """Where the port runs end: PORT_REACH past the string, or past the verticals where there are any."""
        n = len(self.verticals)
        return round(self.string_size[0] + PORT_REACH + (n * VERTICAL_PITCH + PORT_REACH if n else 0), 3)

    def span(self, link: Link) -> tuple[float, float]:
        x1 = min(self.centre_x(c) for c in link.cols) - 0.2
        if link.vertical is not None:
            x2 = self.vertical_x(link.vertical) + 0.2
        elif link.port:
            x2 = self.right_edge
        else:
            x2 = max(self.centre_x(c) for c in link.cols) + 0.2
        return (round(x1, 3), round(x2, 3))

    @cached_property
    def levels(self) -> dict[Link, int]:
        """Track level of each link on its side of its row: the lowest level whose tracks it does not overlap."""
        out: dict[Link, int] = {}
        for row in range(self.rows):
            for side in ("top", "bottom"):
                ends: list[float] = []         # the right end of the last track on each level
                here = (k for k in self.links if k.side == side and k.row == row)
                for link in sorted(here, key=lambda k: self.span(k)):
                    x1, x2 = self.span(link)
                    level = next((i for i, e in enumerate(ends) if e + 0.3 < x1), len(ends))
                    if level == len(ends):
                        ends.append(x2)
                    else:
                        ends[level] = x2
                    out[link] = level
        return out

    def track_y(self, side: str, level: int, row: int = 0) -> float:
        top = self.centre_y + self.l / 2 + HEAD_MET1[self.w][2]
        if side == "top":
            return round(top + TRACK_START + level * TRACK_PITCH + self.row_y(row), 3)
        return round(self.centre_y - (top - self.centre_y) - TRACK_START - level * TRACK_PITCH + self.row_y(row), 3)

    def track_rect(self, link: Link) -> tuple[float, float, float, float]:
        x1, x2 = self.span(link)
        y = self.track_y(link.side, self.levels[link], link.row)
        return (x1, round(y - TRACK_WIDTH / 2, 3), x2, round(y + TRACK_WIDTH / 2, 3))

    def row_extent(self, row: int) -> tuple[float, float]:
        """The lowest and highest y of a row's tracks or poly, in the row's own frame (its poly from y = 0)."""
        lv = self.levels
        top_n = max([v for k, v in lv.items() if k.side == "top" and k.row == row], default=-1)
        bot_n = max([v for k, v in lv.items() if k.side == "bottom" and k.row == row], default=-1)
        h = TRACK_WIDTH / 2
        hi = self.track_y("top", top_n) + h if top_n >= 0 else self.string_size[1]
        lo = self.track_y("bottom", bot_n) - h if bot_n >= 0 else 0.0
        return (min(round(lo, 3), 0.0), max(round(hi, 3), self.string_size[1]))

    @cached_property
    def row_pitch(self) -> float:
        """From one row's poly to the next's: the highest metal of a row ROW_GAP below the next row's lowest."""
        if self.rows == 1:
            return 0.0
        need = max(self.row_extent(i)[1] - self.row_extent(i + 1)[0] for i in range(self.rows - 1)) + ROW_GAP
        return round(-(-round(need * 1000) // 5) * 0.005, 3)

    def row_y(self, row: int) -> float:
        """The y of a row's poly (row 0 at y = 0; the pitch follows from the rows' own extents)."""
        return 0.0 if row == 0 else round(row * self.row_pitch, 3)

    @property
    def track_extent(self) -> tuple[float, float]:
        """The lowest and highest y of any track or poly of the string."""
        lo = min(round(self.row_extent(i)[0] + self.row_y(i), 3) for i in range(self.rows))
        hi = max(round(self.row_extent(i)[1] + self.row_y(i), 3) for i in range(self.rows))
        return (lo, hi)

    @property
    def ring_box(self) -> tuple[float, float, float, float]:
        """The ring's centre-line rectangle."""
        lo, hi = self.track_extent
        c = RING_CLEARANCE
        return (-c, round(lo - c, 3), round(self.right_edge + c, 3), round(hi + c, 3))

    @property
    def guard(self) -> RingPtap | RingNwell:
        """The ring's shape: a p+ tap ring, or with ring = "nwell" an n+ tap ring round its n-well (drawn unless ring
        = false; otherwise the frame's)."""
        x1, y1, x2, y2 = self.ring_box
        kind = RingNwell if self.ring == NWELL else RingPtap
        return kind(self.name + "_ring", round(x2 - x1, 3), round(y2 - y1, 3), port=SUB)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        x1, y1, _, _ = self.ring_box
        return self.guard.outer(x1, y1)

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        out = {k.net: ("metal2", self.track_rect(k)) for k in self.links if k.port and k.vertical is None}
        x1, y1, _, _ = self.ring_box
        out[SUB] = ("metal1", self.guard.sides(x1, y1, MET1_HALF)[0])
        return {p: out[p] for p in self.ports}

    # ---- views --------------------------------------------------------------------------------------------
    def netlist(self) -> str:
        return render("res_string.spice.j2", cell=self)

    @property
    def drop(self) -> float:
        """How far the bottom-left dummy sits below its row: DROP in a folded string, ROW_DROP in a one-row string in
        its n-well (whose ring's upright sides then carry no licon beside that dummy's middle)."""
        if self.row_patterns[0][0] != DUMMY:
            return 0.0
        if self.rows > 1:
            return DROP
        return ROW_DROP if self.ring == NWELL else 0.0

    def row_cells(self, row: int, name: str) -> list[str]:
        """One row of segments by the kit's generator; the bottom row's first segment, where the string drops it,
        drawn by a call of its own, drop lower."""
        y = self.row_y(row)
        call = f"magic::gencell sky130::{self.device} {{}} w {self.w} l {self.l} m 1 nx {{}} guard 0"
        if row or not self.drop:
            return [magic.box(0, y, 0, y), call.format(name, self.columns)]
        low = round(y - self.drop, 3)
        return [magic.box(0, low, 0, low), call.format(name + "_first", 1),
                magic.box(self.pitch, y, self.pitch, y), call.format(name, self.columns - 1)]

    def body(self) -> list[str]:
        x1, y1, x2, _ = self.ring_box
        if self.rows == 1:
            lines = ["# every segment, dummies included, in one row drawn by the kit's generator",
                     *self.row_cells(0, f"{self.name}_segments")]
        else:
            lines = [f"# {self.rows} rows of {self.columns} segments, dummies included, each drawn by the kit's "
                     f"generator"]
            for row in range(self.rows):
                lines += self.row_cells(row, f"{self.name}_row{row + 1}")
        if self.ring == NWELL:
            lines.append("# the n-well under the string and its ring (n+ tap, licon, li, mcon, metal1 all round)")
            lines += self.guard.paint(x1, y1, label=False)
            if self.rows == 1 and self.drop:
                lines += self.guard.side_gap(x1, y1, round(self.centre_y - self.drop, 3))
        elif self.ring:
            lines.append("# the ring (p+ tap, licon, li, mcon, metal1 all round)")
            lines += self.guard.paint(x1, y1, label=False)
        else:
            lines += self.guard.frame(x1, y1)
        if not self.verticals:
            lines.append("# the end dummies' heads tied on metal1 to the ring's sides")
        else:
            lines.append("# the dummies' heads tied to the ring's sides: on metal1 at the left; at the right on metal1 "
                         "across the dummies, then via1 and metal2 over the verticals to via1 on the ring")
        for row, pattern in enumerate(self.row_patterns):
            # the dummies at each end: columns 0..lead - 1 and len - trail..len - 1 (a row of dummies only: all
            # tied at the left)
            lead = next((i for i, r in enumerate(pattern) if r != DUMMY), len(pattern))
            trail = next(i for i, r in enumerate(reversed(pattern)) if r != DUMMY) if lead < len(pattern) else 0
            last = len(pattern) - 1
            for side in ("top", "bottom"):
                hx1, hy1, _, hy2 = self.head_met1(0, side, row)
                hx2 = self.head_met1(lead - 1, side, row)[2]
                lines += [magic.box(min(hx1, x1), hy1, max(hx2, x1), hy2), "paint metal1"]
            for side in ("top", "bottom") if trail else ():
                hx1, hy1, _, hy2 = self.head_met1(last + 1 - trail, side, row)
                hx2 = self.head_met1(last, side, row)[2]
                if not self.verticals:
                    lines += [magic.box(min(hx1, x2), hy1, max(hx2, x2), hy2), "paint metal1"]
                    continue
                yc, xc = snap((hy1 + hy2) / 2), self.centre_x(last)
                lines += [magic.box(hx1, hy1, hx2, hy2), "paint metal1", *via1(xc, yc, "y"),
                          magic.box(round(xc - 0.2, 3), round(yc - TRACK_WIDTH / 2, 3), round(x2 + 0.2, 3),
                                    round(yc + TRACK_WIDTH / 2, 3)), "paint metal2", *via1(x2, yc, "y")]
        lines.append("# metal2 tracks: series links and port runs; met1 fingers and via1 from each head")
        for link in self.links:
            tx1, ty1, tx2, ty2 = self.track_rect(link)
            yc = round((ty1 + ty2) / 2, 3)
            lines += [magic.box(tx1, ty1, tx2, ty2), "paint metal2"]
            for col in link.cols:
                xc = self.centre_x(col)
                hx1, hy1, hx2, hy2 = self.head_met1(col, link.side, link.row)
                f = FINGER / 2
                if link.side == "top":
                    lines += [magic.box(snap(xc - f), hy1, snap(xc + f), snap(yc + 0.2)), "paint metal1"]
                else:
                    lines += [magic.box(snap(xc - f), snap(yc - 0.2), snap(xc + f), hy2), "paint metal1"]
                lines += via1(xc, yc, "y")
        if self.verticals:
            lines.append("# metal1 verticals in the right margin: each joins a chunk's end to the next chunk's start "
                         "(via1 at each end)")
        for index, (a, b) in enumerate(self.verticals):
            x = self.vertical_x(index)
            ya, yb = (round((r[1] + r[3]) / 2, 3) for r in (self.track_rect(a), self.track_rect(b)))
            h = VERTICAL_WIDTH / 2
            lines += [magic.box(round(x - h, 3), snap(min(ya, yb) - 0.2), round(x + h, 3), snap(max(ya, yb) + 0.2)),
                      "paint metal1", *via1(x, ya, "y"), *via1(x, yb, "y")]
        pins = self.pins()
        at_right_end = {p: pins[p][1][2] - 0.3 for p in self.ports if p != SUB}
        return lines + magic.port_labels(self.ports, pins, at_right_end)

    def tcl(self) -> str:
        return magic.script(self.name, self.body())
