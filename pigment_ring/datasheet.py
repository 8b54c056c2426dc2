"""The bandgap's datasheet page from a signoff run."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import mc, veriloga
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
IPTAT_FIGURES = (("iptat_ua", "IPTAT at 27 C", "uA"),
                 ("iptat_tc_ppm", "its temperature coefficient, (I(85 C) - I(-20 C)) / (I(27 C) x 105 C)", "ppm/C"))
RESTART_BENCHES = (("restart_1us", "back in 1 us"), ("restart_1ms", "back in 1 ms"))
RESTART_FIGURES = ("settle_us", "overshoot_pct", "cold_overshoot_pct")
VIEWS = ("views/bandgap.sym", "views/bandgap.lef", "views/bandgap.va")
MODELS_ROW = ("| models | every simulated figure here is on signoff's libs.tech/combined models, which give res_xhigh_po "
              "no temperature coefficient; tc_box is also held on the kit's sky130.lib.spice by `make tc-kit-lib` |")
IPTAT_MODELS = ("These figures are on signoff's models, where res_xhigh_po has no temperature coefficient. On the kit's "
                "sky130.lib.spice R5 falls with temperature, so IPTAT rises faster than PTAT (doc/bandgap.md, PTAT "
                "output IPTAT, gives its figures).")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
STATUS = re.compile(r"(not measured|met|missed)( on the schematic)?( \(stretch\))?")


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
    records: tuple[str, ...]


@dataclass(frozen=True)
class Judged:
    spec: Spec
    figures: list[Row]
    status: str
    records: tuple[str, ...]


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
        records = r.get("out_of_reach", [])
        if not isinstance(records, list) or not all(isinstance(x, str) for x in records):
            raise DatasheetError(f"limits: row {r['name']} of {path}: out_of_reach = {records!r}; allowed: a list "
                                 f"of paths")
        specs.append(Spec(r["name"], r["about"], r["figure"], r["unit"], low, high, bool(r.get("stretch")), own,
                          tuple(records)))
    names = [s.name for s in specs]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise DatasheetError(f"limits: the rows {twice} are named twice in {limits} and {config}")
    return specs, data


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)$", re.I)


def point(where: str) -> tuple[str, dict[str, float]]:
    """The corner and the key=value settings of a values.csv `where`; a setting may carry a SPICE scale (5u)."""
    words = where.replace(",", " ").split()
    keys = {}
    for w in words[1:]:
        key, eq, value = w.partition("=")
        if eq:
            m = SPICE_NUMBER.match(value)
            if not m:
                raise DatasheetError(f"values: where {where!r}: {key} = {value!r} is not a number")
            keys[key] = float(m.group(1)) * SCALE[m.group(2).lower()]
    return (words[0] if words else ""), keys


def typical(figures: list[Row]) -> Row | None:
    """The figure at tt, 27 C, 1.8 V, or at the row's tt point nearest to it, the lower setting on a tie."""
    def distance(f: Row) -> tuple[float, ...]:
        keys = point(f.where)[1]
        return tuple(x for k, t in TYPICAL.items()
                     for x in ((round(abs(keys[k] - t), 9), keys[k]) if k in keys else (0.0, 0.0)))
    tt = [f for f in figures if point(f.where)[0] == "tt"]
    return min(tt, key=distance) if tt else None


def limit(spec: Spec) -> str:
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}"
    return f"at least {spec.low:g}" if spec.low is not None else f"at most {spec.high:g}"


def split(line: str) -> list[str]:
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def read_table(table: Path, specs: list[Spec]) -> dict[str, str]:
    """Signoff's status of each row, from the run's spec/table.md, by the row's name."""
    try:
        text = table.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"table: {table} does not exist (a signoff run writes it)") from None
    lines = [ln for ln in text.splitlines() if ln.strip()]
    rule = r"\|(\s*:?-+:?\s*\|)" + f"{{{len(COLUMNS)}}}"
    if len(lines) < 2 or tuple(split(lines[0])) != COLUMNS or not re.fullmatch(rule, lines[1].strip()):
        raise DatasheetError(f"table: {table} does not begin with the columns {' | '.join(COLUMNS)}")
    names = {s.about: s for s in specs}
    if len(names) < len(specs):
        raise DatasheetError(f"limits: two rows share an about text, by which {table} names them")
    status: dict[str, str] = {}
    for number, ln in enumerate(lines[2:], start=3):
        cells = split(ln)
        if len(cells) != len(COLUMNS):
            raise DatasheetError(f"table: line {number} of {table} has {len(cells)} columns; allowed: "
                                 f"{len(COLUMNS)}")
        spec, word = names.get(cells[0]), cells[-1]
        if spec is None:
            raise DatasheetError(f"table: line {number} of {table} names a row that neither the limits nor the "
                                 f"configuration holds: {cells[0]!r}")
        m = STATUS.fullmatch(word)
        if not m or bool(m.group(3)) != spec.stretch:
            raise DatasheetError(f"table: line {number} of {table} gives row {spec.name} the status {word!r}; "
                                 f"allowed: met, missed or not measured" + (", each with (stretch)" * spec.stretch))
        if spec.name in status:
            raise DatasheetError(f"table: {table} gives row {spec.name} twice")
        status[spec.name] = word
    lacking = [s.name for s in specs if s.name not in status]
    if lacking:
        raise DatasheetError(f"table: {table} has no line of the rows {lacking}")
    return status


