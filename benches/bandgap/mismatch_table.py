"""Sigma table of the bandgap's Vref mismatch by source (doc/bandgap.md; design review DR9), from the run logs of
`signoff sim signoff/bandgap.toml mismatch --schematic --corner tt --samples 40` (benches/bandgap/mismatch.sp).

Each sample's run.log prints vref_mv, vos_uv, vos_part_pct and mirror_part_pct. Per sample, Vref's deviation is
total = (vref / mean vref - 1) x 100 (%); the amplifier's offset part and the branch-3/branch-b mirror part are
the deck's own; the rest (resistor ratios, PNPs, and what the two parts miss) is total - offset - mirror. The table
gives each part's sigma (n - 1) in % of Vref beside the budget of architecture section 2 (offset 0.65 mV at a gain
of about 6.5, mirror ratio 0.4 %, resistor ratios 0.3 %, all 0.9 %), and the offset's sigma in uV.

python3 benches/bandgap/mismatch_table.py FOLDER   (FOLDER: .../spec/mismatch, one tt_sample_N folder a sample)
It exits 1 on a missing folder, a sample without its figures, an unparsed figure line, or fewer than 2 samples.
"""
from __future__ import annotations

import re
import statistics
import sys
from pathlib import Path

FIGURES = ("vref_mv", "vos_uv", "vos_part_pct", "mirror_part_pct")
LINE = re.compile(r"^(\w+) = (\S+)$")
BUDGET = {"offset": 0.65e-3 * 6.5 / 0.75 * 100, "mirror": 0.4, "rest": 0.3, "total": 0.9}


class TableError(RuntimeError):
    pass


def read_sample(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise TableError(f"no run log at {log}")
    out = {}
    for line in log.read_text().splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in FIGURES:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise TableError(f"{log}: an unparsed figure line: {line.strip()!r}") from None
    missing = [f for f in FIGURES if f not in out]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return out


def table(samples: list[dict[str, float]]) -> list[str]:
    if len(samples) < 2:
        raise TableError(f"{len(samples)} samples; allowed: 2 or more")
    mean = statistics.fmean(s["vref_mv"] for s in samples)
    total = [(s["vref_mv"] / mean - 1) * 100 for s in samples]
    offset = [s["vos_part_pct"] for s in samples]
    mirror = [s["mirror_part_pct"] for s in samples]
    rest = [t - o - m for t, o, m in zip(total, offset, mirror)]
    sd = {name: statistics.stdev(v) for name, v in
          (("offset", offset), ("mirror", mirror), ("rest", rest), ("total", total))}
    vos_sd = statistics.stdev(s["vos_uv"] for s in samples)
    return [
        f"{len(samples)} samples, mean Vref {mean:.2f} mV",
        "| source | sigma, % of Vref | budget, % | |",
        "|---|---|---|---|",
        f"| amplifier offset (sigma {vos_sd:.0f} uV, times k R4 (1/R2 + 1/R3)) | {sd['offset']:.3f} | "
        f"{BUDGET['offset']:.2f} | {'within' if sd['offset'] <= BUDGET['offset'] else 'over'} |",
        f"| branch-3 / branch-b mirror ratio | {sd['mirror']:.3f} | {BUDGET['mirror']:.2f} | "
        f"{'within' if sd['mirror'] <= BUDGET['mirror'] else 'over'} |",
        f"| the rest: resistor ratios and PNPs | {sd['rest']:.3f} | {BUDGET['rest']:.2f} | "
        f"{'within' if sd['rest'] <= BUDGET['rest'] else 'over'} |",
        f"| Vref, all | {sd['total']:.3f} | {BUDGET['total']:.2f} | "
        f"{'within' if sd['total'] <= BUDGET['total'] else 'over'} |",
        f"root-sum-square of the three parts: {(sd['offset'] ** 2 + sd['mirror'] ** 2 + sd['rest'] ** 2) ** 0.5:.3f} %",
    ]


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 benches/bandgap/mismatch_table.py FOLDER")
        return 2
    folder = Path(argv[0])
    try:
        if not folder.is_dir():
            raise TableError(f"no folder {folder}")
        logs = sorted(folder.glob("*/run.log"))
        for line in table([read_sample(p) for p in logs]):
            print(line)
    except TableError as err:
        print(f"mismatch_table: FAIL {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
