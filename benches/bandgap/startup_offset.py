"""Start-up with the amplifier's offset forced: a start-up bench on the schematic with +5 mV or -5 mV at the pair's Vb."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pigment_ring import sizing

TEMPS = (-20, 27, 85)
OFFSETS_MV = (5.0, -5.0)
BENCHES = ("startup_1ms", "startup_1us", "restart_1us", "restart_1ms")
RESTART_TOFF = "5u"
PAIR_LINE = "Xamp_pair VBIASU xm va vb tail"


def offset_netlist(netlist: str, vos_mv: float) -> str:
    """The block's netlist with VOS in series with the pair's Vb input: at +5 mV the pair sees Vb + 5 mV, so the
    loop holds Va 5 mV above Vb."""
    if netlist.count(PAIR_LINE) != 1 or netlist.count("\n.ends bandgap\n") != 1:
        raise SystemExit("startup_offset: the block's netlist no longer has its amplifier pair line as expected")
    out = netlist.replace(PAIR_LINE, "Xamp_pair VBIASU xm va vbos tail")
    return out.replace("\n.ends bandgap\n", f"\nVOS vbos vb {vos_mv / 1000!r}\n.ends bandgap\n")


def run(root: Path, netlist: str, bench: str, corner: str, temp: int, vdd: float,
        vos_mv: float) -> dict[str, float]:
    folder = root / "build" / "startup_offset" / bench / f"{corner}_{temp}_{vdd}_{vos_mv:+.0f}mV"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bandgap.spice").write_text(netlist)
    deck = (root / "benches" / "bandgap" / f"{bench}.sp").read_text()
    off = [f".param toff={RESTART_TOFF}"] if bench.startswith("restart") else []
    text = "\n".join([f"* {bench} with {vos_mv:+.0f} mV at the amplifier's Vb input, {corner}, {temp} C, {vdd} V",
                      sizing.models_line("combined", corner), f".temp {temp}", f".param vdd={vdd}", *off,
                      ".include bandgap.spice", deck])
    return sizing.figures(sizing.run_deck(folder, text))


def main(argv: list[str]) -> int:
    workers = int(argv[0]) if argv else 4
    bench = argv[1] if len(argv) > 1 else "startup_1ms"
    if bench not in BENCHES:
        raise SystemExit(f"startup_offset: bench {bench!r}; allowed: {', '.join(BENCHES)}")
    root = Path(".")
    bandgap = sizing.load_bandgap(root / "designs" / "bandgap.toml")
    base = bandgap.netlist()
    points = [(c, t, v, o) for o in OFFSETS_MV for c in sizing.CORNERS for t in TEMPS for v in sizing.TC_VDD]
    nets = {o: offset_netlist(base, o) for o in OFFSETS_MV}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda p: run(root, nets[p[3]], bench, *p), points))
    failed = 0
    worst = (-1.0, None)
    for p, f in zip(points, results):
        settle = f.get("settle_us", float("nan"))
        if not settle < 200:
            failed += 1
        if settle == settle and settle > worst[0]:
            worst = (settle, p)
        print(f"{p[0]} {p[1]} C {p[2]} V {p[3]:+.0f} mV: settle_us = {settle:.2f}, vref_final_mv = "
              f"{f.get('vref_final_mv', float('nan')):.2f}")
    print(f"startup_offset: {bench}, {len(points)} runs, {failed} did not start; longest settle {worst[0]:.2f} us at "
          f"{worst[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
