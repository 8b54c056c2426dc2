"""mim_array: cap_mim_m3_1 units in a grid, with optional rings of dummy units."""
from __future__ import annotations

from dataclasses import dataclass

from .. import magic
from ..spice import render
from .params import check_name, check_whole
from .mos_units import on_grid, snap

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
# Offsets of the generator's unit about its own centre, as functions of w (x) and l (y), in um; tests/test_magic.py
# ::test_mim_unit_matches_generator compares them with drawn units.
MET3_X, MET3_Y = 0.93, 0.2         # the metal3 bottom plate: +-(w/2 + 0.93) x +-(l/2 + 0.2)
CAPM_SHIFT = 0.73                  # the capm plate: x from -(w/2 + 0.73) to w/2 - 0.73, y +-l/2
TOP_INSET = 0.195                  # top-plate metal4: inside capm by this much
STRIP_X = (0.43, 0.91)             # bottom-plate metal4 strip: x w/2 + 0.43 .. w/2 + 0.91
STRIP_Y = 0.14                     # ... y +-(l/2 + 0.14)
ROW_GAP = 1.2                      # metal3 edge to metal3 edge between rows: capm 1.4 um from the next row's
                                   # metal3 (capm.11 asks 1.34 to unrelated metal3)
STUB = 2.0                         # metal4 stubs from a rail into a top plate's metal4
RAIL_WIDTH = 0.5                   # metal4 rails between rows: 0.41 um from the strips' ends (rule 0.3)
BRIDGE = 1.0                       # metal3 bridges between rows, at the field's left and right edges
ACTIVE, DUMMY = "C", "D"
CT, CB = "CT", "CB"


@dataclass(frozen=True)
class MimUnit:
    inst: str
    role: str            # ACTIVE or DUMMY
    col: int
    row: int
    top: str
    bottom: str


