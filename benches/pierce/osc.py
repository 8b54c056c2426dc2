"""Pierce osc bench: osc.sp's two presets on the cell signoff gives, or at the corner's own point startup.sp."""
from __future__ import annotations

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from pigment_ring import oscillator, spice  # noqa: E402

PERIOD = 1 / 4.000e6
R1 = 150.0
L1 = 1 / ((2 * 3.14159265358979 * 4.000e6) ** 2 * 12.0e-15)
# the start-up row's point: the corner's own, which no point of the oscillates row shares
STARTUP_POINT = (27.0, 1.8)


def deck(bench: str, header: str) -> str:
    return spice.command_deck(ROOT, HERE / bench, header)


def startup(folder: Path, header: str) -> dict[str, float]:
    """startup.sp's figures, and the envelope's growth against (|Rneg| - R1) / (2 L1) from negr.sp here."""
    spice.run_command_deck(folder, "startup.sp", deck("startup.sp", header))
    wave = oscillator.read_raw(folder / "startup.raw", ("time", "v(xout)"))
    t, v = wave["time"], wave["v(xout)"]
    values = oscillator.startup(t, v, PERIOD)
    log = spice.run_command_deck(folder, "negr.sp", deck("negr.sp", header))
    rneg = spice.figures(log, ["rneg_ohm"], "negr.log")["rneg_ohm"]
    values["growth_per_s"] = oscillator.exponential_growth(t, v, PERIOD, values["steady_vpp"])
    values["growth_hand_per_s"] = (rneg - R1) / (2 * L1)
    values["growth_ratio"] = values["growth_per_s"] / values["growth_hand_per_s"]
    return values


def point() -> tuple[float, float]:
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as err:
        raise spice.CommandError(f"SIGNOFF_TEMP or SIGNOFF_VDD is not set as a number ({err})") from None


def main() -> int:
    try:
        folder, header, netlist = spice.command_setting()
        (folder / "cell.spice").write_text(netlist)
        if point() == STARTUP_POINT:
            values = startup(folder, header)
        else:
            spice.run_command_deck(folder, "osc.sp", deck("osc.sp", header))
            small = folder / "osc_small.txt"
            values = oscillator.amp_vpp(oscillator.read_run(folder / "osc_large.txt"),
                                        oscillator.read_run(small) if small.exists() else None, PERIOD)
    except (spice.CommandError, spice.FigureError, oscillator.WaveformError, FileNotFoundError) as err:
        print(f"osc.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
