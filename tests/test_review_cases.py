"""The short simulations of doc/design_review.rst (cases of the plan's second review), run with ngspice.

Each deck under benches/review/ prints `name = number`; these tests read the figures, compare the one that has a
hand value with it (tight enough to catch a factor of 2), and hold the figures that the review records. They run
ngspice (one thread); without ngspice on PATH they fail, they never skip.
"""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def run_deck(root: Path, name: str, tmp_path: Path) -> dict[str, float]:
    text = (root / "benches" / "review" / name).read_text()
    text = text.replace("@PDK_ROOT@", os.environ["PDK_ROOT"])
    deck = tmp_path / name
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    assert figures, "the deck printed no figure"
    return figures


def test_case1_zero_gain_pierce_passes_the_plans_bench(root, tmp_path):
    f = run_deck(root, "pierce_no_gain.sp", tmp_path)
    hand = math.exp(-math.pi * 1000 / 50000)            # 0.939: the envelope after 1,000 cycles at Q = 50,000
    assert abs(f["decay_ratio"] / hand - 1) < 0.01, f
    assert abs(f["small_decay_ratio"] / hand - 1) < 0.01, f
    assert abs(f["amp_start_vpp"] - 0.5) < 0.01, f
    assert f["plan_bench_vpp"] >= 0.3                    # the plan's bench passes an amplifier with no gain
    assert f["fixed_bench_vpp"] == 0.0                   # the fixed bench prints 0 V: the swing grows in neither run


def test_case2_q1_is_off_at_half_of_va(root, tmp_path):
    f = run_deck(root, "pnp_release_level.sp", tmp_path)
    assert 700 < f["vbe_1ua_mv"] < 820, f               # Va near 0.78 V at -20 C for about 1 uA
    hand = math.exp(-0.39 / (8.617e-5 * 253.15))        # 1.7e-8 for an ideal junction
    assert f["current_ratio"] < 1e-5, f                  # Q1 is off at the release level
    assert f["current_ratio"] > hand, f                  # the kit's model leaks more than the ideal junction
