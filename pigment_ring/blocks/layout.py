"""Block layout: children placed by a floorplan, shared guard rings, and wires between the children's pins."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .. import magic
from ..primitives.mos_units import on_grid
from ..primitives.pair_nmos import LATCHUP_MAX
from ..primitives.rings import MET1_HALF, NWELL_HALF, PSDM_HALF, RingNwell, RingPtap

LAYERS = ("metal1", "metal2", "metal3", "metal4")
VIA = {("metal1", "metal2"): ("via1", 0.26), ("metal2", "metal3"): ("via2", 0.28),
       ("metal3", "metal4"): ("via3", 0.32)}
WIRE = {"metal1": 0.3, "metal2": 0.3, "metal3": 0.4, "metal4": 0.4}
SPACING = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3, "metal4": 0.3}
PAD = 0.5                 # metal3 and metal4 pads of a via stack: 0.25 um2, over the 0.24 um2 minimum area
LOW_PAD = 0.4             # metal2 pad of a via stack on a metal1 pin (a ring side)
PITCH = 0.9               # column and trunk tracks: a 0.5 um pad and 0.4 um of space (rule 0.3)
MARGIN = 0.35             # from a pin's end to the nearest column, and round a child's own metal3
PLACE_TOLERANCE = 0.05   # um: Magic's box of a placed child may pass its primitive's bbox by this much (a
                         # generator's shapes round to its own grid)
GAP = 2.0                 # between two children's boxes (n-well to n-well 1.27 um, n-well to p+ tap 0.34 um)
INNER_GAP = 0.5           # between two ringless children inside one shared ring
RING_GAP = 0.35           # from the children inside a shared ring to its centre line
INNER_CLEAR = 0.3         # a child's box stays this far inside a shared ring's centre line (metal1 0.115 + 0.14)
TAP_HALF = 0.085          # the tap band of a ring about its centre line


def rect_gap(a, b) -> float:
    """The distance between two rectangles (negative when they overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return max(dx, dy, 0.0) if (dx < 0 or dy < 0) else (dx * dx + dy * dy) ** 0.5


def grow(r, d):
    return (r[0] - d, r[1] - d, r[2] + d, r[3] + d)


@dataclass(frozen=True)
class Place:
    """One child in the block: its role, its cell, and where the lower-left corner of its box lands."""
    role: str
    cell: object
    x: float
    y: float

    @property
    def origin(self) -> tuple[float, float]:
        bx, by, _, _ = self.cell.bbox
        return (round(self.x - bx, 3), round(self.y - by, 3))

    @property
    def box(self) -> tuple[float, float, float, float]:
        bx1, by1, bx2, by2 = self.cell.bbox
        return (self.x, self.y, round(self.x + bx2 - bx1, 3), round(self.y + by2 - by1, 3))

    def moved(self, r) -> tuple[float, float, float, float]:
        ox, oy = self.origin
        return (round(r[0] + ox, 3), round(r[1] + oy, 3), round(r[2] + ox, 3), round(r[3] + oy, 3))

    def pin(self, port: str) -> tuple[str, tuple[float, float, float, float]]:
        layer, r = self.cell.pins()[port]
        return layer, self.moved(r)

    def metal(self, layers=("metal3", "via2", "via3")) -> list[tuple[float, float, float, float]]:
        """The child's own shapes on these layers, read from its Tcl body, in block um."""
        return [self.moved(r) for r in painted(self.cell.body(), layers)]

    def tcl(self) -> list[str]:
        """Place the child with its origin at `origin`; the script stops if Magic's box of the placed cell is not
        inside the floorplan's box."""
        x1, y1, x2, y2 = self.box
        ox, oy = self.origin
        name = self.cell.name
        t = round(PLACE_TOLERANCE * 200)
        want = [round(x1 * 200) - t, round(y1 * 200) - t, round(x2 * 200) + t, round(y2 * 200) + t]
        return [f"# {self.role}: {name}, box ({x1}, {y1}) to ({x2}, {y2}) um",
                magic.box(ox, oy, ox, oy), f"getcell {name} child 0 0 parent {magic.um(ox)} {magic.um(oy)}",
                f"identify {self.role}",
                f"lassign [box values] bx1 by1 bx2 by2",
                f"if {{$bx1 < {want[0]} || $by1 < {want[1]} || $bx2 > {want[2]} || $by2 > {want[3]}}} "
                f'{{error "{name} placed at [box values], outside its floorplan box {" ".join(map(str, want))}"}}']


@dataclass(frozen=True)
class SharedRing:
    """A guard ring round ringless children of one kind: n (n+ tap in n-well, on VDD) or p (p+ tap, on VSS),
    drawn on its centre-line rectangle."""
    name: str
    kind: str
    roles: tuple[str, ...]
    line: tuple[float, float, float, float]
    gap_y: float | None = None

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"ring {self.name}: kind {self.kind!r}; allowed: n (n+ tap in n-well) or p (p+ tap)")

    @property
    def shape(self) -> RingNwell:
        x1, y1, x2, y2 = self.line
        cls = RingNwell if self.kind == "n" else RingPtap
        return cls(self.name, round(x2 - x1, 3), round(y2 - y1, 3))

    @property
    def box(self) -> tuple[float, float, float, float]:
        return self.shape.outer(self.line[0], self.line[1])

    @property
    def net_port(self) -> str:
        return self.shape.port

    def pin(self) -> tuple[str, tuple[float, float, float, float]]:
        return "metal1", tuple(round(v, 3) for v in self.shape.sides(self.line[0], self.line[1], MET1_HALF)[0])

    def reach(self, box) -> float:
        """The furthest any point of `box` lies from the ring's tap band."""
        x1, y1, x2, y2 = (self.line[0] + TAP_HALF, self.line[1] + TAP_HALF, self.line[2] - TAP_HALF,
                          self.line[3] - TAP_HALF)
        xs = min(max((x1 + x2) / 2, box[0]), box[2])
        ys = min(max((y1 + y2) / 2, box[1]), box[3])
        return round(min(min(xs - x1, x2 - xs), min(ys - y1, y2 - ys)), 3)

    def tcl(self) -> list[str]:
        lines = [f"# shared ring {self.name}: {'n+ tap in n-well' if self.kind == 'n' else 'p+ tap'} round "
                 f"{', '.join(self.roles)}"]
        if self.kind == "n":
            lines += [magic.box(*self.box), "paint nwell"]
        lines += self.shape.paint(self.line[0], self.line[1], label=False)
        if self.gap_y is not None:
            lines += self.shape.side_gap(self.line[0], self.line[1], self.gap_y)
        return lines


