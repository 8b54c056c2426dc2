"""Reading the parameter sets in designs/*.toml into primitives (architecture section 3)."""
from __future__ import annotations

import dataclasses
import tomllib
from pathlib import Path

from .primitives import PRIMITIVES


def load(path: Path) -> list:
    """Every cell of one design file, constructed (and so validated) from its parameter set."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"design file: {path} does not exist") from None
    except tomllib.TOMLDecodeError as err:
        raise ValueError(f"design file: {path} is not TOML: {err}") from None
    cells = []
    for name, table in data.items():
        if not isinstance(table, dict):
            raise ValueError(f"{path}: {name} = {table!r} is not a cell table")
        params = dict(table)
        kind = params.pop("primitive", None)
        if kind not in PRIMITIVES:
            raise ValueError(f"{path}: [{name}] primitive = {kind!r}; allowed: {', '.join(sorted(PRIMITIVES))}")
        cls = PRIMITIVES[kind]
        fields = {f.name for f in dataclasses.fields(cls) if f.init}
        for key in params:
            if key not in fields:
                raise ValueError(f"{path}: [{name}] {key} is not a parameter of {kind}; allowed: "
                                 f"{', '.join(sorted(fields - {'name'}))}")
        for key, value in params.items():
            if isinstance(value, list):
                params[key] = tuple(value)
        try:
            cells.append(cls(name=name, **params))
        except ValueError as err:
            raise ValueError(f"{path}: [{name}] {err}") from None
    return cells


def load_all(folder: Path = Path("designs")) -> list:
    cells = []
    for path in sorted(Path(folder).glob("*.toml")):
        cells += load(path)
    names = [c.name for c in cells]
    for n in names:
        if names.count(n) > 1:
            raise ValueError(f"designs: cell {n} is defined twice; allowed: one parameter set a cell name")
    return cells
