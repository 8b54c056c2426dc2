"""The k and N sizing of the bandgap: `python -m pigment_ring size` (make size)."""
from __future__ import annotations

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import designs
from .blocks.bandgap import R2_MIN_SEGMENTS, Bandgap
from .spice import bench_text, render

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
TC_ROW_MAX = 40.0            # ppm/C, the locked row tc_box
TC_WRITE_MAX = 20.0          # ppm/C at tt: above this on either model set the sizing writes nothing
SPAN_C = 105.0               # -20 to 85 C
MODEL_SETS = {
    "sky130.lib.spice": "libs.tech/ngspice/sky130.lib.spice",
    "combined": "libs.tech/combined/sky130.lib.spice",
}
SPEC_SET = "sky130.lib.spice"      # the specification's model set
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VREF_MV_MIN, VREF_MV_MAX = 675.0, 825.0   # the dc bench's window: it prints 0 outside it
R4_RUNS_MAX = 6              # dc runs the R4 choice may take
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class SizingError(RuntimeError):
    """A sizing that cannot go on: a simulation that failed, or a design file that does not hold a bandgap."""


class SizingRefused(SizingError):
    """A set of counts whose simulated box TC at tt is above 20 ppm/C on a model set: nothing is written."""


# ---- the hand side --------------------------------------------------------------------------------------------

def thermal_voltage(temp_c: float) -> float:
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def hand_vref(vbe1: float, temp_c: float, k: int, n: int, r1: float, r2: float, r4: float) -> float:
    """Equation (3): Vref = (VBE1 / R1 + VT k ln(kN) / R2) R4, in V (resistances in any one unit)."""
    return (vbe1 / r1 + thermal_voltage(temp_c) * k * math.log(k * n) / r2) * r4


def box_tc_ppm(temps: list[float], values: list[float]) -> float:
    """Box TC: (max - min) / (mean x span of temps) x 1e6, in ppm/C."""
    if len(temps) != len(values) or len(values) < 2:
        raise ValueError(f"box TC: {len(temps)} temperatures and {len(values)} values; allowed: two or more pairs")
    span = max(temps) - min(temps)
    mean = sum(values) / len(values)
    if span <= 0 or mean <= 0:
        raise ValueError(f"box TC: temperature span {span} C and mean {mean}; allowed: both above zero")
    return (max(values) - min(values)) / (mean * span) * 1e6


def r2_segments(i1_ua: float, k: int, n: int, r_segment: float) -> tuple[float, int]:
    """R2 = VT ln(kN) / I1 at 27 C in ohms, and its count rounded to the nearest even whole number >= 12 (even, so
    that the string's one odd count, which its common-centroid row allows, is left to R1 or R4A)."""
    r2 = thermal_voltage(27.0) * math.log(k * n) / (i1_ua * 1e-6)
    count = max(R2_MIN_SEGMENTS, 2 * round(r2 / r_segment / 2))
    return r2, count


@dataclass(frozen=True)
class Sweep:
    """One model set's `.dc temp` of the core loop: VBE1 and dVBE = VBE1 - VBE2 (V) at each temperature (C)."""
    model_set: str
    temps: tuple[float, ...]
    vbe1: tuple[float, ...]
    dvbe: tuple[float, ...]

    def vref(self, k: int, n1: int, n2: int, n4: int) -> list[float]:
        """Equation (3) on the sweep, every resistor of the same segment: (n4/n1) VBE1 + k (n4/n2) dVBE, in V."""
        return [n4 / n1 * a + k * n4 / n2 * b for a, b in zip(self.vbe1, self.dvbe)]

    def tc(self, k: int, n1: int, n2: int) -> float:
        """Box TC (ppm/C) of Vref for R1 = n1 segments; R4 only scales Vref and does not enter it."""
        return box_tc_ppm(list(self.temps), self.vref(k, n1, n2, 1))

    def zero_tc_r1(self, k: int, n2: int) -> float:
        """The R1 count (a real number) at which the least-squares slope of Vref is zero."""
        t = self.temps
        mt = sum(t) / len(t)

        def slope(y):
            my = sum(y) / len(y)
            return sum((a - mt) * (b - my) for a, b in zip(t, y)) / sum((a - mt) ** 2 for a in t)
        return -slope(self.vbe1) / (k / n2 * slope(self.dvbe))

    def at(self, temp_c: float) -> int:
        for i, t in enumerate(self.temps):
            if abs(t - temp_c) < 1e-6:
                return i
        raise SizingError(f"sweep {self.model_set}: no point at {temp_c} C")


