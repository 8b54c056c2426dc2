"""pnp_array: the 1:N PNP array of the bandgap inside ring_pnp."""
from __future__ import annotations

from dataclasses import dataclass, field as dataclass_field

from .. import magic
from ..spice import render
from .params import check_name, check_whole
from .mos_units import snap, via1, via2
from .rings import MET1_HALF, RingPtap

DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
# Where the metal of one generator unit lies, in um from the unit's lower-left corner (the kit's fixed cell
# sky130_fd_pr__rf_pnp_05v5_W3p40L3p40); tests/test_magic.py::test_pnp_unit_matches_generator compares them with
# a drawn unit.
UNIT_SIZE = 6.7
EMITTER_MET1 = (1.825, 4.875)      # square metal1 over the emitter, x and y alike
BASE_LI = (0.945, 1.305)           # the bottom side of the base ring's li
COLLECTOR_LI = (0.13, 0.625)       # the bottom side of the collector ring's li
RING_CLEARANCE = 0.8               # from the field's edge to ring_pnp's centre line
TRACK_WIDTH = 0.3                  # metal2 tracks
TRACK_Y = {"B": 1.125, "E1": 2.6, "E3": 3.3, "E2": 4.0}   # track centres over a unit row
STRAP_WIDTH = 0.4                  # metal3 straps between rows
STRAP_PITCH = 0.8
SPOKE_WIDTH = 0.5                  # li spokes from the ring to the collector rings
TRIPLE = ((1, 0), (-1, 1), (0, -1))
Q1, Q2, Q3, DUMMY = "1", "2", "3", "D"


def opposite_pairs(places: list[tuple[int, int]], taken) -> list[tuple[int, int]]:
    """One place of each pair (p, -p) of `places` whose both places are in `places` and neither is taken (nor
    opposite a taken place), nearest the centre first."""
    blocked = set(taken) | {(-dx, -dy) for dx, dy in taken}
    return sorted({max(p, (-p[0], -p[1])) for p in places if p not in blocked and (-p[0], -p[1]) in places},
                  key=lambda p: (p[0] ** 2 + p[1] ** 2, -p[1], -p[0]))


def q2_offsets(tile: int, n: int) -> list[tuple[int, int]]:
    """Offsets (dx, dy) of the N Q2 units from the tile's centre, summing to zero.

    Even N: pairs of opposite places, nearest first. Odd N: the zero-sum triple (+1, 0), (-1, +1), (0, -1), then
    pairs of the places left whose opposite is free too. A count that no such set fits is refused.
    """
    half = tile // 2
    places = [(dx, dy) for dy in range(-half, half + 1) for dx in range(-half, half + 1) if (dx, dy) != (0, 0)]
    chosen: list[tuple[int, int]] = list(TRIPLE) if n % 2 else []
    pairs = opposite_pairs(places, chosen)
    need = (n - len(chosen)) // 2
    if n < 2 or need > len(pairs):
        raise ValueError(f"n: {n!r} Q2 units fit no pattern with their centroid on Q1 in a {tile} x {tile} tile; "
                         f"allowed: even 2..{tile * tile - 1}, or odd 3..{3 + 2 * len(opposite_pairs(places, TRIPLE))}")
    for p in pairs[:need]:
        chosen += [p, (-p[0], -p[1])]
    return chosen


def q3_offsets(tile: int, n: int, n3: int) -> list[tuple[int, int]]:
    """Offsets of the n3 Q3 units from the tile's centre, on places Q2 left free, summing to zero.

    Odd n3: the triple opposite Q2's, (-1, 0), (+1, -1), (0, +1) (free when N is odd), then pairs of free opposite
    places, nearest first. Even n3: pairs only. None for n3 = 0. A count that no such set fits is refused.
    """
    if n3 == 0:
        return []
    half = tile // 2
    taken = set(q2_offsets(tile, n)) | {(0, 0)}
    free = [(dx, dy) for dy in range(-half, half + 1) for dx in range(-half, half + 1) if (dx, dy) not in taken]
    triple = [(-dx, -dy) for dx, dy in TRIPLE]
    chosen = triple if n3 % 2 and all(p in free for p in triple) else []
    pairs = opposite_pairs(free, chosen)
    allowed = [2 * i for i in range(1, len(pairs) + 1)]
    if all(p in free for p in triple):
        allowed += [3 + 2 * i for i in range(len(pairs) + 1)]
    if n3 not in allowed:
        raise ValueError(f"n3: {n3!r} Q3 units fit no pattern with their centroid on Q1 in the places N = {n} Q2 "
                         f"units leave in a {tile} x {tile} tile; allowed: {', '.join(map(str, [0] + sorted(allowed)))}")
    need = (n3 - len(chosen)) // 2
    for p in pairs[:need]:
        chosen += [p, (-p[0], -p[1])]
    return chosen


@dataclass(frozen=True)
class PnpUnit:
    inst: str
    role: str            # Q1, Q2 or DUMMY
    col: int
    row: int             # from the bottom of the whole field
    emitter: str
    base: str
    collector: str


