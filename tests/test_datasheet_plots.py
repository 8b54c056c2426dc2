"""The datasheet's plots from a signoff run's curves (pigment_ring/datasheet_plots.py)."""
import re

import numpy as np
import pytest

from pigment_ring import datasheet_plots as dp

PNG = b"\x89PNG\r\n\x1a\n"
F_NOISE = np.logspace(1, 5, 41)
F_AC = np.logspace(1, 6, 101)
F_LOOP = np.logspace(1, 9, 81)


def wrdata(path, names, columns):
    """A curve as ngspice's wrdata writes it with wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["".join(f" {x:.8e} " for x in row) for row in np.column_stack(columns)]
    path.write_text("".join(f" {n:<15}" for n in names) + "\n" + "\n".join(rows) + "\n")


def loop_runs(folder, name, a0, poles):
    """The two injection runs of a loop whose return ratio is a0 over the poles (tv = ti = 2 T + 1)."""
    t = a0 / np.prod([1 + 1j * F_LOOP / p for p in poles], axis=0)
    x = 2 * t + 1
    folder.mkdir(parents=True, exist_ok=True)
    for run, value in (("v", -x / (1 + x)), ("i", x / (1 + x))):
        (folder / f"{name}_{run}.txt").write_text(
            "".join(f" {f:.8e}  {z.real:.8e}  {z.imag:.8e} \n" for f, z in zip(F_LOOP, value)))


def values_csv(spec, settle=(12.0, 30.0)):
    rows = [("psrr_1khz", "tt temp=27 vdd=1.62", 55.0), ("psrr_1khz", "tt temp=27 vdd=1.98", 58.0),
            ("psrr_1khz", "sf temp=-20 vdd=1.62", 49.0),
            ("settle_ramp_1us", "tt temp=27 vdd=1.8", settle[0]), ("settle_ramp_1us", "ss temp=-20 vdd=1.62", 20.0),
            ("settle_ramp_1us_rc", "sf_rc_high temp=-20 vdd=1.62", settle[1]),
            ("settle_ramp_1ms", "tt temp=27 vdd=1.8", settle[1]), ("settle_ramp_1ms", "ss temp=-20 vdd=1.62", 20.0),
            ("settle_ramp_1ms_rc", "sf_rc_high temp=-20 vdd=1.62", settle[0]),
            ("loop_pm_main", "tt temp=27 vdd=1.62", 64.0), ("loop_pm_main", "ss temp=-20 vdd=1.98", 58.0),
            ("loop_pm_ptat", "tt temp=27 vdd=1.62", 70.0), ("loop_pm_ptat", "ff temp=85 vdd=1.98", 75.0)]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     + "".join(f"{r},{w},{v},x,layout\n" for r, w, v in rows))
    return rows


def samples(folder, n, seed=1):
    for k, v in enumerate(np.random.default_rng(seed).normal(742, 8, n), 1):
        (folder / f"tt_temp_27_vdd_1.8_sample_{k}").mkdir(parents=True)
        (folder / f"tt_temp_27_vdd_1.8_sample_{k}" / "run.log").write_text(f"vref_mv = {v:.6f}\nwild = 0\n")


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    t = np.linspace(-40, 125, 22)
    for k, corner in enumerate(dp.CORNERS):
        wrdata(spec / "temp" / f"{corner}_vdd_1.8" / "curve_vref_temp.txt", ("t", "vr"),
               (t, 0.742 + 0.001 * k - 2e-6 * (t - 40) ** 2))
    v = np.linspace(1.98, 1.0, 50)
    for temp in (-20, 27, 85):
        wrdata(spec / "line" / f"tt_temp_{temp}" / "curve_vref_vdd.txt", ("vdd_v", "vr"),
               (v, 0.742 * np.clip((v - 1.0) / 0.4, 0, 1) + 1e-3 * v))
    wrdata(spec / "noise" / "tt_temp_27_vdd_1.8" / "curve_noise.txt", ("frequency", "onoise_spectrum"),
           (F_NOISE, 700e-9 * np.sqrt(1 + 300 / F_NOISE)))
    for where in ("tt_temp_27_vdd_1.62", "tt_temp_27_vdd_1.98", "sf_temp_-20_vdd_1.62"):
        wrdata(spec / "ac" / where / "curve_psrr.txt", ("frequency", "gain"), (F_AC, 2e-3 * (1 + F_AC / 1e4)))
    for bench, ramp in (("startup_1us", 1e-6), ("startup_1ms", 1e-3)):
        time = np.linspace(0, ramp + 200e-6, 400)
        vdd = 1.62 * np.clip(time / ramp, 0, 1)
        vr = 0.742 * (1 - np.exp(-np.clip(time - ramp, 0, None) / 5e-6))
        for where in ("tt_temp_27_vdd_1.8", "ss_temp_-20_vdd_1.62", "sf_rc_high_temp_-20_vdd_1.62"):
            wrdata(spec / bench / where / "curve_startup.txt", ("time", "vr", "v(vdd)"), (time, vr, vdd))
    for where, a0 in (("tt_temp_27_vdd_1.62", 1000), ("ss_temp_-20_vdd_1.98", 800), ("ff_temp_85_vdd_1.98", 900)):
        loop_runs(spec / "loop" / where, "main", a0, (1e3, 2e6, 5e6))
        loop_runs(spec / "loop" / where, "ptat", a0 / 10, (1e4, 5e6))
    values_csv(spec)
    samples(spec / "dc", 40)
    (spec / "dc" / "tt_temp_27_vdd_1.8").mkdir()
    return tmp_path / "run"


@pytest.mark.parametrize("own", [True, False])
def test_every_plot_is_a_png_of_640_by_400(run, tmp_path, own):
    if not own:
        samples(tmp_path / "mc", 12, seed=2)
    plots = dp.make_plots(run, tmp_path / "out", None if own else tmp_path / "mc")
    assert [name for name, _ in plots] == ["vref_temp.png", "vref_vdd.png", "noise.png", "psrr.png", "startup.png",
                                           "mc_vref.png", "loop_gain.png"]
    for name, caption in plots:
        data = (tmp_path / "out" / name).read_bytes()
        assert data[:8] == PNG and caption
        assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (640, 400)
    captions = dict(plots)
    assert ("40 mismatch samples" in captions["mc_vref.png"] and "run's own" in captions["mc_vref.png"]) is own
    assert ("12 mismatch samples" in captions["mc_vref.png"] and str(tmp_path / "mc") in captions["mc_vref.png"]) \
        is not own
    assert "sf, -20 C, 1.62 V: 49.0 dB" in captions["psrr.png"]
    assert "main loop at ss, -20 C, 1.98 V" in captions["loop_gain.png"]
    assert "PTAT loop at tt, 27 C, 1.62 V" in captions["loop_gain.png"]


def test_the_noise_integral_of_a_flat_density_against_the_hand_value():
    density = np.full(len(F_NOISE), 100e-9)
    total = dp.integrated_noise(F_NOISE, density)
    assert total[0] == 0
    assert total[-1] == pytest.approx(np.sqrt(100e-9 ** 2 * (1e5 - 10)), rel=1e-12)
    assert total[20] == pytest.approx(np.sqrt(100e-9 ** 2 * (F_NOISE[20] - 10)), rel=1e-12)


@pytest.mark.parametrize("settle, slow_1us, slow_1ms", [
    ((12.0, 30.0), "sf_rc_high temp=-20 vdd=1.62", "tt temp=27 vdd=1.8"),
    ((30.0, 12.0), "tt temp=27 vdd=1.8", "sf_rc_high temp=-20 vdd=1.62")])
def test_the_slowest_start_up_point_in_both_orders(tmp_path, settle, slow_1us, slow_1ms):
    values_csv(tmp_path, settle)
    values = dp.read_values(tmp_path / "values.csv")
    assert dp.worst_point(values, dp.STARTUP["startup_1us"][1], True, tmp_path) == (slow_1us, 30.0)
    assert dp.worst_point(values, dp.STARTUP["startup_1ms"][1], True, tmp_path) == (slow_1ms, 30.0)


def test_a_missing_curve_fails_naming_it(run, tmp_path):
    path = run / "spec" / "noise" / "tt_temp_27_vdd_1.8" / "curve_noise.txt"
    path.unlink()
    with pytest.raises(dp.PlotError, match=re.escape(f"{path}: does not exist")):
        dp.make_plots(run, tmp_path / "out", None)


def test_a_missing_loop_run_fails_naming_it(run, tmp_path):
    path = run / "spec" / "loop" / "ss_temp_-20_vdd_1.98" / "main_i.txt"
    path.unlink()
    with pytest.raises(dp.PlotError, match=re.escape(f"{path}: not written")):
        dp.make_plots(run, tmp_path / "out", None)


@pytest.mark.parametrize("line, message", [("1.5 0.74x", "line 8: not 2 finite numbers"),
                                           ("1.5 nan", "line 8: not 2 finite numbers"),
                                           ("1.5 0.74 0.1", "line 8: not 2 finite numbers")])
def test_a_garbled_curve_fails_naming_it(run, tmp_path, line, message):
    path = run / "spec" / "line" / "tt_temp_27" / "curve_vref_vdd.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:7] + [line] + lines[8:]) + "\n")
    with pytest.raises(dp.PlotError, match=re.escape(f"{path}, {message}")):
        dp.make_plots(run, tmp_path / "out", None)
