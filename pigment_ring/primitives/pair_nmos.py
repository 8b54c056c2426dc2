"""pair_nmos: the cross-coupled NMOS input pair."""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import magic
from ..spice import render
from .params import check_name, check_ring_dummies
from .mirror_pmos_cc import Unit
from .mos_units import (UnitGeometry, check_size, dummy_row_rails, dummy_ties, gencell_call, snap, via1,
                        via2)
from .rings import MET1_HALF, RingPtap

COL_GAP = 0.3            # between units in a row: diffusions 0.3 um apart, over the 0.27 um rule
ROW_GAP = 0.32           # between rows: the n-poly-contact implant (npc) 0.28 um apart, over 0.27
RING_CLEARANCE = 0.6     # from the unit array's edge to the ring's centre line
TRACK_WIDTH = 0.3        # metal2 tracks
TRACK_PITCH_MIN = 0.45   # metal2 width 0.3 plus more than the 0.14 um spacing
STRAP_WIDTH = 0.4        # metal3 straps between rows
STRAP_PITCH = 0.8        # metal3 0.4 wide, 0.4 apart (rule 0.3)
DUMMY = "D"
TAIL_UNITS = (0, 2, 4)
LATCHUP_MAX = 15.0       # LU.2: every n-diffusion within 15 um of a p-tap; the ring is the only tap here
DROP = 0.1               # lower the first dummy


