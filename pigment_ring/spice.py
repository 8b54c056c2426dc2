"""Jinja2 rendering of the primitives' SPICE templates (pigment_ring/templates/*.spice.j2), and log figures."""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path
from typing import Iterable

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


class FigureError(ValueError):
    """A log that does not print a figure asked for as a finite number."""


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


def figures(text: str, names: Iterable[str], source: str = "the log") -> dict[str, float]:
    """The named figures of a log's `name = number` lines (ngspice's print, a bench's own); a name printed twice
    takes its last value. Source names the log in messages."""
    found = dict(FIGURE.findall(text))
    out = {}
    for name in names:
        if name not in found:
            raise FigureError(f"{source} prints no {name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise FigureError(f"{source}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(out[name]):
            raise FigureError(f"{source}: {name} = {found[name]!r} is not finite")
    return out


def read_figures(log: Path, names: Iterable[str]) -> dict[str, float]:
    """figures() of a log file, the file named in every message."""
    if not log.is_file():
        raise FigureError(f"{log} does not exist")
    return figures(log.read_text(), names, str(log))


def bench_text(root: Path, deck: Path) -> str:
    """A bench deck as ngspice reads it outside signoff: its $ROOT includes pointed at the project."""
    if not deck.is_file():
        raise FileNotFoundError(f"bench deck {deck} does not exist")
    return deck.read_text().replace("$ROOT/", f"{root.resolve()}/")


def command_deck(root: Path, deck: Path, header: str, cell: str = "cell.spice") -> str:
    """A bench deck as a command bench runs it: its title, signoff's header and the cell's netlist, then the rest
    of the deck with its $ROOT includes pointed at the project."""
    lines = bench_text(root, deck).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {cell}", *lines[1:]]) + "\n"


_FALLBACK = re.compile(r"^Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping", re.M)


def second_solutions(log: str) -> int:
    """How many of a run's solves left Newton's method from their start for gmin or source stepping. Source
    stepping after failed gmin stepping is the same solve."""
    count, after_gmin = 0, False
    for line in log.splitlines():
        m = _FALLBACK.match(line)
        if m:
            if m.group(1) != "source" or not after_gmin:
                count += 1
            after_gmin = m.group(1) != "source"
        elif line.startswith("Note: ") and "stepping completed" in line.lower():
            after_gmin = False
    return count


class CommandError(Exception):
    """A command bench that cannot give its figures."""


def command_setting() -> tuple[Path, str, str]:
    """What signoff gives a command bench: its run folder, the header deck and the block's netlist."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        raise CommandError(f"{err.args[0]} is not set (signoff sets it for a command bench)") from None
    if not netlist.is_file():
        raise CommandError(f"SIGNOFF_NETLIST {netlist} does not exist")
    return folder, header, netlist.read_text()


def run_command_deck(folder: Path, deck: str, text: str) -> str:
    """One deck of a command bench in its run folder under signoff's ngspice settings; its log. ngspice's exit,
    an error line or a missing run fails."""
    (folder / deck).write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CommandError("ngspice is not on PATH") from None
    log = run.stdout + run.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise CommandError(f"ngspice failed (exit {run.returncode}); see {Path(deck).stem}.log")
    return log
