"""The wiring R and C of named nets in an extracted netlist: `python -m pigment_ring wiring NETLIST NET...`."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text: str) -> float:
    t = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if t.endswith(suffix):
            return float(t[: -len(suffix)]) * UNITS[suffix]
    return float(t)


@dataclass
class Element:
    name: str
    a: str
    b: str
    value: float


def read(path: Path) -> tuple[list[Element], list[Element], set[str]]:
    """The resistors, the capacitors and every node of a netlist's R and C lines (continuation lines are not
    expected in Magic's output and are refused)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist: {path} does not exist")
    rs, cs, nodes = [], [], set()
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise ValueError(f"netlist: {path} line {n}: a continuation line; allowed: one element a line")
        kind = words[0][0].upper()
        if kind in "XM":
            nodes.update(w for w in words[1:] if "=" not in w)
        if kind not in "RC":
            continue
        try:
            if len(words) < 4:
                raise ValueError
            element = Element(words[0], words[1], words[2], value(words[3]))
        except ValueError:
            raise ValueError(f"netlist: {path} line {n}: {line.strip()!r} is not NAME NODE NODE VALUE") from None
        (rs if kind == "R" else cs).append(element)
        nodes.update((element.a, element.b))
    return rs, cs, nodes


def pieces(net: str, nodes: set[str]) -> set[str]:
    """The nodes of one net: Magic's extraction splits a net's wiring into pieces NET and NET__* joined by
    resistors."""
    return {n for n in nodes if n == net or n.startswith(net + "__")}


def wiring(path: Path, net: str) -> tuple[float, float, int]:
    """(wiring_c_ff, wiring_r_ohm, number of pieces) of one net: C sums every capacitor from the net's pieces to
    another net (one between two pieces of the net is not counted); R is the largest effective resistance, through
    the net's own resistors, from the node NET (where its label is) to any of its pieces."""
    rs, cs, nodes = read(path)
    own = pieces(net, nodes)
    if net not in own:
        raise ValueError(f"net: {net!r} has no node in {path}; allowed: a net whose label Magic kept")
    c = sum(e.value for e in cs if (e.a in own) != (e.b in own)) / 1e-15
    order = sorted(own)
    index = {n: i for i, n in enumerate(order)}
    lap = np.zeros((len(order), len(order)))
    for e in rs:
        if e.a in own and e.b in own and e.a != e.b:
            if e.value <= 0:
                raise ValueError(f"netlist: resistor {e.name} of {e.value} Ohm; allowed: above 0")
            g = 1.0 / e.value
            i, j = index[e.a], index[e.b]
            lap[i, i] += g
            lap[j, j] += g
            lap[i, j] -= g
            lap[j, i] -= g
    # ground the labelled node and solve for the others: R(NET, k) = (L_reduced^-1)[k, k]
    k0 = index[net]
    keep = [i for i in range(len(order)) if i != k0]
    if not keep:
        return c, 0.0, 1
    reduced = lap[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        lonely = [order[keep[i]] for i in range(len(keep)) if not reduced[i].any()]
        raise ValueError(f"net: {net}: pieces with no resistor path to {net}: {', '.join(lonely[:5]) or 'some'}")
    r = float(np.max(np.diag(np.linalg.inv(reduced))))
    return c, r, len(order)


def main(netlist: Path, nets: list[str]) -> int:
    try:
        for net in nets:
            c, r, n = wiring(netlist, net)
            print(f"{net}: wiring_c_ff = {c:.2f}  wiring_r_ohm = {r:.1f}  ({n} pieces)")
    except ValueError as err:
        print(f"wiring: FAIL {err}")
        return 1
    return 0