def ring_round(name: str, kind: str, places: list[Place], gap: bool = False) -> SharedRing:
    """The shared ring round these placed children, RING_GAP outside their boxes; with gap, its upright sides carry
    no licon beside the middle of the lowest unit inside it."""
    boxes = [p.box for p in places]
    line = (magic.snap(min(b[0] for b in boxes) - RING_GAP), magic.snap(min(b[1] for b in boxes) - RING_GAP),
            magic.snap(max(b[2] for b in boxes) + RING_GAP), magic.snap(max(b[3] for b in boxes) + RING_GAP))
    low = [round(p.origin[1] + p.cell.low_middle, 3) for p in places if hasattr(p.cell, "low_middle")]
    return SharedRing(name, kind, tuple(p.role for p in places), line, min(low) if gap and low else None)


@dataclass(frozen=True)
class Group:
    """Ringless children inside one shared ring: n (n+ tap in n-well) or p (p+ tap), stacks left to right. With
    gap, the ring leaves the licons off its upright sides beside the middle of its lowest unit."""
    name: str
    kind: str
    stacks: tuple[tuple[str, ...], ...]
    gap: bool = False


def outline(places: list[Place], rings: tuple[SharedRing, ...] = ()) -> tuple[float, float, float, float]:
    """The box round every child's box and every shared ring."""
    boxes = [p.box for p in places] + [r.box for r in rings]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def place_shelves(block, floorplan) -> tuple[list[Place], tuple[SharedRing, ...]]:
    """Every child of the floorplan placed, and the shared rings. The floorplan is shelves from the bottom, each a
    row of stacks (roles from the bottom) or Groups left to right, centred on the block's centre line, GAP apart.
    A MOS child must sit in a shared ring exactly when it has no ring of its own."""
    from ..primitives import MirrorPmosCC, PairNmos

    def stack_size(stack, gap):
        cells = [getattr(block, role) for role in stack]
        w = max(c.bbox[2] - c.bbox[0] for c in cells)
        h = sum(c.bbox[3] - c.bbox[1] for c in cells) + gap * (len(cells) - 1)
        return round(w, 3), round(h, 3)

    shelves, y = [], 0.0
    for shelf in floorplan:
        items = []
        for item in shelf:
            if isinstance(item, Group):
                sizes = [stack_size(s, INNER_GAP) for s in item.stacks]
                m = ring_margin(item.kind)
                w = sum(sw for sw, _ in sizes) + INNER_GAP * (len(sizes) - 1) + 2 * m
                h = max(sh for _, sh in sizes) + 2 * m
                items.append((item, round(w, 3), round(h, 3)))
            else:
                items.append((item, *stack_size(item, GAP)))
        width = sum(w for _, w, _ in items) + GAP * (len(items) - 1)
        height = max(h for _, _, h in items)
        shelves.append((items, width, height, y))
        y = round(y + height + GAP, 3)

    def place_stack(stack, x, y0, w, gap):
        out, yy = [], y0
        for role in stack:
            cell = getattr(block, role)
            cw = cell.bbox[2] - cell.bbox[0]
            out.append(Place(role, cell, magic.snap(x + (w - cw) / 2), magic.snap(yy)))
            yy = round(yy + cell.bbox[3] - cell.bbox[1] + gap, 3)
        return out

    out, rings = [], []
    for items, width, height, y0 in shelves:
        x = magic.snap(-width / 2)
        for item, w, h in items:
            if isinstance(item, Group):
                m = ring_margin(item.kind)
                xx, members = round(x + m, 3), []
                for stack in item.stacks:
                    sw, _ = stack_size(stack, INNER_GAP)
                    members += place_stack(stack, xx, round(y0 + m, 3), sw, INNER_GAP)
                    xx = round(xx + sw + INNER_GAP, 3)
                out += members
                rings.append(ring_round(item.name, item.kind, members, item.gap))
            else:
                out += place_stack(item, x, y0, w, GAP)
            x = round(x + w + GAP, 3)
    for p in out:
        inside = any(p.role in r.roles for r in rings)
        if isinstance(p.cell, (MirrorPmosCC, PairNmos)) and p.cell.ring == inside:
            raise ValueError(f"{p.role}: ring {str(p.cell.ring).lower()} but placed "
                             f"{'inside' if inside else 'outside'} a shared ring; allowed: ring = "
                             f"{str(not inside).lower()} {'inside' if inside else 'outside'} one")
    return out, tuple(rings)


