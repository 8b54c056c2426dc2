"""The bandgap's Verilog-A generator (pigment_ring/veriloga.py) on made-up runs."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pigment_ring import veriloga

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist\n"
ROWS = {"vref_typical": [("tt temp=27 vdd=1.8", 741.75, "mV"), ("tt temp=27 vdd=1.62", 741.70, "mV")],
        "supply_current": [("ff temp=85 vdd=1.98", 7.97, "uA"), ("ss temp=-20 vdd=1.62", 7.49, "uA")],
        "tc_box": [("fs vdd=1.62", 34.36, "ppm/C")], "line_regulation": [("fs temp=85", 0.656, "mV/V")],
        "noise": [("sf temp=85 vdd=1.98", 275.2, "uVrms")],
        "psrr_1khz": [("sf temp=-20 vdd=1.62", 49.03, "dB"), ("tt temp=27 vdd=1.62", 55.16, "dB")],
        "settle_ramp_1us": [("sf temp=-20 vdd=1.62", 25.06, "us")],
        "settle_ramp_1ms": [("sf temp=-20 vdd=1.62", 30.53, "us")]}


def values_csv(path, rows=ROWS, reverse=False):
    lines = [HEADER]
    for name, figures in rows.items():
        for where, value, unit in (reversed(figures) if reverse else figures):
            lines.append(f'{name},"{where}",{value},{unit},layout\n')
    path.write_text("".join(lines))
    return path


def vref_mv(t, v):
    dt, dv = t - 27, v - 1.8
    return 741.75 - 0.02 * dt - 4e-4 * dt * dt + 0.3 * dv + 1e-3 * dt * dv


def runs(folder, noise=(900.0, 150.0, 40.0), psrr=55.0, fp_khz=43.3, rout_kohm=368.6):
    for t in (-20.0, 0.0, 27.0, 50.0, 85.0):
        for v in (1.62, 1.8, 1.98):
            d = folder / "dc" / "spec" / "dc" / f"tt_temp_{t}_vdd_{v}"
            d.mkdir(parents=True)
            d.joinpath("run.log").write_text(f"vref_mv = {vref_mv(t, v)!r}\nidd_ua = {7.75 + 2e-3 * (t - 27) - 0.05 * (v - 1.8)!r}\n")
    point = {"iptat": {"iptat_ua": 0.5, "iptat_m20_ua": 0.42, "iptat_85_ua": 0.6},
             "noise": dict(zip(("vn_10hz_nv", "vn_1khz_nv", "vn_100khz_nv"), noise)),
             "ac": {"psrr_1khz_db": psrr},
             "zout": {"zout_kohm": rout_kohm, "zout_pole_khz": fp_khz, "vbu_v": 1.03, "vbl_v": 0.404}}
    for bench, figures in point.items():
        d = folder / "point" / "spec" / bench / "tt_temp_27.0_vdd_1.8"
        d.mkdir(parents=True)
        d.joinpath("run.log").write_text("".join(f"{k} = {v!r}\n" for k, v in figures.items()))
    return folder


def model(tmp_path, **kw):
    folder = runs(tmp_path / "runs", **kw)
    point = {b: veriloga.read_point(folder / "point" / "spec", b) for b in veriloga.POINT_BENCHES}
    return veriloga.fit(veriloga.read_dc(folder / "dc" / "spec" / "dc"), point)


def test_the_fit_recovers_the_hand_polynomial(tmp_path):
    m = model(tmp_path)
    assert m.vref == pytest.approx((741.75, -0.02, -4e-4, 0.3, 1e-3), abs=1e-9)
    assert m.residual_mv < 1e-9
    assert m.idd == pytest.approx((7.75, 2e-3, -0.05), abs=1e-9)
    assert m.iptat_slope_ua_k == pytest.approx(np.polyfit([-20, 27, 85], [0.42, 0.5, 0.6], 1)[0])


def test_filter_and_noise_against_hand_figures(tmp_path):
    m = model(tmp_path)
    assert m.rout_ohm == pytest.approx(368.6e3)
    assert m.cf_f == pytest.approx(1 / (2 * math.pi * 368.6e3 * 43.3e3))
    for f, nv in ((10.0, 900.0), (1e3, 150.0), (1e5, 40.0)):
        density = math.sqrt((m.sw_v2_hz + m.kf_v2 / f) / ((1 + (f / 43.3e3) ** 2) * (1 + (f / m.fn_hz) ** 2)))
        assert density == pytest.approx(nv * 1e-9, rel=1e-6)


def test_the_ripple_coupling_gives_the_psrr_back(tmp_path):
    m = model(tmp_path)
    w = 2 * math.pi * 1e3
    h = (0.3e-3 + 1j * w * m.cc_f * m.rout_ohm) / (1 + 1j * w * m.rout_ohm * m.cf_f)
    assert -20 * math.log10(abs(h)) == pytest.approx(55.0, abs=1e-6)


def test_noise_that_falls_with_frequency_wrongly_is_refused(tmp_path):
    with pytest.raises(veriloga.ModelError, match="allowed: both 0 or above"):
        model(tmp_path, noise=(100.0, 150.0, 40.0))


def test_noise_that_falls_slower_than_the_filter_is_refused(tmp_path):
    with pytest.raises(veriloga.ModelError, match="a factor above 1"):
        model(tmp_path, noise=(900.0, 150.0, 120.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_and_typical_in_both_orders(tmp_path, reverse):
    rows = veriloga.read_values(values_csv(tmp_path / "values.csv", reverse=reverse))
    assert veriloga.typical(rows, "vref_typical") == 741.75
    assert veriloga.worst(rows, "supply_current").value == 7.97
    assert veriloga.worst(rows, "psrr_1khz").value == 49.03


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="does not exist"):
        veriloga.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [("row;where;value\n", "header"),
                                           (HEADER + "noise,tt,abc,uVrms,layout\n", "line 2: value 'abc'"),
                                           (HEADER + "noise,tt\n", "line 2 has 2 fields")])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(veriloga.ModelError, match=message):
        veriloga.read_values(tmp_path / "values.csv")


def test_a_values_file_without_a_needed_figure_fails(tmp_path, capsys):
    rows = {k: v for k, v in ROWS.items() if k != "supply_current"}
    folder = runs(tmp_path / "runs")
    assert veriloga.run(folder, values_csv(tmp_path / "values.csv", rows), tmp_path / "b.va") == 1
    assert "no row supply_current" in capsys.readouterr().out
    assert not (tmp_path / "b.va").exists()


def test_a_run_without_a_figure_fails(tmp_path, capsys):
    folder = runs(tmp_path / "runs")
    log = folder / "point" / "spec" / "zout" / "tt_temp_27.0_vdd_1.8" / "run.log"
    log.write_text(log.read_text().replace("zout_pole_khz", "zout_pole"))
    assert veriloga.run(folder, values_csv(tmp_path / "values.csv"), tmp_path / "b.va") == 1
    assert "prints no zout_pole_khz" in capsys.readouterr().out


def test_the_written_model_compiles_and_gives_its_vref(tmp_path):
    """The generator's text through openvaf and ngspice: Vref at 27 C, 1.8 V equals v0, at 85 C the fit."""
    folder = runs(tmp_path / "runs")
    va = tmp_path / "bandgap.va"
    assert veriloga.run(folder, values_csv(tmp_path / "values.csv"), va) == 0
    assert va.read_text().startswith("// bandgap: Verilog-A model of the extracted block, written by python -m")
    proc = subprocess.run(["openvaf", str(va), "-o", str(tmp_path / "bandgap.osdi")], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    (tmp_path / "t.sp").write_text("\n".join([
        "* the model alone", ".model bgm bandgap", "VDD vdd 0 1.8 ac 1", "N1 vdd 0 vref iptat vbu vbl bgm",
        "RL iptat 0 100k", ".control", f"pre_osdi {tmp_path / 'bandgap.osdi'}", "op", "print v(vref)",
        "noise v(vref) vdd dec 10 10 100k", "setplot previous", "let d = onoise_spectrum * 1e9",
        "print d[0] d[20] d[40]", "set temp = 85", "op", "print v(vref)", ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = [float(x) for x in re.findall(r"^v\(vref\) = (\S+)", run.stdout, re.M)]
    assert run.returncode == 0 and len(got) == 2, run.stdout[-1500:] + run.stderr[-800:]
    assert got[0] * 1e3 == pytest.approx(vref_mv(27, 1.8), abs=1e-3)
    assert got[1] * 1e3 == pytest.approx(vref_mv(85, 1.8), abs=1e-3)
    density = [float(x) for x in re.findall(r"^d\[\d+\] = (\S+)", run.stdout, re.M)]
    assert density == pytest.approx([900.0, 150.0, 40.0], rel=0.01), density


def test_the_committed_model_is_generated_and_compiles(tmp_path):
    va = ROOT / "views" / "bandgap.va"
    assert va.read_text().startswith("// bandgap: Verilog-A model of the extracted block, written by python -m")
    proc = subprocess.run(["openvaf", str(va), "-o", str(tmp_path / "bandgap.osdi")], capture_output=True, text=True)
    assert proc.returncode == 0 and (tmp_path / "bandgap.osdi").is_file(), proc.stdout + proc.stderr
