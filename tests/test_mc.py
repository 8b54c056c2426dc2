"""make mc's summary of Vref over mismatch samples (pigment_ring/mc.py)."""
import pytest

from pigment_ring import mc


def samples(tmp_path, values, text="vref_mv = {v}\n"):
    for i, v in enumerate(values, 1):
        d = tmp_path / f"tt_temp_27.0_vdd_1.8_sample_{i}"
        d.mkdir()
        (d / "run.log").write_text("No. of Data Rows : 1\n" + text.format(v=v) + "wild = 0\n")
    (tmp_path / "tt_temp_27.0_vdd_1.8").mkdir()
    return tmp_path


def test_mean_sigma_and_fraction_against_hand_figures(tmp_path):
    s = mc.summarise(mc.read_samples(samples(tmp_path, [750.0, 760.0, 770.0, 790.0])), 4)
    assert s.mean_mv == pytest.approx(767.5)
    assert s.sigma_mv == pytest.approx(17.0782512765993)
    assert s.sigma_over_mean == pytest.approx(17.0782512765993 / 767.5)
    assert (s.inside, s.fraction_inside) == (3, 0.75)


@pytest.mark.parametrize("value, inside", [(720.0, 1), (719.99, 0), (780.0, 1), (780.01, 0)])
def test_the_window_edges(tmp_path, value, inside):
    s = mc.summarise(mc.read_samples(samples(tmp_path, [value, 750.0])), 2)
    assert s.inside == inside + 1


@pytest.mark.parametrize("values, low, high", [([740.0, 760.0], (740.0, 1), (760.0, 2)),
                                               ([760.0, 740.0], (740.0, 2), (760.0, 1))])
def test_lowest_and_highest_in_both_orders(tmp_path, values, low, high):
    s = mc.summarise(mc.read_samples(samples(tmp_path, values)), 2)
    assert (s.lowest, s.highest) == (low, high)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(mc.McError, match="does not exist"):
        mc.read_samples(tmp_path / "nothing")


def test_a_sample_without_its_log_fails(tmp_path):
    samples(tmp_path, [750.0])
    (tmp_path / "tt_temp_27.0_vdd_1.8_sample_2").mkdir()
    with pytest.raises(mc.McError, match="sample 2: .* does not exist"):
        mc.read_samples(tmp_path)


@pytest.mark.parametrize("text, message", [("wild = 0\n", "0 times"), ("vref_mv = nan\n", "not finite"),
                                           ("vref_mv = 7.5e2x\n", "not a number"),
                                           ("vref_mv = {v}\nvref_mv = {v}\n", "2 times")])
def test_a_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(mc.McError, match=message):
        mc.read_samples(samples(tmp_path, [750.0], text))


def test_a_run_short_of_its_samples_fails(tmp_path):
    with pytest.raises(mc.McError, match="2 found; expected 3"):
        mc.summarise(mc.read_samples(samples(tmp_path, [750.0, 760.0])), 3)


def test_the_command_fails_on_a_short_run_and_prints_the_summary_otherwise(tmp_path, capsys):
    samples(tmp_path, [750.0, 760.0])
    assert mc.run(tmp_path, 3) == 1
    assert mc.run(tmp_path, 2) == 0
    assert "inside_720_780_mv = 2 of 2 (100.0 %)" in capsys.readouterr().out
