"""bandgap: the cascode-mirror current-mode bandgap reference."""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

from .. import magic
from .layout import (PITCH, Block, Group, Pin, Place, Router, SharedRing, block_pins, check_floorplan, grow,
                     outline, place_shelves, route_nets)
from ..primitives import MimArray, MirrorPmosCC, PairNmos, PnpArray, ResString
from ..primitives.params import check_name
from ..spice import render

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PORTS = ["VDD", "VSS", "VREF", "IPTAT", "VBIASU", "VBIASL"]
RESISTORS = ("R1", "R2", "R3", "R4A", "R4B", "R5")
R2_MIN_SEGMENTS = 12          # R2 is rounded first, to at least 12 whole segments
# the children by role: (the primitive class, what the role is, in words)
ROLES = {
    "pnp": (PnpArray, "the 1:N PNP array (Q1 at E1, Q2 at E2)"),
    "res": (ResString, "the resistor string R1, R2, R3 = k R1, R4A and R4B"),
    "mirror": (MirrorPmosCC, "the lvt mirror row MP1a, MP2a, MP3a (sources common)"),
    "cascode": (MirrorPmosCC, "the lvt cascode row MP1b, MP2b, MP3b (sources one a branch)"),
    "amp_pair": (PairNmos, "the amplifier's NMOS input pair"),
    "amp_load": (MirrorPmosCC, "the amplifier's lvt mirror load"),
    "amp_tail": (PairNmos, "the amplifier's tail: an NMOS mirror, side A diode-connected"),
    "amp_bias": (MirrorPmosCC, "the lvt unit on VBIASU that feeds the tail mirror"),
    "filter": (MimArray, "the filter capacitor across R4 (top plate on VREF, bottom on VSS)"),
    "su_sense": (PairNmos, "the start-up's release sensor: an NMOS pair on Vb and Q2's emitter with its tail row on "
                           "the amplifier's tail bias"),
    "su_load": (MirrorPmosCC, "the release sensor's lvt mirror load, more units on the output than on the diode"),
    "su_pullup": (MirrorPmosCC, "the start-up's pull-up: one long PMOS unit from VBIASU, gate on VREF"),
    "su_switch": (PairNmos, "the start-up switch: NMOS units from VBIASU to VSS, gates on the start node"),
    "su_kick": (MirrorPmosCC, "the start node's kick: lvt PMOS gate capacitance from the start node to VDD (drain, "
                              "source and well)"),
    "ptat_pair": (PairNmos, "the PTAT loop's NMOS pair on Va and vy, with its tail row on the amplifier's tail bias"),
    "ptat_load": (MirrorPmosCC, "the PTAT loop's lvt mirror load"),
    "ptat_out": (MirrorPmosCC, "the PTAT loop's lvt output mirror: branch Y into vy (R5 and Q3), branch O to IPTAT"),
    "comp": (MirrorPmosCC, "the main loop's compensation: lvt PMOS gate capacitance from VBIASU (the mirror gates, "
                           "the amplifier's output) to VDD (drain, source and well)"),
}


# The floorplan: shelves from the bottom, each a row of stacks (roles from the bottom) or shared-ring groups left
# to right, centred on the block's centre line, GAP apart. The filter MIM lies over the resistor string (OVER).
FLOORPLAN = (
    (("res",),),
    (Group("ring_amp", "p", (("amp_tail",), ("amp_pair",), ("ptat_pair",))), ("pnp",),
     Group("ring_start", "p", (("su_switch", "su_sense"),))),
    (Group("ring_mirror", "n", (("mirror",), ("cascode",), ("comp", "su_pullup", "amp_bias"))),),
    (Group("ring_loads", "n", (("amp_load", "ptat_load"), ("su_load", "ptat_out", "su_kick"))),),
)
OVER = {"filter": ("res",)}
MIM_CLEAR = 1.2          # metal3 of the block's wiring stays this far (plus its spacing) from the MIM's field, so
                         # that it is 1.34 um or more from a capm plate (capm.11)
STUB = 10.0              # the filter's plate stubs reach this far out of its field
# the order in which nets are routed: the core's matched nets first, the supply nets last
NET_ORDER = ("VREF", "va", "vb", "ve2", "ve3", "vy", "VBIASU", "VBIASL", "pa", "pb", "pc", "xm", "tail", "nbias",
             "su", "sd", "gp", "xp", "IPTAT", "VDD", "VSS")
STRAP = 2.0              # width of the VDD and VSS trunks (under 3 um, so the plain metal4 spacing holds)


@dataclass(frozen=True)
class Instance:
    """One child in the block: its instance name, its cell, and the block net on each of its ports."""
    inst: str
    cell: object
    nets: dict[str, str]

    @property
    def line(self) -> str:
        return f"X{self.inst} {' '.join(self.nets[p] for p in self.cell.ports)} {self.cell.name}"


