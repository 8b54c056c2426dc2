"""The bandgap's datasheet page from a signoff run."""
from __future__ import annotations

import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import mc, spec_table, veriloga
from .sizing import SizingError, load_bandgap
from .veriloga import Row

PAGE = "bandgap.md"
LAYOUT_PNG = "bandgap_layout.png"
TYPICAL = {"temp": 27.0, "vdd": 1.8}
MC_SAMPLES = 500
PINS = {
    "VDD": ("supply", "the supply"),
    "VSS": ("supply", "ground"),
    "VREF": ("out", "the reference voltage, through the string's R4 with the filter across it: load it only with a "
                    "high-impedance input (a buffer's or a comparator's gate)"),
    "IPTAT": ("out", "the PTAT current, sourced into your load to VSS (the benches use a diode-connected nfet_01v8 "
                     "of 2/1 um)"),
    "VBIASU": ("test", "the amplifier's output, the mirrors' gates: leave it open or route it to a probe pad"),
    "VBIASL": ("test", "the cascodes' gates, the tap between R4A and R4B: leave it open or route it to a probe pad"),
}
SECTIONS = {"noise": "Noise"}
IPTAT_FIGURES = (("iptat_ua", "IPTAT at 27 C", "uA"),
                 ("iptat_tc_ppm", "its temperature coefficient, (I(85 C) - I(-20 C)) / (I(27 C) x 105 C)", "ppm/C"))
VIEWS = ("views/bandgap.sym", "views/bandgap.lef", "views/bandgap.va")
WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


class DatasheetError(ValueError):
    """An input the page cannot be written from."""


@dataclass(frozen=True)
class Spec:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    own: bool
    attempts: int


@dataclass(frozen=True)
class Judged:
    spec: Spec
    figures: list[Row]
    verdict: str


def load_toml(path: Path, field: str) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{field}: {path} does not exist") from None
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{field}: {path} is not TOML: {err}") from None


def bound(row: dict, key: str, path: Path) -> float | None:
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"limits: row {row['name']} of {path}: {key} = {value!r} is not a finite number")
    return float(value)


def read_specs(limits: Path, config: Path) -> tuple[list[Spec], dict]:
    """The locked rows, then the configuration's own, and the limits file itself."""
    data = load_toml(limits, "limits")
    rows = [(r, limits, False) for r in data.get("spec", [])]
    rows += [(r, config, True) for r in load_toml(config, "config").get("spec", [])]
    specs = []
    for r, path, own in rows:
        for key in ("name", "about", "figure", "unit"):
            if not isinstance(r.get(key), str):
                raise DatasheetError(f"limits: a [[spec]] row of {path} ({r.get('name', 'no name')}) has no {key}")
        low, high = bound(r, "min", path), bound(r, "max", path)
        if low is None and high is None:
            raise DatasheetError(f"limits: row {r['name']} of {path} has neither min nor max")
        specs.append(Spec(r["name"], r["about"], r["figure"], r["unit"], low, high, bool(r.get("stretch")), own,
                          len(r.get("out_of_reach", []))))
    names = [s.name for s in specs]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise DatasheetError(f"limits: the rows {twice} are named twice in {limits} and {config}")
    return specs, data


def point(where: str) -> tuple[str, dict[str, float]]:
    """The corner and the key=value settings of a values.csv `where`."""
    words = where.replace(",", " ").split()
    keys = {}
    for w in words[1:]:
        key, eq, value = w.partition("=")
        if eq:
            try:
                keys[key] = float(value)
            except ValueError:
                raise DatasheetError(f"values: where {where!r}: {key} = {value!r} is not a number") from None
    return (words[0] if words else ""), keys


def typical(figures: list[Row]) -> Row | None:
    """The figure at tt, 27 C, 1.8 V, or at the row's tt point nearest to it, the lower setting on a tie."""
    def distance(f: Row) -> tuple[float, ...]:
        keys = point(f.where)[1]
        return tuple(x for k, t in TYPICAL.items()
                     for x in ((round(abs(keys[k] - t), 9), keys[k]) if k in keys else (0.0, 0.0)))
    tt = [f for f in figures if point(f.where)[0] == "tt"]
    return min(tt, key=distance) if tt else None


