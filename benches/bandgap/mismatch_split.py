"""bandgap mismatch split bench: Vref's mismatch by source, one sample, on either netlist."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from pigment_ring import spice  # noqa: E402

# Branch 3 and branch b end in the cascode units (gates on VBIASL) whose drains sit on VREF and on vb.
SENSES = {"i3": "VREF", "ib": "vb"}
CASCODE_GATE = "VBIASL"
HERE = Path(__file__).resolve().parent
FIGURES = ("vref_mv", "vos_uv", "vos_part_pct", "mirror_part_pct")


class BenchError(Exception):
    pass


def sense(elements: list, name: str, net: str) -> tuple[list, str, int]:
    """The elements with the cascode drains on the net moved to the node s_NAME; the net's node they left, and
    how many moved."""
    out, side, moved = [], None, 0
    for el, nodes, model, rest in elements:
        if "pfet" in model and len(nodes) == 4 and loop.on_net(nodes[1], CASCODE_GATE) and loop.on_net(nodes[0], net):
            side = side or nodes[0]
            nodes = [f"s_{name}"] + nodes[1:]
            moved += 1
        out.append((el, nodes, model, rest))
    return out, side, moved


def sensed_cell(text: str) -> str:
    """The block flattened as bandgap_split, each sensed branch's cascode drains behind a 0 V source."""
    try:
        subckts = loop.read_subckts(text)
        if subckts.get(loop.CELL, ([],))[0] != loop.PORTS:
            raise BenchError(f"netlist: .subckt {loop.CELL} with ports {' '.join(loop.PORTS)} not found")
        elements = loop.flatten(subckts, loop.CELL)
    except loop.BenchError as err:
        raise BenchError(str(err)) from None
    sources = []
    for name, net in SENSES.items():
        elements, side, moved = sense(elements, name, net)
        if not moved:
            raise BenchError(f"{name}: no PMOS with its gate on {CASCODE_GATE} and its drain on {net}")
        sources.append(f"V{name} s_{name} {side} dc 0")
    lines = [f".subckt {loop.CELL}_split {' '.join(loop.PORTS)}"]
    lines += [" ".join([el, *nodes, *([model] if model else []), *rest]) for el, nodes, model, rest in elements]
    lines += sources + [f".ends {loop.CELL}_split"]
    return "\n".join(lines) + "\n"


def deck(header: str, gain: float) -> str:
    """mismatch.sp's circuit, the branch currents read from the sense sources."""
    return "\n".join([
        "* bandgap mismatch split, written by benches/bandgap/mismatch_split.py",
        f".include {header}",
        ".include split_cell.spice",
        ".options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12",
        "VDD vdd 0 {vdd}",
        f"XDUT vdd 0 vref iptat vbu vbl {loop.CELL}_split",
        "VIPTAT iptat iptat_load 0",
        "XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        f".include {HERE / 'start.inc'}",
        ".control",
        "set num_threads=1",
        f".include {HERE / 'anchor.inc'}",
        "set walk_to = $walk_temp",
        f".include {HERE / 'walk.inc'}",
        f".include {HERE / 'hand.inc'}",
        "op",
        "set point = $curplot",
        f".include {HERE / 'same.inc'}",
        "let wild = vecmax(path_bad) + walk_bad",
        "print wild",
        "setplot $point",
        f"let gain = {gain!r}",
        "let vref_mv = v(vref) * 1000",
        "let vos_uv = (v(xdut.va) - v(xdut.vb)) * 1e6",
        "let vos_part_pct = -gain * (v(xdut.va) - v(xdut.vb)) / v(vref) * 100",
        "let mirror_part_pct = (i(v.xdut.vi3) / (2 * i(v.xdut.vib)) - 1) * 100",
        "print vref_mv vos_uv vos_part_pct mirror_part_pct",
        ".endc",
        ".end",
    ]) + "\n"


def offset_gain(root: Path) -> float:
    """k R4 (1/R2 + 1/R3) from the design's segment counts."""
    sys.path.insert(0, str(root))
    from pigment_ring import sizing
    b = sizing.load_bandgap(root / "designs" / "bandgap.toml")
    s = b.segments
    return b.k * (s["R4A"] + s["R4B"]) * (1 / s["R2"] + 1 / s["R3"])


def main() -> int:
    try:
        folder, header, netlist = spice.command_setting()
        (folder / "split_cell.spice").write_text(sensed_cell(netlist))
        log = spice.run_command_deck(folder, "split.sp", deck(header, offset_gain(Path.cwd())))
        values = figures(log)
    except (BenchError, spice.CommandError) as err:
        print(f"mismatch_split.py: {err}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"second_solutions = {spice.second_solutions(log)}")
    return 0


def figures(log: str) -> dict[str, float]:
    """The split's figures; a point off the rails fails them all."""
    try:
        values = spice.figures(log, ["wild", *FIGURES], "split.log")
    except spice.FigureError as err:
        raise BenchError(str(err)) from None
    if values["wild"] > 0.5:
        raise BenchError("the operating point left the rails or its window; see split.log")
    return {name: values[name] for name in FIGURES}


if __name__ == "__main__":
    sys.exit(main())
