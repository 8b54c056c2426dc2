"""pierce: the Pierce crystal-oscillator amplifier."""
from __future__ import annotations

from dataclasses import dataclass

from .. import magic
from .bandgap import Instance
from .layout import (PITCH, Block, Group, Place, Router, SharedRing, block_pins, check_floorplan, outline,
                     place_shelves, route_nets)
from ..primitives import MirrorPmosCC, PairNmos, ResString
from ..primitives.params import check_name
from ..spice import render

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PORTS = ["VDD", "VSS", "XIN", "XOUT", "IBIAS"]
RF_MIN_OHM = 2.0e6
SEGMENT_OHM = 29.59e3 / 20.0     # res_xhigh_po_1p41 a micrometre of length at tt, 27 C (signoff's models)
ROLES = {
    "gm": (PairNmos, "the gm stage: NMOS units in parallel, drains on XOUT, gates on XIN"),
    "source": (MirrorPmosCC, "the lvt output source: a diode branch and an output branch (sources common)"),
    "cascode": (MirrorPmosCC, "the lvt cascode row of the source (sources one a branch)"),
    "cbias": (MirrorPmosCC, "one long lvt diode that sets the cascode's gate"),
    "nref": (PairNmos, "the input mirror: side A the diode on IBIAS, side B the cascode bias's current"),
    "nout": (PairNmos, "the first stage's output units on the diode's gate, into the source's diode"),
    "rf": (ResString, "the feedback resistor Rf, one resistor RF"),
}

# The floorplan: shelves from the bottom. Rf in its own ring beside the gm row, the NMOS mirror above them, the
# PMOS source, its cascode and their bias at the top.
FLOORPLAN = (
    (("rf",), Group("ring_gm", "p", (("gm",),), gap=True)),
    (Group("ring_nmos", "p", (("nref", "nout"),), gap=True),),
    (Group("ring_pmos", "n", (("cbias", "cascode", "source"),), gap=True),),
)
# the order in which nets are routed: the crystal's pins first, the supplies last
NET_ORDER = ("XIN", "XOUT", "pa", "pb", "pg", "pc", "IBIAS", "VDD", "VSS")
STRAP = 2.0              # width of the VDD and VSS trunks