def ring_margin(kind: str) -> float:
    """From the children inside a shared ring to the ring's outer edge."""
    return round(RING_GAP + (NWELL_HALF if kind == "n" else PSDM_HALF), 3)


BOX = re.compile(r"^box (-?[\d.]+)um (-?[\d.]+)um (-?[\d.]+)um (-?[\d.]+)um$")


def painted(lines: list[str], layers) -> list[tuple[float, float, float, float]]:
    """Every box painted with one of `layers` in a Tcl body of `box ...um` and `paint LAYER` lines."""
    out, current = [], None
    for line in lines:
        m = BOX.match(line)
        if m:
            current = tuple(float(v) for v in m.groups())
        elif line.startswith("paint ") and line.split()[1] in layers and current is not None:
            out.append(current)
    return out


def check_floorplan(places: list[Place], over: dict[str, tuple[str, ...]], gap: float = GAP,
                    rings: tuple[SharedRing, ...] = ()) -> None:
    """Refuse two children closer than `gap`, unless one is listed in `over` as lying over the other; children
    inside one shared ring need only INNER_GAP, must lie inside the ring and within LATCHUP_MAX of its tap, and
    the ring's box keeps `gap` from everything outside it."""
    for top, under in over.items():
        t = next((p for p in places if p.role == top), None)
        if t is None:
            raise ValueError(f"floorplan: {top} is listed over {list(under)} but is not placed")
        for role in under:
            u = next((p for p in places if p.role == role), None)
            if u is None:
                raise ValueError(f"floorplan: {top} is listed over {role}, which is not placed")
            if not (u.box[0] <= t.box[0] and u.box[1] <= t.box[1] and t.box[2] <= u.box[2] and t.box[3] <= u.box[3]):
                raise ValueError(f"floorplan: {top} {t.box} is not inside {role} {u.box}; allowed: a plate no larger "
                                 f"than the area it covers")
    by_role = {p.role: p for p in places}
    ring_of: dict[str, SharedRing] = {}
    for ring in rings:
        for role in ring.roles:
            if role not in by_role:
                raise ValueError(f"floorplan: ring {ring.name} holds {role}, which is not placed")
            if role in ring_of:
                raise ValueError(f"floorplan: {role} is inside rings {ring_of[role].name} and {ring.name}; allowed: "
                                 f"one")
            ring_of[role] = ring
            x1, y1, x2, y2 = ring.line
            inner = (x1 + INNER_CLEAR, y1 + INNER_CLEAR, x2 - INNER_CLEAR, y2 - INNER_CLEAR)
            b = by_role[role].box
            if not (inner[0] <= b[0] + 1e-9 and inner[1] <= b[1] + 1e-9 and b[2] <= inner[2] + 1e-9
                    and b[3] <= inner[3] + 1e-9):
                raise ValueError(f"floorplan: {role} {b} lies across ring {ring.name} (centre line {ring.line}); "
                                 f"allowed: inside it, {INNER_CLEAR} um or more from its centre line")
            reach = ring.reach(b)
            if reach >= LATCHUP_MAX:
                raise ValueError(f"floorplan: {role} {b} reaches {reach} um from the tap of ring {ring.name}; "
                                 f"allowed: under {LATCHUP_MAX} um (latch-up)")

    def unit(p: Place):
        ring = ring_of.get(p.role)
        return (ring.name, ring.box) if ring else (p.role, p.box)

    for i, a in enumerate(places):
        for b in places[i + 1:]:
            if b.role in over.get(a.role, ()) or a.role in over.get(b.role, ()):
                continue
            (ua, boxa), (ub, boxb) = unit(a), unit(b)
            if ua == ub:
                boxa, boxb, need = a.box, b.box, INNER_GAP
            else:
                need = gap
            d = rect_gap(boxa, boxb)
            if d < need - 1e-9:
                what_a = a.role if ua == a.role or ua == ub else f"{a.role} (in ring {ua})"
                what_b = b.role if ub == b.role or ua == ub else f"{b.role} (in ring {ub})"
                raise ValueError(f"floorplan: {what_a} {boxa} and {what_b} {boxb} are {d:.3f} um apart "
                                 f"({'overlapping' if d < 0 else 'too close'}); allowed: {need} um or more apart, "
                                 f"or one listed over the other")