@dataclass(frozen=True)
class R1Choice:
    n1: int
    tc: dict[str, float]              # hand box TC (ppm/C) of the chosen count on each model set
    zero_tc: dict[str, float]         # the R1 count of zero slope on each set
    window: tuple[int, ...]           # the counts whose box TC is within 40 ppm/C on every set


def choose_r1(sweeps: list[Sweep], k: int, n2: int) -> R1Choice:
    """The R1 count in the window of counts within tc_box's 40 ppm/C on every model set, with the lowest worse TC
    of the sets (ties: the lower sum, then the smaller count). The sets may be given in any order."""
    if not sweeps:
        raise SizingError("choose R1: no sweep given")
    zero = {s.model_set: s.zero_tc_r1(k, n2) for s in sweeps}
    low = max(1, math.floor(min(zero.values())) - 6)
    high = math.ceil(max(zero.values())) + 6
    table = {n1: {s.model_set: s.tc(k, n1, n2) for s in sweeps} for n1 in range(low, high + 1)}
    window = tuple(n1 for n1, tcs in table.items() if max(tcs.values()) <= TC_ROW_MAX)
    if not window:
        raise SizingError(f"no R1 count from {low} to {high} keeps the box TC within {TC_ROW_MAX} ppm/C on every "
                          f"model set (zero-TC counts: " + ", ".join(f"{m} {v:.2f}" for m, v in sorted(zero.items()))
                          + ")")
    best = min(window, key=lambda n1: (round(max(table[n1].values()), 9), round(sum(table[n1].values()), 9), n1))
    return R1Choice(best, table[best], zero, window)


def refuse_above(tc_by_set: dict[str, float], limit: float = TC_WRITE_MAX) -> None:
    """Raise SizingRefused when the simulated box TC at tt exceeds the limit on any model set."""
    over = {m: v for m, v in tc_by_set.items() if not v <= limit}
    if over:
        raise SizingRefused("simulated box TC at tt above " f"{limit} ppm/C on " + ", ".join(
            f"{m} ({v:.2f} ppm/C)" for m, v in sorted(over.items())) + "; designs/bandgap.toml is left as it was")


def odd_others(others: dict[str, int]) -> int:
    """How many of the other resistors' counts are odd; more than one breaks the string's fold."""
    odd = sum(c % 2 for c in others.values())
    if odd > 1:
        raise SizingError(f"counts {others} hold {odd} odd counts; allowed: at most one in the string")
    return odd


def r4_parts(n4: int, vref_target: float, vbiasl_target: float, odd: int) -> tuple[int, int] | None:
    """R4A and R4B for R4 = n4 segments: R4B nearest the VBIASL tap (ties: the smaller R4B), the string keeping at
    most one odd count (odd: the other resistors' odd counts); None when no split keeps it."""
    splits = [(round(abs(n4b / n4 * vref_target - vbiasl_target), 9), n4b) for n4b in range(1, n4)
              if odd + (n4 - n4b) % 2 + n4b % 2 <= 1]
    if not splits:
        return None
    n4b = min(splits)[1]
    return n4 - n4b, n4b


def r4_split(vref_per_r4_segment: float, vref_target: float, vbiasl_target: float,
             others: dict[str, int]) -> tuple[int, int]:
    """R4A and R4B counts: R4 = R4A + R4B nearest to vref_target / vref_per_r4_segment, R4B nearest to the VBIASL
    tap, with at most one odd count in the whole string (others: the other resistors' counts)."""
    odd = odd_others(others)
    ideal = vref_target / vref_per_r4_segment
    best = None
    for n4 in range(max(2, math.floor(ideal) - 2), math.ceil(ideal) + 3):
        parts = r4_parts(n4, vref_target, vbiasl_target, odd)
        if parts is None:
            continue
        key = (round(abs(n4 * vref_per_r4_segment - vref_target), 9),
               round(abs(parts[1] / n4 * vref_target - vbiasl_target), 9), n4)
        if best is None or key < best[0]:
            best = (key, *parts)
    return best[1], best[2]


