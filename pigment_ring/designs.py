"""Reading the parameter sets in designs/*.toml into primitives and blocks."""
from __future__ import annotations

import dataclasses
import tomllib
from pathlib import Path

from .blocks import BLOCKS
from .primitives import PRIMITIVES


def load(path: Path) -> list:
    """Every cell of one design file, constructed (and so validated) from its parameter set."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"design file: {path} does not exist") from None
    except tomllib.TOMLDecodeError as err:
        raise ValueError(f"design file: {path} is not TOML: {err}") from None
    return from_tables(data, path)


def from_tables(data: dict, path: Path) -> list:
    """Every cell of one design file's tables (path names the file in messages). A table with `primitive = "KIND"`
    is one primitive cell; a table with `block = "KIND"` is one block, whose children are named by role
    (`pnp = "bandgap_pnp"`) as cells of the same file."""
    cells, blocks = [], []
    for name, table in data.items():
        if not isinstance(table, dict):
            raise ValueError(f"{path}: {name} = {table!r} is not a cell table")
        if "block" in table:
            blocks.append((name, table))
            continue
        params = dict(table)
        kind = params.pop("primitive", None)
        if kind not in PRIMITIVES:
            raise ValueError(f"{path}: [{name}] primitive = {kind!r}; allowed: {', '.join(sorted(PRIMITIVES))}")
        cells.append(_construct(path, name, PRIMITIVES[kind], kind, params))
    by_name = {c.name: c for c in cells}
    for name, table in blocks:
        params = dict(table)
        kind = params.pop("block")
        if kind not in BLOCKS:
            raise ValueError(f"{path}: [{name}] block = {kind!r}; allowed: {', '.join(sorted(BLOCKS))}")
        cls = BLOCKS[kind]
        for role in cls.roles:
            if role in params:
                if not isinstance(params[role], str) or params[role] not in by_name:
                    raise ValueError(f"{path}: [{name}] {role} = {params[role]!r} names no cell of this file; "
                                     f"allowed: {', '.join(by_name)}")
                params[role] = by_name[params[role]]
        cells.append(_construct(path, name, cls, kind, params))
    return cells


def _construct(path: Path, name: str, cls, kind: str, params: dict):
    fields = {f.name for f in dataclasses.fields(cls) if f.init}
    for key in params:
        if key not in fields:
            raise ValueError(f"{path}: [{name}] {key} is not a parameter of {kind}; allowed: "
                             f"{', '.join(sorted(fields - {'name'}))}")
    missing = [f.name for f in dataclasses.fields(cls) if f.init and f.name != "name" and f.name not in params
               and f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING]
    if missing:
        raise ValueError(f"{path}: [{name}] {kind} needs {', '.join(missing)}")
    for key, value in params.items():
        if isinstance(value, list):
            params[key] = tuple(value)
    try:
        return cls(name=name, **params)
    except (ValueError, TypeError) as err:
        raise ValueError(f"{path}: [{name}] {err}") from None


def load_all(folder: Path = Path("designs")) -> list:
    cells = []
    for path in sorted(Path(folder).glob("*.toml")):
        cells += load(path)
    names = [c.name for c in cells]
    for n in names:
        if names.count(n) > 1:
            raise ValueError(f"designs: cell {n} is defined twice; allowed: one parameter set a cell name")
    return cells
