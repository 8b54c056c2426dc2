"""The bandgap's planted faults on the schematic: each patch applied to a copy fails its row at one point."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench_lines import combined_lib, printed, run_model_deck

ROOT = Path(__file__).resolve().parents[1]


def netlist(tmp_path: Path, patch: str | None) -> str:
    """The bandgap's netlist from a copy of the project, with the patch applied when one is named."""
    copy = tmp_path / "copy"
    for part in ("designs", "pigment_ring", "benches", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        proc = subprocess.run(["patch", "-p1", "-i", str(copy / "tests" / "faults" / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert proc.returncode == 0, proc.stdout + proc.stderr
    code = ("from pathlib import Path; from pigment_ring import designs; "
            "print([c for c in designs.load(Path('designs/bandgap.toml')) if c.name == 'bandgap'][0].netlist())")
    proc = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy)})
    assert proc.returncode == 0, proc.stderr
    return proc.stdout


def run_bench(tmp_path: Path, text: str, bench: str, temp: float, vdd: float) -> dict[str, float]:
    folder = tmp_path / bench
    folder.mkdir()
    (folder / "bandgap.spice").write_text(text)
    deck = (ROOT / "benches" / "bandgap" / f"{bench}.sp").read_text()
    return printed(run_model_deck(folder, "\n".join([
        f"* {bench}.sp at tt, {temp} C, {vdd} V", f".lib {combined_lib()} tt", f".temp {temp}",
        f".param vdd={vdd}", ".include bandgap.spice", deck])))


@pytest.mark.parametrize("patch, bench, temp, figure, limit", [
    ("r2_scaled_1p3.patch", "temp", 27, "tc_ppm", 40.0),
    ("startup_deleted.patch", "startup_1ms", 27, "settle_us", 50.0),
])
def test_each_fault_fails_its_row_where_the_clean_block_meets_it(tmp_path, patch, bench, temp, figure, limit):
    clean = run_bench(tmp_path / "clean", netlist(tmp_path / "clean", None), bench, temp, 1.8)
    faulty = run_bench(tmp_path / "faulty", netlist(tmp_path / "faulty", patch), bench, temp, 1.8)
    assert clean[figure] <= limit, clean
    assert faulty[figure] > limit, faulty
    if bench == "startup_1ms":
        assert faulty[figure] == pytest.approx(200.0)       # the block never starts: the window length
