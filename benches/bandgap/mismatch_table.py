"""Sigma table of the bandgap's Vref mismatch by source, from a signoff run's sample folders."""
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


def sample_log(folder: Path) -> Path:
    """A deck's run.log, or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    return folder / "run.log"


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
        samples = sorted(d for d in folder.iterdir() if d.is_dir() and "_sample_" in d.name)
        for line in table([read_sample(sample_log(d)) for d in samples]):
            print(line)
    except TableError as err:
        print(f"mismatch_table: FAIL {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
