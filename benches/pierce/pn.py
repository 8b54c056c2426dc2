"""Pierce pn bench: trnoise sources sized from pn_noise.sp, pn.sp's steady run, its phase noise at 1 kHz."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from pigment_ring import oscillator, spice  # noqa: E402
sys.path.insert(0, str(HERE))
from osc import deck  # noqa: E402

NT = 25e-9                    # trnoise's sample time (crystal.sp's xtal_nt): white to 20 MHz
SETTLE = 0.5e-3               # the start of the record
SEGMENT = 1e-3                # Welch's segment: 1 kHz bins
OFFSET = 1e3
R1 = 150.0
CPIN = 16e-12
W0 = 2 * math.pi * 4.000e6
K_B = 1.380649e-23
TRAN = "tran 5n 2.5m 0 5n"


def sizing(si_1k: float, si_4meg: float, sv_r1: float) -> dict[str, float]:
    """trnoise's parameters from the densities: the amplifier's current noise at 1 kHz and 4 MHz split into white
    W and 1/f K (S = W + K / f), R1's voltage noise white. White noise of rms NA sampled every NT and interpolated
    linearly has the density 2 NA^2 NT sinc(f NT)^4, which the sizing makes exact at 4 MHz; ngspice's 1/f noise of
    amplitude NAMP has NAMP^2 / (pi f)."""
    for name, value in (("si_1k", si_1k), ("si_4meg", si_4meg), ("sv_r1", sv_r1)):
        if not value > 0 or not math.isfinite(value):
            raise spice.FigureError(f"{name} = {value!r}; allowed: a positive density")
    k = (si_1k - si_4meg) / (1 / 1e3 - 1 / 4e6)
    white = si_4meg - k / 4e6
    if k < 0 or white <= 0:
        raise spice.FigureError(f"si_1k {si_1k:.4g} and si_4meg {si_4meg:.4g} split into white {white:.4g} and 1/f "
                                f"{k:.4g}; allowed: both positive (the density falls from 1 kHz to 4 MHz)")
    x = math.pi * 4e6 * NT
    held = 2 * NT * (math.sin(x) / x) ** 4
    return {"pn_na": math.sqrt(white / held), "pn_namp": math.sqrt(math.pi * k), "xtal_vn": math.sqrt(sv_r1 / held),
            "si_white": white, "si_flicker": k}


def figures(raw: Path, sizes: dict[str, float], sv_r1: float, temp: float) -> dict[str, float]:
    wave = oscillator.read_raw(raw, ("time", "v(xout)", "vr1"))
    t, v, vr1 = wave["time"], wave["v(xout)"], wave["vr1"]
    keep = t >= SETTLE
    t, v, vr1 = t[keep], v[keep], vr1[keep]
    level = (v.max() + v.min()) / 2
    crossings = oscillator.rising_crossings(t, v, level)
    pn = oscillator.phase_noise_dbc(crossings, OFFSET, SEGMENT)
    dt = np.diff(t)
    ps = float(np.sum(0.5 * (vr1[1:] ** 2 + vr1[:-1] ** 2) * dt) / (t[-1] - t[0]) / R1)
    noise_factor = 1 + sizes["si_white"] / (W0 ** 2 * CPIN ** 2 * sv_r1)
    leeson = 10 * math.log10(noise_factor * K_B * (temp + 273.15) / (2 * ps))
    return {"pn_1khz_dbc": pn, "leeson_dbc": leeson, "pn_vs_leeson_db": pn - leeson, "ps_uw": ps * 1e6,
            "noise_factor_db": 10 * math.log10(noise_factor), "swing_vpp": float(v.max() - v.min())}


def main() -> int:
    try:
        folder, header, netlist = spice.command_setting()
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp):
            raise spice.CommandError("SIGNOFF_TEMP is not set as a number")
        (folder / "cell.spice").write_text(netlist)
        log = spice.run_command_deck(folder, "pn_noise.sp", deck("pn_noise.sp", header))
        dens = spice.figures(log, ["si_1k", "si_4meg", "sv_r1"], "pn_noise.log")
        sizes = sizing(dens["si_1k"], dens["si_4meg"], dens["sv_r1"])
        text = deck("pn.sp", header)
        if TRAN not in text:
            raise spice.CommandError(f"pn.sp lost its line {TRAN!r}")
        alter = "".join(f"alterparam {p} = {sizes[p]:.6e}\n" for p in ("pn_na", "pn_namp", "xtal_vn"))
        spice.run_command_deck(folder, "pn.sp", text.replace(TRAN, alter + "reset\n" + TRAN))
        values = {**figures(folder / "pn.raw", sizes, dens["sv_r1"], temp), **dens,
                  **{k: sizes[k] for k in ("si_white", "si_flicker")}}
    except (spice.CommandError, spice.FigureError, oscillator.WaveformError, FileNotFoundError) as err:
        print(f"pn.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
