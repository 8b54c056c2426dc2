"""The rows of a signoff run's spec table against signoff/pending."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

STATUSES = ("met", "missed", "met (stretch)", "missed (stretch)")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


class TableError(ValueError):
    """A table, limits file or pending list that cannot be read whole."""


@dataclass(frozen=True)
class Line:
    row: str
    worst: str
    unit: str
    where: str
    status: str


def read_rows(limits: Path, field: str = "limits", least: int = 1) -> dict[str, str]:
    """Each [[spec]] row's `about` text, which the table prints, mapped to the row's name."""
    try:
        data = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise TableError(f"{field}: {limits} does not exist") from None
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{field}: {limits} is not TOML: {err}") from None
    rows = {}
    for spec in data.get("spec", []):
        if "name" not in spec or "about" not in spec:
            raise TableError(f"{field}: a [[spec]] of {limits} has no name or no about")
        rows[spec["about"]] = spec["name"]
    if len(rows) < least:
        raise TableError(f"{field}: {limits} holds no [[spec]] row")
    return rows


def all_rows(limits: Path, config: Path | None) -> dict[str, str]:
    """The locked rows and the configuration's own."""
    rows = read_rows(limits)
    if config is not None:
        own = read_rows(config, "config", 0)
        both = sorted(set(rows) & set(own))
        if both:
            raise TableError(f"config: {config} repeats the locked rows {both}")
        rows.update(own)
    return rows


def read_table(table: Path, rows: dict[str, str], whole: bool = True) -> list[Line]:
    """Every row of signoff's spec/table.md, one line each, in the limits' names; with whole=False a row the table
    lacks is allowed."""
    try:
        text = table.read_text()
    except FileNotFoundError:
        raise TableError(f"table: {table} does not exist (a signoff run writes it)") from None
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines or tuple(c.strip() for c in lines[0].strip().strip("|").split("|")) != COLUMNS:
        raise TableError(f"table: {table} does not begin with the columns {' | '.join(COLUMNS)}")
    out = []
    for number, ln in enumerate(lines[2:], start=3):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"table: line {number} of {table} has {len(cells)} columns; allowed: {len(COLUMNS)}")
        about, _, worst, unit, where, _, _, status = cells
        if about not in rows:
            raise TableError(f"table: line {number} of {table} names a row that neither the limits nor the "
                             f"configuration holds: {about!r}")
        if status not in STATUSES:
            raise TableError(f"table: line {number} of {table} has status {status!r}; allowed: "
                             f"{', '.join(STATUSES)}")
        out.append(Line(rows[about], worst, unit, where, status))
    names = [ln.row for ln in out]
    missing = [r for r in rows.values() if r not in names] if whole else []
    twice = sorted({r for r in names if names.count(r) > 1})
    if missing or twice:
        raise TableError(f"table: {table} lacks rows {missing} or repeats rows {twice}; allowed: each row of the "
                         f"limits once")
    return out


def pending_keys(pending: Path) -> list[str]:
    try:
        text = pending.read_text()
    except FileNotFoundError:
        raise TableError(f"pending: {pending} does not exist") from None
    return [ln.split()[0] for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]


def covered(key: str, keys: list[str]) -> bool:
    name, check, item = key.split(":")
    for k in keys:
        parts = k.split(":")
        if len(parts) == 2 and parts == [name, check]:
            return True
        if len(parts) == 3 and parts[:2] == [name, check] and (parts[2] == item or parts[2] == "*"):
            return True
    return False


def judge(name: str, lines: list[Line], keys: list[str]) -> tuple[list[str], int]:
    """One printed line a row; a binding row that signoff's table marks missed fails unless signoff/pending
    lists it."""
    out, failures = [], 0
    for ln in lines:
        key = f"{name}:spec:{ln.row}"
        if ln.status == "missed":
            verdict = "OPEN" if covered(key, keys) else "FAIL"
            failures += verdict == "FAIL"
        else:
            verdict = "PASS" if ln.status == "met" else "NOTE"
        out.append(f"{verdict} {ln.row}: {ln.status}, worst {ln.worst} {ln.unit} at {ln.where}")
    return out, failures


def run(table: Path, limits: Path, pending: Path, config: Path | None = None) -> int:
    name = limits.name.removesuffix(".limits.toml")
    try:
        lines = read_table(table, all_rows(limits, config))
        printed, failures = judge(name, lines, pending_keys(pending))
    except TableError as err:
        print(f"spec-table: FAIL {err}")
        return 1
    for p in printed:
        print(f"spec-table: {p}")
    print(f"spec-table: {len(lines)} rows, {failures} missed and not pending")
    return 1 if failures else 0
