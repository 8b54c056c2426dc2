"""The geometry check of rings, dummies and centroids."""
from __future__ import annotations

import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..primitives import MimArray, MirrorPmosCC, PairNmos, PnpArray, ResString, RingNwell, RingPtap
from ..primitives.res_string import NWELL

GDS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
       "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
       "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
       "nsdm": (93, 44), "psdm": (94, 20)}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID_STEP = 0.005        # um: the manufacturing grid; members of a group this far apart fail
SAME_LINE = 0.15         # um: unit centres closer than this share a row or a column


@dataclass
class Expect:
    """What a cell's parameter set says its layout holds."""
    ring: str | None                     # "n" (n+ tap in n-well), "p" (p+ tap) or None
    tie: str = ""                        # the net every dummy terminal sits on
    pattern: list[str] = field(default_factory=list)    # rows from the bottom, one letter a unit, D a dummy
    groups: list[list[str]] = field(default_factory=list)   # matched groups, members named by drain net
    centred: bool = False                # each group's centre at the centre of the unit grid


@dataclass
class Device:
    x: float
    y: float
    gate: str
    diffusions: tuple[str, str]
    kind: str = "mos"                    # mos, pnp, res (a resistor segment) or cap (a MIM unit)
    chain: tuple[str, ...] = ()          # res: the labelled nets of the series chain the segment is part of

    def on(self, net: str) -> bool:
        return net in self.diffusions or net in self.chain

    def tied(self, net: str) -> bool:
        """Tied off to `net`: every terminal on it (a resistor segment has no gate: both its ends)."""
        if self.kind == "res":
            return self.diffusions == (net, net)
        return self.gate == net and self.diffusions == (net, net)


def expect(cell) -> Expect:
    """The expectation of one primitive's parameter set."""
    if isinstance(cell, MirrorPmosCC):
        return Expect("n" if cell.ring else None, cell.well_port, list(cell.row_patterns),
                      [[f"D{b}" for b in cell.branches]], centred=True)
    if isinstance(cell, PairNmos):
        return Expect("p" if cell.ring else None, cell.sub_port, list(cell.row_patterns), [["DA", "DB"]],
                      centred=not cell.tail_units)
    if isinstance(cell, PnpArray):
        return Expect("p", "C", list(cell.row_patterns), [["E1", "E2"] + (["E3"] if cell.n3 else [])], centred=True)
    if isinstance(cell, ResString):
        rows = ["".join("D" if r == "D" else "R" for r in pattern) for pattern in cell.row_patterns]
        ring = "n" if cell.ring == NWELL else "p" if cell.ring else None
        return Expect(ring, "SUB", rows, [[f"{r}_1" for r in cell.resistors]], centred=True)
    if isinstance(cell, MimArray):
        return Expect(None, "CB", list(cell.row_patterns))
    if isinstance(cell, RingPtap):
        return Expect("p", cell.port)
    if isinstance(cell, RingNwell):
        return Expect("n", cell.port)
    raise ValueError(f"cell: {type(cell).__name__} has no geometry expectation; allowed: mirror_pmos_cc, "
                     f"pair_nmos, pnp_array, res_string, mim_array, ring_nwell, ring_ptap, ring_pnp")


class GdsError(RuntimeError):
    """A GDS that is missing, empty or unreadable, or lacks the cell."""


