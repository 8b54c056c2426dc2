"""The mismatch split bench for either netlist (benches/bandgap/mismatch_split.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bandgap"
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT))
import mismatch_split  # noqa: E402
from bench_lines import printed, run_model_deck  # noqa: E402
from pigment_ring import sizing  # noqa: E402
from pigment_ring.spice import bench_text  # noqa: E402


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
    deck = bench_text(ROOT, ROOT / "benches" / "bandgap" / "mismatch.sp")
    named = printed(run_model_deck(tmp_path / "named", f"* named\n.include {header}\n.include bandgap.spice\n{deck}"))
    assert named["wild"] == 0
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


FIGURES = "vref_mv = 750\nvos_uv = 1\nvos_part_pct = 0.1\nmirror_part_pct = 0.2\n"


@pytest.mark.parametrize("log, message", [("wild = 0\nvref_mv = 750\n", "no vos_uv"),
                                          ("wild = 0\n" + FIGURES.replace("= 0.2", "= nanx"), "is not a number"),
                                          (FIGURES, "no wild"),
                                          ("wild = 0x\n" + FIGURES, "wild = '0x' is not a number")])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(mismatch_split.BenchError, match=message):
        mismatch_split.figures(log)


def test_a_wild_operating_point_fails_and_a_clean_one_gives_its_figures():
    """wild = 1 (the walk left the rails or its window, or the operating point is not the point reached) fails the
    split; wild = 0 gives the printed figures."""
    assert mismatch_split.figures("wild = 0\n" + FIGURES) == {"vref_mv": 750.0, "vos_uv": 1.0,
                                                                 "vos_part_pct": 0.1, "mirror_part_pct": 0.2}
    with pytest.raises(mismatch_split.BenchError, match="left the rails or its window"):
        mismatch_split.figures("wild = 1\n" + FIGURES)


def test_the_deck_walks_to_its_point_and_prints_wild():
    """The nodesets of start.inc on the circuit; in the control block the anchor, the walk, the hand-over, the
    operating point and its check against the point reached, then wild before the figures."""
    lines = mismatch_split.deck("header.spice", 6.11).splitlines()
    at = {name: lines.index(f".include {BENCH / name}")
          for name in ("start.inc", "anchor.inc", "walk.inc", "hand.inc", "same.inc")}
    assert all((BENCH / name).is_file() for name in at)
    order = [at["start.inc"], lines.index(".control"), at["anchor.inc"], at["walk.inc"], at["hand.inc"],
             lines.index("op"), at["same.inc"], lines.index("print wild"),
             lines.index("print vref_mv vos_uv vos_part_pct mirror_part_pct")]
    assert order == sorted(order)
    assert not [ln for ln in lines if ln.lower().startswith(".nodeset")]


def run_main(monkeypatch, capsys, folder: Path, netlist: str, log: str) -> tuple[int, str, str]:
    """mismatch_split.main() under a made-up signoff setting whose ngspice run gives `log`."""
    (folder / "bandgap.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "bandgap.spice"))
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(mismatch_split.spice, "run_command_deck", lambda where, deck, text: log)
    code = mismatch_split.main()
    out, err = capsys.readouterr()
    return code, out, err


def test_the_script_prints_its_figures_and_second_solutions(monkeypatch, capsys, tmp_path, netlist):
    log = "Note: Starting dynamic gmin stepping\nwild = 0\n" + FIGURES
    code, out, _ = run_main(monkeypatch, capsys, tmp_path, netlist, log)
    assert code == 0
    assert out.splitlines() == ["vref_mv = 750", "vos_uv = 1", "vos_part_pct = 0.1", "mirror_part_pct = 0.2",
                                "second_solutions = 1"]


def test_the_script_fails_on_a_wild_operating_point(monkeypatch, capsys, tmp_path, netlist):
    code, out, err = run_main(monkeypatch, capsys, tmp_path, netlist, "wild = 1\n" + FIGURES)
    assert code == 1 and out == "" and "left the rails or its window" in err


def test_the_script_fails_without_signoffs_environment(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "bandgap" / "mismatch_split.py")], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1 and "SIGNOFF_DIR is not set" in run.stderr
