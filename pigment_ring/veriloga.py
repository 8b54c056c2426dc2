"""Verilog-A model of the bandgap, written from its extracted runs."""
from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import FigureError, read_figures

T0_C = 27.0
VDD0 = 1.8
POINT = re.compile(r"^tt_temp_(-?[\d.]+)_vdd_([\d.]+)$")
# the sign-off rows the model's header states: the worst is the greatest, or with "min" the least
WORST = {"vref_typical": "both", "supply_current": "max", "tc_box": "max", "line_regulation": "max",
         "noise": "max", "psrr_1khz": "min", "settle_ramp_1us": "max", "settle_ramp_1ms": "max"}
POINT_BENCHES = {"iptat": ("iptat_ua", "iptat_m20_ua", "iptat_85_ua"),
                 "noise": ("vn_10hz_nv", "vn_1khz_nv", "vn_100khz_nv"),
                 "ac": ("psrr_1khz_db",),
                 "zout": ("zout_kohm", "zout_pole_khz", "vbu_v", "vbl_v")}


class ModelError(ValueError):
    """An input the model cannot be written from."""


@dataclass(frozen=True)
class Row:
    where: str
    value: float
    unit: str


def read_values(path: Path) -> dict[str, list[Row]]:
    """A signoff run's spec/values.csv: each row's figures with where they were taken."""
    if not path.is_file():
        raise ModelError(f"values: {path} does not exist")
    rows: dict[str, list[Row]] = {}
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise ModelError(f"values: {path} does not begin with the header row,where,value,unit")
        for n, line in enumerate(reader, start=2):
            if len(line) < 4:
                raise ModelError(f"values: {path} line {n} has {len(line)} fields; allowed: 4 or more")
            try:
                value = float(line[2])
            except ValueError:
                raise ModelError(f"values: {path} line {n}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"values: {path} line {n}: value {line[2]!r} is not finite")
            rows.setdefault(line[0], []).append(Row(line[1], value, line[3]))
    return rows


def typical(rows: dict[str, list[Row]], name: str) -> float:
    """The row's figure at tt, 27 C, 1.8 V."""
    for r in rows.get(name, []):
        if r.where == "tt temp=27 vdd=1.8":
            return r.value
    raise ModelError(f"values: row {name} has no figure at tt temp=27 vdd=1.8")


def worst(rows: dict[str, list[Row]], name: str) -> Row:
    """The row's worst figure: its greatest, or for a row with a lower bound its least."""
    if not rows.get(name):
        raise ModelError(f"values: no row {name}")
    if WORST[name] == "min":
        return min(rows[name], key=lambda r: (r.value, r.where))
    return max(rows[name], key=lambda r: (r.value, r.where))


def read_log(log: Path, names: tuple[str, ...]) -> dict[str, float]:
    try:
        return read_figures(log, names)
    except FigureError as err:
        raise ModelError(f"runs: {err}") from None


def read_dc(folder: Path) -> list[tuple[float, float, float, float]]:
    """(temp, vdd, vref_mv, idd_ua) of each tt point of a signoff sim of the dc bench."""
    if not folder.is_dir():
        raise ModelError(f"runs: {folder} does not exist")
    points = []
    for run in sorted(folder.iterdir()):
        m = POINT.match(run.name)
        if m:
            f = read_log(run / "run.log", ("vref_mv", "idd_ua"))
            points.append((float(m.group(1)), float(m.group(2)), f["vref_mv"], f["idd_ua"]))
    temps = {p[0] for p in points}
    vdds = {p[1] for p in points}
    if len(temps) < 3 or len(vdds) < 2:
        raise ModelError(f"runs: {folder} holds {len(temps)} temperatures and {len(vdds)} supplies at tt; "
                         f"allowed: at least 3 and 2")
    return points


def read_point(folder: Path, bench: str) -> dict[str, float]:
    return read_log(folder / bench / "tt_temp_27.0_vdd_1.8" / "run.log", POINT_BENCHES[bench])


@dataclass(frozen=True)
class Model:
    vref: tuple[float, ...]        # mV: 1, dT, dT^2, dV, dT dV
    idd: tuple[float, ...]         # uA: 1, dT, dV
    iptat_ua: float
    iptat_slope_ua_k: float
    rout_ohm: float
    cf_f: float
    cc_f: float
    sw_v2_hz: float
    kf_v2: float
    fn_hz: float
    vbu_v: float
    vbl_v: float
    residual_mv: float


def fit(dc: list, point: dict[str, dict[str, float]]) -> Model:
    t = np.array([p[0] for p in dc]) - T0_C
    v = np.array([p[1] for p in dc]) - VDD0
    a, res_v = lstsq(np.column_stack([np.ones_like(t), t, t * t, v, t * v]), np.array([p[2] for p in dc]))
    b, _ = lstsq(np.column_stack([np.ones_like(t), t, v]), np.array([p[3] for p in dc]))
    ip = point["iptat"]
    slope = np.polyfit([-20.0, 27.0, 85.0], [ip["iptat_m20_ua"], ip["iptat_ua"], ip["iptat_85_ua"]], 1)[0]
    z = point["zout"]
    rout = z["zout_kohm"] * 1e3
    fp = z["zout_pole_khz"] * 1e3
    if rout <= 0 or fp <= 0:
        raise ModelError(f"runs: zout_kohm {z['zout_kohm']} and zout_pole_khz {z['zout_pole_khz']}; allowed: above 0")
    cf = 1 / (2 * math.pi * rout * fp)
    w = 2 * math.pi * 1e3
    h = 10 ** (-point["ac"]["psrr_1khz_db"] / 20)
    h_dc = a[3] / 1e3
    inj = h * h * (1 + (w * rout * cf) ** 2) - h_dc * h_dc
    cc = math.sqrt(inj) / (w * rout) if inj > 0 else 0.0
    if cc >= cf:
        raise ModelError(f"runs: psrr_1khz_db {point['ac']['psrr_1khz_db']} asks a coupling of {cc:.3g} F from VDD, "
                         f"not under the filter's {cf:.3g} F; allowed: less than the filter")
    sw, kf, fn = noise_fit(point["noise"], fp)
    return Model(tuple(a), tuple(b), ip["iptat_ua"], float(slope), rout, cf, cc, sw, kf, fn, z["vbu_v"],
                 z["vbl_v"], res_v)


def noise_fit(n: dict[str, float], fp: float) -> tuple[float, float, float]:
    """White and flicker PSD and a noise pole fn that give the densities at 10 Hz, 1 kHz and 100 kHz through the
    poles fn and fp: d(f)^2 = (sw + kf / f) / ((1 + (f / fn)^2) (1 + (f / fp)^2))."""
    freqs = (10.0, 1e3, 1e5)
    a = [(n[k] * 1e-9) ** 2 * (1 + (f / fp) ** 2) for k, f in zip(POINT_BENCHES["noise"], freqs)]
    fn = math.inf
    for _ in range(50):
        g = [1 + (f / fn) ** 2 for f in freqs]
        kf = (a[0] * g[0] - a[1] * g[1]) / (1 / freqs[0] - 1 / freqs[1])
        sw = a[1] * g[1] - kf / freqs[1]
        ratio = (sw + kf / freqs[2]) / a[2]
        if kf < 0 or sw < 0 or ratio <= 1:
            raise ModelError(f"runs: noise {n['vn_10hz_nv']}, {n['vn_1khz_nv']} and {n['vn_100khz_nv']} nV/rtHz at "
                             f"10 Hz, 1 kHz and 100 kHz with the pole at {fp:.4g} Hz give flicker {kf:.3g} V2, "
                             f"white {sw:.3g} V2/Hz and a noise pole factor {ratio:.3g}; allowed: both 0 or above, "
                             f"and a factor above 1 (a density that falls faster than the filter's)")
        fn = freqs[2] / math.sqrt(ratio - 1)
    return sw, kf, fn


def lstsq(m: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, float]:
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    return coef, float(np.max(np.abs(m @ coef - y)))


def text(model: Model, rows: dict[str, list[Row]], source: str) -> str:
    a, b = model.vref, model.idd
    header = [f"// bandgap: Verilog-A model of the extracted block, written by python -m pigment_ring veriloga",
              f"// (make veriloga) from {source}.",
              "// Do not edit: run the generator again.",
              f"// Fit: Vref over -20..85 C and 1.62..1.98 V at tt within {model.residual_mv:.3f} mV of its runs.",
              "// Sign-off figures (worst over the run's corners and points; Vref at tt, 27 C, 1.8 V):",
              f"//   vref_typical {typical(rows, 'vref_typical'):.2f} mV"]
    for name in WORST:
        if name == "vref_typical":
            continue
        r = worst(rows, name)
        header.append(f"//   {name} {r.value:.4g} {r.unit} at {r.where}")
    body = f"""
`include "constants.vams"
`include "disciplines.vams"

module bandgap(VDD, VSS, VREF, IPTAT, VBIASU, VBIASL);
inout VDD, VSS, VREF, IPTAT, VBIASU, VBIASL;
electrical VDD, VSS, VREF, IPTAT, VBIASU, VBIASL, src, nz;
parameter real v0 = {a[0] * 1e-3:.9e};
parameter real v_t = {a[1] * 1e-3:.9e};
parameter real v_t2 = {a[2] * 1e-3:.9e};
parameter real v_v = {a[3] * 1e-3:.9e};
parameter real v_tv = {a[4] * 1e-3:.9e};
parameter real idd0 = {b[0] * 1e-6:.9e};
parameter real idd_t = {b[1] * 1e-6:.9e};
parameter real idd_v = {b[2] * 1e-6:.9e};
parameter real iptat0 = {model.iptat_ua * 1e-6:.9e};
parameter real iptat_t = {model.iptat_slope_ua_k * 1e-6:.9e};
parameter real rout = {model.rout_ohm:.9e};
parameter real cf = {model.cf_f:.9e};
parameter real cc = {model.cc_f:.9e};
parameter real sw = {model.sw_v2_hz:.9e};
parameter real kf = {model.kf_v2:.9e};
parameter real cn = {1 / (2 * math.pi * model.fn_hz):.9e};
parameter real vbu = {model.vbu_v:.6f};
parameter real vbl = {model.vbl_v:.6f};
real dt, dv, ip;

analog begin
    dt = $temperature - `P_CELSIUS0 - {T0_C};
    dv = V(VDD, VSS) - {VDD0};
    ip = iptat0 + iptat_t * dt;
    // Vref source behind the output resistance and the filter
    // noise currents into 1 Ohm and cn: a voltage with its own pole
    I(nz, VSS) <+ V(nz, VSS) + cn * ddt(V(nz, VSS));
    I(nz, VSS) <+ white_noise(sw, "white") + flicker_noise(kf, 1.0, "flicker");
    V(src, VSS) <+ v0 + v_t * dt + v_t2 * dt * dt + v_v * dv + v_tv * dt * dv + V(nz, VSS);
    I(src, VREF) <+ V(src, VREF) / rout;
    // the filter, cc of it from VDD: the supply ripple reaching Vref
    I(VREF, VSS) <+ (cf - cc) * ddt(V(VREF, VSS));
    I(VDD, VREF) <+ cc * ddt(V(VDD, VREF));
    // supply current, IPTAT's share sourced into its load
    I(VDD, VSS) <+ idd0 + idd_t * dt + idd_v * dv - ip;
    I(VDD, IPTAT) <+ ip;
    // test ports held weakly at their working values
    I(VBIASU, VSS) <+ (V(VBIASU, VSS) - (V(VDD, VSS) - {VDD0} + vbu)) / 1e6;
    I(VBIASL, VSS) <+ (V(VBIASL, VSS) - vbl) / 1e6;
end

endmodule
"""
    return "\n".join(header) + "\n" + body


def run(runs: Path, values: Path, out: Path) -> int:
    try:
        rows = read_values(values)
        for name in WORST:
            worst(rows, name)
        typical(rows, "vref_typical")
        dc = read_dc(runs / "dc" / "spec" / "dc")
        point = {bench: read_point(runs / "point" / "spec", bench) for bench in POINT_BENCHES}
        model = fit(dc, point)
    except ModelError as err:
        print(f"veriloga: FAIL {err}")
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(model, rows, f"{values} and the runs in {runs}"))
    print(f"veriloga: {out} written; Vref fit within {model.residual_mv:.3f} mV of {len(dc)} points, "
          f"rout {model.rout_ohm / 1e3:.1f} kOhm, filter {model.cf_f * 1e12:.2f} pF, ripple coupling "
          f"{model.cc_f * 1e15:.3f} fF, noise pole {model.fn_hz / 1e3:.2f} kHz")
    return 0