def standing(report: dict, report_path: Path) -> set[str]:
    """The rows that signoff's spec check records as out of reach."""
    items = report["checks"].get("spec", {}).get("items", [])
    if not isinstance(items, list) or not all(isinstance(i, dict) and isinstance(i.get("name"), str) for i in items):
        raise DatasheetError(f"report: {report_path}: field 'checks.spec.items' is not a list of named items")
    return {i["name"] for i in items if i.get("may_stand")}


def collect(specs: list[Spec], values: dict[str, list[Row]], path: Path, status: dict[str, str],
              table: Path, out_of_reach: set[str]) -> list[Judged]:
    """Each row's figures from values.csv with signoff's status from the table."""
    known = {s.name for s in specs}
    strangers = sorted(set(values) - known)
    if strangers:
        raise DatasheetError(f"values: {path} holds the rows {strangers}, which neither the limits nor the "
                             f"configuration holds")
    out = []
    for s in specs:
        figures, word = values.get(s.name, []), status[s.name]
        seen = set()
        for f in figures:
            if f.unit != s.unit:
                raise DatasheetError(f"values: {path}: row {s.name} at {f.where} has unit {f.unit!r}; allowed: "
                                     f"{s.unit!r} (the limits')")
            if f.where in seen:
                raise DatasheetError(f"values: {path}: row {s.name} has two figures at {f.where!r}")
            seen.add(f.where)
        if bool(figures) == word.startswith("not measured"):
            raise DatasheetError(f"values: {path} holds {len(figures)} figures of row {s.name}, which {table} "
                                 f"gives as {word!r}")
        if s.name in out_of_reach and not (s.records and word.startswith("missed")):
            raise DatasheetError(f"report: signoff records row {s.name} as out of reach, but {table} gives it as "
                                 f"{word!r} and the limits name {len(s.records)} records of it")
        out.append(Judged(s, figures, word, s.records if s.name in out_of_reach else ()))
    return out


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


def status_cell(j: Judged, root: Path, out: Path) -> str:
    """Signoff's status; a row out of reach links its records, relative to the page."""
    if not j.records:
        return j.status
    links = []
    for record in j.records:
        path = root / record
        if not path.is_file():
            raise DatasheetError(f"limits: row {j.spec.name}: its record {record} does not exist in {root}")
        links.append(f"[{path.stem}]({Path(os.path.relpath(path.resolve(), out.resolve())).as_posix()})")
    return f"{j.status}, out of reach (records: {', '.join(links)})"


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
            f"until the core runs; it needs no clock and no precharge, and a capacitor from its start node to VDD "
            f"kicks it with every rise of the supply, so the block starts again after a short power-off. A filter of {f.nx * f.ny} MIM units "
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
            + " |", MODELS_ROW, ""]


def characteristics(judged: list[Judged], values: Path, table: Path, root: Path, out: Path) -> list[str]:
    lines = ["## Electrical characteristics", "",
             f"Min and Max are the least and the greatest figure over every point the run judged ({values}); Typ "
             f"is the figure at tt, 27 C, 1.8 V, or at the row's tt point nearest to it. A row of one figure shows "
             f"it once, under its limit. The status is signoff's, from the run's {table}: a row is met when every "
             f"point is within its limit, and a missed row that signoff records as out of reach links its "
             f"records. Stretch rows are the specification's goals beyond the binding rows, and rows marked own "
             f"are the project's (signoff/bandgap.toml).", "",
             "| row | conditions | Min | Typ | Max | limit | unit | status |", "|---|---|---|---|---|---|---|---|"]
    for j in judged:
        low, typ, high = cells(j.figures, j.spec.low, j.spec.high)
        name = f"{j.spec.name} (own)" if j.spec.own else j.spec.name
        lines.append(f"| {name} | {cell(j.spec.about)} | {low} | {typ} | {high} | {limit(j.spec)} | "
                     f"{j.spec.unit} | {cell(status_cell(j, root, out))} |")
    unmeasured = [j.spec.name for j in judged if not j.figures]
    if unmeasured:
        lines += ["", f"The run holds no figure of {', '.join(unmeasured)}: signoff gives them as not measured."]
    return lines + [""]