# ---- R4 from the block's simulated Vref -----------------------------------------------------------------------

def block_vref_mv(figs: dict[str, float], where: str) -> float:
    """The dc bench's vref_mv; missing, not a number or outside the bench's window fails."""
    if "vref_mv" not in figs:
        raise SizingError(f"the block's dc bench printed no vref_mv for {where}")
    v = figs["vref_mv"]
    if not (isinstance(v, (int, float)) and math.isfinite(v) and VREF_MV_MIN <= v <= VREF_MV_MAX):
        raise SizingError(f"the block's dc bench for {where}: vref_mv = {v!r}; allowed: {VREF_MV_MIN:.0f} to "
                          f"{VREF_MV_MAX:.0f} mV (the bench prints 0 for a point it could not reach)")
    return float(v)


def nearest_r4(vref_mv: dict[int, float], target_mv: float) -> int:
    """The R4 count whose simulated Vref (mV) is nearest the target; on a tie, the smaller count."""
    if not vref_mv:
        raise SizingError("choose R4: no simulated Vref given")
    return min(vref_mv, key=lambda n4: (round(abs(vref_mv[n4] - target_mv), 6), n4))


def search_r4(run: Callable[[int], dict[str, float]], hand_n4: int, step: int, target_mv: float,
              runs_max: int = R4_RUNS_MAX) -> tuple[int, dict[int, float]]:
    """The R4 count, a multiple of step, whose Vref on the block's dc bench (run(n4): its figures) is nearest
    target_mv, and the Vref (mV) of each count run. Vref rises with R4, nearly in proportion: the hand count's run
    gives the estimate, and a count whose neighbour towards the target has run and lies further is the nearest."""
    vref: dict[int, float] = {}

    def sim(n4: int) -> float:
        if n4 not in vref:
            if len(vref) >= runs_max:
                raise SizingError(f"choose R4: no count settled nearest {target_mv:.0f} mV in {runs_max} runs ("
                                  + ", ".join(f"R4 {c} {v:.2f} mV" for c, v in sorted(vref.items())) + ")")
            vref[n4] = block_vref_mv(run(n4), f"R4 {n4}")
        return vref[n4]

    estimate = hand_n4 * target_mv / sim(hand_n4)
    sim(max(2, step * round(estimate / step)))
    while True:
        ordered = sorted(vref.items())
        # check Vref rises with R4
        for (c0, v0), (c1, v1) in zip(ordered, ordered[1:]):
            if not v1 > v0:
                raise SizingError(f"choose R4: simulated Vref does not rise with R4: R4 {c0} {v0:.2f} mV, "
                                  f"R4 {c1} {v1:.2f} mV")
        best = nearest_r4(vref, target_mv)
        if vref[best] == target_mv:
            return best, vref
        toward = best + step if vref[best] < target_mv else best - step
        if toward < 2 or toward in vref:
            return best, vref
        sim(toward)


def file_lines(design: Path, resistors: tuple[str, ...], held: dict[str, int], chosen: dict[str, int],
               hand_mv: float, sim_mv: dict[str, float], chosen_sim_mv: float) -> list[str]:
    """The design file's counts with their hand and simulated Vref, and a line for each resistor whose count
    differs from the choice (sim_mv: Vref of the file's counts by model set, the specification's first)."""
    lines = [f"size: {design} holds " + ", ".join(f"{r} {held[r]}" for r in resistors)
             + f"; Vref at tt, 27 C, 1.8 V: hand (equation 3) {hand_mv:.2f} mV, the block's schematic "
             + ", ".join(f"{v:.2f} mV ({m})" for m, v in sim_mv.items())]
    for r in resistors:
        if held[r] != chosen[r]:
            lines.append(f"size: {r} differs from the choice: {design} holds {held[r]}, the script chooses "
                         f"{chosen[r]}; simulated Vref ({SPEC_SET}) {sim_mv[SPEC_SET]:.2f} mV with the file's "
                         f"counts, {chosen_sim_mv:.2f} mV with the script's")
    return lines


# ---- the design file ------------------------------------------------------------------------------------------

