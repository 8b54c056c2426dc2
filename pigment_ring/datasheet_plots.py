"""Plots of the bandgap's datasheet from a signoff run's curves."""
from __future__ import annotations

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, MaxNLocator, MultipleLocator

from pigment_ring.mc import WINDOW_MV, McError, read_samples, summarise

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches" / "bandgap") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches" / "bandgap"))
import loop  # noqa: E402

LIMITS = ROOT / "signoff" / "bandgap.limits.toml"

SIZE_IN = (6.4, 4.0)
DPI = 100
STYLE = {"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-20, 27, 85)
VDD_BAND = (1.62, 1.98)
TYPICAL = "tt temp=27 vdd=1.8"
# each start-up bench's settle rows, its ramp as the deck sets it, and whether time counts from the ramp's end
STARTUP = {"startup_1us": ("1 us", ("settle_ramp_1us", "settle_ramp_1us_rc"), 1e-6, False),
           "startup_1ms": ("1 ms", ("settle_ramp_1ms", "settle_ramp_1ms_rc"), 1e-3, True)}
LOOP_ROWS = {"main": "loop_pm_main", "ptat": "loop_pm_ptat"}
PHASE_FLOOR = -360
SAMPLE = re.compile(r"_sample_\d+$")


class PlotError(ValueError):
    """A curve, values.csv or sample folder that is missing or cannot be read."""


# ---- inputs -------------------------------------------------------------------------------------------------

def folder_of(where: str) -> str:
    """The run folder of a point as signoff names it: 'tt temp=27 vdd=1.8' -> 'tt_temp_27_vdd_1.8'."""
    return re.sub(r"[^\w.+-]", "_", where)


def label(where: str) -> str:
    """'tt temp=-20 vdd=1.62' -> 'tt, -20 C, 1.62 V'."""
    words = []
    for w in where.split():
        name, _, value = w.partition("=")
        if name in ("temp", "vdd") and re.fullmatch(r"-?[\d.]+", value):
            w = f"{float(value):g} {'C' if name == 'temp' else 'V'}"
        words.append(w)
    return ", ".join(words)


def hz(f: float) -> str:
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def sample_point(name: str) -> str:
    """A sample folder's point as signoff writes where: 'tt_temp_27.0_vdd_1.8' -> 'tt temp=27.0 vdd=1.8'; a bare
    corner gets its nominal temperature and VDD from the limits."""
    where = name.replace("_temp_", " temp=").replace("_vdd_", " vdd=")
    if " " not in where:
        corner = {c.get("name"): c for c in tomllib.loads(LIMITS.read_text()).get("corner", [])}.get(where, {})
        if "temp" in corner and "vdd" in corner:
            where += f" temp={corner['temp']} vdd={corner['vdd']}"
    return where


def read_curve(path: Path, names: tuple[str, ...]) -> np.ndarray:
    """The columns of a curve written by ngspice's wrdata with wr_vecnames: one row a line."""
    if not path.is_file():
        raise PlotError(f"{path}: does not exist")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != names:
        head = lines[0] if lines else ""
        raise PlotError(f"{path}, line 1: header {head!r}; expected {' '.join(names)!r}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(x) for x in row):
            raise PlotError(f"{path}, line {n}: not {len(names)} finite numbers: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows; allowed: 2 or more")
    return np.array(rows)


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """spec/values.csv: each row's (where, value) pairs."""
    if not path.is_file():
        raise PlotError(f"{path}: does not exist")
    rows: dict[str, list[tuple[str, float]]] = {}
    with path.open(newline="") as f:
        reader = csv.reader(f)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}, line 1: not the header row,where,value,unit,netlist")
        for n, line in enumerate(reader, 2):
            try:
                value = float(line[2])
            except (IndexError, ValueError):
                value = math.nan
            if len(line) != 5 or not math.isfinite(value):
                raise PlotError(f"{path}, line {n}: not 5 fields with a finite value: {','.join(line)!r}")
            rows.setdefault(line[0], []).append((line[1], value))
    return rows


def worst_point(values: dict, names: tuple[str, ...], greatest: bool, path: Path) -> tuple[str, float]:
    """The (where, value) of the named rows with the greatest figure, or the least."""
    found = [wv for name in names for wv in values.get(name, [])]
    if not found:
        raise PlotError(f"{path}: no figure of {' or '.join(names)}")
    pick = max if greatest else min
    return pick(found, key=lambda wv: (wv[1], wv[0]))


def integrated_noise(freq: np.ndarray, density: np.ndarray) -> np.ndarray:
    """The rms noise from the first frequency up to each one: the square root of the trapezoid sum of density^2."""
    steps = 0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(freq)
    return np.sqrt(np.concatenate([[0.0], np.cumsum(steps)]))


def read_loop(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and return ratio of one loop from its two injection runs."""
    curves = []
    for run in ("v", "i"):
        path = folder / f"{name}_{run}.txt"
        try:
            curves.append(loop.read_wrdata(path))
        except loop.BenchError as err:
            raise PlotError(f"{path}: {str(err).removeprefix(path.name + ': ')}") from None
    (f, v), (f2, i) = curves
    if len(f) != len(f2) or np.max(np.abs(f - f2)) > 1e-6 * np.max(f):
        raise PlotError(f"{folder / f'{name}_i.txt'}: its frequencies differ from {name}_v.txt's")
    return f, loop.tian(v, i)


# ---- plots --------------------------------------------------------------------------------------------------

def new_figure(rows: int = 1, cols: int = 1, **kw) -> tuple[Figure, np.ndarray]:
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(rows, cols, squeeze=False, **kw)
    return fig, axes.ravel()


def dress(ax, x: str, y: str, heading: str, **legend) -> None:
    """An axes' labels, title and legend, the legend drawn with the keywords given (x "" leaves the x axis
    unlabelled)."""
    ax.set_xlabel(x)
    ax.set_ylabel(y)
    ax.set_title(heading)
    ax.legend(**legend)


def save(fig: Figure, path: Path) -> str:
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": "python -m pigment_ring datasheet (make datasheet)",
                                         "Description": "generated from a signoff run of signoff/bandgap.toml; "
                                                        "doc/datasheet/bandgap.md names the run"})
    return path.name


def plot_temp(spec: Path, out: Path) -> tuple[str, str]:
    fig, (ax,) = new_figure()
    for corner in CORNERS:
        d = read_curve(spec / "temp" / folder_of(f"{corner} vdd=1.8") / "curve_vref_temp.txt", ("t", "vr"))
        ax.plot(d[:, 0], d[:, 1] * 1e3, marker=".", label=corner)
    dress(ax, "Temperature (C)", "Vref (mV)", "Vref against temperature, VDD 1.8 V", title="corner")
    return save(fig, out / "vref_temp.png"), (
        f"Vref against temperature from {d[:, 0].min():g} to {d[:, 0].max():g} C at the five process corners, "
        "VDD 1.8 V.")


def plot_line(spec: Path, out: Path) -> tuple[str, str]:
    fig, (ax,) = new_figure()
    ax.axvspan(*VDD_BAND, color="tab:green", alpha=0.12, label=f"{VDD_BAND[0]}..{VDD_BAND[1]} V")
    for temp in TEMPS:
        d = read_curve(spec / "line" / folder_of(f"tt temp={temp}") / "curve_vref_vdd.txt", ("vdd_v", "vr"))
        ax.plot(d[:, 0], d[:, 1] * 1e3, label=f"{temp} C")
    dress(ax, "VDD (V)", "Vref (mV)", "Vref against VDD at tt")
    return save(fig, out / "vref_vdd.png"), (
        f"Vref against VDD at tt and {', '.join(str(t) for t in TEMPS[:-1])} and {TEMPS[-1]} C, swept down in 10 mV "
        f"steps from {d[:, 0].max():.2f} V until Vref leaves 1 % of its value at 1.8 V ({d[:, 0].min():.2f} V at "
        f"{TEMPS[-1]} C); the shaded band is the supply range {VDD_BAND[0]} to {VDD_BAND[1]} V.")


def plot_noise(spec: Path, out: Path) -> tuple[str, str]:
    d = read_curve(spec / "noise" / folder_of(TYPICAL) / "curve_noise.txt", ("frequency", "onoise_spectrum"))
    f, density = d[:, 0], d[:, 1]
    total = integrated_noise(f, density) * 1e6
    fig, (ax,) = new_figure()
    ax.loglog(f, density * 1e9, color="tab:blue", label="density")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Output noise density (nV/rtHz)", color="tab:blue")
    ax.yaxis.set_major_formatter(FuncFormatter(lambda y, _: f"{y:g}"))
    ax.yaxis.set_minor_formatter(FuncFormatter(lambda y, _: f"{y:g}" if f"{y:g}"[0] in "1235" else ""))
    right = ax.twinx()
    right.grid(False)
    right.semilogx(f, total, color="tab:red", label=f"integral from {hz(f[0])}")
    right.set_ylabel("Integrated noise (uVrms)", color="tab:red")
    right.set_ylim(bottom=0)
    ax.set_title(f"Output noise at {label(TYPICAL)}")
    lines = ax.get_lines() + right.get_lines()
    ax.legend(lines, [line.get_label() for line in lines], loc="center left")
    return save(fig, out / "noise.png"), (
        f"Output noise density at {label(TYPICAL)} (left axis) and its integral from {hz(f[0])} up (right "
        f"axis): {total[-1]:.0f} uVrms from {hz(f[0])} to {hz(f[-1])}.")


def plot_psrr(spec: Path, out: Path, values: dict, csv_path: Path) -> tuple[str, str]:
    typical = [w for w, _ in values.get("psrr_1khz", []) if w.startswith("tt temp=27 ")]
    if not typical:
        raise PlotError(f"{csv_path}: no psrr_1khz figure at tt temp=27")
    worst, worst_db = worst_point(values, ("psrr_1khz",), False, csv_path)
    fig, (ax,) = new_figure()
    for where in typical + [worst] * (worst not in typical):
        d = read_curve(spec / "ac" / folder_of(where) / "curve_psrr.txt", ("frequency", "gain"))
        if np.any(d[:, 1] <= 0):
            raise PlotError(f"{spec / 'ac' / folder_of(where) / 'curve_psrr.txt'}: a gain of 0 or less")
        ax.semilogx(d[:, 0], -20 * np.log10(d[:, 1]), label=label(where) + " (least at 1 kHz)" * (where == worst))
    ax.axvline(1e3, color="grey", linestyle=":", label="1 kHz")
    dress(ax, "Frequency (Hz)", "PSRR (dB)", "Rejection of VDD ripple at Vref")
    vdds = " and ".join(w.split("vdd=")[-1] for w in typical)
    return save(fig, out / "psrr.png"), (
        f"PSRR against frequency at tt, 27 C, VDD {vdds} V (the ac bench's points), and at the point of least "
        f"PSRR at 1 kHz, {label(worst)}: {worst_db:.1f} dB.")


def plot_startup(spec: Path, out: Path, values: dict, csv_path: Path) -> tuple[str, str]:
    fig, axes = new_figure(1, 2)
    said = []
    for ax, (bench, (ramp, rows, ramp_s, from_end)) in zip(axes, STARTUP.items()):
        where, settle_us = worst_point(values, rows, True, csv_path)
        d = read_curve(spec / bench / folder_of(where) / "curve_startup.txt", ("time", "vr", "v(vdd)"))
        t_us = (d[:, 0] - ramp_s * from_end) * 1e6
        final = d[-1, 1]
        handles = [ax.axhspan(final * 0.99, final * 1.01, color="tab:green", alpha=0.3, label="final +-1 %"),
                   *ax.plot(t_us, d[:, 1], color="tab:blue", label="Vref"),
                   ax.axvline(settle_us + ramp_s * 1e6 * (not from_end), color="grey", linestyle=":",
                              label=f"settled, {settle_us:.1f} us")]
        right = ax.twinx()
        right.grid(False)
        handles += right.plot(t_us, d[:, 2], color="tab:orange", linestyle="--", label="VDD")
        right.set_ylabel("VDD (V)", color="tab:orange")
        right.set_ylim(bottom=0)
        ax.set_ylim(0, max(final * 1.1, d[:, 1].max() * 1.05))
        if from_end:
            ax.set_xlim(-0.1 * t_us.max(), t_us.max())
        ax.set_xlabel("Time from the ramp's end (us)" if from_end else "Time (us)")
        ax.set_ylabel("Vref (V)", color="tab:blue")
        ax.set_title(f"{ramp} ramp, {label(where)}", fontsize=8)
        ax.legend(handles=handles, loc="lower right")
        said.append(f"{ramp} ramp at {label(where)}, settled {settle_us:.1f} us after the ramp's end")
    return save(fig, out / "startup.png"), (
        f"Start-up at the slowest point of each ramp ({'; '.join(said)}): Vref (left axis) and VDD (right axis); "
        "the shaded band is +-1 % of the final Vref.")


def plot_mc(spec: Path, out: Path, folder: Path | None) -> tuple[str, str]:
    own = folder is None
    folder = spec / "dc" if own else folder
    try:
        samples = read_samples(folder)
        s = summarise(samples, len(samples))
    except McError as err:
        raise PlotError(f"{folder}: {err}") from None
    points = sorted({SAMPLE.sub("", p.name) for p in folder.iterdir() if SAMPLE.search(p.name)})
    where = label(sample_point(points[0])) if len(points) == 1 else ", ".join(points)
    fig, (ax,) = new_figure()
    ax.axvspan(*WINDOW_MV, color="tab:green", alpha=0.12,
               label=f"{WINDOW_MV[0]:.0f}..{WINDOW_MV[1]:.0f} mV window")
    ax.hist(list(samples.values()), bins=max(8, round(s.n ** 0.5)), color="tab:blue",
            edgecolor="white", label=f"{s.n} samples\nmean {s.mean_mv:.2f} mV\nsigma {s.sigma_mv:.2f} mV")
    ax.axvline(s.mean_mv, color="black", linewidth=1)
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    dress(ax, "Vref (mV)", "Samples", f"Vref over mismatch at {where}")
    source = "the signoff run's own samples" if own else f"make mc's samples, {folder}"
    return save(fig, out / "mc_vref.png"), (
        f"Vref over {s.n} mismatch samples at {where} ({source}): mean {s.mean_mv:.2f} mV, sigma "
        f"{s.sigma_mv:.2f} mV; {s.inside} of {s.n} inside the {WINDOW_MV[0]:.0f} to {WINDOW_MV[1]:.0f} mV "
        "window.")


def plot_loop(spec: Path, out: Path, values: dict, csv_path: Path) -> tuple[str, str]:
    fig, (mag, phase) = new_figure(2, 1, sharex=True)
    said, lowest = [], 0.0
    for name, row in LOOP_ROWS.items():
        where, _ = worst_point(values, (row,), False, csv_path)
        f, t = read_loop(spec / "loop" / folder_of(where), name)
        m = loop.margins(f, t)
        text = f"{name}, {label(where)}: PM {m['pm_deg']:.1f} deg"
        mag.semilogx(f, 20 * np.log10(np.abs(t)), label=text)
        degrees = np.degrees(np.unwrap(np.angle(t)))
        lowest = min(lowest, float(degrees.min()))
        phase.semilogx(f, degrees)
        said.append(f"the {'main' if name == 'main' else 'PTAT'} loop at {label(where)} (phase margin "
                    f"{m['pm_deg']:.1f} deg, gain margin {m['gm_db']:.1f} dB, unity gain at "
                    f"{m['ugf_hz'] / 1e3:.3g} kHz)")
    mag.axhline(0, color="black", linewidth=1)
    phase.axhline(-180, color="black", linewidth=1)
    phase.set_ylim(max(lowest, PHASE_FLOOR) - 10, 30)
    floor = f", drawn down to {PHASE_FLOOR} deg" if lowest < PHASE_FLOOR else ""
    phase.yaxis.set_major_locator(MultipleLocator(90))
    dress(mag, "", "|T| (dB)", "Return ratio of each loop at its least phase margin", loc="lower left")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    return save(fig, out / "loop_gain.png"), (
        f"Return ratio T (Tian's injection) of {' and of '.join(said)}: magnitude with the 0 dB line, and phase "
        f"with the -180 deg line{floor}.")


def make_plots(run: Path, out: Path, mc: Path | None = None) -> list[tuple[str, str]]:
    """The datasheet's PNGs of a signoff run of the bandgap, written into out: (file name, caption) each."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec}: does not exist")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    csv_path = spec / "values.csv"
    with matplotlib.rc_context(STYLE):
        plots = [plot_temp(spec, out), plot_line(spec, out), plot_noise(spec, out)]
        values = read_values(csv_path)
        plots += [plot_psrr(spec, out, values, csv_path), plot_startup(spec, out, values, csv_path),
                  plot_mc(spec, out, None if mc is None else Path(mc)),
                  plot_loop(spec, out, values, csv_path)]
    return plots