@dataclass(frozen=True)
class PairNmos:
    name: str = "pair_nmos"
    device: str = "sky130_fd_pr__nfet_01v8"
    w: float = 5.0
    l: float = 10.0
    units: int = 2              # units of each side
    tail_units: int = 0
    sub_port: str = "SUB"
    ring: bool = True
    dummies: str = "rows"
    drop: bool = False
    geometry: UnitGeometry = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        check_name(self.name)
        if self.device != "sky130_fd_pr__nfet_01v8":
            raise ValueError(f"device: {self.device!r} is not drawn by this primitive; allowed: "
                             f"sky130_fd_pr__nfet_01v8")
        check_size("", self.device, self.w, self.l)
        if not isinstance(self.units, int) or isinstance(self.units, bool) or self.units < 2 or self.units % 2:
            raise ValueError(f"units: {self.units!r} units a side; allowed: even whole numbers >= 2 (rows of "
                             f"A B B A)")
        if self.tail_units not in TAIL_UNITS or isinstance(self.tail_units, bool):
            raise ValueError(f"tail_units: {self.tail_units!r}; allowed: {', '.join(map(str, TAIL_UNITS))} "
                             f"(centred in one row of four)")
        check_ring_dummies(self.ring, self.dummies, "p-tap")
        if not isinstance(self.drop, bool):
            raise ValueError(f"drop: {self.drop!r}; allowed: true (the bottom-left dummy {DROP} um lower) or false")
        if self.drop and self.dummies == "none":
            raise ValueError("drop: true with dummies 'none'; allowed: with dummies 'ends' or 'rows' (the bottom-left "
                             "unit a dummy)")
        if self.dummies == "none" and (self.units > 2 or self.tail_units == 2):
            raise ValueError(f"dummies: 'none' with units {self.units} and tail_units {self.tail_units}; allowed: "
                             f"units 2 and tail_units 0 or 4 (more rows join their tracks over the end dummies, and "
                             f"a tail row of 2 holds two dummies)")
        w_min = round(TRACK_PITCH_MIN * 3, 3)
        if self.w < w_min - 1e-9:
            raise ValueError(f"w: {self.w} um leaves no room for 3 metal2 tracks (S, DA, DB) over the unit; "
                             f"allowed: >= {w_min} um")
        object.__setattr__(self, "geometry", UnitGeometry(self.w, self.l, self.device))
        aw, ah = self.array_size
        reach = round(min(aw, ah) / 2 + RING_CLEARANCE - 0.085, 3)
        if self.ring and reach >= LATCHUP_MAX:
            raise ValueError(f"units: {self.units} a side (w {self.w} um) puts the array's middle {reach} um from "
                             f"the ring's tap; allowed: under {LATCHUP_MAX} um (LU.2), so fewer rows or a smaller w")
        if len(self.active_rows) > 1:
            need = round(STRAP_PITCH * len(self.strap_nets) + 0.2, 3)
            if self.geometry.width < need - 1e-9:
                raise ValueError(f"l: {self.l} um makes the end dummy {self.geometry.width} um wide, too narrow for "
                                 f"{len(self.strap_nets)} metal3 straps between rows; allowed: l >= "
                                 f"{round(need - (self.geometry.width - self.l), 3)} um with more than one row")

    # ---- the pattern -------------------------------------------------------------------------------------
    @property
    def pair_rows(self) -> list[str]:
        return ["ABBA" if r % 2 == 0 else "BAAB" for r in range(self.units // 2)]

    @property
    def tail_row(self) -> str:
        return {0: "", 2: "DTTD", 4: "TTTT"}[self.tail_units]

    @property
    def active_rows(self) -> list[str]:
        return ([self.tail_row] if self.tail_units else []) + self.pair_rows

    @property
    def ends(self) -> int:
        """Dummies at each end of an active row."""
        return 0 if self.dummies == "none" else 1

    @property
    def columns(self) -> int:
        return 4 + 2 * self.ends

    @property
    def rows(self) -> int:
        return len(self.active_rows) + (2 if self.dummies == "rows" else 0)

    @property
    def first_active_row(self) -> int:
        return 1 if self.dummies == "rows" else 0

    @property
    def row_patterns(self) -> list[str]:
        """Every row from the bottom, dummies included, as letters."""
        end = DUMMY * self.ends
        middle = [end + r + end for r in self.active_rows]
        if self.dummies != "rows":
            return middle
        return [DUMMY * self.columns] + middle + [DUMMY * self.columns]

    @property
    def framed(self) -> bool:
        """A cell without its own ring ties its dummies (and a tail row's sources) to a metal1 frame where the
        ring would be."""
        return not self.ring and (self.dummies != "none" or bool(self.tail_units))

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "GA", "GB", "S"] + (["GT"] if self.tail_units else []) + [self.sub_port]

    @property
    def unit_list(self) -> list[Unit]:
        sub, out, counts = self.sub_port, [], {}
        for row, pattern in enumerate(self.row_patterns):
            for col, letter in enumerate(pattern):
                counts[letter] = counts.get(letter, 0) + 1
                inst = f"M{letter}{counts[letter]}"
                if letter == DUMMY:
                    out.append(Unit(inst, DUMMY, col, row, sub, sub, sub))
                elif letter == "T":
                    out.append(Unit(inst, "T", col, row, "S", "GT", sub))
                else:
                    out.append(Unit(inst, letter, col, row, f"D{letter}", f"G{letter}", "S"))
        return out

    @property
    def dummy_count(self) -> int:
        return sum(1 for u in self.unit_list if u.branch == DUMMY)

    # ---- geometry (um; the unit array's lower-left corner at the origin) --------------------------------
    @property
    def pitch_x(self) -> float:
        return round(self.geometry.width + COL_GAP, 3)

    @property
    def pitch_y(self) -> float:
        return round(self.geometry.height + ROW_GAP, 3)

    def origin(self, col: int, row: int) -> tuple[float, float]:
        return (round(col * self.pitch_x, 3), round(row * self.pitch_y, 3))

    @property
    def array_size(self) -> tuple[float, float]:
        return (round((self.columns - 1) * self.pitch_x + self.geometry.width, 3),
                round((self.rows - 1) * self.pitch_y + self.geometry.height, 3))

    @property
    def guard(self) -> RingPtap:
        """The ring's shape (drawn only with ring = true)."""
        aw, ah = self.array_size
        return RingPtap(self.name + "_ring", round(aw + 2 * RING_CLEARANCE, 3), round(ah + 2 * RING_CLEARANCE, 3),
                        port=self.sub_port)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        if self.ring:
            return self.guard.outer(-RING_CLEARANCE, -RING_CLEARANCE)
        x1, y1, x2, _ = self.guard.sides(-RING_CLEARANCE, -RING_CLEARANCE, MET1_HALF)[0]
        return (x1, y1, round(x2, 3), round(y1 + self.guard.height + 2 * MET1_HALF, 3))

    def unit_origin(self, unit: Unit) -> tuple[float, float]:
        """Where a unit is drawn: its grid origin, the bottom-left dummy DROP lower with drop = true."""
        x, y = self.origin(unit.col, unit.row)
        if self.drop and (unit.col, unit.row) == (0, 0):
            return (x, round(y - DROP, 3))
        return (x, y)

    @property
    def low_middle(self) -> float:
        """The height of the middle of the lowest unit (the bottom-left one)."""
        return round(self.unit_origin(self.unit_list[0])[1] + self.geometry.height / 2, 3)

    def unit_centre(self, unit: Unit) -> tuple[float, float]:
        x, y = self.origin(unit.col, unit.row)
        return (x + self.geometry.width / 2, y + self.geometry.height / 2)

    def row_tracks(self, pattern: str) -> dict[str, float]:
        """Centre y of each metal2 track of an active row, relative to the row's origin."""
        g = self.geometry
        names = ["S", "DA", "DB"] if "T" not in pattern else ["S", self.sub_port]
        sd_y = g.sd_strip("L")[1]
        pitch = self.w / len(names)
        out = {n: snap(sd_y + pitch * (i + 0.5)) for i, n in enumerate(names)}
        bottom = g.gate_strip("B")
        top = g.gate_strip("T")
        if "T" in pattern:
            out["GT"] = snap((bottom[1] + bottom[3]) / 2)
        else:
            out["GA"] = snap((bottom[1] + bottom[3]) / 2)
            out["GB"] = snap((top[1] + top[3]) / 2)
        return out

    @property
    def strap_nets(self) -> list[str]:
        nets: dict[str, int] = {}
        for pattern in self.active_rows:
            for n in self.row_tracks(pattern):
                if n != self.sub_port:
                    nets[n] = nets.get(n, 0) + 1
        return [n for n, c in nets.items() if c > 1]

    def strap_x(self, net: str) -> float:
        x0 = self.origin(self.columns - 1, self.first_active_row)[0]
        i = self.strap_nets.index(net)
        return snap(x0 + 0.1 + STRAP_PITCH * i + STRAP_WIDTH / 2 + 0.1)

    def track_rect(self, row: int, pattern: str, net: str) -> tuple[float, float, float, float]:
        y0 = self.origin(0, row)[1]
        yc = self.row_tracks(pattern)[net]
        x1 = self.origin(self.ends, row)[0] - 0.1
        if net == self.sub_port:
            x2 = round(self.array_size[0] + RING_CLEARANCE + (0.2 if self.ring else MET1_HALF), 3)
        elif net in self.strap_nets:
            x2 = round(self.strap_x(net) + 0.2, 3)
        else:
            x2 = self.origin(self.columns - self.ends, row)[0] - 0.1
        h = TRACK_WIDTH / 2
        return (x1, round(y0 + yc - h, 3), round(x2, 3), round(y0 + yc + h, 3))

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        """Each port's pin: its layer and rectangle in the cell's own um (the lowest row that carries it). A cell
        with neither ring nor frame has no pin for the substrate, which a block ties through its shared ring."""
        out = {}
        for i, pattern in enumerate(self.active_rows):
            for net in self.row_tracks(pattern):
                if net != self.sub_port and net not in out:
                    out[net] = ("metal2", self.track_rect(i + self.first_active_row, pattern, net))
        c = RING_CLEARANCE
        if self.ring or self.framed:
            out[self.sub_port] = ("metal1", self.guard.sides(-c, -c, MET1_HALF)[0])
        return {p: out[p] for p in self.ports if p in out}

    # ---- views --------------------------------------------------------------------------------------------
    def netlist(self) -> str:
        return render("pair_nmos.spice.j2", cell=self)

    def body(self) -> list[str]:
        g = self.geometry
        c = RING_CLEARANCE
        aw, ah = self.array_size
        ring_left, ring_right = -c, round(aw + c, 3)
        lines = ["# units, drawn by the kit's generator"]
        for u in self.unit_list:
            x, y = self.unit_origin(u)
            lines += [magic.box(x, y, x, y), gencell_call(self.device, u.inst, self.w, self.l)]
        if self.ring:
            lines.append("# the ring (p+ tap, licon, li, mcon, metal1 all round)")
            lines += self.guard.paint(-c, -c, label=False)
        elif self.framed:
            lines += self.guard.frame(-c, -c)
        if self.dummy_count:
            lines.append("# dummies: drain and source strips joined to the poly-contact strips, rails to the ring")
        for u in self.unit_list:
            if u.branch != DUMMY:
                continue
            lines += dummy_ties(g, *self.unit_origin(u))
        for row, pattern in enumerate(self.row_patterns):
            if set(pattern) == {DUMMY}:
                lines += dummy_row_rails(g, self.origin(0, row)[1], ring_left, ring_right)
                continue
            # the dummies at each end of an active row (one, or two where the tail row has D D T T D D) are
            # joined along the poly-contact strips and run out to the ring
            left_run = len(pattern) - len(pattern.lstrip(DUMMY))
            right_run = len(pattern) - len(pattern.rstrip(DUMMY))
            if not left_run:
                continue
            y = self.origin(0, row)[1]
            xl = self.origin(left_run - 1, row)[0]
            xr = self.origin(self.columns - right_run, row)[0]
            for edge in ("B", "T"):
                gx1, gy1, gx2, gy2 = g.gate_strip(edge)
                lines += [magic.box(ring_left, round(y + gy1, 3), round(xl + gx2, 3), round(y + gy2, 3)),
                          "paint metal1",
                          magic.box(round(xr + gx1, 3), round(y + gy1, 3), ring_right, round(y + gy2, 3)),
                          "paint metal1"]
        lines.append("# metal2 tracks of each active row")
        for i, pattern in enumerate(self.active_rows):
            for net in self.row_tracks(pattern):
                lines += [magic.box(*self.track_rect(i + self.first_active_row, pattern, net)), "paint metal2"]
        lines.append("# via1: source strip (left), drain strip (right), gate strip (A bottom, B top, T bottom)")
        for u in self.unit_list:
            if u.branch == DUMMY:
                continue
            x, y = self.origin(u.col, u.row)
            tracks = self.row_tracks(self.active_rows[u.row - self.first_active_row])
            left, right = g.sd_strip("L"), g.sd_strip("R")
            lines += via1(x + (left[0] + left[2]) / 2, y + tracks[u.source], "y")
            lines += via1(x + (right[0] + right[2]) / 2, y + tracks[u.drain], "y")
            lines += via1(x + g.width / 2, y + tracks[u.gate], "x")
        if self.tail_units:
            lines.append("# the tail sources' track down to the ring's metal1 on the right")
            y = self.origin(0, self.first_active_row)[1] + self.row_tracks(self.tail_row)[self.sub_port]
            # inside the frame's outer edge, with the metal2 enclosure of two adjacent edges
            lines += via1(ring_right if self.ring else round(ring_right - 0.05, 3), y, "y")
        if self.strap_nets:
            lines.append("# metal3 straps over the right-hand end dummies join each net's tracks between rows")
            for net in self.strap_nets:
                xs = self.strap_x(net)
                ys = [self.origin(0, i + self.first_active_row)[1] + self.row_tracks(p)[net]
                      for i, p in enumerate(self.active_rows) if net in self.row_tracks(p)]
                lines += [magic.box(round(xs - STRAP_WIDTH / 2, 3), snap(min(ys) - 0.25),
                                    round(xs + STRAP_WIDTH / 2, 3), snap(max(ys) + 0.25)), "paint metal3"]
                for yv in ys:
                    lines += via2(xs, yv)
        pins = self.pins()
        return lines + magic.port_labels([p for p in self.ports if p in pins], pins, {self.sub_port: aw / 2})

    def tcl(self) -> str:
        return magic.script(self.name, self.body())
