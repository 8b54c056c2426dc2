"""Pierce osc bench: osc.sp's two presets on the cell signoff gives, and their figures."""
from __future__ import annotations

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from pigment_ring import oscillator, spice  # noqa: E402

PERIOD = 1 / 4.000e6


def deck(bench: str, header: str) -> str:
    """A bench of this folder under signoff's header, on the cell's netlist in cell.spice."""
    body = spice.bench_text(ROOT, HERE / bench).splitlines()
    return "\n".join([f"* pierce {Path(bench).stem}, run by benches/pierce/osc.py", f".include {header}",
                      ".include cell.spice", *body[1:]]) + "\n"


def main() -> int:
    try:
        folder, header, netlist = spice.command_setting()
        (folder / "cell.spice").write_text(netlist)
        spice.run_command_deck(folder, "osc.sp", deck("osc.sp", header))
        values = oscillator.amp_vpp(oscillator.read_run(folder / "osc_large.txt"),
                                    oscillator.read_run(folder / "osc_small.txt"), PERIOD)
    except (spice.CommandError, oscillator.WaveformError, FileNotFoundError) as err:
        print(f"osc.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
