"""mirror_pmos_cc: a common-centroid PMOS current mirror."""
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

from .. import magic
from ..spice import render
from .params import check_name, check_ring_dummies
from .mos_units import UnitGeometry, check_size, dummy_row_rails, dummy_ties, gencell_call, via1
from .rings import MET1_HALF, RingNwell

ROW_GAP = 0.3            # between rows: keeps the n-poly-contact implant (npc) 0.29 um apart, over 0.27
RING_CLEARANCE = 0.6     # from the unit array's edge to the ring's centre line
TRACK_WIDTH = 0.3        # metal2 tracks
TRACK_PITCH_MIN = 0.45   # metal2 width 0.3 plus more than the 0.14 um spacing
DUMMY = "D"
DEVICES = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
SOURCES = ("common", "branch")


def centroid_pattern(branches: tuple[str, ...], units: tuple[int, ...]) -> list[str]:
    """A row of branch names whose every branch has its unit centroid at the row's centre.

    Each branch's units are halved between the two halves of the row; a branch with an odd count puts its odd
    unit in the middle, so at most one count may be odd. Within a half the branches are interleaved as evenly
    as their counts allow, and the right half mirrors the left, so each branch is symmetric about the centre.
    """
    odd = [b for b, n in zip(branches, units) if n % 2]
    if len(odd) > 1:
        raise ValueError(f"units: {list(units)} has {len(odd)} odd counts ({', '.join(odd)}); a common-centroid "
                         f"row allows at most one odd count")
    halves = {b: n // 2 for b, n in zip(branches, units)}
    total = sum(halves.values())
    placed = {b: 0 for b in branches}
    half: list[str] = []
    for j in range(total):
        # pick the branch furthest behind its even share at this position; ties go to the larger count, then
        # to the name, so the pattern does not depend on the order the branches are given in
        def lag(b):
            return Fraction(halves[b] * (j + 1), total) - placed[b]
        candidates = [b for b in branches if placed[b] < halves[b]]
        best = max(candidates, key=lambda b: (lag(b), halves[b], b))
        placed[best] += 1
        half.append(best)
    middle = odd[:1]
    return half + middle + half[::-1]


@dataclass(frozen=True)
class Unit:
    inst: str
    branch: str          # branch name or DUMMY
    col: int
    row: int             # 0 bottom dummy row, 1 the active row, 2 top dummy row
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class MirrorPmosCC:
    name: str = "mirror_pmos_cc"
    device: str = "sky130_fd_pr__pfet_01v8"
    w: float = 4.0
    l: float = 8.0
    branches: tuple[str, ...] = ("A", "B")
    units: tuple[int, ...] = (2, 4)
    well_port: str = "NW"
    sources: str = "common"
    ring: bool = True
    dummies: str = "rows"
    geometry: UnitGeometry = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        check_name(self.name)
        if self.device not in DEVICES:
            raise ValueError(f"device: {self.device!r} is not drawn by this primitive; allowed: "
                             f"{', '.join(DEVICES)}")
        if self.sources not in SOURCES:
            raise ValueError(f"sources: {self.sources!r}; allowed: {', '.join(SOURCES)} (one source net, or one "
                             f"a branch for a cascode row)")
        check_ring_dummies(self.ring, self.dummies, "n-well")
        check_size("", self.device, self.w, self.l)
        object.__setattr__(self, "branches", tuple(self.branches))
        object.__setattr__(self, "units", tuple(self.units))
        if not self.branches:
            raise ValueError("branches: empty; allowed: one or more branch names")
        if len(self.branches) != len(self.units):
            raise ValueError(f"units: {len(self.units)} counts for {len(self.branches)} branches; allowed: one "
                             f"count per branch")
        if len(set(self.branches)) != len(self.branches):
            raise ValueError(f"branches: {list(self.branches)} repeats a name; allowed: distinct names")
        for b in self.branches:
            if not isinstance(b, str) or not b.isalnum() or not b.isupper() or b == DUMMY:
                raise ValueError(f"branches: {b!r} is not a branch name; allowed: upper-case letters and digits, "
                                 f"not {DUMMY!r} (the dummy)")
        for b, n in zip(self.branches, self.units):
            if not isinstance(n, int) or isinstance(n, bool) or n < 1:
                raise ValueError(f"units: branch {b} has {n!r} units; allowed: whole numbers >= 1")
        centroid_pattern(self.branches, self.units)   # raises when no common-centroid row fits
        n_tracks = len(self.source_nets) + len(self.branches)
        w_min = round(TRACK_PITCH_MIN * n_tracks, 3)
        if self.w < w_min - 1e-9:
            what = "S" if self.sources == "common" else "one source per branch"
            raise ValueError(f"w: {self.w} um leaves no room for {n_tracks} metal2 tracks "
                             f"({what} and one drain per branch) over the unit; allowed: >= {w_min} um")
        object.__setattr__(self, "geometry", UnitGeometry(self.w, self.l, self.device))

    # ---- the pattern -------------------------------------------------------------------------------------
    @property
    def ratio(self) -> list[Fraction]:
        """Each branch's current over the first branch's, as drawn."""
        return [Fraction(n, self.units[0]) for n in self.units]

    @property
    def active_pattern(self) -> list[str]:
        return centroid_pattern(self.branches, self.units)

    @property
    def ends(self) -> int:
        """Dummies at each end of the active row."""
        return 0 if self.dummies == "none" else 1

    @property
    def row_pattern(self) -> str:
        return " ".join([DUMMY] * self.ends + self.active_pattern + [DUMMY] * self.ends)

    @property
    def columns(self) -> int:
        return len(self.active_pattern) + 2 * self.ends

    @property
    def row_count(self) -> int:
        return 3 if self.dummies == "rows" else 1

    @property
    def active_row(self) -> int:
        return 1 if self.dummies == "rows" else 0

    @property
    def row_patterns(self) -> list[str]:
        """Every row from the bottom, as letters."""
        middle = "".join(self.row_pattern.split())
        return [DUMMY * self.columns, middle, DUMMY * self.columns] if self.row_count == 3 else [middle]

    @property
    def framed(self) -> bool:
        """A cell without its own ring ties its dummies to a metal1 frame where the ring would be."""
        return not self.ring and self.dummies != "none"

    @property
    def source_nets(self) -> list[str]:
        return ["S"] if self.sources == "common" else [f"S{b}" for b in self.branches]

    def source_of(self, branch: str) -> str:
        return "S" if self.sources == "common" else f"S{branch}"

    @property
    def ports(self) -> list[str]:
        return [f"D{b}" for b in self.branches] + ["G"] + self.source_nets + [self.well_port]

    @property
    def unit_list(self) -> list[Unit]:
        out, nw = [], self.well_port
        for row in range(self.row_count):
            for col in range(self.columns):
                if row == self.active_row and self.ends <= col < self.columns - self.ends:
                    b = self.active_pattern[col - self.ends]
                    count = sum(1 for u in out if u.branch == b)
                    out.append(Unit(f"M{b}{count + 1}", b, col, row, f"D{b}", "G", self.source_of(b)))
                else:
                    count = sum(1 for u in out if u.branch == DUMMY)
                    out.append(Unit(f"MD{count + 1}", DUMMY, col, row, nw, nw, nw))
        return out

    @property
    def dummy_count(self) -> int:
        return sum(1 for u in self.unit_list if u.branch == DUMMY)

    # ---- geometry (um; the unit array's lower-left corner at the origin) --------------------------------
    @property
    def pitch_y(self) -> float:
        return round(self.geometry.height + ROW_GAP, 3)

    def origin(self, col: int, row: int) -> tuple[float, float]:
        return (round(col * self.geometry.width, 3), round(row * self.pitch_y, 3))

    @property
    def array_size(self) -> tuple[float, float]:
        return (round(self.columns * self.geometry.width, 3),
                round((self.row_count - 1) * self.pitch_y + self.geometry.height, 3))

    @property
    def guard(self) -> RingNwell:
        """The ring's shape (drawn only with ring = true)."""
        aw, ah = self.array_size
        return RingNwell(self.name + "_ring", round(aw + 2 * RING_CLEARANCE, 3),
                         round(ah + 2 * RING_CLEARANCE, 3), port=self.well_port)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        if self.ring:
            return self.guard.outer(-RING_CLEARANCE, -RING_CLEARANCE)
        x1, y1, x2, y2 = self.guard.sides(-RING_CLEARANCE, -RING_CLEARANCE, MET1_HALF)[0]
        return (x1, y1, round(x2, 3), round(y1 + self.guard.height + 2 * MET1_HALF, 3))

    @property
    def low_middle(self) -> float:
        """The height of the middle of the lowest row's units."""
        return round(self.origin(0, 0)[1] + self.geometry.height / 2, 3)

    def unit_centre(self, unit: Unit) -> tuple[float, float]:
        x, y = self.origin(unit.col, unit.row)
        return (x + self.geometry.width / 2, y + self.geometry.height / 2)

    def tracks(self) -> dict[str, float]:
        """Centre y of each metal2 track within a unit: the source track(s), then one drain track per branch,
        spread over the diffusion strips."""
        names = self.source_nets + [f"D{b}" for b in self.branches]
        pitch = self.w / len(names)
        return {n: round(round((0.5 + pitch * (i + 0.5)) / 0.005) * 0.005, 3) for i, n in enumerate(names)}

    def _track_span(self) -> tuple[float, float]:
        x1 = self.origin(self.ends, self.active_row)[0]
        x2 = self.origin(self.columns - self.ends, self.active_row)[0]
        return (x1 + 0.1, x2 - 0.1)

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        """Each port's pin: its layer and rectangle in the cell's own um. A cell with neither ring nor dummies has
        no pin for its well, which a block ties through the shared well."""
        g = self.geometry
        y1 = self.origin(0, self.active_row)[1]
        x1, x2 = self._track_span()
        out = {}
        for name, yc in self.tracks().items():
            h = TRACK_WIDTH / 2
            out[name] = ("metal2", (x1, round(y1 + yc - h, 3), x2, round(y1 + yc + h, 3)))
        gy = (g.gate_strip("B")[1] + g.gate_strip("B")[3]) / 2
        out["G"] = ("metal2", (x1, round(y1 + gy - TRACK_WIDTH / 2, 3), x2, round(y1 + gy + TRACK_WIDTH / 2, 3)))
        if self.ring or self.framed:
            out[self.well_port] = ("metal1", self.guard.sides(-RING_CLEARANCE, -RING_CLEARANCE, MET1_HALF)[0])
        return {p: out[p] for p in self.ports if p in out}

    # ---- views --------------------------------------------------------------------------------------------
    def netlist(self) -> str:
        return render("mirror_pmos_cc.spice.j2", cell=self)

    def _via(self, xc: float, yc: float, along: str) -> list[str]:
        return via1(xc, yc, along)

    def body(self) -> list[str]:
        g = self.geometry
        lines = ["# units, drawn by the kit's generator"]
        for u in self.unit_list:
            x, y = self.origin(u.col, u.row)
            lines += [magic.box(x, y, x, y), gencell_call(self.device, u.inst, self.w, self.l)]
        c = RING_CLEARANCE
        lines.append("# one n-well over the whole cell")
        lines += [magic.box(*self.bbox), "paint nwell"]
        if self.ring:
            lines.append("# the ring (n+ tap, licon, li, mcon, metal1 all round)")
            lines += self.guard.paint(-c, -c, label=False)
        elif self.framed:
            lines += self.guard.frame(-c, -c)
        aw, ah = self.array_size
        ring_left, ring_right = -c, round(aw + c, 3)
        row = self.active_row
        y = self.origin(0, row)[1]
        if self.dummies != "none":
            lines.append("# dummies: drain and source strips joined to the poly-contact strips, rails to the ring")
            for u in self.unit_list:
                if u.branch == DUMMY:
                    lines += dummy_ties(g, *self.origin(u.col, u.row))
            for dummy_row in range(self.row_count):
                if dummy_row != row:
                    lines += dummy_row_rails(g, self.origin(0, dummy_row)[1], ring_left, ring_right)
            for edge in ("B", "T"):
                gx1, gy1, gx2, gy2 = g.gate_strip(edge)
                lines += [magic.box(ring_left, round(y + gy1, 3), gx2, round(y + gy2, 3)), "paint metal1"]
                xr = self.origin(self.columns - 1, row)[0]
                lines += [magic.box(round(xr + gx1, 3), round(y + gy1, 3), ring_right, round(y + gy2, 3)),
                          "paint metal1"]
        lines.append("# common gate: the active units' poly-contact strips joined along the row, bottom and top")
        xa = self.origin(self.ends, row)[0]
        xb = self.origin(self.columns - 1 - self.ends, row)[0]
        for edge in ("B", "T"):
            gx1, gy1, gx2, gy2 = g.gate_strip(edge)
            lines += [magic.box(round(xa + gx1, 3), round(y + gy1, 3), round(xb + gx2, 3), round(y + gy2, 3)),
                      "paint metal1"]
        lines.append("# metal2 tracks: the source(s), one drain per branch, and G over the bottom gate strip")
        pins = self.pins()
        for port in pins:
            layer, rect = pins[port]
            if layer == "metal2":
                lines += [magic.box(*rect), "paint metal2"]
        lines.append("# via1: source strip (left) to its source track, drain strip (right) to its branch, gate "
                     "strip to G")
        tracks = self.tracks()
        gyc = (g.gate_strip("B")[1] + g.gate_strip("B")[3]) / 2
        for u in self.unit_list:
            if u.branch == DUMMY:
                continue
            x, y = self.origin(u.col, u.row)
            left, right = g.sd_strip("L"), g.sd_strip("R")
            lines += self._via(x + (left[0] + left[2]) / 2, y + tracks[u.source], "y")
            lines += self._via(x + (right[0] + right[2]) / 2, y + tracks[u.drain], "y")
            lines += self._via(x + g.width / 2, y + gyc, "x")
        return lines + magic.port_labels([p for p in self.ports if p in pins], pins, {self.well_port: aw / 2})

    def tcl(self) -> str:
        return magic.script(self.name, self.body())