# ---- wires -------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Waypoint:
    x: float
    y: float
    layer: str

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"waypoint layer: {self.layer!r}; allowed: {', '.join(LAYERS)}")
        for name in ("x", "y"):
            v = getattr(self, name)
            if not on_grid(v):
                raise ValueError(f"waypoint {name}: {v} um is off the 5 nm grid; allowed: multiples of 0.005 um")


def via_stack(x: float, y: float, low: str, high: str,
              low_pad: tuple[float, float] | None = None) -> list[str]:
    """The vias from layer `low` up to layer `high` at (x, y), with pads on each metal between. low_pad, when
    given, is the (half-width, half-height) of the pad on the lowest metal (so that a via on a narrow pin keeps to
    the pin's own width); by default the lowest metal gets the pad the via needs."""
    i, j = LAYERS.index(low), LAYERS.index(high)
    if i == j:
        return []
    if i > j:
        i, j = j, i
    lines = []
    for k in range(i, j):
        a, b = LAYERS[k], LAYERS[k + 1]
        name, size = VIA[(a, b)]
        h = size / 2
        for metal in (a, b):
            if metal == LAYERS[i] and low_pad is not None:
                px, py = low_pad
            elif metal in ("metal3", "metal4"):
                px = py = PAD / 2
            else:
                px = py = LOW_PAD / 2
            lines += [magic.box(magic.snap(x - px), magic.snap(y - py), magic.snap(x + px), magic.snap(y + py)),
                      f"paint {metal}"]
        lines += [magic.box(magic.snap(x - h), magic.snap(y - h), magic.snap(x + h), magic.snap(y + h)),
                  f"paint {name}"]
    return lines