def load_bandgap(path: Path) -> Bandgap:
    try:
        cells = designs.load(path)
    except ValueError as err:
        raise SizingError(f"design file: {err}") from None
    blocks = [c for c in cells if isinstance(c, Bandgap)]
    if len(blocks) != 1:
        raise SizingError(f"design file: {path} holds {len(blocks)} bandgap blocks; allowed: exactly one")
    return blocks[0]


def write_segments(path: Path, bandgap: Bandgap, counts: dict[str, int]) -> None:
    """Replace the `segments = [...]` line of the string's table, and the comment lines directly above it that
    begin with `# segments`, in the design file."""
    text = Path(path).read_text()
    table = re.search(r"^\[%s\]\n(.*?)(?=^\[|\Z)" % re.escape(bandgap.res.name), text, re.M | re.S)
    if not table:
        raise SizingError(f"design file: {path} has no table [{bandgap.res.name}]")
    body = table.group(1)
    seg = re.search(r"^(# segments.*\n(# .*\n)*)?segments = \[.*\]\n", body, re.M)
    if not seg:
        raise SizingError(f"design file: [{bandgap.res.name}] of {path} has no `segments = [...]` line")
    counts = {**bandgap.segments, **counts}          # R5, the PTAT loop's, is carried over as the file holds it
    values = ", ".join(str(counts[r]) for r in bandgap.res.resistors)
    line = ("# segments written by python -m pigment_ring size (make size); doc/bandgap.md gives its figures\n"
            f"segments = [{values}]\n")
    new_body = body[:seg.start()] + line + body[seg.end():]
    Path(path).write_text(text[:table.start(1)] + new_body + text[table.end(1):])
    data = tomllib.loads(Path(path).read_text())          # the file must still read, with the counts written
    if data[bandgap.res.name]["segments"] != [counts[r] for r in bandgap.res.resistors]:
        raise SizingError(f"design file: {path} did not take the counts {counts}")


# ---- the simulations ------------------------------------------------------------------------------------------

def models_line(model_set: str, corner: str = "tt") -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set: the kit's model libraries are found through it")
    path = Path(root) / "sky130A" / MODEL_SETS[model_set]
    if not path.is_file():
        raise SizingError(f"the kit's model library is missing: {path}")
    return f".lib {path} {corner}"


def run_deck(folder: Path, text: str) -> str:
    """Run one ngspice deck in its own folder; return stdout. A non-zero exit or an error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"^\s*Error", proc.stdout + proc.stderr, re.M):
        raise SizingError(f"ngspice failed in {folder}: see {folder / 'run.log'}")
    return proc.stdout


def read_wrdata(path: Path, columns: int) -> list[list[float]]:
    """wrdata's table: for each row, the temperature and then each vector's value."""
    if not path.is_file():
        raise SizingError(f"ngspice wrote no data at {path}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise SizingError(f"{path}: an unparsed line: {line!r}") from None
        if len(values) != 2 * columns:
            raise SizingError(f"{path}: {len(values)} numbers on a line; expected {2 * columns}")
        rows.append([values[0]] + values[1::2])
    if len(rows) != 106:
        raise SizingError(f"{path}: {len(rows)} temperature points; expected 106 (-20 to 85 C in 1 C steps)")
    return rows


def figures(stdout: str) -> dict[str, float]:
    out = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def segment_ohms(run_dir: Path, bandgap: Bandgap) -> float:
    """One segment of the string at tt, 27 C on the specification's model set, carrying 1 uA."""
    res = bandgap.res
    text = "\n".join([f"* one {res.device} segment, l = {res.l} um, at tt and 27 C (pigment_ring sizing)",
                      models_line(SPEC_SET), ".temp 27", f"XSEG s 0 0 {res.device} l={res.l}", "ISEG 0 s 1u",
                      ".control", "set num_threads=1", "op", "let r_segment_ohm = v(s) / 1u",
                      "print r_segment_ohm", ".endc", ".end", ""])
    f = figures(run_deck(run_dir / "segment", text))
    if "r_segment_ohm" not in f:
        raise SizingError("the segment run printed no r_segment_ohm")
    return f["r_segment_ohm"]