def inside(spec: Spec, value: float) -> bool:
    return (spec.low is None or value >= spec.low) and (spec.high is None or value <= spec.high)


def judge(spec: Spec, figures: list[Row]) -> Judged:
    if not figures:
        return Judged(spec, figures, "missing")
    word = "met" if all(inside(spec, f.value) for f in figures) else "missed"
    return Judged(spec, figures, f"{word} (stretch)" if spec.stretch else word)


def limit(spec: Spec) -> str:
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}"
    return f"at least {spec.low:g}" if spec.low is not None else f"at most {spec.high:g}"


def worst(spec: Spec, figures: list[Row]) -> Row:
    outside = [f for f in figures if not inside(spec, f.value)] or figures
    if spec.high is not None:
        return max(outside, key=lambda f: f.value)
    return min(outside, key=lambda f: f.value)


def judge_all(specs: list[Spec], values: dict[str, list[Row]], path: Path) -> list[Judged]:
    known = {s.name for s in specs}
    strangers = sorted(set(values) - known)
    if strangers:
        raise DatasheetError(f"values: {path} holds the rows {strangers}, which neither the limits nor the "
                             f"configuration holds")
    out = []
    for s in specs:
        figures = values.get(s.name, [])
        seen = set()
        for f in figures:
            if f.unit != s.unit:
                raise DatasheetError(f"values: {path}: row {s.name} at {f.where} has unit {f.unit!r}; allowed: "
                                     f"{s.unit!r} (the limits')")
            if f.where in seen:
                raise DatasheetError(f"values: {path}: row {s.name} has two figures at {f.where!r}")
            seen.add(f.where)
        out.append(judge(s, figures))
    return out


def check_table(judged: list[Judged], lines: list[spec_table.Line], table: Path, values: Path) -> None:
    """Each row's verdict from values.csv must be signoff's status in spec/table.md."""
    status = {ln.row: ln.status for ln in lines}
    for j in judged:
        name, theirs = j.spec.name, status.get(j.spec.name)
        if j.verdict == "missing":
            if theirs is not None:
                raise DatasheetError(f"table: {table} gives row {name} as {theirs!r}, but {values} holds no figure "
                                     f"of it")
        elif theirs is None:
            raise DatasheetError(f"table: {table} has no line of row {name}, whose {len(j.figures)} figures "
                                 f"{values} holds")
        elif theirs != j.verdict:
            w = worst(j.spec, j.figures)
            raise DatasheetError(f"row {name}: {values} gives {j.verdict} ({limit(j.spec)} {j.spec.unit}, worst "
                                 f"{w.value:g} at {w.where}), but {table} says {theirs!r}")


def read_report(path: Path) -> dict:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"report: {path} does not exist (a signoff run writes it)") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise DatasheetError(f"report: {path} is not JSON: {err}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"report: {path} holds a {type(data).__name__}; allowed: an object")
    for key in ("name", "verdict", "checks"):
        if key not in data:
            raise DatasheetError(f"report: {path} has no field {key!r}")
    if data["name"] != "bandgap":
        raise DatasheetError(f"report: {path}: name {data['name']!r}; allowed: 'bandgap'")
    checks = data["checks"]
    if not isinstance(checks, dict) or not checks:
        raise DatasheetError(f"report: {path}: field 'checks' is {checks!r}; allowed: an object of checks")
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise DatasheetError(f"report: {path}: field 'checks.{name}.status' is missing")
    return data


def git(root: Path, *args: str) -> str:
    try:
        proc = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not on PATH: the page names the commit it was made on") from None
    if proc.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} in {root} failed: {proc.stderr.strip()}")
    return proc.stdout.strip()


def num(value: float) -> str:
    return f"{value:.5g}"


