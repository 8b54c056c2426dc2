"""Envelope arithmetic of the Pierce benches: growth, swing and start-up from sampled waveforms."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CYCLES = 20                  # the windows at each end of a run
MIN_POINTS_A_CYCLE = 10
SETTLED = 0.05             # the envelope's last tenth within this of the steady swing


class WaveformError(ValueError):
    """A waveform that cannot give the figure asked for."""


@dataclass(frozen=True)
class Run:
    """One transient: time, V(XOUT) and a signal proportional to the motional current."""
    t: np.ndarray
    vout: np.ndarray
    motional: np.ndarray


def read_run(path: Path) -> Run:
    """A run written by ngspice's wrdata with wr_singlescale: time, V(XOUT), the motional signal."""
    if not Path(path).is_file():
        raise WaveformError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise WaveformError(f"{path}: unreadable ({err})") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise WaveformError(f"{path}: {data.shape[1]} columns, {len(data)} rows; allowed: 3 columns, 2 or more rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value that is not finite")
    return Run(data[:, 0], data[:, 1], data[:, 2])


def window_pp(t: np.ndarray, x: np.ndarray, start: float, stop: float, period: float) -> float:
    """Peak-to-peak of x over [start, stop]; refused with fewer than MIN_POINTS_A_CYCLE samples a cycle."""
    inside = (t >= start - 1e-15) & (t <= stop + 1e-15)
    need = MIN_POINTS_A_CYCLE * (stop - start) / period
    if inside.sum() < need:
        raise WaveformError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us holds {int(inside.sum())} samples; "
                            f"allowed: >= {need:.0f} ({MIN_POINTS_A_CYCLE} a cycle)")
    return float(x[inside].max() - x[inside].min())


def ends(run: Run, period: float, cycles: int = CYCLES) -> tuple[float, float]:
    """The motional swing over the first and the last `cycles` cycles of a run."""
    t0, t1 = float(run.t[0]), float(run.t[-1])
    if t1 - t0 < 2 * cycles * period:
        raise WaveformError(f"run of {(t1 - t0) * 1e6:.3f} us; allowed: >= {2 * cycles} cycles "
                            f"({2 * cycles * period * 1e6:.3f} us)")
    return (window_pp(run.t, run.motional, t0, t0 + cycles * period, period),
            window_pp(run.t, run.motional, t1 - cycles * period, t1, period))


def amp_vpp(large: Run, small: Run, period: float) -> dict[str, float]:
    """The osc bench's figures: amp_vpp is V(XOUT)'s swing over the last cycles of the large run, and 0 unless the
    motional swing over the last cycles exceeds that over the first in both runs."""
    lf, ll = ends(large, period)
    sf, sl = ends(small, period)
    t1 = float(large.t[-1])
    swing = window_pp(large.t, large.vout, t1 - CYCLES * period, t1, period)
    grows = ll > lf and sl > sf
    return {"amp_vpp": swing if grows else 0.0, "swing_vpp": swing, "grow_large": ll / lf if lf > 0 else 0.0,
            "grow_small": sl / sf if sf > 0 else 0.0}


def envelope(t: np.ndarray, x: np.ndarray, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Each whole cycle's start time and peak-to-peak of x, from t[0]."""
    t0 = float(t[0])
    n = int((float(t[-1]) - t0) / period + 1e-9)
    if n < 1:
        raise WaveformError(f"run of {(t[-1] - t0) * 1e6:.3f} us holds no whole cycle of {period * 1e9:.1f} ns")
    edges = t0 + period * np.arange(n + 1)
    idx = np.searchsorted(t, edges)
    starts, swings = [], []
    for k in range(n):
        seg = x[idx[k]:idx[k + 1] + 1]
        if len(seg) < MIN_POINTS_A_CYCLE:
            raise WaveformError(f"cycle at {edges[k] * 1e6:.3f} us holds {len(seg)} samples; allowed: >= "
                                f"{MIN_POINTS_A_CYCLE}")
        starts.append(edges[k])
        swings.append(float(seg.max() - seg.min()))
    return np.array(starts), np.array(swings)


def startup(t: np.ndarray, v: np.ndarray, period: float, fraction: float = 0.9) -> dict[str, float]:
    """The start-up figures: steady_vpp is the mean cycle swing over the last CYCLES cycles, startup_ms the start
    of the first cycle from which every cycle's swing stays at or above fraction x steady_vpp. The run has reached
    its steady state only if every cycle of its last tenth lies within SETTLED of steady_vpp; one that has not (its
    envelope still moving at the end) gives its own length as startup_ms, and reached 0."""
    starts, swings = envelope(t, v, period)
    if len(swings) < 2 * CYCLES:
        raise WaveformError(f"{len(swings)} cycles; allowed: >= {2 * CYCLES}")
    steady = float(swings[-CYCLES:].mean())
    tail = swings[-max(CYCLES, len(swings) // 10):]
    length_ms = (float(t[-1]) - float(t[0])) * 1e3
    if steady <= 0 or np.max(np.abs(tail / steady - 1)) > SETTLED:
        return {"startup_ms": length_ms, "steady_vpp": steady, "reached": 0.0, "window_ms": length_ms}
    below = np.nonzero(swings < fraction * steady)[0]
    first = 0 if not len(below) else below[-1] + 1
    return {"startup_ms": (float(starts[first]) - float(t[0])) * 1e3, "steady_vpp": steady, "reached": 1.0,
            "window_ms": length_ms}


def growth_rate(t: np.ndarray, x: np.ndarray, period: float, start: float, stop: float) -> float:
    """The envelope's exponential growth rate (1/s) over [start, stop], a straight-line fit of log(cycle swing)."""
    starts, swings = envelope(t, x, period)
    pick = (starts >= start) & (starts + period <= stop) & (swings > 0)
    if pick.sum() < 3:
        raise WaveformError(f"{int(pick.sum())} cycles from {start * 1e3:.3f} to {stop * 1e3:.3f} ms; allowed: >= 3")
    return float(np.polyfit(starts[pick], np.log(swings[pick]), 1)[0])