def core_deck(bandgap: Bandgap, model_set: str, out: str, n2: int, counts: dict[str, int] | None) -> str:
    chains = []
    if counts:
        chains = [("R1", "va", "0", counts["R1"]), ("R2", "vb", "ve2", counts["R2"]),
                  ("R3", "vb", "0", counts["R3"]), ("R4", "vref", "0", counts["R4"])]
    title = "core sweep" if counts is None else "core with the chosen counts"
    return render("sizing_core.spice.j2", title=title, pnp=bandgap.pnp.device, n=bandgap.n, k=bandgap.k, n2=n2,
                  device=bandgap.res.device, l=bandgap.res.l, models=models_line(model_set), out=out,
                  counts=counts, chains=chains)


def sweep(run_dir: Path, bandgap: Bandgap, model_set: str, n2: int) -> Sweep:
    """The core's `.dc temp` with an ideal amplifier, Q1 fed k times the current of R2 and Q2, so that Q1's VBE is
    taken at its real, resistor-set current (Q1 carries k I1 whatever R1 is, since R3 = k R1)."""
    folder = run_dir / f"sweep_{model_set}"
    run_deck(folder, core_deck(bandgap, model_set, "sweep.txt", n2, None))
    rows = read_wrdata(folder / "sweep.txt", 3)
    return Sweep(model_set, tuple(r[0] for r in rows), tuple(r[1] for r in rows),
                 tuple(r[1] - r[2] for r in rows))


def core_check(run_dir: Path, bandgap: Bandgap, model_set: str, counts: dict[str, int]) -> tuple[float, float]:
    """The ideal-amplifier core with the chosen counts: Vref at 27 C (V) and its box TC (ppm/C)."""
    folder = run_dir / f"core_{model_set}"
    c = {"R1": counts["R1"], "R2": counts["R2"], "R3": counts["R3"], "R4": counts["R4A"] + counts["R4B"]}
    run_deck(folder, core_deck(bandgap, model_set, "core.txt", c["R2"], c))
    rows = read_wrdata(folder / "core.txt", 3)
    temps, vref = [r[0] for r in rows], [r[3] for r in rows]
    return vref[temps.index(27.0)], box_tc_ppm(temps, vref)


def block_check(run_dir: Path, root: Path, netlist: str, model_set: str, bench: str, corner: str = "tt",
                vdd: float = 1.8) -> dict[str, float]:
    """One of the block's own benches (benches/bandgap/BENCH.sp) on its schematic at a corner, 27 C and VDD."""
    folder = run_dir / f"block_{bench}_{model_set}_{corner}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bandgap.spice").write_text(netlist)
    deck = bench_text(root, root / "benches" / "bandgap" / f"{bench}.sp")
    text = "\n".join([f"* benches/bandgap/{bench}.sp on the bandgap's schematic, {corner}, 27 C, {vdd} V "
                      f"(pigment_ring sizing)", models_line(model_set, corner), ".temp 27", f".param vdd={vdd}",
                      ".include bandgap.spice", deck])
    return figures(run_deck(folder, text))


CORNERS = ("tt", "ss", "ff", "sf", "fs")
TC_VDD = (1.62, 1.8, 1.98)


def worst_tc(points: dict[tuple[str, float], dict[str, float]]) -> tuple[tuple[str, float], float]:
    """The point with the greatest tc_ppm; a point that printed none, or not a number, counts as failing
    (1e6 ppm/C)."""
    if not points:
        raise SizingError("no temp bench point to judge")
    tcs = {p: f["tc_ppm"] if math.isfinite(f.get("tc_ppm", math.nan)) else 1e6 for p, f in points.items()}
    where = max(tcs, key=lambda p: (tcs[p], p))
    return where, tcs[where]


def kit_library_tc(root: Path, design: Path, run_dir: Path, workers: int = 2) -> list[str]:
    """Stand-in of the tool: row own:res-xhigh-po-tc: benches/bandgap/temp.sp on the block's schematic with the
    kit's sky130.lib.spice (whose res_xhigh_po has its temperature coefficient) at every corner and VDD of tc_box.
    Raises SizingError when a point exceeds tc_box's 40 ppm/C or prints no figure."""
    bandgap = load_bandgap(design)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    netlist = bandgap.netlist()
    pts = [(c, v) for c in CORNERS for v in TC_VDD]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(pts, pool.map(lambda p: block_check(run_dir, root, netlist, SPEC_SET, "temp", *p), pts)))
    return kit_tc_verdict(results)