@dataclass(frozen=True)
class Pierce(Block):
    name: str
    gm: PairNmos
    source: MirrorPmosCC
    cascode: MirrorPmosCC
    cbias: MirrorPmosCC
    nref: PairNmos
    nout: PairNmos
    rf: ResString
    drawn = True
    lef = False
    over = {}                         # no child lies over another
    roles = tuple(ROLES)

    def __post_init__(self):
        check_name(self.name)
        for role, (cls, what) in ROLES.items():
            child = getattr(self, role)
            if not isinstance(child, cls):
                raise ValueError(f"{role}: {getattr(child, 'name', child)!r} is not a {cls.__name__} cell; allowed: "
                                 f"{what}")
        for role in ("source", "cascode", "cbias"):
            cell = getattr(self, role)
            if cell.device != LVT:
                raise ValueError(f"{role}: device {cell.device!r}; allowed: {LVT}")
            want = "branch" if role == "cascode" else "common"
            if cell.sources != want:
                raise ValueError(f"{role}: sources {cell.sources!r}; allowed: {want!r}")
        s, c = self.source, self.cascode
        if len(s.branches) != 2 or s.units[1] <= s.units[0]:
            raise ValueError(f"source: branches {list(s.branches)}, units {list(s.units)}; allowed: two branches, "
                             f"the diode first with fewer units than the output")
        if (c.branches, c.units, c.w, c.l) != (s.branches, s.units, s.w, s.l):
            raise ValueError(f"cascode: branches {list(c.branches)}, units {list(c.units)}, w {c.w}, l {c.l}; "
                             f"allowed: those of the source, {list(s.branches)}, {list(s.units)}, w {s.w}, l {s.l}")
        if len(self.cbias.branches) != 1:
            raise ValueError(f"cbias: branches {list(self.cbias.branches)}; allowed: one branch")
        for role in ("gm", "nref", "nout"):
            if getattr(self, role).tail_units:
                raise ValueError(f"{role}: tail_units {getattr(self, role).tail_units}; allowed: 0")
        if (self.nout.w, self.nout.l) != (self.nref.w, self.nref.l):
            raise ValueError(f"nout: w {self.nout.w}, l {self.nout.l}; allowed: those of nref, w {self.nref.w}, "
                             f"l {self.nref.l} (one mirror)")
        if len(self.rf.resistors) != 1:
            raise ValueError(f"rf: resistors {list(self.rf.resistors)}; allowed: one resistor")
        if self.rf_ohm < RF_MIN_OHM:
            raise ValueError(f"rf: {self.rf.segments[0]} segments of {self.rf.l} um, about {self.rf_ohm / 1e6:.2f} "
                             f"MOhm; allowed: >= {RF_MIN_OHM / 1e6:.0f} MOhm")

    # ---- the circuit --------------------------------------------------------------------------------------
    @property
    def rf_ohm(self) -> float:
        """Rf at tt, 27 C, from the segment's simulated value (w 1.41 um); other widths scale by 1.41 / w."""
        return self.rf.segments[0] * self.rf.l * SEGMENT_OHM * 1.41 / self.rf.w

    @property
    def ratio(self) -> float:
        """The amplifier's current over IBIAS's: the NMOS stage's times the PMOS stage's."""
        return (2 * self.nout.units) / self.nref.units * self.source.units[1] / self.source.units[0]

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    @property
    def children(self) -> list:
        return [getattr(self, role) for role in ROLES]

    @property
    def instances(self) -> list[Instance]:
        da, db = self.source.branches
        (cb,) = self.cbias.branches
        rf = self.rf.resistors[0]
        return [
            Instance("gm", self.gm, {"DA": "XOUT", "DB": "XOUT", "GA": "XIN", "GB": "XIN", "S": "VSS",
                                     "SUB": "VSS"}),
            Instance("source", self.source, {f"D{da}": "pa", f"D{db}": "pb", "G": "pg", "S": "VDD", "NW": "VDD"}),
            Instance("cascode", self.cascode, {f"D{da}": "pg", f"D{db}": "XOUT", "G": "pc", f"S{da}": "pa",
                                               f"S{db}": "pb", "NW": "VDD"}),
            Instance("cbias", self.cbias, {f"D{cb}": "pc", "G": "pc", "S": "VDD", "NW": "VDD"}),
            Instance("nref", self.nref, {"DA": "IBIAS", "DB": "pc", "GA": "IBIAS", "GB": "IBIAS", "S": "VSS",
                                         "SUB": "VSS"}),
            Instance("nout", self.nout, {"DA": "pg", "DB": "pg", "GA": "IBIAS", "GB": "IBIAS", "S": "VSS",
                                         "SUB": "VSS"}),
            Instance("rf", self.rf, {f"{rf}_1": "XIN", f"{rf}_2": "XOUT", "SUB": "VSS"}),
        ]

    # ---- views --------------------------------------------------------------------------------------------
    def subckt(self) -> str:
        return render("pierce.spice.j2", cell=self)

    def netlist(self) -> str:
        """The children's subcircuits, then the block's: one file that LVS and the benches read whole."""
        return "".join(child.netlist() + "\n" for child in self.children) + self.subckt()

    # ---- layout -------------------------------------------------------------------------------------------
    def plan(self) -> tuple[list[Place], tuple[SharedRing, ...]]:
        """Every child's place by FLOORPLAN and the shared rings; refused if two come too close or a child leaves
        its ring."""
        places, rings = place_shelves(self, FLOORPLAN)
        check_floorplan(places, {}, rings=rings)
        return places, rings

    def routing(self, plan=None) -> tuple[list[str], dict]:
        """The Tcl lines of every net's wiring, and the block's port pins (its trunks)."""
        placed, rings = plan or self.plan()
        places = {p.role: p for p in placed}
        obstacles3 = [r for p in placed for r in p.metal()]
        ox1, oy1, ox2, oy2 = outline(placed, rings)
        tracks = [round(oy1 + 1.0 + i * PITCH, 3) for i in range(int((oy2 - oy1 - 2.0) / PITCH) + 1)]
        router = Router(obstacles3=obstacles3, obstacles4=[], track_ys=tracks)
        return route_nets(router, block_pins(self.nets(), places, rings), NET_ORDER, self.ports, STRAP)

    def tcl(self) -> str:
        return magic.script(self.name, self.body(), children=tuple(c.name for c in self.children))