def path(points: list[Waypoint], width: dict[str, float] | None = None) -> list[str]:
    """Tcl lines of a Manhattan path through the waypoints: a via stack where two follow at one point on
    different layers, a wire where two follow on one layer."""
    if len(points) < 2:
        raise ValueError(f"path: {len(points)} waypoints; allowed: two or more")
    width = {**WIRE, **(width or {})}
    lines = []
    for a, b in zip(points, points[1:]):
        if (a.x, a.y) == (b.x, b.y):
            if a.layer == b.layer:
                raise ValueError(f"path: two waypoints at ({a.x}, {a.y}) on {a.layer}; allowed: a change of layer")
            lines += via_stack(a.x, a.y, a.layer, b.layer)
            continue
        if a.layer != b.layer:
            raise ValueError(f"path: ({a.x}, {a.y}) on {a.layer} to ({b.x}, {b.y}) on {b.layer}; allowed: one "
                             f"layer along a wire, a via stack only at one point")
        if a.x != b.x and a.y != b.y:
            raise ValueError(f"path: ({a.x}, {a.y}) to ({b.x}, {b.y}) is diagonal; allowed: Manhattan steps")
        h = width[a.layer] / 2
        lines += [magic.box(magic.snap(min(a.x, b.x) - h), magic.snap(min(a.y, b.y) - h),
                            magic.snap(max(a.x, b.x) + h), magic.snap(max(a.y, b.y) + h)), f"paint {a.layer}"]
    return lines


# ---- the router ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    """One pin of a net: which child and port (for messages), its layer and rectangle in block um."""
    where: str
    layer: str
    rect: tuple[float, float, float, float]


@dataclass
class Route:
    """A net's wiring: its trunk (metal4, y and x span, width) and one column a pin."""
    net: str
    trunk_y: float
    trunk_x: tuple[float, float]
    trunk_width: float
    columns: list[tuple[Pin, float, float]] = field(default_factory=list)   # (pin, column x, landing y)

    def tcl(self) -> list[str]:
        lines = [f"# net {self.net}: metal4 trunk at y {self.trunk_y} um, {len(self.columns)} columns"]
        x1, x2 = self.trunk_x
        w = self.trunk_width
        lines += [magic.box(magic.snap(x1 - PAD / 2), magic.snap(self.trunk_y - w / 2), magic.snap(x2 + PAD / 2),
                            magic.snap(self.trunk_y + w / 2)), "paint metal4"]
        for pin, x, y in self.columns:
            lines.append(f"# {self.net}: {pin.where} ({pin.layer})")
            low_pad = None
            if pin.layer == "metal2":      # on a narrow bus: the metal2 pad keeps to the bus's own width
                low_pad = (0.2, round((pin.rect[3] - pin.rect[1]) / 2, 3))
            elif pin.layer == "metal1":
                low_pad = (0.165, 0.13)     # as mos_units.via1: metal1 0.035 um past the via1 contact in x
            lines += via_stack(x, y, pin.layer, "metal3", low_pad=low_pad)
            lines += path([Waypoint(x, y, "metal3"), Waypoint(x, self.trunk_y, "metal3"),
                           Waypoint(x, self.trunk_y, "metal4")])
        return lines


