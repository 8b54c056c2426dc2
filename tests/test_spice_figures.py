"""The shared reader of `name = number` log lines (pigment_ring/spice.py: figures, read_figures)."""
import re

import pytest

from pigment_ring.spice import FigureError, figures, read_figures

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
vref_mv = 7.2960818129e+02
idd_ua = 7.6152095212e+00
wild = 0.0000000000e+00
"""


def test_a_normal_log_gives_the_figures_asked():
    assert figures(LOG, ("vref_mv", "idd_ua")) == {"vref_mv": 729.60818129, "idd_ua": 7.6152095212}
    assert figures(LOG, ()) == {}


@pytest.mark.parametrize("value, message", [("7.29.6", "is not a number"), ("abc", "is not a number"),
                                            ("nan", "is not finite"), ("-inf", "is not finite")])
def test_a_garbled_value_fails(value, message):
    with pytest.raises(FigureError, match=f"run.log: vref_mv = '{value}' {message}"):
        figures(LOG.replace("7.2960818129e+02", value), ("vref_mv",), "run.log")


def test_a_missing_figure_fails():
    with pytest.raises(FigureError, match="^the log prints no vref_model_mv$"):
        figures(LOG, ("vref_mv", "vref_model_mv"))
    with pytest.raises(FigureError, match="prints no vref_mv"):
        figures("vref_mv = \n", ("vref_mv",))


def test_a_garbled_figure_not_asked_for_is_not_read():
    assert figures(LOG + "other = x\n", ("idd_ua",)) == {"idd_ua": 7.6152095212}


@pytest.mark.parametrize("first, last", [("1.5", "2.5"), ("2.5", "1.5")])
def test_a_name_printed_twice_takes_its_last_value(first, last):
    text = f"vref_mv = {first}\nidd_ua = 1\nvref_mv = {last}\n"
    assert figures(text, ("vref_mv",)) == {"vref_mv": float(last)}


def test_a_file_gives_its_figures_and_is_named_in_each_message(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert read_figures(log, ("idd_ua",)) == {"idd_ua": 7.6152095212}
    log.write_text(LOG.replace("idd_ua = 7.6152095212e+00", "idd_ua = 7,6"))
    with pytest.raises(FigureError, match=f"^{re.escape(str(log))}: idd_ua = '7,6' is not a number$"):
        read_figures(log, ("idd_ua",))
    with pytest.raises(FigureError, match=f"^{re.escape(str(log))} prints no vn_nv$"):
        read_figures(log, ("vn_nv",))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match=f"^{re.escape(str(tmp_path / 'run.log'))} does not exist$"):
        read_figures(tmp_path / "run.log", ("vref_mv",))


def test_a_command_deck_keeps_its_title_and_includes_the_cell(tmp_path):
    from pigment_ring.spice import command_deck
    deck = tmp_path / "b.sp"
    deck.write_text("* my bench\n.include $ROOT/x.inc\n.end\n")
    text = command_deck(tmp_path, deck, "/h/header.spice").splitlines()
    assert text == ["* my bench", ".include /h/header.spice", ".include cell.spice", f".include {tmp_path.resolve()}/x.inc",
                    ".end"]
    with pytest.raises(FileNotFoundError, match="does not exist"):
        command_deck(tmp_path, tmp_path / "none.sp", "/h/header.spice")
