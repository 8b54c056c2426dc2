"""Pierce system run: osc.sp with the bandgap's netlist feeding IBIAS, against the bench's PTAT source."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from pigment_ring import designs, oscillator, spice  # noqa: E402

PERIOD = 1 / 4.000e6
LIMIT_PCT = 5.0
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nset num_threads=1\n"
AMP = "XDUT vdd 0 xin xout ibias pierce"
BIAS = ".include $ROOT/benches/pierce/ptat.inc"
# the bandgap as the benches of benches/bandgap/ run it, its IPTAT into the amplifier's IBIAS
BANDGAP = ["XDUT vdd 0 vref iptat vbu vbl bandgap", ".include $ROOT/benches/bandgap/start.inc"]


def deck(kind: str, lib: str) -> str:
    text = (HERE / "osc.sp").read_text()
    if AMP not in text or BIAS not in text:
        raise SystemExit(f"system.py: osc.sp lost its line {AMP!r} or {BIAS!r}")
    if kind == "bandgap":
        text = text.replace(BIAS, "\n".join(BANDGAP)).replace(AMP, "XAMP vdd 0 xin xout iptat pierce")
    lines = text.replace("$ROOT/", f"{ROOT}/").splitlines()
    return "\n".join([f"* pierce osc with IBIAS from the {kind}, run by benches/pierce/system.py", f".lib {lib} tt",
                      ".temp 27", ".param vdd=1.8", ".include cells.spice", *lines[1:]]) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/pierce-system")
    args = parser.parse_args()
    lib = str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")
    cells = {c.name: c for c in designs.load_all(ROOT / "designs")}
    netlist = cells["pierce"].netlist() + cells["bandgap"].netlist()
    procs = {}
    for kind in ("ptat", "bandgap"):
        folder = Path(args.out) / kind
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells.spice").write_text(netlist)
        (folder / "osc.sp").write_text(deck(kind, lib))
        procs[kind] = subprocess.Popen(["ngspice", "-b", "osc.sp"], cwd=folder, stdout=open(folder / "osc.log", "w"),
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    amp = {}
    for kind, proc in procs.items():
        folder = Path(args.out) / kind
        if proc.wait() != 0:
            print(f"system.py: ngspice failed on {folder}/osc.sp; see osc.log")
            return 1
        try:
            amp[kind] = oscillator.amp_vpp(oscillator.read_run(folder / "osc_large.txt"),
                                           oscillator.read_run(folder / "osc_small.txt"), PERIOD)["amp_vpp"]
        except oscillator.WaveformError as err:
            print(f"system.py: {kind}: {err}")
            return 1
    if amp["ptat"] <= 0:
        print("system.py: the PTAT-source run gives amp_vpp 0")
        return 1
    dev = 100 * (amp["bandgap"] / amp["ptat"] - 1)
    print(f"amp_vpp_ptat = {amp['ptat']:.6g}\namp_vpp_bandgap = {amp['bandgap']:.6g}\namp_vpp_dev_pct = {dev:.4g}")
    if abs(dev) > LIMIT_PCT:
        print(f"system.py: FAIL amp_vpp differs by {dev:.2f} %; allowed: within {LIMIT_PCT} %")
        return 1
    print("system.py: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