def kit_tc_verdict(results: dict[tuple[str, float], dict[str, float]]) -> list[str]:
    """The report of tc-kit-lib: one line a point and the worst against tc_box's limit. Raises SizingError when
    the worst point exceeds 40 ppm/C or a point printed no tc_ppm."""
    lines = [f"tc-kit-lib: {c} {v} V: tc_ppm = {f.get('tc_ppm', float('nan')):.3f}, "
             f"dvbe_slope_err_pct = {f.get('dvbe_slope_err_pct', float('nan')):.3f}" for (c, v), f in results.items()]
    where, tc = worst_tc(results)
    verdict = "met" if tc <= TC_ROW_MAX else "missed"
    missing = [p for p, f in results.items() if "tc_ppm" not in f]
    lines.append(f"tc-kit-lib: tc_box on {SPEC_SET}, {verdict}: worst {tc:.3f} ppm/C (at most {TC_ROW_MAX:.0f}) at "
                 f"{where[0]} {where[1]} V; {len(results)} points"
                 + (f"; no tc_ppm printed at {', '.join(f'{c} {v} V' for c, v in missing)}" if missing else ""))
    if tc > TC_ROW_MAX:
        raise SizingError("\n".join(lines))
    return lines


def sweeps_tc(sweeps: list[Sweep], model_set: str, k: int, n1: int, n2: int) -> float:
    return next(s for s in sweeps if s.model_set == model_set).tc(k, n1, n2)


@dataclass
class Report:
    lines: list[str]
    counts: dict[str, int]
    written: bool
    refused: str = ""          # why nothing was written (SizingRefused), or empty