def iptat(judged: list[Judged], run: Path, folder: Path | None = None) -> list[str]:
    lines = ["## IPTAT", ""]
    rows = [j.spec.name for j in judged if j.spec.figure.startswith("iptat.") and j.figures]
    if rows:
        return lines + [f"IPTAT's figures are the rows {', '.join(rows)} of Electrical characteristics.", "",
                        IPTAT_MODELS, ""]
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
    return lines + ["", IPTAT_MODELS, ""]


def worst(figures: list[Row]) -> str:
    """The greatest figure and its point; the first of equal ones."""
    top = max(figures, key=lambda f: f.value)
    return f"{num(top.value)} ({top.where})"


def restart(folder: Path | None) -> list[str]:
    lines = ["## Start-up after a power-off", "",
             "The rows restart_1us and restart_1ms of Electrical characteristics hold the block at their worst points: "
             "the supply falls to 0 V in 1 us, stays off for toff and returns. Overshoot is Vref's peak over its "
             "final value, in the first start from 0 V with nothing held and after the return; no row bounds it.", ""]
    if folder is None or not folder.exists():
        return lines + [f"make restart was not given (no {folder}): `make restart` runs both benches at every corner "
                        f"and point, and `make datasheet` then adds their worst figures here.", ""]
    lines += [f"`make restart` ({folder}), the worst figure of each bench and its point:", "",
              "| bench | points | settle_us, greatest | overshoot after the return (%), greatest | overshoot in the "
              "first start (%), greatest |", "|---|---|---|---|---|"]
    for bench, what in RESTART_BENCHES:
        logs = sorted(folder.glob(f"**/spec/{bench}/*/run.log"))
        if not logs:
            raise DatasheetError(f"restart: {folder} holds no run of {bench}")
        figures: dict[str, list[Row]] = {name: [] for name in RESTART_FIGURES}
        for log in logs:
            try:
                found = veriloga.read_log(log, RESTART_FIGURES)
            except veriloga.ModelError as err:
                raise DatasheetError(f"restart: {err}") from None
            where = re.sub(r"_(temp|toff|vdd)_", r" \1=", log.parent.name)
            for name in RESTART_FIGURES:
                figures[name].append(Row(where, found[name], "us" if name == "settle_us" else "%"))
        lines.append(f"| {bench} ({what}) | {len(logs)} | {worst(figures['settle_us'])} | "
                     f"{worst(figures['overshoot_pct'])} | {worst(figures['cold_overshoot_pct'])} |")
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
            "`N1 VDD VSS VREF IPTAT VBIASU VBIASL bgmodel`.\n  It follows the block as signoff's models simulate it, "
            "and the model_ rows compare the two on those models.\n  On the kit's sky130.lib.spice the block's IPTAT "
            "and supply current rise faster with temperature than the model's,\n  beyond those rows, and its Vref "
            "parts from the model's by more than model_vref allows.",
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
         root: Path, run_commit: str | None = None, iptat_dir: Path | None = None,
         restart_dir: Path | None = None) -> tuple[str, list[Judged], int]:
    specs, data = read_specs(limits, config)
    values_path = run / "spec" / "values.csv"
    try:
        values = veriloga.read_values(values_path)
    except veriloga.ModelError as err:
        raise DatasheetError(str(err)) from None
    table = run / "spec" / "table.md"
    status = read_table(table, specs)
    report_path = run / "report.json"
    report = read_report(report_path)
    judged = collect(specs, values, values_path, status, table, standing(report, report_path))
    text, ports = description(design)
    parts = (header(run, report, report_path, root, run_commit, config) + text + pins(ports, design) + conditions(data, limits)
             + characteristics(judged, values_path, table, root, out) + iptat(judged, run, iptat_dir)
             + restart(restart_dir) + mismatch(mc_dir) + area(root, out) + views(root))
    out.mkdir(parents=True, exist_ok=True)
    made = plots(run, out, mc_dir if mc_dir is not None and mc_dir.exists() else None)
    return "\n".join(parts + curves(made)).rstrip() + "\n", judged, len(made)


def run(run_dir: Path, limits: Path, config: Path, mc_dir: Path | None, design: Path, out: Path,
        root: Path = Path("."), run_commit: str | None = None, iptat_dir: Path | None = None,
        restart_dir: Path | None = None) -> int:
    try:
        text, judged, made = page(run_dir, limits, config, mc_dir, design, out, root, run_commit, iptat_dir,
                                  restart_dir)
    except DatasheetError as err:
        print(f"datasheet: FAIL {err}")
        return 1
    (out / PAGE).write_text(text)
    count = {v: sum(j.status.startswith(v) for j in judged) for v in ("met", "missed", "not measured")}
    reach = sum(bool(j.records) for j in judged)
    print(f"datasheet: {out / PAGE} written: {len(judged)} rows ({count['met']} met, {count['missed']} missed, "
          f"{reach} of them out of reach, {count['not measured']} not measured), {made} curves")
    return 0