@dataclass(frozen=True)
class Bandgap(Block):
    name: str
    pnp: PnpArray
    res: ResString
    mirror: MirrorPmosCC
    cascode: MirrorPmosCC
    amp_pair: PairNmos
    amp_load: MirrorPmosCC
    amp_tail: PairNmos
    amp_bias: MirrorPmosCC
    filter: MimArray
    su_sense: PairNmos
    su_load: MirrorPmosCC
    su_pullup: MirrorPmosCC
    su_switch: PairNmos
    su_kick: MirrorPmosCC
    ptat_pair: PairNmos
    ptat_load: MirrorPmosCC
    ptat_out: MirrorPmosCC
    comp: MirrorPmosCC
    vref_target_mv: float = 750.0     # the sizing script's targets (pigment_ring/sizing.py)
    vbiasl_target_mv: float = 320.0
    i1_ua: float = 0.45               # the PTAT current dVBE / R2 at 27 C that the sizing starts from
    drawn = True
    over = OVER                       # the filter MIM lies over the string (the geometry check reads this)
    lef = True                        # make views writes build/lef/bandgap.lef (the hand-over view's source)
    roles = tuple(ROLES)              # the fields that name a child cell in designs/bandgap.toml

    def __post_init__(self):
        check_name(self.name)
        for role, (cls, what) in ROLES.items():
            child = getattr(self, role)
            if not isinstance(child, cls):
                raise ValueError(f"{role}: {getattr(child, 'name', child)!r} is not a {cls.__name__} cell; allowed: "
                                 f"{what}")
        for role in ("mirror", "cascode", "amp_load", "amp_bias", "ptat_load", "ptat_out", "comp", "su_kick"):
            cell = getattr(self, role)
            if cell.device != LVT:
                raise ValueError(f"{role}: device {cell.device!r}; allowed: {LVT} (the bandgap's "
                                 f"mirrors are lvt)")
            want = "branch" if role == "cascode" else "common"
            if cell.sources != want:
                raise ValueError(f"{role}: sources {cell.sources!r}; allowed: {want!r}")
        m, c = self.mirror, self.cascode
        if m.branches != ("A", "B", "C"):
            raise ValueError(f"mirror: branches {list(m.branches)}; allowed: ['A', 'B', 'C'] (branches a, b and 3)")
        ka, kc = Fraction(m.units[0], m.units[1]), Fraction(m.units[2], m.units[1])
        if ka != kc or ka.denominator != 1 or ka < 2:
            raise ValueError(f"mirror: units {list(m.units)}; allowed: A and C k times B, k a whole number >= 2 "
                             f"(paper, section 2: MP1 = MP3 = k MP2)")
        if (c.branches, c.units, c.w, c.l) != (m.branches, m.units, m.w, m.l):
            raise ValueError(f"cascode: branches {list(c.branches)}, units {list(c.units)}, w {c.w}, l {c.l}; "
                             f"allowed: those of the mirror, {list(m.branches)}, {list(m.units)}, w {m.w}, l {m.l} "
                             f"(paper, section 2: MP1a = MP1b)")
        for role in ("amp_load", "ptat_load"):
            load = getattr(self, role)
            if len(load.branches) != 2 or load.units[0] != load.units[1]:
                raise ValueError(f"{role}: branches {list(load.branches)}, units {list(load.units)}; allowed: two "
                                 f"branches of equal units (a 1:1 load)")
        if len(self.ptat_out.branches) != 2:
            raise ValueError(f"ptat_out: branches {list(self.ptat_out.branches)}; allowed: two (Y into the loop's "
                             f"node vy, then O to the port IPTAT)")
        if not self.pnp.n3:
            raise ValueError("pnp: n3 0; allowed: a Q3 group (n3 units, emitter E3) for the PTAT loop")
        if len(self.comp.branches) != 1:
            raise ValueError(f"comp: branches {list(self.comp.branches)}; allowed: one branch (a capacitor: drain, "
                             f"source and well on VDD, gate on VBIASU)")
        if len(self.su_kick.branches) != 1:
            raise ValueError(f"su_kick: branches {list(self.su_kick.branches)}; allowed: one branch (a capacitor: "
                             f"drain, source and well on VDD, gate on the start node)")
        if len(self.amp_bias.branches) != 1:
            raise ValueError(f"amp_bias: branches {list(self.amp_bias.branches)}; allowed: one branch")
        for role in ("su_sense", "ptat_pair"):
            if not getattr(self, role).tail_units:
                raise ValueError(f"{role}: tail_units 0; allowed: 2 or 4 (its tail row, on the amplifier's tail "
                                 f"bias)")
        sl = self.su_load
        if len(sl.branches) != 2 or sl.units[0] <= sl.units[1]:
            raise ValueError(f"su_load: branches {list(sl.branches)}, units {list(sl.units)}; allowed: two branches, "
                             f"the first (the output, on the start node) with more units than the second (the diode): "
                             f"the sensor releases once Vb - V(Q2 emitter) exceeds n VT ln(units ratio)")
        if len(self.su_pullup.branches) != 1:
            raise ValueError(f"su_pullup: branches {list(self.su_pullup.branches)}; allowed: one branch")
        for role in ("amp_pair", "amp_tail", "su_switch"):
            if getattr(self, role).tail_units:
                raise ValueError(f"{role}: tail_units {getattr(self, role).tail_units}; allowed: 0 (the tail is "
                                 f"the amp_tail mirror)")
        r = self.res
        if tuple(sorted(r.resistors)) != tuple(sorted(RESISTORS)):
            raise ValueError(f"res: resistors {list(r.resistors)}; allowed: {', '.join(RESISTORS)} in any order")
        seg = dict(zip(r.resistors, r.segments))
        if seg["R3"] != self.k * seg["R1"]:
            raise ValueError(f"res: R3 has {seg['R3']} segments; allowed: k x R1 = {self.k} x {seg['R1']} = "
                             f"{self.k * seg['R1']} (R3 = k R1)")
        if seg["R2"] < R2_MIN_SEGMENTS:
            raise ValueError(f"res: R2 has {seg['R2']} segments; allowed: >= {R2_MIN_SEGMENTS}")
        for fname, value, low, high in (("vref_target_mv", self.vref_target_mv, 720, 780),
                                        ("vbiasl_target_mv", self.vbiasl_target_mv, 100, 500),
                                        ("i1_ua", self.i1_ua, 0.05, 2.0)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not low <= value <= high:
                raise ValueError(f"{fname}: {value!r}; allowed: {low} to {high}")

    # ---- the circuit --------------------------------------------------------------------------------------
    @property
    def k(self) -> int:
        return self.mirror.units[0] // self.mirror.units[1]

    @property
    def n(self) -> int:
        return self.pnp.n

    @property
    def segments(self) -> dict[str, int]:
        return dict(zip(self.res.resistors, self.res.segments))

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    @property
    def children(self) -> list:
        return [getattr(self, role) for role in ROLES]

    @property
    def instances(self) -> list[Instance]:
        load_a, load_b = self.amp_load.branches
        (bias,) = self.amp_bias.branches
        out, diode = self.su_load.branches
        (pull,) = self.su_pullup.branches
        pload_a, pload_b = self.ptat_load.branches
        out_y, out_o = self.ptat_out.branches
        (cap,) = self.comp.branches
        (kick,) = self.su_kick.branches
        res = {"R1_1": "va", "R1_2": "VSS", "R2_1": "vb", "R2_2": "ve2", "R3_1": "vb", "R3_2": "VSS",
               "R4A_1": "VREF", "R4A_2": "VBIASL", "R4B_1": "VBIASL", "R4B_2": "VSS", "R5_1": "vy", "R5_2": "ve3",
               "SUB": "VSS"}
        return [
            Instance("pnp", self.pnp, {"E1": "va", "E2": "ve2", "E3": "ve3", "B": "VSS", "C": "VSS"}),
            Instance("res", self.res, res),
            Instance("mirror", self.mirror, {"DA": "pa", "DB": "pb", "DC": "pc", "G": "VBIASU", "S": "VDD",
                                             "NW": "VDD"}),
            Instance("cascode", self.cascode, {"DA": "va", "DB": "vb", "DC": "VREF", "G": "VBIASL", "SA": "pa",
                                               "SB": "pb", "SC": "pc", "NW": "VDD"}),
            Instance("amp_pair", self.amp_pair, {"DA": "VBIASU", "DB": "xm", "GA": "va", "GB": "vb", "S": "tail",
                                                 "SUB": "VSS"}),
            Instance("amp_load", self.amp_load, {f"D{load_a}": "xm", f"D{load_b}": "VBIASU", "G": "xm",
                                                 "S": "VDD", "NW": "VDD"}),
            Instance("amp_tail", self.amp_tail, {"DA": "nbias", "DB": "tail", "GA": "nbias", "GB": "nbias",
                                                 "S": "VSS", "SUB": "VSS"}),
            Instance("amp_bias", self.amp_bias, {f"D{bias}": "nbias", "G": "VBIASU", "S": "VDD", "NW": "VDD"}),
            Instance("filter", self.filter, {"CT": "VREF", "CB": "VSS"}),
            Instance("su_sense", self.su_sense, {"DA": "su", "DB": "sd", "GA": "vb", "GB": "ve2", "S": "st",
                                                 "GT": "nbias", "SUB": "VSS"}),
            Instance("su_load", self.su_load, {f"D{out}": "su", f"D{diode}": "sd", "G": "sd", "S": "VDD",
                                               "NW": "VDD"}),
            Instance("su_pullup", self.su_pullup, {f"D{pull}": "su", "G": "VREF", "S": "VBIASU", "NW": "VDD"}),
            Instance("su_switch", self.su_switch, {"DA": "VBIASU", "DB": "VBIASU", "GA": "su", "GB": "su",
                                                   "S": "VSS", "SUB": "VSS"}),
            Instance("ptat_pair", self.ptat_pair, {"DA": "gp", "DB": "xp", "GA": "va", "GB": "vy", "S": "tp",
                                                   "GT": "nbias", "SUB": "VSS"}),
            Instance("ptat_load", self.ptat_load, {f"D{pload_a}": "xp", f"D{pload_b}": "gp", "G": "xp", "S": "VDD",
                                                   "NW": "VDD"}),
            Instance("ptat_out", self.ptat_out, {f"D{out_y}": "vy", f"D{out_o}": "IPTAT", "G": "gp", "S": "VDD",
                                                 "NW": "VDD"}),
            Instance("comp", self.comp, {f"D{cap}": "VDD", "G": "VBIASU", "S": "VDD", "NW": "VDD"}),
            Instance("su_kick", self.su_kick, {f"D{kick}": "VDD", "G": "su", "S": "VDD", "NW": "VDD"}),
        ]

    # ---- views --------------------------------------------------------------------------------------------
    def subckt(self) -> str:
        return render("bandgap.spice.j2", cell=self)

    def netlist(self) -> str:
        """The children's subcircuits, then the block's: one file that LVS and the benches read whole."""
        return "".join(child.netlist() + "\n" for child in self.children) + self.subckt()

    # ---- layout -------------------------------------------------------------------------------------------
    def plan(self) -> tuple[list[Place], tuple[SharedRing, ...]]:
        """Every child's place by FLOORPLAN with the filter over the string, and the shared rings; refused if two
        come too close or a child leaves its ring."""
        out, rings = place_shelves(self, FLOORPLAN)
        res = next(p for p in out if p.role == "res")
        fw, fh = self.filter.bbox[2], self.filter.bbox[3]
        rx1, ry1, rx2, ry2 = res.box
        out.append(Place("filter", self.filter, magic.snap((rx1 + rx2) / 2 - fw / 2), magic.snap((ry1 + ry2) / 2 - fh / 2)))
        check_floorplan(out, OVER, rings=rings)
        return out, rings

    def routing(self, plan: tuple[list[Place], tuple[SharedRing, ...]] | None = None) -> tuple[list[str], dict]:
        """The Tcl lines of every net's wiring, and the block's port pins (its trunks); `plan` is plan()."""
        placed, rings = plan or self.plan()
        places = {p.role: p for p in placed}
        filt = places["filter"]
        fx1, fy1, fx2, fy2 = filt.box
        keep_out = grow(filt.box, MIM_CLEAR)
        obstacles3 = [keep_out]
        for p in places.values():
            if p.role != "filter":
                obstacles3 += p.metal()
        ox1, oy1, ox2, oy2 = outline(placed, rings)
        first = magic.snap(fy2 + MIM_CLEAR + 1.0)
        tracks = [round(first + i * PITCH, 3) for i in range(int((oy2 - first) / PITCH) + 1)]
        router = Router(obstacles3=obstacles3, obstacles4=[keep_out], track_ys=tracks)
        lines = []
        # the filter's plates: the top plate's metal4 rail out of the field's right edge, the bottom plate's metal3
        # out of its left edge, each a stub that its net's column lands on
        _, (rx1, ry1, rx2, ry2) = filt.pin("CT")
        ct = Pin("filter CT", "metal4", (round(fx2 + 0.5, 3), ry1, round(fx2 + STUB, 3), ry2))
        lines += ["# the filter's top plate: its metal4 rail out to a stub right of the field",
                  magic.box(rx1, ry1, ct.rect[2], ry2), "paint metal4"]
        cy = magic.snap(fy1 + self.filter.l / 2)
        cb = Pin("filter CB", "metal3", (round(fx1 - STUB, 3), round(cy - 0.25, 3), fx1, round(cy + 0.25, 3)))
        lines += ["# the filter's bottom plate: a metal3 stub left of the field",
                  magic.box(*cb.rect), "paint metal3"]
        router.obstacles4.append(ct.rect)
        pins = block_pins(self.nets(), places, rings, given={("filter", "CT"): ct, ("filter", "CB"): cb})
        wiring, trunks = route_nets(router, pins, NET_ORDER, self.ports, STRAP)
        return lines + wiring, trunks

    def tcl(self) -> str:
        return magic.script(self.name, self.body(), children=tuple(c.name for c in self.children), lef_dir="build/lef")
