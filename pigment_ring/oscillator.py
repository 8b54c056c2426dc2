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


def amp_vpp(large: Run, small: Run | None, period: float) -> dict[str, float]:
    """The osc bench's figures: amp_vpp is V(XOUT)'s swing over the last cycles of the large run, and 0 unless the
    motional swing over the last cycles exceeds that over the first in both runs. The small run may be missing
    (None) only where the large one does not grow."""
    lf, ll = ends(large, period)
    t1 = float(large.t[-1])
    swing = window_pp(large.t, large.vout, t1 - CYCLES * period, t1, period)
    out = {"swing_vpp": swing, "grow_large": ll / lf if lf > 0 else 0.0}
    if small is None:
        if ll > lf:
            raise WaveformError("the large run grows but the small run is missing")
        return {"amp_vpp": 0.0, **out, "small_run": 0.0}
    sf, sl = ends(small, period)
    grows = ll > lf and sl > sf
    return {"amp_vpp": swing if grows else 0.0, **out, "grow_small": sl / sf if sf > 0 else 0.0, "small_run": 1.0}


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


def exponential_growth(t: np.ndarray, x: np.ndarray, period: float, steady: float,
                       low: float = 0.01, high: float = 0.2) -> float:
    """The growth rate of a start-up's envelope from the last cycle under low times the steady swing to the first
    cycle after it over high times the steady swing."""
    starts, swings = envelope(t, x, period)
    below = np.nonzero(swings < low * steady)[0]
    if not len(below):
        raise WaveformError(f"the swing never lies under {low} x {steady:.4g} V; no exponential part to fit")
    begin = below[-1] + 1
    above = np.nonzero(swings[begin:] >= high * steady)[0]
    if not len(above):
        raise WaveformError(f"the swing never reaches {high} x {steady:.4g} V after {starts[begin] * 1e3:.3f} ms")
    return growth_rate(t, x, period, float(starts[begin]), float(starts[begin + above[0]]))


def read_raw(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Real vectors of an ngspice binary rawfile (write with filetype=binary), time first, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: not written")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise WaveformError(f"{path}: no Binary: section (a binary rawfile is expected)")
    header = data[:mark].decode("ascii", "replace").splitlines()
    try:
        nvars = int(next(ln.split(":")[1] for ln in header if ln.startswith("No. Variables")))
        npoints = int(next(ln.split(":")[1] for ln in header if ln.startswith("No. Points")))
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise WaveformError(f"{path}: a header without its variables or points") from None
    if any("complex" in ln for ln in header if ln.startswith("Flags")):
        raise WaveformError(f"{path}: complex data; allowed: a real (transient) rawfile")
    variables = [header[start + i].split()[1].lower() for i in range(nvars)]
    values = np.frombuffer(data, dtype="<f8", offset=mark + len("Binary:\n"))
    if values.size != nvars * npoints:
        raise WaveformError(f"{path}: {values.size} values for {nvars} variables x {npoints} points")
    table = values.reshape(npoints, nvars)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value that is not finite")
    out = {}
    for name in names:
        if name.lower() not in variables:
            raise WaveformError(f"{path}: no vector {name}; it holds {', '.join(variables)}")
        out[name] = table[:, variables.index(name.lower())].copy()
    return out


def rising_crossings(t: np.ndarray, x: np.ndarray, level: float) -> np.ndarray:
    """The times at which x rises through level, by linear interpolation between samples."""
    below = x[:-1] < level
    k = np.nonzero(below & (x[1:] >= level))[0]
    if len(k) < 2:
        raise WaveformError(f"{len(k)} rising crossings of {level:.4g}; allowed: 2 or more")
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def phase_psd(crossings: np.ndarray, segment_s: float) -> tuple[np.ndarray, np.ndarray, float]:
    """One-sided PSD (rad^2/Hz) of the phase from successive crossing times: the crossings' deviation from a
    parabola in the cycle count (the mean period and a steady drift), in radians of the mean period; Welch's average
    of Hann-windowed segments of segment_s, half overlapped. A segment keeps its mean, which the window would take
    from the first bin along with it. Returns frequency, PSD and the mean frequency."""
    k = np.arange(len(crossings))
    slope = np.polyfit(k, crossings, 1)[0]
    phase = 2 * np.pi * (crossings - np.polyval(np.polyfit(k, crossings, 2), k)) / slope
    n = int(round(segment_s / slope))
    if n < 8 or len(phase) < n:
        raise WaveformError(f"{len(phase)} cycles for segments of {n}; allowed: a record of at least one segment")
    window = np.hanning(n)
    power = []
    for i in range(0, len(phase) - n + 1, n // 2):
        seg = phase[i:i + n]
        power.append(np.abs(np.fft.rfft(seg * window)) ** 2)
    psd = 2 * slope * np.mean(power, axis=0) / (window ** 2).sum()
    return np.fft.rfftfreq(n, slope), psd, 1 / slope


def phase_noise_dbc(crossings: np.ndarray, offset: float, segment_s: float) -> float:
    """L(offset) = S_phi / 2 in dBc/Hz at the bin nearest offset."""
    f, psd, _ = phase_psd(crossings, segment_s)
    i = int(np.argmin(np.abs(f - offset)))
    if i == 0 or abs(f[i] - offset) > 0.5 * (f[1] - f[0]):
        raise WaveformError(f"no bin at {offset:.4g} Hz with segments of {segment_s * 1e3:.3f} ms")
    return float(10 * np.log10(psd[i] / 2))