@dataclass(frozen=True)
class MimArray:
    name: str = "mim_array"
    device: str = DEVICE
    w: float = 20.0
    l: float = 20.0
    nx: int = 2
    ny: int = 2
    dummy_rings: int = 1

    def __post_init__(self):
        check_name(self.name)
        if self.device != DEVICE:
            raise ValueError(f"device: {self.device!r} is not drawn by this primitive; allowed: {DEVICE}")
        d = magic.generator_defaults(self.device)
        for fname in ("w", "l"):
            value = getattr(self, fname)
            low, high = float(d[f"{fname}min"]), float(d[f"{fname}max"])
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ValueError(f"{fname}: {value!r} is not a number; allowed: {low} to {high} um ({self.device})")
            if not low - 1e-9 <= value <= high + 1e-9:
                raise ValueError(f"{fname}: {value} um is outside the kit's range; allowed: {low} to {high} um "
                                 f"({self.device})")
            if not on_grid(value):
                raise ValueError(f"{fname}: {value} um is off the 5 nm grid; allowed: multiples of 0.005 um")
        check_whole("nx", self.nx, 1, 12)
        check_whole("ny", self.ny, 1, 12)
        check_whole("dummy_rings", self.dummy_rings, 0, 2)

    # ---- the pattern -------------------------------------------------------------------------------------
    @property
    def columns(self) -> int:
        return self.nx + 2 * self.dummy_rings

    @property
    def rows(self) -> int:
        return self.ny + 2 * self.dummy_rings

    def active(self, col: int, row: int) -> bool:
        d = self.dummy_rings
        return d <= col < d + self.nx and d <= row < d + self.ny

    @property
    def row_patterns(self) -> list[str]:
        return ["".join(ACTIVE if self.active(c, r) else DUMMY for c in range(self.columns))
                for r in range(self.rows)]

    @property
    def ports(self) -> list[str]:
        return [CT, CB]

    @property
    def unit_list(self) -> list[MimUnit]:
        out, n = [], {ACTIVE: 0, DUMMY: 0}
        for r in range(self.rows):
            for c in range(self.columns):
                role = ACTIVE if self.active(c, r) else DUMMY
                n[role] += 1
                out.append(MimUnit(f"C{role}{n[role]}", role, c, r, CT if role == ACTIVE else CB, CB))
        return out

    @property
    def active_count(self) -> int:
        return self.nx * self.ny

    @property
    def dummy_count(self) -> int:
        return self.columns * self.rows - self.active_count

    # ---- geometry (um; the field's lower-left metal3 corner at the origin) -------------------------------
    @property
    def pitch(self) -> tuple[float, float]:
        # Abut units in x: apart, each capm plate would need 1.34 um to its neighbour's metal3 (capm.11)
        return (round(self.w + 2 * MET3_X, 3), round(self.l + 2 * MET3_Y + ROW_GAP, 3))

    def centre(self, col: int, row: int) -> tuple[float, float]:
        px, py = self.pitch
        return (round(col * px + self.w / 2 + MET3_X, 3), round(row * py + self.l / 2 + MET3_Y, 3))

    @property
    def field_size(self) -> tuple[float, float]:
        px, py = self.pitch
        return (round(self.columns * px, 3), round(self.rows * py - ROW_GAP, 3))

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        return (0.0, 0.0, *self.field_size)

    def top_metal4(self, col: int, row: int) -> tuple[float, float, float, float]:
        xc, yc = self.centre(col, row)
        x1 = xc - self.w / 2 - CAPM_SHIFT + TOP_INSET
        x2 = xc + self.w / 2 - CAPM_SHIFT - TOP_INSET
        return (round(x1, 3), round(yc - self.l / 2 + TOP_INSET, 3), round(x2, 3), round(yc + self.l / 2 - TOP_INSET, 3))

    def strip(self, col: int, row: int) -> tuple[float, float, float, float]:
        xc, yc = self.centre(col, row)
        return (round(xc + self.w / 2 + STRIP_X[0], 3), round(yc - self.l / 2 - STRIP_Y, 3),
                round(xc + self.w / 2 + STRIP_X[1], 3), round(yc + self.l / 2 + STRIP_Y, 3))

    def rail(self, row: int) -> tuple[float, float, float, float]:
        """The metal4 rail in the gap above active row `row`, over the active columns' top plates."""
        d = self.dummy_rings
        x1 = self.top_metal4(d, row)[0]
        x2 = self.top_metal4(d + self.nx - 1, row)[2]
        _, yc = self.centre(0, row)
        ym = yc + self.l / 2 + MET3_Y + ROW_GAP / 2
        return (x1, snap(ym - RAIL_WIDTH / 2), x2, snap(ym + RAIL_WIDTH / 2))

    @property
    def rail_rows(self) -> list[int]:
        """The active rows with a rail above them: every one but the top one (the only one where ny = 1)."""
        d = self.dummy_rings
        return list(range(d, d + max(self.ny - 1, 1)))

    def pins(self) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
        x1, y1, x2, y2 = self.rail(self.dummy_rings)
        return {CT: ("metal4", (x1, y1, x2, y2)), CB: ("metal3", (0.0, 0.0, 1.0, 1.0))}

    # ---- views --------------------------------------------------------------------------------------------
    def netlist(self) -> str:
        return render("mim_array.spice.j2", cell=self)

    def body(self) -> list[str]:
        lines = ["# units, drawn by the kit's generator, lower-left metal3 corner on the grid"]
        px, py = self.pitch
        for u in self.unit_list:
            x, y = round(u.col * px, 3), round(u.row * py, 3)
            lines += [magic.box(x, y, x, y),
                      f"magic::gencell sky130::{self.device} {u.inst} w {self.w} l {self.l} nx 1 ny 1"]
        lines.append("# metal3 bridges at both ends of each row gap join the rows' bottom plates (CB); none lies under"
                     " a rail")
        fw, _ = self.field_size
        for r in range(self.rows - 1):
            _, yc = self.centre(0, r)
            y1, y2 = round(yc + self.l / 2 + MET3_Y, 3), round(yc + self.l / 2 + MET3_Y + ROW_GAP, 3)
            lines += [magic.box(0.0, y1, BRIDGE, y2), "paint metal3",
                      magic.box(round(fw - BRIDGE, 3), y1, fw, y2), "paint metal3"]
        lines.append("# dummies: top plate tied to the unit's own bottom-plate strip on metal4")
        for u in self.unit_list:
            if u.role != DUMMY:
                continue
            _, yc = self.centre(u.col, u.row)
            tx2 = self.top_metal4(u.col, u.row)[2]
            sx1 = self.strip(u.col, u.row)[0]
            lines += [magic.box(round(tx2 - 0.5, 3), round(yc - 1.0, 3), round(sx1 + 0.2, 3), round(yc + 1.0, 3)),
                      "paint metal4"]
        lines.append("# metal4 rails between active rows (above the row where there is one), with stubs into the top "
                     "plates below and above")
        d = self.dummy_rings
        for r in self.rail_rows:
            rx1, ry1, rx2, ry2 = self.rail(r)
            lines += [magic.box(rx1, ry1, rx2, ry2), "paint metal4"]
            for c in range(d, d + self.nx):
                tx1, ty1, tx2, ty2 = self.top_metal4(c, r)
                sx = snap((tx1 + tx2) / 2)
                lines += [magic.box(round(sx - STUB / 2, 3), round(ty2 - 0.5, 3), round(sx + STUB / 2, 3), ry1),
                          "paint metal4"]
                if r + 1 < d + self.ny:
                    ux1, uy1, ux2, uy2 = self.top_metal4(c, r + 1)
                    lines += [magic.box(round(sx - STUB / 2, 3), ry2, round(sx + STUB / 2, 3), round(uy1 + 0.5, 3)),
                              "paint metal4"]
        return lines + magic.port_labels(self.ports, self.pins())

    def tcl(self) -> str:
        return magic.script(self.name, self.body())
