"""Jinja2 rendering of the primitives' SPICE templates (pigment_ring/templates/*.spice.j2)."""
from __future__ import annotations

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, **values) -> str:
    return _env.get_template(template).render(**values)


def subckt_ports(netlist: str, cell: str) -> list[str]:
    """The port list of `.subckt cell ...` in a netlist (continuation lines joined)."""
    text = netlist.replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"cell: no .subckt {cell} in the netlist")


def device_lines(netlist: str, cell: str) -> list[str]:
    """The instance lines (X...) inside `.subckt cell`."""
    out, inside = [], False
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            out.append(line.strip())
    return out
