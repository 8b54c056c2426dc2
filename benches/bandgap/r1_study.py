"""R1 study of the bandgap: the block's box TC at every corner for candidate (R2, R1) segment counts."""
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pigment_ring import sizing

USAGE = """usage: PYTHONPATH=. python3 benches/bandgap/r1_study.py L R2,R1 [R2,R1 ...]   (from the project's root)
e.g. 3.75 24,108 24,109 24,110
Prints one line a candidate and model set: tc_ppm at tt, ss, ff, sf, fs ('nan' where the bench printed none)."""
# VBE1 only sets R4's split for 750 mV; R4 scales Vref and leaves its TC alone
VBE1_V = 0.6737


def counts(n2: int, n1: int) -> dict[str, int]:
    per_r4 = sizing.hand_vref(VBE1_V, 27.0, 2, 5, n1, n2, 1)
    n4a, n4b = sizing.r4_split(per_r4, 0.75, 0.32, {"R1": n1, "R2": n2, "R3": 2 * n1})
    return {"R1": n1, "R2": n2, "R3": 2 * n1, "R4A": n4a, "R4B": n4b}


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(USAGE)
        return 1
    length = float(argv[0])
    candidates = [tuple(int(x) for x in a.split(",")) for a in argv[1:]]
    base = sizing.load_bandgap(Path("designs/bandgap.toml"))
    base = dataclasses.replace(base, res=dataclasses.replace(base.res, l=length))
    jobs = [(c, m, corner) for c in candidates for m in sizing.MODEL_SETS for corner in sizing.CORNERS]

    def job(j):
        (n2, n1), m, corner = j
        c = counts(n2, n1)
        block = dataclasses.replace(base, res=dataclasses.replace(
            base.res, segments=tuple(c[r] for r in base.res.resistors)))
        return sizing.block_check(Path("build/r1_study") / f"{length}_{n2}_{n1}", Path("."), block.netlist(), m,
                                  "temp", corner)
    with ThreadPoolExecutor(7) as pool:
        results = dict(zip(jobs, pool.map(job, jobs)))
    for c in candidates:
        for m in sizing.MODEL_SETS:
            print(f"l {length} um, R2 {c[0]}, R1 {c[1]}, {counts(*c)}, {m}: " + " ".join(
                f"{corner} {results[(c, m, corner)].get('tc_ppm', float('nan')):.1f}" for corner in sizing.CORNERS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