def cells(figures: list[Row], low: float | None, high: float | None) -> tuple[str, str, str]:
    """Min, Typ and Max; a single figure once, in the column of its limit."""
    if not figures:
        return "", "", ""
    if len(figures) == 1:
        v = num(figures[0].value)
        if high is not None and low is None:
            return "", "", v
        if low is not None and high is None:
            return v, "", ""
        return "", v, ""
    t = typical(figures)
    return (num(min(f.value for f in figures)), num(t.value) if t else "", num(max(f.value for f in figures)))


def verdict_cell(j: Judged) -> str:
    if j.spec.attempts and j.verdict.startswith("missed"):
        count = WORDS[j.spec.attempts] if j.spec.attempts < len(WORDS) else str(j.spec.attempts)
        where = ", ".join(["doc/bandgap.md"] + ([SECTIONS[j.spec.name]] if j.spec.name in SECTIONS else []))
        return f"{j.verdict}, out of reach ({count} recorded attempts; {where})"
    return j.verdict


def cell(text: str) -> str:
    return text.replace("|", "\\|")


def header(run: Path, report: dict, report_path: Path, root: Path, run_commit: str | None = None,
           config: Path = Path("signoff/bandgap.toml")) -> list[str]:
    commit = git(root, "rev-parse", "--short", "HEAD")
    if git(root, "status", "--porcelain", "--untracked-files=no"):
        commit += " + uncommitted changes"
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    checks = ", ".join(f"{name} {c['status']}" for name, c in report["checks"].items())
    made = f" of the tree of commit {run_commit}" if run_commit else ""
    return ["# bandgap: datasheet", "",
            f"Generated by `python -m pigment_ring datasheet` (`make datasheet`) from `signoff run {config}`{made} "
            f"in `{run}` (report.json of {stamp}) on the working tree at commit {commit}. Do not edit this page: "
            f"run the generator again.", "",
            f"Signoff's verdict on the run: {report['verdict']} ({checks}).", ""]


def description(design: Path) -> list[str]:
    try:
        b = load_bandgap(design)
    except SizingError as err:
        raise DatasheetError(f"design: {err}") from None
    seg = b.segments
    try:
        string = (f"R1 {seg['R1']}, R2 {seg['R2']}, R3 {seg['R3']}, R4 {seg['R4A']} + {seg['R4B']} (R4A + R4B) "
                  f"and R5 {seg['R5']}")
    except KeyError as err:
        raise DatasheetError(f"design: {design} gives the string no resistor {err.args[0]}") from None
    f = b.filter
    return ["## What it is", "",
            "The cascode-mirror current-mode bandgap of *A CMOS Bandgap Reference Voltage Generator for a CMOS "
            "Active Pixel Sensor Imager* (Kim, Cho, Kim), section 2, redrawn for sky130A's 1.8 V devices. An "
            "amplifier holds Q1's emitter and the top of R2 equal, the cascoded PMOS mirrors carry a current I "
            "with a VBE part and a PTAT part, and branch 3 drives k I into R4:", "",
            f"    Vref = k I R4,   I = VBE1 / R3 + VT ln(kN) / R2,   R3 = k R1,   k = {b.k},   N = {b.n}", "",
            f"R1 to R5 are one res_xhigh_po string of {string} segments, so Vref rests on ratios of "
            f"segment counts. A start-up senses dVBE across R2 and pulls the mirrors' gates (VBIASU) towards VSS "
            f"until the core runs; it needs no clock and no precharge. A filter of {f.nx * f.ny} MIM units "
            f"({f.w:g} x {f.l:g} um) from VREF to VSS, across R4, low-passes Vref inside the block. A second, small "
            f"loop holds the top of R5 at Q1's emitter over Q3 ({b.pnp.n3} PNP units), so its current is VT over "
            f"a resistor of the string, PTAT; a 1:1 mirror sources it out of IPTAT.", ""], b.ports