def read_layout(path: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not path.is_file():
        raise GdsError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise GdsError(f"{path} is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise GdsError(f"{path} is not readable GDS: {str(err).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise GdsError(f"{path} has no cell {cell} with shapes")
    return layout, top


def extract(layout: kdb.Layout, top: kdb.Cell) -> tuple[list[Device], kdb.Region, kdb.Region, kdb.Region]:
    """Devices with their nets, and the tap, n-well and p+ implant regions, in the top cell's coordinates."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    reg = {}
    for name, (layer, datatype) in GDS.items():
        reg[name] = l2n.make_polygon_layer(layout.layer(layer, datatype), name)
    text = {name: l2n.make_text_layer(layout.layer(*ld), name + "_label") for name, ld in LABELS.items()}
    gate = reg["diff"] & reg["poly"]
    sd = reg["diff"] - reg["poly"]
    poly_c = reg["poly"] - reg["polyres"]        # a resistor body does not join its two heads
    via3_top = reg["via3"] & reg["capm"]         # via3 on a MIM plate reaches the top plate, not metal3
    via3_m3 = reg["via3"] - reg["capm"]
    for name, r in (("gate", gate), ("sd", sd), ("poly_conductor", poly_c), ("via3_top", via3_top),
                    ("via3_m3", via3_m3)):
        l2n.register(r, name)
    for r in (sd, reg["tap"], poly_c, reg["licon"], reg["li"], reg["mcon"], reg["met1"], reg["via1"],
              reg["met2"], reg["via2"], reg["met3"], via3_top, via3_m3, reg["met4"], reg["capm"]):
        l2n.connect(r)
    for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
                         ("met2", "via2"), ("via2", "met3")):
        l2n.connect(reg[lower], reg[upper])
    l2n.connect(reg["met3"], via3_m3)
    l2n.connect(via3_m3, reg["met4"])
    l2n.connect(reg["capm"], via3_top)
    l2n.connect(via3_top, reg["met4"])
    l2n.connect(sd, reg["licon"])
    l2n.connect(reg["tap"], reg["licon"])
    l2n.connect(poly_c, reg["licon"])
    for name, t in text.items():
        l2n.connect(reg[name], t)
    l2n.extract_netlist()
    dbu = layout.dbu

    def net_at(region, box) -> str:
        net = l2n.probe_net(region, kdb.DPoint(box.center().x * dbu, box.center().y * dbu))
        if net is None:
            return "?"
        return net.name or f"unnamed{net.cluster_id}"

    def at(box) -> tuple[float, float]:
        return round(box.center().x * dbu, 4), round(box.center().y * dbu, 4)

    def two(nets) -> tuple[str, str]:
        """The two terminal nets, sorted; a device with other than two terminal pieces shows '?' for the gap
        (or keeps only its first two), so it ties off nothing and matches no member."""
        nets = tuple(sorted(nets))
        return (nets + ("?", "?"))[:2] if len(nets) != 2 else nets

    devices = []
    sd_plain = flat(sd)
    poly_plain = flat(reg["poly"])
    nwell_plain = flat(reg["nwell"]).merged()
    base_tap = flat(reg["tap"]) & nwell_plain
    for emitter in flat(reg["diff"]).merged().not_interacting(poly_plain).each():
        box = emitter.bbox()
        well = nwell_plain.interacting(kdb.Region(emitter))
        taps = list(base_tap.interacting(well).each())
        base = "?"
        if taps:
            piece = taps[0].decompose_trapezoids()[0]
            base = net_at(reg["tap"], piece.bbox())
        e = net_at(sd, box)
        devices.append(Device(*at(box), base, (e, e), "pnp"))
    for poly in flat(gate).merged().each():
        box = poly.bbox()
        pieces = list(sd_plain.interacting(kdb.Region(poly)).each())
        nets = two(net_at(sd, p.bbox()) for p in pieces)
        devices.append(Device(*at(box), net_at(poly_c, box), nets))
    segments = []
    poly_plain_c = flat(poly_c)
    for body in flat(reg["polyres"]).merged().each():
        box = body.bbox()
        heads = list(poly_plain_c.interacting(kdb.Region(body)).each())
        nets = two(net_at(poly_c, h.decompose_trapezoids()[0].bbox()) for h in heads)
        segments.append(Device(*at(box), "", nets, "res"))
    devices += chained(segments)
    for plate in flat(reg["capm"]).merged().each():
        box = plate.bbox()
        bottom = net_at(reg["met3"], box)
        devices.append(Device(*at(box), net_at(reg["capm"], box), (bottom, bottom), "cap"))
    return devices, flat(reg["tap"]), flat(reg["nwell"]), flat(reg["psdm"])


def labelled(net: str) -> bool:
    return net != "?" and not net.startswith("unnamed")


def chained(segments: list[Device]) -> list[Device]:
    """Resistor segments with the labelled nets of their series chain: segments that share an unlabelled net
    belong to one resistor."""
    parent = list(range(len(segments)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net: dict[str, int] = {}
    for i, d in enumerate(segments):
        for net in d.diffusions:
            if labelled(net):
                continue
            if net in by_net:
                parent[root(i)] = root(by_net[net])
            else:
                by_net[net] = i
    names: dict[int, set[str]] = {}
    for i, d in enumerate(segments):
        names.setdefault(root(i), set()).update(n for n in d.diffusions if labelled(n))
    return [Device(d.x, d.y, d.gate, d.diffusions, d.kind, tuple(sorted(names[root(i)])))
            for i, d in enumerate(segments)]


def flat(region: kdb.Region) -> kdb.Region:
    """A flat copy of a (deep) region, in the top cell's coordinates."""
    return kdb.Region([p for p in region.dup().flatten().each()])


def lines_of(values: list[float]) -> list[float]:
    """The distinct rows (or columns) among unit centres, from the lowest: each the median of its members."""
    lines: list[list[float]] = []
    for v in sorted(values):
        if not lines or v - lines[-1][-1] > SAME_LINE:
            lines.append([])
        lines[-1].append(v)
    return [statistics.median(line) for line in lines]


def band_holes(kind: str, tap: kdb.Region, nwell: kdb.Region, psdm: kdb.Region) -> list[kdb.Polygon]:
    """The holes of a ring's tap band: n+ tap in n-well, or p+ tap."""
    band = (tap & nwell) if kind == "n" else (tap & psdm)
    holes = []
    for poly in band.merged().each():
        for h in range(poly.holes()):
            holes.append(kdb.Polygon([p for p in poly.each_point_hole(h)]))
    return holes


def check_shared_ring(name: str, ring, inside: list[Device], tap: kdb.Region, nwell: kdb.Region,
                      psdm: kdb.Region, dbu: float) -> list[str]:
    """One shared ring of a block: its tap band, taken within its drawn box, is closed, and its hole holds every
    device of the children it surrounds."""
    kind = "n+ tap in n-well" if ring.kind == "n" else "p+ tap"
    window = kdb.Region(kdb.Box(*(round(v / dbu) for v in ring.box)))
    holes = band_holes(ring.kind, tap & window, nwell, psdm)
    if not holes:
        return [f"FAIL {name}: ring: shared ring {ring.name}'s {kind} band is not closed (its tap region has no "
                f"hole)"]
    hole = max(holes, key=lambda p: p.area())
    return [f"FAIL {name}: ring: the device at ({d.x:.3f}, {d.y:.3f}) um lies outside shared ring {ring.name}'s hole"
            for d in inside if not hole.inside(kdb.Point(round(d.x / dbu), round(d.y / dbu)))]


def check_ring(name: str, want: Expect, devices: list[Device], tap: kdb.Region, nwell: kdb.Region,
               psdm: kdb.Region, dbu: float) -> list[str]:
    kind = "n+ tap in n-well" if want.ring == "n" else "p+ tap"
    holes = band_holes(want.ring, tap, nwell, psdm)
    if not holes:
        return [f"FAIL {name}: ring: the {kind} band is not closed (its tap region has no hole)"]
    hole = max(holes, key=lambda p: p.area())
    out = []
    for d in devices:
        if not hole.inside(kdb.Point(round(d.x / dbu), round(d.y / dbu))):
            out.append(f"FAIL {name}: ring: the device at ({d.x:.3f}, {d.y:.3f}) um lies outside the ring's hole")
    return out


def check_dummies(name: str, want: Expect, devices: list[Device]) -> list[str]:
    if not want.pattern:
        if devices:
            return [f"FAIL {name}: dummy: {len(devices)} devices found where the parameter set has none"]
        return []
    rows, cols = lines_of([d.y for d in devices]), lines_of([d.x for d in devices])
    need_rows, need_cols = len(want.pattern), max(len(r) for r in want.pattern)
    if (len(rows), len(cols)) != (need_rows, need_cols):
        return [f"FAIL {name}: dummy: the units lie on {len(rows)} rows x {len(cols)} columns; the pattern asks "
                f"{need_rows} x {need_cols}"]
    at = {}
    for d in devices:
        r = min(range(len(rows)), key=lambda i: abs(rows[i] - d.y))
        c = min(range(len(cols)), key=lambda i: abs(cols[i] - d.x))
        at.setdefault((r, c), []).append(d)
    out = []
    expected = found = 0
    for r, row in enumerate(want.pattern):
        for c, letter in enumerate(row):
            here = at.get((r, c), [])
            tied = [d for d in here if d.tied(want.tie)]
            if letter == "D":
                expected += 1
                found += len(tied)
                if not here:
                    out.append(f"FAIL {name}: dummy: no unit at row {r} column {c}, where the pattern puts a dummy")
                elif not tied:
                    d = here[0]
                    out.append(f"FAIL {name}: dummy: the unit at row {r} column {c} is not tied off to {want.tie} "
                               f"(gate {d.gate}, diffusions {', '.join(d.diffusions)})")
            elif tied:
                out.append(f"FAIL {name}: dummy: the unit at row {r} column {c} is tied off, where the pattern puts "
                           f"{letter}")
            if len(here) > 1:
                out.append(f"FAIL {name}: dummy: {len(here)} units at row {r} column {c}")
    if found != expected and not out:
        out.append(f"FAIL {name}: dummy: {found} dummies found, {expected} expected")
    return out


def check_centroids(name: str, want: Expect, devices: list[Device]) -> list[str]:
    """Each member's unit centroid against the group's centre (the mean of the members' centroids): the members
    must coincide, so two members one grid step (5 nm) apart, in x or y, fail. Where the expectation is centred,
    the group's centre must also lie within less than one grid step of the unit grid's centre."""
    out = []
    grid_x, grid_y = lines_of([d.x for d in devices]), lines_of([d.y for d in devices])
    for group in want.groups:
        members = {m: [d for d in devices if d.on(m)] for m in group}
        missing = [m for m, ds in members.items() if not ds]
        if missing:
            out.append(f"FAIL {name}: centroid: no unit drains to {', '.join(missing)}")
            continue
        cents = {m: (sum(d.x for d in ds) / len(ds), sum(d.y for d in ds) / len(ds)) for m, ds in members.items()}
        cx = sum(x for x, _ in cents.values()) / len(cents)
        cy = sum(y for _, y in cents.values()) / len(cents)
        spread_x = max(x for x, _ in cents.values()) - min(x for x, _ in cents.values())
        spread_y = max(y for _, y in cents.values()) - min(y for _, y in cents.values())
        if spread_x > GRID_STEP - 1e-6 or spread_y > GRID_STEP - 1e-6:
            for m in sorted(cents):
                mx, my = cents[m]
                out.append(f"FAIL {name}: centroid: {m} ({len(members[m])} units) at ({mx:.4f}, {my:.4f}) um, "
                           f"off the group centre ({cx:.4f}, {cy:.4f}) by ({mx - cx:+.4f}, {my - cy:+.4f}) um")
        elif want.centred and grid_x and grid_y:
            gx, gy = (grid_x[0] + grid_x[-1]) / 2, (grid_y[0] + grid_y[-1]) / 2
            if abs(cx - gx) > GRID_STEP - 1e-6 or abs(cy - gy) > GRID_STEP - 1e-6:
                out.append(f"FAIL {name}: centre: the centre of {'/'.join(group)} ({cx:.4f}, {cy:.4f}) um is off "
                           f"the unit grid's centre ({gx:.4f}, {gy:.4f}) by ({cx - gx:+.4f}, {cy - gy:+.4f}) um")
    return out


def check_cell(name: str, want: Expect, gds: Path) -> list[str]:
    """Every finding of one cell; a missing, empty or unreadable GDS is one."""
    try:
        layout, top = read_layout(gds, name)
    except GdsError as err:
        return [f"FAIL {name}: gds: {err}"]
    devices, tap, nwell, psdm = extract(layout, top)
    out = []
    if want.ring:
        out += check_ring(name, want, devices, tap, nwell, psdm, layout.dbu)
    out += check_dummies(name, want, devices)
    out += check_centroids(name, want, devices)
    return out


def instances(layout: kdb.Layout, top: kdb.Cell) -> list[tuple[str, tuple[float, float, float, float]]]:
    """The top cell's subcells: each one's cell name and its box in the top cell, in um."""
    out = []
    for inst in top.each_inst():
        b = inst.bbox().to_dtype(layout.dbu)
        out.append((inst.cell.name, (b.left, b.bottom, b.right, b.top)))
    return out


def check_block(name: str, block, gds: Path) -> list[str]:
    """A block's GDS: every child of the block placed once as a subcell, no two children's boxes overlapping
    except where the block lists one over another (block.over: the filter MIM over the string), each child's own
    check (its ring, dummies and centroids, as its cell alone) on the subcell in the block's GDS, and no device
    of the block inside a child's box but the child's own: the flattened block holds, inside each child's ring, as
    many devices as the child itself."""
    try:
        layout, top = read_layout(gds, name)
    except GdsError as err:
        return [f"FAIL {name}: gds: {err}"]
    placed = instances(layout, top)
    roles = {c.name: role for role, c in ((r, getattr(block, r)) for r in block.roles)}
    out = []
    names = [n for n, _ in placed]
    for cell_name, role in roles.items():
        if names.count(cell_name) != 1:
            out.append(f"FAIL {name}: floorplan: {role} ({cell_name}) is placed {names.count(cell_name)} times; "
                       f"allowed: once")
    if out:
        return out
    boxes = {roles[n]: b for n, b in placed if n in roles}
    over = getattr(block, "over", {})
    rs = list(boxes)
    for i, a in enumerate(rs):
        for b in rs[i + 1:]:
            if b in over.get(a, ()) or a in over.get(b, ()):
                continue
            A, B = boxes[a], boxes[b]
            if A[0] < B[2] and B[0] < A[2] and A[1] < B[3] and B[1] < A[3]:
                out.append(f"FAIL {name}: floorplan: {a} {tuple(round(v, 3) for v in A)} and {b} "
                           f"{tuple(round(v, 3) for v in B)} overlap")
    devices, tap, nwell, psdm = extract(layout, top)
    for ring in getattr(block, "rings", lambda: ())():
        inside = [d for d in devices if any(boxes[r][0] < d.x < boxes[r][2] and boxes[r][1] < d.y < boxes[r][3]
                                            for r in ring.roles)]
        out += check_shared_ring(name, ring, inside, tap, nwell, psdm, layout.dbu)
    for role, (x1, y1, x2, y2) in boxes.items():
        cell = getattr(block, role)
        sub = layout.cell(cell.name)
        own = len(extract(layout, sub)[0])
        lying_over = set(over.get(role, ()))
        inside = [d for d in devices if x1 < d.x < x2 and y1 < d.y < y2]
        # a child listed over others (the MIM) shares its box with theirs: count its own kind only
        if lying_over:
            inside = [d for d in inside if d.kind == "cap"]
        else:
            covering = [r for r, under in over.items() if role in under]
            if covering:
                inside = [d for d in inside if d.kind != "cap"]
        if len(inside) != own:
            out.append(f"FAIL {name}: ring: {len(inside)} devices of the block lie inside {role}'s box "
                       f"({cell.name}), which holds {own} of its own")
        out += [line.replace(f"FAIL {cell.name}:", f"FAIL {name}: {role} ({cell.name}):")
                for line in check_cell(cell.name, expect(cell), gds)]
    return out


def signoff_configs(folder: Path) -> list[tuple[str, dict]]:
    """Each signoff configuration of the folder (not its limits files): its file name and its TOML."""
    return [(path.name, tomllib.loads(path.read_text())) for path in sorted(folder.glob("*.toml"))
            if not path.name.endswith(".limits.toml")]


def signoff_cells(folder: Path) -> list[str]:
    names = []
    for _, data in signoff_configs(folder):
        names += data.get("library", {}).get("cells", [])
        names += [c["name"] for c in data.get("cell", []) if "name" in c]
    return names


def unlaid_cells(folder: Path) -> dict[str, str]:
    """Cells to which a signoff configuration gives no layout (layout = ""), with the configuration's file name."""
    out = {}
    for name, data in signoff_configs(folder):
        library = data.get("library", {})
        for cell in library.get("cells", []):
            if library.get("layout") == "":
                out[cell] = name
        for cell in data.get("cell", []):
            if "name" in cell and cell.get("layout", library.get("layout")) == "":
                out[cell["name"]] = name
    return out


def pending_layouts(path: Path) -> dict[str, str]:
    """Cells whose layout is an open row of signoff/pending (NAME:drc:CELL), with the row's key."""
    out = {}
    if not path.is_file():
        return out
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[1] == "drc":
            out[parts[2]] = words[0]
    return out


def run(gds_dir: Path, cells: list, signoff_dir: Path, pending: Path) -> tuple[list[str], int]:
    """All findings and OPEN lines, and the number of findings."""
    by_name = {c.name: c for c in cells}
    names = list(by_name)
    for n in signoff_cells(signoff_dir):
        if n not in names:
            names.append(n)
    open_rows = pending_layouts(pending)
    unlaid = unlaid_cells(signoff_dir)
    lines, findings = [], 0
    for n in names:
        gds = gds_dir / f"{n}.gds"
        if n not in by_name or not getattr(by_name[n], "drawn", True):
            if not gds.is_file() and n in open_rows:
                lines.append(f"OPEN {n}: no GDS; its layout is the open row {open_rows[n]}")
            elif not gds.is_file() and n in by_name and n in unlaid:
                lines.append(f"OPEN {n}: no GDS; signoff/{unlaid[n]} gives it no layout yet (layout = \"\")")
            elif n in by_name:
                lines.append(f"FAIL {n}: gds: a block with no layout writer yet, and neither is its drc row open in "
                             f"signoff/pending nor its layout empty in its signoff configuration")
                findings += 1
            else:
                lines.append(f"FAIL {n}: gds: a cell of signoff/ with no parameter set in designs/")
                findings += 1
            continue
        if getattr(by_name[n], "roles", None):
            out = check_block(n, by_name[n], gds)
            rings = getattr(by_name[n], "rings", lambda: ())()
            lines += out or [f"PASS {n}: {len(by_name[n].roles)} children placed once, apart, each with its "
                             f"dummies and centroids as alone, {len(rings)} shared rings closed round their "
                             f"children, and no other device inside a child's box"]
            findings += len(out)
            continue
        want = expect(by_name[n])
        out = check_cell(n, want, gds)
        lines += out or [f"PASS {n}: " + ", ".join(
            (["ring closed round every device"] if want.ring else [])
            + ([f"{sum(r.count('D') for r in want.pattern)} dummies in place"] if want.pattern else [])
            + ([f"centroids of {' '.join('/'.join(g) for g in want.groups)} coincide"] if want.groups else [])
            + (["at the grid's centre"] if want.centred and want.groups else []))]
        findings += len(out)
    lines.append(f"{len(names)} cells, {findings} findings")
    return lines, findings
