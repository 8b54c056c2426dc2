"""Pierce pn bench: noise waveforms sized from pn_noise.sp, pn.sp's steady run, its phase noise at 1 kHz."""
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

NT = 25e-9                    # the waveforms' sample time: white to 20 MHz
LENGTH = 2.5e-3               # pn.sp's transient
SETTLE = 0.5e-3               # the start of the record
SEGMENT = 1e-3                # Welch's segment: 1 kHz bins
OFFSET = 1e3
R1 = 150.0
CPIN = 16e-12
W0 = 2 * math.pi * 4.000e6
K_B = 1.380649e-23


def sizing(si_1k: float, si_4meg: float, sv_r1: float) -> dict[str, float]:
    """The waveforms' sizes from the densities: the amplifier's current noise at 1 kHz and 4 MHz split into white W
    and 1/f K (S = W + K / f), R1's voltage noise white. Samples of rms sigma every NT, interpolated linearly, have
    the density 2 sigma^2 NT sinc(f NT)^4, which the sizing makes exact at 4 MHz."""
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
    return {"amp_sigma": math.sqrt(white / held), "r1_sigma": math.sqrt(sv_r1 / held), "si_white": white,
            "si_flicker": k}


def waveform(sigma: float, flicker: float, rng: np.random.Generator, n: int) -> np.ndarray:
    """n samples every NT: white of rms sigma, plus 1/f noise of density flicker / f shaped in frequency."""
    x = sigma * rng.standard_normal(n)
    if flicker > 0:
        f = np.fft.rfftfreq(n, NT)
        scale = np.zeros_like(f)
        scale[1:] = np.sqrt(n * flicker / f[1:] / (2 * NT) / 2)
        spectrum = scale * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f)))
        x = x + np.fft.irfft(spectrum, n)
    return x


def write_waveforms(folder: Path, sizes: dict[str, float], seed: int) -> None:
    rng = np.random.default_rng(seed)
    n = int(round(LENGTH / NT)) + 2
    t = NT * np.arange(n)
    amp = waveform(sizes["amp_sigma"], sizes["si_flicker"], rng, n)
    r1 = waveform(sizes["r1_sigma"], 0.0, rng, n)
    np.savetxt(folder / "amp_noise.txt", np.c_[t, amp], fmt="%.9e")
    np.savetxt(folder / "r1_noise.txt", np.c_[t, r1], fmt="%.9e")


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


def seed() -> int:
    """signoff's seed, empty outside mismatch runs: then 1."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        return int(text) if text else 1
    except ValueError:
        raise spice.CommandError(f"SIGNOFF_SEED = {text!r} is not a whole number") from None


def main() -> int:
    try:
        folder, header, netlist = spice.command_setting()
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp):
            raise spice.CommandError("SIGNOFF_TEMP is not set as a number")
        (folder / "cell.spice").write_text(netlist)
        log = spice.run_command_deck(folder, "pn_noise.sp", spice.command_deck(ROOT, HERE / "pn_noise.sp", header))
        dens = spice.figures(log, ["si_1k", "si_4meg", "sv_r1"], "pn_noise.log")
        sizes = sizing(dens["si_1k"], dens["si_4meg"], dens["sv_r1"])
        write_waveforms(folder, sizes, seed())
        spice.run_command_deck(folder, "pn.sp", spice.command_deck(ROOT, HERE / "pn.sp", header))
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