def pins(ports: list[str], design: Path) -> list[str]:
    unknown = [p for p in ports if p not in PINS]
    if unknown:
        raise DatasheetError(f"design: the block's ports {unknown} of {design} have no line in the pins table; "
                             f"allowed: {', '.join(PINS)}")
    lines = ["## Pins", "", "| pin | direction | what |", "|---|---|---|"]
    lines += [f"| {p} | {PINS[p][0]} | {PINS[p][1]} |" for p in ports]
    return lines + ["", "The pins in this order are the subcircuit's, the symbol's and the model's.", ""]


def settings(rows: list[dict], key: str, limits: Path) -> list[float]:
    out = []
    for r in rows:
        v = r.get("at", {}).get(key, [])
        for x in v if isinstance(v, list) else [v]:
            if isinstance(x, bool) or not isinstance(x, (int, float)):
                raise DatasheetError(f"limits: row {r.get('name')} of {limits}: at.{key} holds {x!r}; allowed: "
                                     f"numbers")
            out.append(float(x))
    if not out:
        raise DatasheetError(f"limits: no row of {limits} sets at.{key}")
    return out


def conditions(data: dict, limits: Path) -> list[str]:
    rows = data.get("spec", [])
    vdd, temp = settings(rows, "vdd", limits), settings(rows, "temp", limits)
    corners = data.get("corner", [])
    process = [c["name"] for c in corners if "res" not in c and "cap" not in c]
    crossed: dict[str, list[str]] = {}
    for c in corners:
        if "res" in c or "cap" in c:
            crossed.setdefault(f"resistors {c.get('res', 'typical')}, capacitors {c.get('cap', 'typical')}",
                               []).append(c["name"])
    if not process:
        raise DatasheetError(f"limits: {limits} names no process corner ([[corner]] without res or cap)")
    rc = "; ".join(f"{k}: {', '.join(v)}" for k, v in crossed.items())
    return ["## Operating conditions", "",
            "Every row holds over these, unless its conditions name fewer.", "",
            "| condition | range |", "|---|---|",
            f"| VDD | {min(vdd):g} to {max(vdd):g} V |",
            f"| temperature | {min(temp):g} to {max(temp):g} C |",
            f"| process | {', '.join(process)} |",
            "| passives | typical" + (f"; the rows ending in _rc cross them with the process ({rc})" if rc else "")
            + " |", ""]


def characteristics(judged: list[Judged], values: Path) -> list[str]:
    lines = ["## Electrical characteristics", "",
             f"Min and Max are the least and the greatest figure over every point the run judged ({values}); Typ "
             f"is the figure at tt, 27 C, 1.8 V, or at the row's tt point nearest to it. A row of one figure shows "
             f"it once, under its limit. A row is met when every point is within its limit; stretch rows are the "
             f"specification's goals beyond the binding rows, and rows marked own are the project's "
             f"(signoff/bandgap.toml).", "",
             "| row | conditions | Min | Typ | Max | limit | unit | verdict |", "|---|---|---|---|---|---|---|---|"]
    for j in judged:
        low, typ, high = cells(j.figures, j.spec.low, j.spec.high)
        name = f"{j.spec.name} (own)" if j.spec.own else j.spec.name
        lines.append(f"| {name} | {cell(j.spec.about)} | {low} | {typ} | {high} | {limit(j.spec)} | "
                     f"{j.spec.unit} | {verdict_cell(j)} |")
    missing = [j.spec.name for j in judged if j.verdict == "missing"]
    if missing:
        lines += ["", f"The run holds no figure of {', '.join(missing)}: they are missing, not met."]
    return lines + [""]