@dataclass
class Router:
    """Columns (metal3) and trunks (metal4) of a block's nets, kept apart by the metal rules."""
    obstacles3: list = field(default_factory=list)     # metal3 shapes of the children, and keep-out boxes
    obstacles4: list = field(default_factory=list)     # metal4 keep-out boxes
    track_ys: list = field(default_factory=list)       # the trunk tracks (y) a net may take
    routes: list = field(default_factory=list)

    def _column_rect(self, x, y1, y2):
        return (x - PAD / 2, min(y1, y2) - PAD / 2, x + PAD / 2, max(y1, y2) + PAD / 2)

    def _free3(self, rect) -> bool:
        for o in self.obstacles3:
            if rect_gap(rect, o) < SPACING["metal3"] + 0.05:
                return False
        for r in self.routes:
            for _, x, y in r.columns:
                if rect_gap(rect, self._column_rect(x, y, r.trunk_y)) < SPACING["metal3"] + 0.05:
                    return False
        return True

    def _trunk_rect(self, y, x1, x2, w):
        return (x1 - PAD / 2, y - max(w, PAD) / 2, x2 + PAD / 2, y + max(w, PAD) / 2)

    def _free4(self, rect) -> bool:
        for o in self.obstacles4:
            if rect_gap(rect, o) < SPACING["metal4"] + 0.05:
                return False
        for r in self.routes:
            if rect_gap(rect, self._trunk_rect(r.trunk_y, *r.trunk_x, r.trunk_width)) < SPACING["metal4"] + 0.05:
                return False
        return True

    @staticmethod
    def landing(pin: Pin) -> float:
        return magic.snap((pin.rect[1] + pin.rect[3]) / 2)

    def candidates(self, pin: Pin) -> list[float]:
        """Column x values on the pin, nearest its middle first, on a 0.05 um step."""
        x1, x2 = pin.rect[0] + MARGIN, pin.rect[2] - MARGIN
        if x2 < x1:
            return []
        xm = (x1 + x2) / 2
        n = int((x2 - x1) / 0.05)
        xs = [magic.snap(x1 + i * 0.05) for i in range(n + 1)]
        return sorted(xs, key=lambda x: (abs(x - xm), x))

    def route(self, net: str, pins: list[Pin], width: float = WIRE["metal4"], port: bool = False) -> Route:
        """The net's trunk on the free track nearest its pins' middle, and a free column on each pin. A port's net
        may have one pin: its trunk is then a 2 um piece of metal4 for the port's label."""
        if len(pins) < (1 if port else 2):
            raise ValueError(f"net {net}: {len(pins)} pin; allowed: {'one' if port else 'two'} or more to route")
        ys = sorted(self.landing(p) for p in pins)
        mid = (ys[0] + ys[-1]) / 2
        tried = []
        for ty in sorted(self.track_ys, key=lambda y: (abs(y - mid), y)):
            cols = []
            trial = Route(net, ty, (0.0, 0.0), width)
            self.routes.append(trial)
            ok = True
            for pin in pins:
                y = self.landing(pin)
                x = next((x for x in self.candidates(pin) if self._free3(self._column_rect(x, y, ty))), None)
                if x is None:
                    ok = False
                    break
                trial.columns.append((pin, x, y))
                cols.append(x)
            self.routes.pop()
            if not ok:
                tried.append(ty)
                if len(tried) > 400:
                    break
                continue
            trunk = (min(cols), max(cols))
            if trunk[1] - trunk[0] < 2.0:
                trunk = (magic.snap(sum(trunk) / 2 - 1.0), magic.snap(sum(trunk) / 2 + 1.0))
            if not self._free4(self._trunk_rect(ty, *trunk, width)):
                tried.append(ty)
                continue
            trial.trunk_x = trunk
            self.routes.append(trial)
            return trial
        raise ValueError(f"net {net}: no free trunk and columns for its {len(pins)} pins "
                         f"({', '.join(p.where for p in pins)}) after {len(tried)} tracks")


