"""The mismatch split bench for either netlist (benches/bandgap/mismatch_split.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "bandgap"))
sys.path.insert(0, str(ROOT))
import mismatch_split  # noqa: E402
from bench_lines import printed, run_model_deck  # noqa: E402
from pigment_ring import sizing  # noqa: E402


@pytest.fixture(scope="module")
def netlist() -> str:
    return sizing.load_bandgap(ROOT / "designs" / "bandgap.toml").netlist()


def test_the_sense_sources_against_the_device_currents_of_mismatch_sp(tmp_path, netlist):
    """Schematic, tt, 27 C, 1.8 V: the split bench's branch currents from its 0 V sources against mismatch.sp's
    drain currents by device name, with the same offset gain."""
    header = tmp_path / "header.spice"
    header.write_text(f"{sizing.models_line('combined', 'tt')}\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / "split").mkdir()
    (tmp_path / "split" / "split_cell.spice").write_text(mismatch_split.sensed_cell(netlist))
    split = mismatch_split.figures(run_model_deck(
        tmp_path / "split", mismatch_split.deck(str(header), mismatch_split.offset_gain(ROOT)), "split.sp"))
    (tmp_path / "named").mkdir()
    (tmp_path / "named" / "bandgap.spice").write_text(netlist)
    deck = (ROOT / "benches" / "bandgap" / "mismatch.sp").read_text()
    named = printed(run_model_deck(tmp_path / "named", f"* named\n.include {header}\n.include bandgap.spice\n{deck}"))
    assert split["vref_mv"] == pytest.approx(named["vref_mv"], abs=1e-3)
    assert split["vos_uv"] == pytest.approx(named["vos_uv"], abs=0.05)
    assert split["vos_part_pct"] == pytest.approx(named["vos_part_pct"], abs=1e-5)
    assert split["mirror_part_pct"] == pytest.approx(named["mirror_part_pct"], abs=1e-4)


def test_a_block_without_its_cascode_drains_is_refused(netlist):
    broken = netlist.replace(" VBIASL ", " VBIASU ")
    with pytest.raises(mismatch_split.BenchError, match="no PMOS with its gate on VBIASL"):
        mismatch_split.sensed_cell(broken)


def test_a_netlist_without_the_block_is_refused():
    with pytest.raises(mismatch_split.BenchError, match="not found"):
        mismatch_split.sensed_cell(".subckt other a b\nR1 a b 1k\n.ends\n")


@pytest.mark.parametrize("stdout, message", [("vref_mv = 750\n", "no vos_uv"),
                                             ("vref_mv = 750\nvos_uv = 1\nvos_part_pct = 0.1\n"
                                              "mirror_part_pct = nanx\n", "unparsed")])
def test_missing_or_garbled_figures_fail(stdout, message):
    with pytest.raises(mismatch_split.BenchError, match=message):
        mismatch_split.figures(stdout)


def test_the_script_fails_without_signoffs_environment(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "bandgap" / "mismatch_split.py")], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 2 and "is not set" in run.stderr