def iptat(judged: list[Judged], run: Path, folder: Path | None = None) -> list[str]:
    lines = ["## IPTAT", ""]
    rows = [j.spec.name for j in judged if j.spec.figure.startswith("iptat.") and j.figures]
    if rows:
        return lines + [f"IPTAT's figures are the rows {', '.join(rows)} of Electrical characteristics.", ""]
    folder = folder or run / "spec" / "iptat"
    if not folder.is_dir():
        return lines + [f"The run holds no IPTAT figures: the iptat bench has no row, and {folder} does not exist. "
                        "doc/bandgap.md (PTAT output IPTAT) gives them at each corner.", ""]
    points = [d for d in sorted(folder.iterdir()) if d.is_dir()]
    if not points:
        raise DatasheetError(f"iptat: {folder} holds no point folder")
    figures: dict[str, list[Row]] = {name: [] for name, _, _ in IPTAT_FIGURES}
    for d in points:
        log = d / "run.log"
        try:
            found = veriloga.read_log(log, tuple(figures))
        except veriloga.ModelError as err:
            raise DatasheetError(f"iptat: {err}") from None
        if not found["iptat_ua"] > 0:
            raise DatasheetError(f"iptat: {log}: iptat_ua = {found['iptat_ua']:g}; allowed: above 0 (0 is the "
                                 f"bench's failed check)")
        where = re.sub(r"_(temp|vdd)_", r" \1=", d.name)
        for name, _, unit in IPTAT_FIGURES:
            figures[name].append(Row(where, found[name], unit))
    count = f"{len(points)} point" + ("s" if len(points) > 1 else "")
    lines += [f"From the iptat bench's {count} in {folder} (each sweeps -20 to 85 C; the bench has no row). "
              f"IPTAT is sourced into the bench's diode-connected nfet_01v8.", "",
              "| figure | Min | Typ | Max | unit |", "|---|---|---|---|---|"]
    for name, what, unit in IPTAT_FIGURES:
        low, typ, high = cells(figures[name], None, None)
        lines.append(f"| {what} | {low} | {typ} | {high} | {unit} |")
    return lines + [""]


def mismatch(mc_dir: Path | None) -> list[str]:
    lines = ["## Mismatch", "",
             "At 40 fixed-seed samples, tt, 27 C, 1.8 V, sigma/mean of Vref is the row mismatch_sigma of Electrical "
             "characteristics.", ""]
    if mc_dir is None or not mc_dir.exists():
        return lines + [f"make mc was not given (no {mc_dir}): `make mc` draws {MC_SAMPLES} samples of the "
                        f"extracted block, and `make datasheet` then adds them here.", ""]
    try:
        s = mc.summarise(mc.read_samples(mc_dir), MC_SAMPLES)
    except mc.McError as err:
        raise DatasheetError(f"mc: {err}") from None
    lo, hi = mc.WINDOW_MV
    return lines + [f"`make mc`, {s.n} samples of the extracted block at tt, 27 C, 1.8 V ({mc_dir}):", "",
                    f"| samples | mean (mV) | sigma (mV) | sigma/mean | inside {lo:g}..{hi:g} mV |",
                    "|---|---|---|---|---|",
                    f"| {s.n} | {s.mean_mv:.2f} | {s.sigma_mv:.3f} | {100 * s.sigma_over_mean:.3f} % | {s.inside} "
                    f"({100 * s.fraction_inside:.1f} %) |", ""]


def area(root: Path, out: Path) -> list[str]:
    lef = root / "views" / "bandgap.lef"
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.M) if lef.is_file() else None
    if not m:
        raise DatasheetError(f"views: {lef} does not exist or has no SIZE line")
    lines = ["## Area and layout", "",
             f"The block is {float(m.group(1)):g} x {float(m.group(2)):g} um (SIZE of views/bandgap.lef); its area "
             f"is the row area of Electrical characteristics.", ""]
    if (out / LAYOUT_PNG).is_file():
        return lines + [f"![The bandgap's layout]({LAYOUT_PNG})", "",
                        "*The layout, every hierarchy level, in the kit's colours (make picture CELL=bandgap).*", ""]
    return lines + [f"No layout picture: {out / LAYOUT_PNG} does not exist. `make datasheet` draws it with `make "
                    f"picture CELL=bandgap` (after `make views`) and copies build/pictures/bandgap.png there.", ""]


