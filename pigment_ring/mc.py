"""Monte Carlo summary of the bandgap's Vref."""
from __future__ import annotations

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .spice import FIGURE, FigureError, figures

SAMPLE = re.compile(r"_sample_(\d+)$")
WINDOW_MV = (720.0, 780.0)


class McError(ValueError):
    """A run folder that cannot be read whole."""


@dataclass(frozen=True)
class Summary:
    n: int
    mean_mv: float
    sigma_mv: float
    inside: int
    lowest: tuple[float, int]
    highest: tuple[float, int]

    @property
    def sigma_over_mean(self) -> float:
        return self.sigma_mv / self.mean_mv

    @property
    def fraction_inside(self) -> float:
        return self.inside / self.n


def read_samples(folder: Path) -> dict[int, float]:
    """vref_mv of each sample folder (NAME_sample_N/run.log) of a signoff dc run."""
    if not folder.is_dir():
        raise McError(f"folder: {folder} does not exist")
    values = {}
    for run in sorted(folder.iterdir()):
        m = SAMPLE.search(run.name)
        if not m:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise McError(f"sample {m.group(1)}: {log} does not exist")
        text = log.read_text()
        times = [name for name, _ in FIGURE.findall(text)].count("vref_mv")
        if times != 1:
            raise McError(f"sample {m.group(1)}: {log} prints vref_mv {times} times; allowed: once")
        try:
            values[int(m.group(1))] = figures(text, ("vref_mv",), str(log))["vref_mv"]
        except FigureError as err:
            raise McError(f"sample {m.group(1)}: {err}") from None
    return values


def summarise(values: dict[int, float], expected: int) -> Summary:
    if len(values) != expected:
        raise McError(f"samples: {len(values)} found; expected {expected}")
    if expected < 2:
        raise McError(f"samples: {expected}; allowed: 2 or more")
    v = list(values.values())
    inside = sum(WINDOW_MV[0] <= x <= WINDOW_MV[1] for x in v)
    low = min(values.items(), key=lambda kv: (kv[1], kv[0]))
    high = max(values.items(), key=lambda kv: (kv[1], -kv[0]))
    return Summary(len(v), statistics.fmean(v), statistics.stdev(v), inside, (low[1], low[0]), (high[1], high[0]))


def run(folder: Path, expected: int) -> int:
    try:
        s = summarise(read_samples(folder), expected)
    except McError as err:
        print(f"mc: FAIL {err}")
        return 1
    print(f"mc: {s.n} samples of dc.vref_mv at tt, 27 C, 1.8 V ({folder})")
    print(f"mean_mv = {s.mean_mv:.3f}")
    print(f"sigma_mv = {s.sigma_mv:.3f}")
    print(f"sigma_over_mean_pct = {100 * s.sigma_over_mean:.3f}")
    print(f"inside_{WINDOW_MV[0]:.0f}_{WINDOW_MV[1]:.0f}_mv = {s.inside} of {s.n} ({100 * s.fraction_inside:.1f} %)")
    print(f"lowest_mv = {s.lowest[0]:.3f} (sample {s.lowest[1]}); highest_mv = {s.highest[0]:.3f} "
          f"(sample {s.highest[1]})")
    return 0