# ---- a block's wiring and drawing -------------------------------------------------------------------------------
def block_pins(nets: dict, places: dict, rings, given: dict | None = None) -> dict[str, list[Pin]]:
    """Each net's pins: the children's ports that have a pin, or the pin `given` for a (role, port), and each
    shared ring on its supply, the n-well rings on VDD and the p-tap rings on VSS."""
    given = given or {}
    pins: dict[str, list[Pin]] = {}
    for net, ends in nets.items():
        for role, port in ends:
            if (role, port) in given:
                pins.setdefault(net, []).append(given[(role, port)])
            elif port in places[role].cell.pins():
                layer, rect = places[role].pin(port)
                pins.setdefault(net, []).append(Pin(f"{role} {port}", layer, rect))
    for ring in rings:
        layer, rect = ring.pin()
        pins.setdefault("VDD" if ring.kind == "n" else "VSS", []).append(Pin(f"{ring.name}", layer, rect))
    return pins


def route_nets(router: Router, pins: dict[str, list[Pin]], order: tuple[str, ...], ports: list[str],
               strap: float) -> tuple[list[str], dict]:
    """Every net routed in `order` (the supplies' trunks `strap` wide), its Tcl lines, and the ports' trunks."""
    unknown = [n for n in pins if len(pins[n]) > 1 and n not in order]
    if unknown:
        raise ValueError(f"nets: {unknown} have no place in NET_ORDER; allowed: {list(order)}")
    lines, trunks = [], {}
    for net in order:
        route = router.route(net, pins.get(net, []), strap if net in ("VDD", "VSS") else 0.4, port=net in ports)
        lines += route.tcl()
        x1, x2 = route.trunk_x
        w = route.trunk_width
        trunks[net] = ("metal4", (magic.snap(x1), magic.snap(route.trunk_y - w / 2), magic.snap(x2),
                                  magic.snap(route.trunk_y + w / 2)))
    return lines, trunks


class Block:
    """What a block of children drawn by a floorplan shares: its places, rings and outline from plan(), its nets
    from instances, and its body from routing()."""

    def places(self) -> list[Place]:
        return self.plan()[0]

    def rings(self) -> tuple[SharedRing, ...]:
        return self.plan()[1]

    @property
    def outline(self) -> tuple[float, float, float, float]:
        return outline(*self.plan())

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """Each block net with its (role, port) pins, in the instances' order."""
        out: dict[str, list[tuple[str, str]]] = {}
        for inst in self.instances:
            for port in inst.cell.ports:
                out.setdefault(inst.nets[port], []).append((inst.inst, port))
        return out

    def body(self) -> list[str]:
        lines = ["# the children, each drawn by its own primitive, placed by the floorplan"]
        plan = self.plan()
        placed, rings = plan
        for p in placed:
            lines += p.tcl()
        for ring in rings:
            lines += ring.tcl()
        wiring, trunks = self.routing(plan)
        lines += ["# the wiring: a metal3 column from each pin to its net's metal4 trunk"] + wiring
        return lines + magic.port_labels(self.ports, trunks)