@dataclass(frozen=True)
class RingPnp(RingPtap):
    """The p+ tap ring round the PNP field: its port is the collector/substrate C."""
    port: str = "C"
    template = "ring_pnp.spice.j2"


@dataclass(frozen=True)
class PnpArray:
    name: str = "pnp_array"
    device: str = DEVICE
    tile: int = 3
    n: int = 5
    dummy_rings: int = 1
    n3: int = 0                 # units of the optional third group Q3 (emitter E3), inside the tile
    pitch: tuple[float, float] = dataclass_field(init=False, repr=False, compare=False)   # the generator's xstep, ystep

    def __post_init__(self):
        check_name(self.name)
        if self.device != DEVICE:
            raise ValueError(f"device: {self.device!r} is not drawn by this primitive; allowed: {DEVICE}")
        check_whole("tile", self.tile, 3, 5)
        check_whole("dummy_rings", self.dummy_rings, 0, 2)
        if self.tile % 2 == 0:
            raise ValueError(f"tile: {self.tile}; allowed: odd (3 or 5), so Q1 has a centre place")
        if not isinstance(self.n, int) or isinstance(self.n, bool):
            raise ValueError(f"n: {self.n!r} is not a whole number of Q2 units")
        q2_offsets(self.tile, self.n)
        if not isinstance(self.n3, int) or isinstance(self.n3, bool):
            raise ValueError(f"n3: {self.n3!r} is not a whole number of Q3 units")
        q3_offsets(self.tile, self.n, self.n3)
        d = magic.generator_defaults(self.device)
        object.__setattr__(self, "pitch", (float(d["xstep"]), float(d["ystep"])))

    # ---- the pattern -------------------------------------------------------------------------------------
    @property
    def field(self) -> int:
        return self.tile + 2 * self.dummy_rings

    @property
    def centre(self) -> int:
        return self.field // 2

    @property
    def row_patterns(self) -> list[str]:
        """Every row of the field from the bottom, one letter a unit: 1 for Q1, 2 for Q2, 3 for Q3, D for a dummy."""
        grid = [[DUMMY] * self.field for _ in range(self.field)]
        c = self.centre
        grid[c][c] = Q1
        for dx, dy in q2_offsets(self.tile, self.n):
            grid[c + dy][c + dx] = Q2
        for dx, dy in q3_offsets(self.tile, self.n, self.n3):
            grid[c + dy][c + dx] = Q3
        return ["".join(r) for r in grid]

    @property
    def tile_rows(self) -> range:
        return range(self.dummy_rings, self.dummy_rings + self.tile)

    @property
    def ports(self) -> list[str]:
        return ["E1", "E2"] + (["E3"] if self.n3 else []) + ["B", "C"]

    @property
    def unit_list(self) -> list[PnpUnit]:
        out, counts = [], {Q1: 0, Q2: 0, Q3: 0, DUMMY: 0}
        for row, pattern in enumerate(self.row_patterns):
            for col, letter in enumerate(pattern):
                counts[letter] += 1
                if letter == DUMMY:
                    out.append(PnpUnit(f"QD{counts[letter]}", DUMMY, col, row, "C", "C", "C"))
                else:
                    out.append(PnpUnit(f"Q{letter}_{counts[letter]}", letter, col, row, f"E{letter}", "B", "C"))
        return out

    @property
    def dummy_count(self) -> int:
        return sum(1 for u in self.unit_list if u.role == DUMMY)

    # ---- geometry (um; the field's lower-left corner at the origin) -------------------------------------
    def origin(self, col: int, row: int) -> tuple[float, float]:
        px, py = self.pitch
        return (round(col * px, 3), round(row * py, 3))

    @property
    def array_size(self) -> tuple[float, float]:
        px, py = self.pitch
        return (round((self.field - 1) * px + UNIT_SIZE, 3), round((self.field - 1) * py + UNIT_SIZE, 3))

    @property
    def ring(self) -> RingPnp:
        aw, ah = self.array_size
        return RingPnp(self.name + "_ring", round(aw + 2 * RING_CLEARANCE, 3), round(ah + 2 * RING_CLEARANCE, 3))

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        return self.ring.outer(-RING_CLEARANCE, -RING_CLEARANCE)

    def row_nets(self, row: int) -> list[str]:
        """The metal2 tracks over one field row: B wherever a unit is active, E1, E2 and E3 where they are."""
        letters = set(self.row_patterns[row])
        nets = ["B"] if letters - {DUMMY} else []
        return nets + [f"E{x}" for x in (Q1, Q2, Q3) if x in letters]

    @property
    def strap_nets(self) -> list[str]:
        return [n for n in ("B", "E2", "E1", "E3") if sum(n in self.row_nets(r) for r in range(self.field)) > 1]

    def strap_x(self, net: str) -> float:
        x0 = self.origin(self.field - 1, 0)[0]
        return snap(x0 + 1.6 + STRAP_PITCH * self.strap_nets.index(net))

    def track_rect(self, row: int, net: str) -> tuple[float, float, float, float]:
        y = self.origin(0, row)[1] + TRACK_Y[net]
        x1 = self.origin(self.dummy_rings, row)[0] + 1.0
        if net in self.strap_nets:
            x2 = self.strap_x(net) + 0.25
        else:
            x2 = self.origin(self.dummy_rings + self.tile - 1, row)[0] + UNIT_SIZE - 1.0
        h = TRACK_WIDTH / 2
        return (round(x1, 3), round(y - h, 3), round(x2, 3), round(y + h, 3))

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        """Each port's pin: its layer and rectangle in the cell's own um (the lowest row that carries it)."""
        out = {}
        for row in range(self.field):
            for net in self.row_nets(row):
                out.setdefault(net, ("metal2", self.track_rect(row, net)))
        c = RING_CLEARANCE
        out["C"] = ("metal1", self.ring.sides(-c, -c, MET1_HALF)[0])
        return {p: out[p] for p in self.ports}

    # ---- views --------------------------------------------------------------------------------------------
    def netlist(self) -> str:
        return render("pnp_array.spice.j2", cell=self)

    def unit_metal(self, unit: PnpUnit) -> list[str]:
        """The base pad of one unit, and a dummy's bridge from emitter and base to its collector ring."""
        x, y = self.origin(unit.col, unit.row)
        b1, b2 = BASE_LI
        lines = [magic.box(round(x + 1.5, 3), round(y + b1, 3), round(x + 5.2, 3), round(y + b2, 3)), "paint metal1",
                 magic.box(round(x + 1.6, 3), round(y + 1.04, 3), round(x + 5.1, 3), round(y + 1.21, 3)),
                 "paint mcon"]
        if unit.role == DUMMY:
            xm = x + UNIT_SIZE / 2
            lines += [magic.box(round(xm - 0.15, 3), round(y + 0.2, 3), round(xm + 0.15, 3),
                                round(y + EMITTER_MET1[0] + 0.1, 3)), "paint metal1",
                      magic.box(round(xm - 0.085, 3), round(y + 0.29, 3), round(xm + 0.085, 3), round(y + 0.46, 3)),
                      "paint mcon"]
        return lines

    def spokes(self) -> list[str]:
        """li from the ring's li band to the collector rings of the outer units, one spoke a unit a side."""
        c, aw, ah = RING_CLEARANCE, *self.array_size
        reach = round(COLLECTOR_LI[0] + 0.25, 3)
        lines = []
        for i in range(self.field):
            x, _ = self.origin(i, 0)
            _, y = self.origin(0, i)
            xm, ym = x + UNIT_SIZE / 2, y + UNIT_SIZE / 2
            h = SPOKE_WIDTH / 2
            for box in ((xm - h, -c, xm + h, reach), (xm - h, ah - reach, xm + h, ah + c),
                        (-c, ym - h, reach, ym + h), (aw - reach, ym - h, aw + c, ym + h)):
                lines += [magic.box(*(round(v, 3) for v in box)), "paint li"]
        return lines

    def body(self) -> list[str]:
        c = RING_CLEARANCE
        lines = ["# units, placed by the kit's generator at its own array pitch"]
        for u in self.unit_list:
            x, y = self.origin(u.col, u.row)
            lines += [magic.box(x, y, x, y), f"magic::gencell sky130::{self.device} {u.inst} nx 1 ny 1"]
        lines.append("# base pads (mcon, metal1) on every unit; dummies bridged to their collector ring")
        for u in self.unit_list:
            lines += self.unit_metal(u)
        lines.append("# ring_pnp (p+ tap, licon, li, mcon, metal1 all round) and its li spokes to the collector rings")
        lines += self.ring.paint(-c, -c, label=False)
        lines += self.spokes()
        lines.append("# metal2 tracks over each tile row")
        for row in range(self.field):
            for net in self.row_nets(row):
                lines += [magic.box(*self.track_rect(row, net)), "paint metal2"]
        lines.append("# via1: emitter metal1 and base pad to their tracks")
        for u in self.unit_list:
            if u.role == DUMMY:
                continue
            x, y = self.origin(u.col, u.row)
            xm = x + UNIT_SIZE / 2
            lines += via1(xm, y + TRACK_Y[u.emitter], "y")
            lines += via1(xm, y + TRACK_Y["B"], "x")
        if self.strap_nets:
            lines.append("# metal3 straps over the right-hand column join each net's tracks between rows")
            for net in self.strap_nets:
                xs = self.strap_x(net)
                ys = [self.origin(0, r)[1] + TRACK_Y[net] for r in range(self.field) if net in self.row_nets(r)]
                lines += [magic.box(round(xs - STRAP_WIDTH / 2, 3), snap(min(ys) - 0.25),
                                    round(xs + STRAP_WIDTH / 2, 3), snap(max(ys) + 0.25)), "paint metal3"]
                for yv in ys:
                    lines += via2(xs, yv)
        return lines + magic.port_labels(self.ports, self.pins())

    def tcl(self) -> str:
        return magic.script(self.name, self.body())
