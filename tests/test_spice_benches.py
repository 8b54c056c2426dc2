"""The benches' shared pieces in pigment_ring.spice: decks outside signoff, second solutions, command benches."""
from pathlib import Path

import pytest

from pigment_ring import spice

DYNAMIC = "Note: Starting dynamic gmin stepping"
DYNAMIC_DONE = "Note: Dynamic gmin stepping completed"
DYNAMIC_FAILED = "Warning: Dynamic gmin stepping failed"
SOURCE = "Note: Starting source stepping"
SOURCE_DONE = "Note: Source stepping completed"


@pytest.mark.parametrize("lines,count", [
    ([], 0),
    (["Doing analysis at TEMP = 27.000000", "No. of Data Rows : 1"], 0),
    ([DYNAMIC, DYNAMIC_DONE], 1),
    ([DYNAMIC, DYNAMIC_DONE, DYNAMIC, DYNAMIC_DONE], 2),
    ([DYNAMIC, DYNAMIC_FAILED, SOURCE, SOURCE_DONE], 1),
    ([SOURCE, SOURCE_DONE], 1),
    ([SOURCE, SOURCE_DONE, DYNAMIC, DYNAMIC_DONE], 2),
    ([DYNAMIC, DYNAMIC_DONE, SOURCE, SOURCE_DONE], 2),
    (["Note: Starting true gmin stepping", "Note: True gmin stepping completed"], 1),
])
def test_second_solutions_counts_each_solve_that_left_newton(lines, count):
    """Source stepping after failed gmin stepping is one solve; after completed gmin stepping it is another."""
    assert spice.second_solutions("\n".join(lines)) == count


def test_bench_text_points_root_includes_at_the_project(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("* b\n.include $ROOT/benches/bandgap/start.inc\n.end\n")
    text = spice.bench_text(Path("/some/project"), deck)
    assert ".include /some/project/benches/bandgap/start.inc" in text and "$ROOT" not in text


def test_bench_text_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.sp"):
        spice.bench_text(tmp_path, tmp_path / "nothere.sp")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_command_setting_without_signoff_fails_naming_the_variable(tmp_path, monkeypatch, missing):
    netlist = tmp_path / "n.spice"
    netlist.write_text("* n\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.sp"), "SIGNOFF_NETLIST": str(netlist)}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(spice.CommandError, match=missing):
        spice.command_setting()


def test_command_setting_with_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "gone.spice"))
    with pytest.raises(spice.CommandError, match="gone.spice"):
        spice.command_setting()


def test_run_command_deck_returns_the_log_and_keeps_it(tmp_path):
    log = spice.run_command_deck(tmp_path, "ok.sp", "* ok\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in log and (tmp_path / "ok.log").read_text() == log


def test_run_command_deck_with_an_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.CommandError, match="bad.log"):
        spice.run_command_deck(tmp_path, "bad.sp", "* bad\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n")