def size(root: Path, design: Path, run_dir: Path, workers: int = 2, write: bool = True) -> Report:
    bandgap = load_bandgap(design)
    k, n = bandgap.k, bandgap.n
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    lines = [f"size: bandgap of {design}: k = {k}, N = {n}, I1 = {bandgap.i1_ua} uA at 27 C, "
             f"segments {bandgap.res.device} l = {bandgap.res.l} um"]
    lines.append("size: pnp_array " + bandgap.pnp.name + f": a {bandgap.pnp.tile} x {bandgap.pnp.tile} tile with Q1 "
                 f"at its centre, the {n} Q2 units and {bandgap.pnp.tile ** 2 - 1 - n} dummies round it, "
                 f"{bandgap.pnp.dummy_rings} outer ring(s) of dummies; rows from the bottom (1 Q1, 2 Q2, D dummy): "
                 + " / ".join(bandgap.pnp.row_patterns))
    r_seg = segment_ohms(run_dir, bandgap)
    r2, n2 = r2_segments(bandgap.i1_ua, k, n, r_seg)
    lines.append(f"size: one segment {r_seg / 1e3:.3f} kOhm (tt, 27 C, {SPEC_SET}); R2 = VT ln(kN) / I1 = "
                 f"{r2 / 1e3:.1f} kOhm = {r2 / r_seg:.2f} segments, rounded first to {n2}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(lambda m: sweep(run_dir, bandgap, m, n2), MODEL_SETS))
    choice = choose_r1(sweeps, k, n2)
    spec = next(s for s in sweeps if s.model_set == SPEC_SET)
    vbe1 = spec.vbe1[spec.at(27.0)]
    lines.append("size: zero-TC R1 count (equation 3 on the sweep): " + ", ".join(
        f"{m} {v:.2f}" for m, v in choice.zero_tc.items()) + f"; counts within {TC_ROW_MAX:.0f} ppm/C on both sets: "
        + ", ".join(map(str, choice.window)))

    def counts_for(n1: int) -> dict[str, int]:
        per_r4 = hand_vref(vbe1, 27.0, k, n, n1, n2, 1)      # Vref for one segment of R4 (equation 3)
        carried = {r: c for r, c in bandgap.segments.items() if r not in ("R1", "R2", "R3", "R4A", "R4B")}
        n4a, n4b = r4_split(per_r4, bandgap.vref_target_mv / 1e3, bandgap.vbiasl_target_mv / 1e3,
                            {"R1": n1, "R2": n2, "R3": k * n1, **carried})
        return {"R1": n1, "R2": n2, "R3": k * n1, "R4A": n4a, "R4B": n4b, **carried}

    def block_of(c: dict[str, int]) -> Bandgap:
        return dataclasses.replace(bandgap, res=dataclasses.replace(
            bandgap.res, segments=tuple(c[r] for r in bandgap.res.resistors)))

    # the window and one count past each end: the block's amplifier and mirrors may move the optimum a little
    candidates = {n1: counts_for(n1) for n1 in range(choice.window[0] - 1, choice.window[-1] + 2)}
    jobs = [(what, n1, m) for n1 in candidates for m in MODEL_SETS for what in ("core", "temp", "dc")]

    def job(j):
        what, n1, m = j
        folder = run_dir / f"R1_{n1}"
        if what == "core":
            return core_check(folder, bandgap, m, candidates[n1])
        return block_check(folder, root, block_of(candidates[n1]).netlist(), m, what)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(job, jobs)))
    for j, r in results.items():
        if j[0] == "temp" and "tc_ppm" not in r:
            raise SizingError(f"the block's temp bench printed no tc_ppm for R1 {j[1]} on {j[2]}")
        if j[0] == "dc" and "vref_mv" not in r:
            raise SizingError(f"the block's dc bench printed no vref_mv for R1 {j[1]} on {j[2]}")
    block_tc = {n1: {m: results[("temp", n1, m)]["tc_ppm"] for m in MODEL_SETS} for n1 in candidates}
    lines.append("size: box TC at tt, -20 to 85 C, 1.8 V (ppm/C) of each count in the window: hand (equation 3 on "
                 "the sweep) / ngspice, ideal-amplifier core / ngspice, the block's schematic")
    for n1 in candidates:
        lines.append(f"  R1 {n1}, R3 {k * n1}, R4 {candidates[n1]['R4A']} + {candidates[n1]['R4B']}: " + "; ".join(
            f"{m} {sweeps_tc(sweeps, m, k, n1, n2):.2f} / {results[('core', n1, m)][1]:.2f} / "
            f"{block_tc[n1][m]:.2f}" for m in MODEL_SETS))
    n1 = min(candidates, key=lambda c: (round(max(block_tc[c].values()), 9), round(sum(block_tc[c].values()), 9), c))
    ranked = candidates[n1]
    core_tc = {m: results[("core", n1, m)][1] for m in MODEL_SETS}
    vref_t, vbiasl_t = bandgap.vref_target_mv / 1e3, bandgap.vbiasl_target_mv / 1e3
    odd = odd_others({r: c for r, c in ranked.items() if r not in ("R4A", "R4B")})
    step = 2 if odd else 1
    hand_n4 = ranked["R4A"] + ranked["R4B"]
    dc_runs = {(tuple(ranked[r] for r in bandgap.res.resistors), m): results[("dc", n1, m)] for m in MODEL_SETS}

    def with_r4(n4: int) -> dict[str, int]:
        parts = r4_parts(n4, vref_t, vbiasl_t, odd)
        if parts is None:
            raise SizingError(f"R4 {n4}: no R4A + R4B split keeps at most one odd count in the string")
        return {**ranked, "R4A": parts[0], "R4B": parts[1]}

    def dc_of(c: dict[str, int], m: str, folder: str) -> dict[str, float]:
        key = (tuple(c[r] for r in bandgap.res.resistors), m)
        if key not in dc_runs:
            dc_runs[key] = block_check(run_dir / folder, root, block_of(c).netlist(), m, "dc")
        return dc_runs[key]

    n4, sim_r4 = search_r4(lambda c: dc_of(with_r4(c), SPEC_SET, f"R4_{c}"), hand_n4, step,
                           bandgap.vref_target_mv)
    counts = with_r4(n4)
    held = dict(bandgap.segments)

    # run the chosen and the file's counts
    jobs: dict = {}
    for c, folder in ((counts, f"R4_{n4}"), (held, "file")):
        for m in MODEL_SETS:
            key = (tuple(c[r] for r in bandgap.res.resistors), m)
            if key not in dc_runs and key not in jobs:
                jobs[key] = ("dc", c, m, folder)
    if n4 != hand_n4:
        jobs.update({("core", m): ("core", counts, m, f"R4_{n4}") for m in MODEL_SETS})

    def check_run(j):
        what, c, m, folder = j
        if what == "core":
            return core_check(run_dir / folder, bandgap, m, c)
        return block_check(run_dir / folder, root, block_of(c).netlist(), m, "dc")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = dict(zip(jobs, pool.map(check_run, jobs.values())))
    dc_runs.update({key: r for key, r in done.items() if jobs[key][0] == "dc"})
    core_at = {m: done[("core", m)] if n4 != hand_n4 else results[("core", n1, m)] for m in MODEL_SETS}
    block_mv = {m: block_vref_mv(dc_of(counts, m, ""), f"the chosen counts on {m}") for m in MODEL_SETS}
    held_mv = {m: block_vref_mv(dc_of(held, m, ""), f"the counts of {design} on {m}") for m in MODEL_SETS}

    lines.append(f"size: chosen R1 {n1} (R3 = k R1 {k * n1}): the lowest worse block TC of the two model sets")
    parity = (f"even, {next(r for r, c in ranked.items() if r not in ('R4A', 'R4B') and c % 2)} being the string's "
              "one odd count" if odd else "any count")
    lines.append(f"size: R4 = R4A + R4B: equation (3) gives {hand_n4} segments for {bandgap.vref_target_mv:.0f} mV; "
                 f"the script takes the count ({parity}) whose Vref on the block's schematic ({SPEC_SET}) is nearest "
                 f"{bandgap.vref_target_mv:.0f} mV. Vref at tt, 27 C, 1.8 V (mV), hand (equation 3) / simulated:")
    for c in sorted(sim_r4):
        cc = with_r4(c)
        lines.append(f"  R4 {c} = {cc['R4A']} + {cc['R4B']}: {hand_vref(vbe1, 27.0, k, n, n1, n2, c) * 1e3:.2f} / "
                     f"{sim_r4[c]:.2f}")
    lines.append(f"size: chosen R4 = R4A + R4B = {counts['R4A']} + {counts['R4B']} = {n4} segments, simulated Vref "
                 f"{block_mv[SPEC_SET]:.2f} mV, the nearest {bandgap.vref_target_mv:.0f} mV; VBIASL tap at "
                 f"{counts['R4B'] / n4 * block_mv[SPEC_SET]:.0f} mV")
    hand = hand_vref(vbe1, 27.0, k, n, n1, n2, n4)
    lines.append("size: Vref at tt, 27 C, 1.8 V (mV) of the chosen counts:")
    lines.append(f"  hand, equation (3) with VT ln(kN), these counts and VBE1 = {vbe1 * 1e3:.2f} mV of the sweep "
                 f"({SPEC_SET}): {hand * 1e3:.2f}")
    for m in MODEL_SETS:
        dc = dc_of(counts, m, "")
        lines.append(f"  ngspice, {m}: ideal-amplifier core {core_at[m][0] * 1e3:.2f}; the block's "
                     f"schematic {block_mv[m]:.2f} (hand - block {hand * 1e3 - block_mv[m]:+.2f} mV, "
                     f"{(hand * 1e3 / block_mv[m] - 1) * 100:+.2f} %), supply {dc.get('idd_ua', float('nan')):.3f} uA")
    lines.append("size: box TC at tt of the chosen counts (ppm/C"
                 + (f"; with R4 {hand_n4}, as ranked: R4 scales the core's Vref, not its TC" if n4 != hand_n4 else "")
                 + "): " + "; ".join(
        f"{m}: hand {sweeps_tc(sweeps, m, k, n1, n2):.2f}, ideal-amplifier core {core_tc[m]:.2f}, the block's "
        f"schematic {block_tc[n1][m]:.2f}" for m in MODEL_SETS))
    held_hand = hand_vref(vbe1, 27.0, k, n, held["R1"], held["R2"], held["R4A"] + held["R4B"])
    lines += file_lines(design, bandgap.res.resistors, held, counts, held_hand * 1e3,
                        held_mv, block_mv[SPEC_SET])
    sim_tc = {m: max(core_tc[m], block_tc[n1][m]) for m in MODEL_SETS}
    try:
        refuse_above(sim_tc)
    except SizingRefused as err:
        return Report(lines, counts, False, str(err))
    if write:
        write_segments(design, bandgap, counts)
        lines.append(f"size: wrote segments {[counts[r] for r in bandgap.res.resistors]} "
                     f"({', '.join(bandgap.res.resistors)}) into {design}")
    return Report(lines, counts, write)
