"""The bandgap's noise budget by device."""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pigment_ring import designs, sizing
from pigment_ring.blocks.bandgap import Bandgap
from pigment_ring.spice import bench_text

DEFAULT_POINTS = ("tt,27,1.8", "ss,-20,1.8")
SUMMARY = "noise v(vref) vdd dec 10 10 100k"
TOTAL = re.compile(r"^\s*onoise_total([._])(\S+)\s*=\s*(\S+)\s*$")
SUM_TOLERANCE = 0.01


class BudgetError(RuntimeError):
    """A run or a table that cannot give the budget."""


def device_totals(text: str) -> dict[str, float]:
    """The per-device lines of `print all` on the integrated plot: {device: Vrms}. A device is a name that other
    names (its generators) extend by '_' or '.'; the generators' own lines are left out, so each device counts
    once."""
    values = {}
    for line in text.splitlines():
        m = TOTAL.match(line)
        if m:
            try:
                values[m.group(2)] = float(m.group(3))
            except ValueError:
                raise BudgetError(f"an unparsed line: {line.strip()!r}") from None
    if not values:
        raise BudgetError("no onoise_total_<device> lines: was the summary on?")
    # every prefix of a name that ends before a '_' or '.': a device's name is such a prefix of its generators'
    parents = {name[:i] for name in values for i, ch in enumerate(name) if ch in "_."}
    devices = {name: v for name, v in values.items() if name in parents}
    if not devices:
        raise BudgetError("no device with its generators in the table")
    return devices


def group_of(device: str) -> str:
    """The block's child a device belongs to; the PNP array by its unit groups; the bench's generators by resistor."""
    m = re.match(r"rn_(r\w+)$", device)
    if m:
        return f"{m.group(1).upper()} thermal (bench generator)"
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return f"bench: {device}"
    child = parts[2][1:]
    if child == "pnp":
        unit = parts[3][1:]
        return {"q1": "Q1", "q2": "Q2", "q3": "Q3"}.get(unit.split("_")[0], "pnp dummies")
    if child == "res":
        return "res (the kit's heads)"
    return child


def budget(devices: dict[str, float], total: float) -> list[tuple[str, float, float]]:
    """(group, Vrms, share of the total power), largest first; the groups' power must sum to total's."""
    power: dict[str, float] = {}
    for name, v in devices.items():
        g = group_of(name)
        power[g] = power.get(g, 0.0) + v * v
    whole = sum(power.values())
    if total <= 0 or abs(whole ** 0.5 / total - 1) > SUM_TOLERANCE:
        raise BudgetError(f"the devices sum to {whole ** 0.5 * 1e6:.2f} uVrms against onoise_total "
                          f"{total * 1e6:.2f} uVrms (allowed: within {SUM_TOLERANCE * 100:.0f} %)")
    return sorted(((g, p ** 0.5, p / whole) for g, p in power.items()), key=lambda r: -r[1])


def with_settings(design: Path, settings: list[str]) -> Bandgap:
    """The design file's bandgap, with CELL.FIELD=VALUE changes (VALUE read as TOML)."""
    data = tomllib.loads(design.read_text())
    for s in settings:
        m = re.match(r"^(\w+)\.(\w+)=(.+)$", s)
        if not m:
            raise BudgetError(f"--set {s!r}; allowed: CELL.FIELD=VALUE")
        cell, field, value = m.groups()
        if cell not in data:
            raise BudgetError(f"--set {s!r}: {design} has no cell [{cell}]")
        try:
            data[cell][field] = tomllib.loads(f"v = {value}")["v"]
        except tomllib.TOMLDecodeError:
            raise BudgetError(f"--set {s!r}: {value!r} is not a TOML value") from None
    cells = designs.from_tables(data, design)
    blocks = [c for c in cells if isinstance(c, Bandgap)]
    if len(blocks) != 1:
        raise BudgetError(f"{design} holds {len(blocks)} bandgap blocks; allowed: exactly one")
    return blocks[0]


def noise_deck(root: Path, corner: str, temp: float, vdd: float) -> str:
    deck = bench_text(root, root / "benches" / "bandgap" / "noise.sp")
    if deck.count(SUMMARY + "\n") != 1 or deck.count("\n.endc\n") != 1:
        raise BudgetError("benches/bandgap/noise.sp no longer has its noise line or its .endc as expected")
    deck = deck.replace(SUMMARY + "\n", SUMMARY + " 1\n")
    deck = deck.replace("\n.endc\n", "\nsetplot noise2\nprint all > noise_totals.txt\n.endc\n")
    return "\n".join([f"* noise budget: {corner}, {temp} C, {vdd} V", sizing.models_line("combined", corner),
                      f".temp {temp}", f".param vdd={vdd}", ".include bandgap.spice", deck])


def run_point(root: Path, netlist: str, point: str) -> tuple[str, float, list[tuple[str, float, float]]]:
    try:
        corner, temp, vdd = point.split(",")
        temp_c, vdd_v = float(temp), float(vdd)
    except ValueError:
        raise BudgetError(f"--point {point!r}; allowed: CORNER,TEMP,VDD such as ss,-20,1.8") from None
    if corner not in sizing.CORNERS:
        raise BudgetError(f"--point {point!r}: corner {corner!r}; allowed: {', '.join(sizing.CORNERS)}")
    folder = root / "build" / "noise_budget" / f"{corner}_{temp}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bandgap.spice").write_text(netlist)
    f = sizing.figures(sizing.run_deck(folder, noise_deck(root, corner, temp_c, vdd_v)))
    if "vn_uvrms" not in f:
        raise BudgetError(f"{folder}: the bench printed no vn_uvrms")
    table = folder / "noise_totals.txt"
    if not table.is_file():
        raise BudgetError(f"{folder}: ngspice wrote no noise_totals.txt")
    return point, f["vn_uvrms"], budget(device_totals(table.read_text()), f["vn_uvrms"] * 1e-6)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="noise_budget.py", description="noise.sp on the block's schematic with "
                                     "ngspice's per-device summary, summed in power by child; run from the project's "
                                     "root with PYTHONPATH=.")
    parser.add_argument("--design", default="designs/bandgap.toml")
    parser.add_argument("--set", action="append", default=[], dest="settings",
                        help="CELL.FIELD=VALUE for this run only, e.g. bandgap_amp_pair.w=16")
    parser.add_argument("--point", action="append", default=[], help="CORNER,TEMP,VDD (default tt,27,1.8 and "
                        "ss,-20,1.8)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    root = Path(".")
    try:
        netlist = with_settings(Path(args.design), args.settings).netlist()
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(lambda p: run_point(root, netlist, p), args.point or DEFAULT_POINTS))
    except (BudgetError, sizing.SizingError, ValueError) as err:
        print(f"noise_budget: FAIL {err}")
        return 1
    for point, vn, rows in results:
        print(f"{point}: vn_uvrms = {vn:.2f}" + (f" ({'; '.join(args.settings)})" if args.settings else ""))
        for group, v, share in rows:
            if share >= 0.001:
                print(f"  {group:32s} {v * 1e6:8.2f} uVrms {share * 100:6.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
