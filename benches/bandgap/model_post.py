"""bandgap model bench's errors: the Verilog-A model against the extracted block, from the deck's run.log."""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from pigment_ring.spice import FigureError, figures, second_solutions  # noqa: E402

PAIRS = {"vref": ("vref_mv", "vref_model_mv"), "idd": ("idd_ua", "idd_model_ua"),
         "iptat": ("iptat_ua", "iptat_model_ua"), "psrr": ("psrr_1khz_db", "psrr_model_1khz_db"),
         "vn": ("vn_1khz_nv", "vn_model_1khz_nv")}
VREF_WINDOW_MV = (675.0, 825.0)
FAIL = 1e3


class PostError(Exception):
    pass


def read(text: str) -> dict[str, float]:
    try:
        return figures(text, ["wild", *(name for pair in PAIRS.values() for name in pair)], "run.log")
    except FigureError as err:
        raise PostError(str(err)) from None


def errors(v: dict[str, float]) -> dict[str, float]:
    """Each figure's distance, model from block; the failing value where the block is off its window."""
    names = ("model_dvref_mv", "model_didd_pct", "model_diptat_pct", "model_dpsrr_db", "model_dvn_pct")
    if v["wild"] > 0.5 or not VREF_WINDOW_MV[0] <= v["vref_mv"] <= VREF_WINDOW_MV[1]:
        return dict.fromkeys(names, FAIL)
    rel = {k: abs(v[PAIRS[k][1]] / v[PAIRS[k][0]] - 1) * 100 for k in ("idd", "iptat", "vn")}
    return dict(zip(names, (abs(v["vref_model_mv"] - v["vref_mv"]), rel["idd"], rel["iptat"],
                            abs(v["psrr_model_1khz_db"] - v["psrr_1khz_db"]), rel["vn"])))


def main() -> int:
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    except KeyError:
        print("model_post.py: SIGNOFF_DIR is not set (signoff sets it for a post script)", file=sys.stderr)
        return 2
    try:
        if not log.is_file():
            raise PostError(f"{log} does not exist")
        text = log.read_text()
        values = errors(read(text))
    except PostError as err:
        print(f"model_post.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"second_solutions = {second_solutions(text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
