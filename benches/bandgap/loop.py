"""bandgap loop bench: phase and gain margins of the main loop and the PTAT loop by Tian's injection."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from pigment_ring import spice  # noqa: E402

CELL = "bandgap"
PORTS = ["VDD", "VSS", "VREF", "IPTAT", "VBIASU", "VBIASL"]
# Each loop is broken at the drains that drive its node: the NMOS whose gate is on the first net and the PMOS
# whose gate is on the second.
LOOPS = {
    "main": ("VBIASU", "va", "xm"),
    "ptat": ("gp", "va", "xp"),
}
FREQ = "dec 10 10 1g"
VREF_WINDOW = (0.675, 0.825)
FAIL = {"pm_deg": 0.0, "gm_db": 0.0, "ugf_hz": 0.0}
HERE = Path(__file__).resolve().parent


class BenchError(Exception):
    pass


# ---- netlist ------------------------------------------------------------------------------------------------

def joined_lines(text: str) -> list[str]:
    """The netlist's lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError(f"netlist: a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Every .subckt of the netlist: name -> (ports, element lines)."""
    subckts: dict[str, tuple[list[str], list[str]]] = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise BenchError(f"netlist: .subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if current is None:
                raise BenchError("netlist: .ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise BenchError(f"netlist: .subckt {current} has no .ends")
    return subckts


def split_element(line: str, subckts: dict) -> tuple[str, list[str], str, list[str]]:
    """An element line as (name, nodes, model or subcircuit, the rest)."""
    words = line.split()
    name, kind = words[0], words[0][0].lower()
    if kind == "x":
        head = [w for w in words[1:] if "=" not in w]
        if len(head) < 2:
            raise BenchError(f"netlist: instance without nodes: {line!r}")
        return name, head[:-1], head[-1], words[1 + len(head):]
    if kind in "rcl":
        if len(words) < 4:
            raise BenchError(f"netlist: element without a value: {line!r}")
        return name, words[1:3], "", words[3:]
    raise BenchError(f"netlist: element kind {kind!r} is not read here: {line!r}")


def flatten(subckts: dict, top: str) -> list[tuple[str, list[str], str, list[str]]]:
    """The top cell's elements down to the kit's devices, inner names prefixed with the instance path."""
    if top not in subckts:
        raise BenchError(f"netlist: no .subckt {top}")
    out = []

    def walk(cell: str, prefix: str, nets: dict[str, str]):
        ports, lines = subckts[cell]
        for line in lines:
            name, nodes, model, rest = split_element(line, subckts)
            mapped = [n if n == "0" else nets.get(n, prefix + n) for n in nodes]
            if model in subckts:
                child_ports = subckts[model][0]
                if rest:
                    raise BenchError(f"netlist: parameters on a cell instance are not read: {line!r}")
                if len(child_ports) != len(mapped):
                    raise BenchError(f"netlist: {name} gives {len(mapped)} nodes to {model} of "
                                     f"{len(child_ports)} ports")
                walk(model, f"{prefix}{name}_", dict(zip(child_ports, mapped)))
            else:
                out.append((f"{name[0]}_{prefix}{name}" if prefix else name, mapped, model, rest))

    walk(top, "", {p: p for p in subckts[top][0]})
    return out


def on_net(node: str, net: str) -> bool:
    """The node is a piece of the net (the extracted netlist names the pieces NET__*)."""
    return node == net or node.startswith(net + "__")


def break_loop(elements: list, net: str, gate_n: str, gate_p: str, driver: str):
    """The elements with every driving drain on the net moved to the node driver; returns them and the net's node
    that the first driver left (the break's load side)."""
    out, load = [], None
    found = 0
    for name, nodes, model, rest in elements:
        is_mos = "fet" in model
        if is_mos and len(nodes) == 4:
            gate = gate_n if "nfet" in model else gate_p
            if on_net(nodes[1], gate):
                for t in (0, 2):
                    if on_net(nodes[t], net):
                        load = load or nodes[t]
                        nodes = nodes[:t] + [driver] + nodes[t + 1:]
                        found += 1
                        break
        out.append((name, nodes, model, rest))
    if found < 2:
        raise BenchError(f"loop break at {net}: {found} driving drains found (an NMOS with its gate on {gate_n}, "
                         f"a PMOS with its gate on {gate_p}); allowed: 2 or more")
    return out, load


def loop_cell(text: str) -> str:
    """The netlist's block flattened as bandgap_loop, each loop's break a Tian probe (ac 0 until a run sets it)."""
    subckts = read_subckts(text)
    if subckts.get(CELL, ([],))[0] != PORTS:
        raise BenchError(f"netlist: .subckt {CELL} with ports {' '.join(PORTS)} not found")
    elements = flatten(subckts, CELL)
    probes = []
    for loop, (net, gate_n, gate_p) in LOOPS.items():
        elements, load = break_loop(elements, net, gate_n, gate_p, f"lb_{loop}")
        probes += [f"Vlb_{loop} {load} lb_{loop} dc 0 ac 0", f"Ilb_{loop} 0 {load} dc 0 ac 0"]
    lines = [f".subckt {CELL}_loop {' '.join(PORTS)}"]
    lines += [" ".join([name, *nodes, *([model] if model else []), *rest]) for name, nodes, model, rest in elements]
    lines += probes + [f".ends {CELL}_loop"]
    return "\n".join(lines) + "\n"


# ---- deck ---------------------------------------------------------------------------------------------------

def deck(header: str) -> str:
    runs = []
    for loop in LOOPS:
        v, i = f"@v.xdut.vlb_{loop}[acmag]", f"@i.xdut.ilb_{loop}[acmag]"
        runs += [f"alter {v} = 1", f"ac {FREQ}", f"wrdata {loop}_v.txt v(xdut.lb_{loop})", f"alter {v} = 0",
                 f"alter {i} = 1", f"ac {FREQ}", f"wrdata {loop}_i.txt i(v.xdut.vlb_{loop})", f"alter {i} = 0"]
    return "\n".join([
        "* bandgap loop bench, written by benches/bandgap/loop.py",
        f".include {header}",
        ".include loop_cell.spice",
        ".options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12",
        "VDD vdd 0 dc {vdd}",
        f"XDUT vdd 0 vref iptat vbu vbl {CELL}_loop",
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
        "echo wild_op = $&wild",
        "setplot $point",
        "echo vref_op = $&v(vref)",
        *runs,
        ".endc",
        ".end",
    ]) + "\n"


# ---- figures ------------------------------------------------------------------------------------------------

def read_wrdata(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex value of one vector written by wrdata."""
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            f, re_, im = (float(w) for w in line.split())
        except ValueError:
            raise BenchError(f"{path.name}, line {n}: not three numbers: {line!r}") from None
        rows.append((f, complex(re_, im)))
    if len(rows) < 2:
        raise BenchError(f"{path.name}: {len(rows)} points; allowed: 2 or more")
    a = np.array(rows)
    return a[:, 0].real, a[:, 1]


def tian(v_driver: np.ndarray, i_probe: np.ndarray) -> np.ndarray:
    """The return ratio from the two runs: Tv = -V(driver) / V(load) with V(load) = V(driver) + 1 (voltage run),
    Ti = i_driver / i_load with i_driver = I(probe) and i_load = 1 - I(probe) (current run)."""
    tv = -v_driver / (v_driver + 1)
    ti = i_probe / (1 - i_probe)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq: np.ndarray, t: np.ndarray) -> dict[str, float]:
    """Phase margin (the least at any unity-gain crossing), gain margin (at the first -180 degree crossing above
    the lowest unity-gain crossing; without one, the least 1 / |T| from there up) and the lowest unity-gain
    frequency. A loop whose gain is not above 1 and positive at the lowest frequency fails."""
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] <= 1 or abs(phase[0]) >= 90:
        return dict(FAIL)
    lg = np.log10(mag)
    lf = np.log10(freq)
    pms, ugf, first = [], None, None
    for k in range(len(t) - 1):
        if (lg[k] > 0) != (lg[k + 1] > 0):
            x = lg[k] / (lg[k] - lg[k + 1])
            pms.append(180 + phase[k] + x * (phase[k + 1] - phase[k]))
            if ugf is None:
                ugf, first = 10 ** (lf[k] + x * (lf[k + 1] - lf[k])), k
    if ugf is None:
        return dict(FAIL)
    gm = None
    for k in range(first, len(t) - 1):
        if (phase[k] > -180) != (phase[k + 1] > -180):
            x = (phase[k] + 180) / (phase[k] - phase[k + 1])
            gm = -20 * (lg[k] + x * (lg[k + 1] - lg[k]))
            break
    if gm is None:
        gm = -20 * float(np.max(lg[first + 1:])) if first + 1 < len(t) else 0.0
    return {"pm_deg": float(min(pms)), "gm_db": float(gm), "ugf_hz": float(ugf)}


def figures(folder: Path, vref: float) -> dict[str, float]:
    out = {}
    ok = VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]
    for loop in LOOPS:
        f, v = read_wrdata(folder / f"{loop}_v.txt")
        f2, i = read_wrdata(folder / f"{loop}_i.txt")
        if len(f) != len(f2) or np.max(np.abs(f - f2)) > 1e-6 * np.max(f):
            raise BenchError(f"{loop}: the two runs' frequencies differ")
        m = margins(f, tian(v, i)) if ok else dict(FAIL)
        out.update({f"{k.split('_')[0]}_{loop}_{k.split('_')[1]}": val for k, val in m.items()})
    out["vref_op_mv"] = vref * 1000
    return out


def main() -> int:
    try:
        folder, header, netlist = spice.command_setting()
        (folder / "loop_cell.spice").write_text(loop_cell(netlist))
        log = spice.run_command_deck(folder, "loop.sp", deck(header))
        op = spice.figures(log, ["wild_op", "vref_op"], "loop.log")
        values = figures(folder, op["vref_op"] if op["wild_op"] < 0.5 else 0.0)
    except (BenchError, spice.CommandError, spice.FigureError) as err:
        print(f"loop.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"second_solutions = {spice.second_solutions(log)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