def views(root: Path) -> list[str]:
    absent = [v for v in VIEWS if not (root / v).is_file()]
    if absent:
        raise DatasheetError(f"views: {', '.join(absent)} do not exist in {root}")
    return ["## Views", "",
            "- `views/bandgap.sym`, the xschem symbol: put the repository's root on XSCHEM_LIBRARY_PATH and insert "
            "the symbol.\n  It carries no schematic, so `.include build/netlists/bandgap.spice` (from `make views`) "
            "next to the kit's models.",
            "- `views/bandgap.lef`, the LEF abstract: read it into your place-and-route tool with the block's GDS,\n"
            "  build/gds/bandgap.gds from `make views`; signoff checks that it matches the layout.",
            "- `views/bandgap.va`, the Verilog-A model (`make veriloga`): `make views` compiles it to "
            "build/osdi/bandgap.osdi.\n  In ngspice, `pre_osdi build/osdi/bandgap.osdi`, `.model bgmodel bandgap`, "
            "`N1 VDD VSS VREF IPTAT VBIASU VBIASL bgmodel`; the model_ rows give how closely it follows the block.",
            "", "doc/views.md tells each in full.", ""]


def plots(run: Path, out: Path, mc_dir: Path | None) -> list[tuple[str, str]]:
    try:
        from . import datasheet_plots
    except ModuleNotFoundError as err:
        if err.name != f"{__package__}.datasheet_plots":
            raise
        raise DatasheetError("curves: pigment_ring/datasheet_plots.py, which draws the curves, is absent") from None
    try:
        made = datasheet_plots.make_plots(run, out, mc_dir)
    except datasheet_plots.PlotError as err:
        raise DatasheetError(f"curves: {err}") from None
    for name, _ in made:
        if not (out / name).is_file():
            raise DatasheetError(f"curves: make_plots names {name}, which {out} does not hold")
    return made


def curves(made: list[tuple[str, str]]) -> list[str]:
    lines = ["## Curves", ""]
    for name, caption in made:
        lines += [f"![{cell(caption)}]({name})", "", f"*{caption}*", ""]
    return lines


def page(run: Path, limits: Path, config: Path, mc_dir: Path | None, design: Path, out: Path,
         root: Path, run_commit: str | None = None, iptat_dir: Path | None = None) -> tuple[str, list[Judged], int]:
    specs, data = read_specs(limits, config)
    values_path = run / "spec" / "values.csv"
    try:
        values = veriloga.read_values(values_path)
    except veriloga.ModelError as err:
        raise DatasheetError(str(err)) from None
    judged = judge_all(specs, values, values_path)
    table = run / "spec" / "table.md"
    try:
        lines = spec_table.read_table(table, spec_table.all_rows(limits, config), whole=False)
    except spec_table.TableError as err:
        raise DatasheetError(str(err)) from None
    check_table(judged, lines, table, values_path)
    report_path = run / "report.json"
    report = read_report(report_path)
    text, ports = description(design)
    parts = (header(run, report, report_path, root, run_commit, config) + text + pins(ports, design) + conditions(data, limits)
             + characteristics(judged, values_path) + iptat(judged, run, iptat_dir) + mismatch(mc_dir) + area(root, out)
             + views(root))
    out.mkdir(parents=True, exist_ok=True)
    made = plots(run, out, mc_dir if mc_dir is not None and mc_dir.exists() else None)
    return "\n".join(parts + curves(made)).rstrip() + "\n", judged, len(made)


def run(run_dir: Path, limits: Path, config: Path, mc_dir: Path | None, design: Path, out: Path,
        root: Path = Path("."), run_commit: str | None = None, iptat_dir: Path | None = None) -> int:
    try:
        text, judged, made = page(run_dir, limits, config, mc_dir, design, out, root, run_commit, iptat_dir)
    except DatasheetError as err:
        print(f"datasheet: FAIL {err}")
        return 1
    (out / PAGE).write_text(text)
    count = {v: sum(j.verdict.startswith(v) for j in judged) for v in ("met", "missed", "missing")}
    print(f"datasheet: {out / PAGE} written: {len(judged)} rows ({count['met']} met, {count['missed']} missed, "
          f"{count['missing']} missing), {made} curves")
    return 0
