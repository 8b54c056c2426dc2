"""The bandgap's PTAT current output (benches/bandgap/iptat.sp), its supply rejection (benches/bandgap/ac.sp), its
PTAT loop's step (ptat_step.sp) and its output impedance (zout.sp): each bench's figure lines on made-up values
against hand figures, the simulated IPTAT at tt, 27 C against its hand value, and psrr_1khz_db against a second
simulation, a transient with a 10 mV, 1 kHz ripple on VDD (benches/bandgap/psrr_tran.sp). The decks run on
signoff's model set (libs.tech/combined, tt). ngspice must be on PATH: without it these fail, they never skip."""
import math
from pathlib import Path

import pytest
from bench_lines import combined_lib, marked_lines, printed, run_model_deck, run_ngspice

from pigment_ring import designs
from pigment_ring.blocks.bandgap import Bandgap
from pigment_ring.spice import bench_text


def grid(k: str) -> str:
    """The walk's 23 temperatures, -20 to 85 C in 5 C steps and 27 C, at the indices k."""
    return f"let t = ({k} le 9) * ({k} * 5 - 20) + ({k} eq 10) * 27 + ({k} ge 11) * (({k} - 1) * 5 - 20)"


T_UP = grid("vector(23)")
T_DOWN = grid("(22 - vector(23))")
VT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def bandgap() -> Bandgap:
    root = Path(__file__).resolve().parent.parent
    (block,) = [c for c in designs.load(root / "designs" / "bandgap.toml") if isinstance(c, Bandgap)]
    return block


def figure_run(root, tmp_path, bench: str, made_up: list[str], figures: list[str]) -> dict[str, float]:
    lines = [f".title figures of benches/bandgap/{bench} on made-up values", "VDUMMY d 0 0", "RDUMMY d 0 1k",
             ".control", "set num_threads=1", "op", *made_up,
             *marked_lines(root / "benches" / "bandgap" / bench, "figures"), *(f"print {n}" for n in figures),
             ".endc", ".end"]
    return run_ngspice(tmp_path, lines)


# ---- iptat.sp ---------------------------------------------------------------------------------------------------

IPTAT_FIGURES = ["iptat_ua", "iptat_m20_ua", "iptat_85_ua", "iptat_tc_ppm", "iptat_ptat_err_pct"]


def run_iptat(root, tmp_path, ip: str, t: str = T_UP, vr: str = "0.76 + 0 * t", vr27: float = 0.76,
              i27: float = 0.43e-6, wild: int = 0) -> dict[str, float]:
    return figure_run(root, tmp_path, "iptat.sp", [t, "let n = length(t)", f"let vr = {vr}", f"let ip = {ip}",
                                                   f"let vr27 = {vr27!r}", f"let i27 = {i27!r}",
                                                   f"let wild = {wild}"], IPTAT_FIGURES)


def test_iptat_of_an_ideal_ptat_current(root, tmp_path):
    """I = 0.43 uA x T / 300.15 K: tc = 1e6 x (358.15 - 253.15) / (300.15 x 105) = 3331.7 ppm/C, slope error 0."""
    f = run_iptat(root, tmp_path, "0.43e-6 * (t + 273.15) / 300.15")
    assert f["iptat_ua"] == pytest.approx(0.43, rel=1e-6)
    assert f["iptat_m20_ua"] == pytest.approx(0.43 * 253.15 / 300.15, rel=1e-6)
    assert f["iptat_85_ua"] == pytest.approx(0.43 * 358.15 / 300.15, rel=1e-6)
    assert f["iptat_tc_ppm"] == pytest.approx(1e6 / 300.15, rel=1e-6)
    assert f["iptat_ptat_err_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("t,first,last", [(T_UP, 253.15, 358.15), (T_DOWN, 358.15, 253.15)])
def test_iptat_steeper_than_ptat_in_either_order(root, tmp_path, t, first, last):
    """A slope 1.2 times PTAT's gives +20 %; given from 85 C down the slope error is the same, while the ends, read
    at the sweep's first and last points, are what the order puts there (the bench sorts its points upwards)."""
    f = run_iptat(root, tmp_path, "0.43e-6 + 1.2 * 0.43e-6 / 300.15 * (t - 27)", t=t)
    assert f["iptat_ptat_err_pct"] == pytest.approx(20, rel=1e-6)
    assert f["iptat_m20_ua"] == pytest.approx(0.43 + 1.2 * 0.43 / 300.15 * (first - 300.15), rel=1e-6)
    assert f["iptat_85_ua"] == pytest.approx(0.43 + 1.2 * 0.43 / 300.15 * (last - 300.15), rel=1e-6)


@pytest.mark.parametrize("vr,vr27", [("0 * t", 0.0), ("0.76 + 0.07 * (abs(t - 50) lt 0.5)", 0.76),
                                     ("0.76 + 0 * t", 0.8251), ("0.76 + 0 * t", 0.6749)])
def test_iptat_prints_failing_values_when_the_core_is_off_its_window(root, tmp_path, vr, vr27):
    f = run_iptat(root, tmp_path, "0.43e-6 * (t + 273.15) / 300.15", vr=vr, vr27=vr27)
    assert f["iptat_ua"] == 0 and f["iptat_tc_ppm"] == 0
    assert f["iptat_ptat_err_pct"] == pytest.approx(1e3, rel=1e-9)


def test_iptat_walk_off_the_rails_prints_failing_values(root, tmp_path):
    """A point of the walk off the rails, out of its window or after a jump (wild = 1) fails the figures though every
    Vref lies inside the window; the same values on a clean walk give their own."""
    ptat = "0.43e-6 * (t + 273.15) / 300.15"
    assert run_iptat(root, tmp_path, ptat)["iptat_ua"] == pytest.approx(0.43, rel=1e-6)
    f = run_iptat(root, tmp_path, ptat, wild=1)
    assert f["iptat_ua"] == 0 and f["iptat_85_ua"] == 0 and f["iptat_tc_ppm"] == 0
    assert f["iptat_ptat_err_pct"] == pytest.approx(1e3, rel=1e-9)


def run_block_deck(folder: Path, bandgap: Bandgap, deck: str, vdd: float = 1.8) -> dict[str, float]:
    """A bench deck of benches/bandgap on the block's schematic at tt, 27 C, with signoff's ngspice settings."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bandgap.spice").write_text(bandgap.netlist())
    root = Path(__file__).resolve().parent.parent
    bench = bench_text(root, root / "benches" / "bandgap" / deck)
    return printed(run_model_deck(folder, "\n".join([f"* {deck} at tt, 27 C, {vdd} V", f".lib {combined_lib()} tt",
                                                     ".temp 27", f".param vdd={vdd}", ".include bandgap.spice",
                                                     bench])))


def test_iptat_at_tt_27_c_against_its_hand_value(tmp_path, bandgap):
    """I5 R5 = VBE1 - VBE3 = VT ln(k I1 n3 / I5) with I1 = VT ln(kN) / R2, so I5 / I1 = c solves
    c (R5 / R2) ln(kN) = ln(k n3 / c); R2 from the string's segments of a replica (0.1 V across it). The simulated
    IPTAT within 5 % of c I1: a factor of 2, or R5 and R2 swapped, fails."""
    seg = bandgap.segments
    k, n, n3 = bandgap.k, bandgap.n, bandgap.pnp.n3
    ratio = seg["R5"] / seg["R2"]
    lo, hi = 0.01, 10.0
    for _ in range(200):                                   # bisection: c ratio ln(kN) - ln(k n3 / c) rises with c
        c = (lo + hi) / 2
        lo, hi = (c, hi) if c * ratio * math.log(k * n) < math.log(k * n3 / c) else (lo, c)
    order = bandgap.res.ports
    rep = {f"{r}_{e}": (f"rep_{r.lower()}" if e == 1 else "0") for r in bandgap.res.resistors for e in (1, 2)}
    rep["SUB"] = "0"
    (tmp_path / "cells.spice").write_text(bandgap.res.netlist())
    r2 = printed(run_model_deck(tmp_path, "\n".join([
        "* R2 of the block's string, 0.1 V across it", f".lib {combined_lib()} tt", ".temp 27", ".include cells.spice",
        f"XREP {' '.join(rep[p] for p in order)} {bandgap.res.name}", "VREP rep_r2 0 0.1",
        *(f"VREP_{r} rep_{r.lower()} 0 0" for r in bandgap.res.resistors if r != "R2"),
        ".control", "op", "let r2_ohm = 0.1 / abs(i(vrep))", "print r2_ohm", ".endc", ".end", ""]), "r2.sp"))["r2_ohm"]
    i1 = VT_27 * math.log(k * n) / r2
    g = run_block_deck(tmp_path / "iptat", bandgap, "iptat.sp")
    assert 0.3 < g["iptat_ua"] < 0.6              # 0 if the bench's operating check found Vref off its window
    assert g["iptat_ua"] * 1e-6 == pytest.approx(c * i1, rel=0.05)


# ---- ac.sp and its second simulation ----------------------------------------------------------------------------

def run_ac_figures(root, tmp_path, vref_v: float, gain_1k: float, gain_100k: float = 0.02,
                   wild: int = 0) -> dict[str, float]:
    return figure_run(root, tmp_path, "ac.sp", [f"let vref_v = {vref_v!r}", f"let gain_1k = {gain_1k!r}",
                                                f"let gain_100k = {gain_100k!r}", f"let wild = {wild}"],
                      ["psrr_1khz_db", "psrr_100khz_db"])


def test_psrr_figure_in_db(root, tmp_path):
    f = run_ac_figures(root, tmp_path, 0.76, 10 ** (-50.1 / 20))
    assert f["psrr_1khz_db"] == pytest.approx(50.1, rel=1e-6)            # just past the stretch bar of 50 dB
    f = run_ac_figures(root, tmp_path, 0.76, 10 ** (-49.9 / 20))
    assert f["psrr_1khz_db"] == pytest.approx(49.9, rel=1e-6)            # just short of it
    assert f["psrr_100khz_db"] == pytest.approx(-20 * math.log10(0.02), rel=1e-6)


@pytest.mark.parametrize("vref_v", [0.0, 0.6749, 0.8251])
def test_psrr_prints_zero_off_the_operating_window(root, tmp_path, vref_v):
    assert run_ac_figures(root, tmp_path, vref_v, 1e-3)["psrr_1khz_db"] == 0


def test_psrr_prints_zero_after_a_wild_walk_or_a_run_elsewhere(root, tmp_path):
    """wild = 1 (a point of the walk off the rails, or an ac run whose operating point is not the point reached)
    fails both figures with Vref inside its window; the clean run gives 60 dB."""
    assert run_ac_figures(root, tmp_path, 0.76, 1e-3)["psrr_1khz_db"] == pytest.approx(60, rel=1e-6)
    f = run_ac_figures(root, tmp_path, 0.76, 1e-3, wild=1)
    assert f["psrr_1khz_db"] == 0 and f["psrr_100khz_db"] == 0


def test_psrr_at_1khz_against_a_transient_with_a_10_mv_ripple(tmp_path, bandgap):
    """tt, 27 C, 1.8 V: the small-signal figure and the transient's within 1 dB (a factor of 2 is 6 dB)."""
    ac = run_block_deck(tmp_path / "ac", bandgap, "ac.sp")
    tran = run_block_deck(tmp_path / "tran", bandgap, "psrr_tran.sp")
    assert ac["wild"] == 0
    assert 40 < ac["psrr_1khz_db"] < 100
    assert tran["psrr_tran_db"] == pytest.approx(ac["psrr_1khz_db"], abs=1.0)


# ---- ptat_step.sp --------------------------------------------------------------------------------------------------

def run_step(root, tmp_path, before: float, after: float, least: float, vref: float = 0.76,
             wild: int = 0) -> dict[str, float]:
    return figure_run(root, tmp_path, "ptat_step.sp", [f"let i_before = {before!r}", f"let i_after = {after!r}",
                                                       f"let i_least = {least!r}", f"let vref_before = {vref!r}",
                                                       f"let wild = {wild}"],
                      ["ptat_step_na", "ptat_undershoot_pct"])


def test_ptat_step_and_undershoot_by_hand(root, tmp_path):
    """20 nA off 430 nA, least value 2.4 nA under the new one: 12 %; a first-order answer (least = new) gives 0."""
    f = run_step(root, tmp_path, 430e-9, 410e-9, 407.6e-9)
    assert f["ptat_step_na"] == pytest.approx(20, rel=1e-6)
    assert f["ptat_undershoot_pct"] == pytest.approx(12, rel=1e-5)
    assert run_step(root, tmp_path, 430e-9, 410e-9, 410e-9)["ptat_undershoot_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("vref", [0.0, 0.6749, 0.8251])
def test_ptat_step_prints_failing_values_off_the_operating_window(root, tmp_path, vref):
    f = run_step(root, tmp_path, 430e-9, 410e-9, 407.6e-9, vref=vref)
    assert f["ptat_step_na"] == 0 and f["ptat_undershoot_pct"] == pytest.approx(1e3, rel=1e-9)


def test_ptat_step_after_a_wild_walk_prints_failing_values(root, tmp_path):
    """wild = 1 (the walk left the rails, or the transient's operating point is not the point reached) fails both
    figures with Vref inside its window; the clean run gives its 20 nA and 12 %."""
    assert run_step(root, tmp_path, 430e-9, 410e-9, 407.6e-9)["ptat_step_na"] == pytest.approx(20, rel=1e-6)
    f = run_step(root, tmp_path, 430e-9, 410e-9, 407.6e-9, wild=1)
    assert f["ptat_step_na"] == 0 and f["ptat_undershoot_pct"] == pytest.approx(1e3, rel=1e-9)


def test_ptat_step_figure_lines_without_wild_fail(root, tmp_path):
    with pytest.raises(RuntimeError):
        figure_run(root, tmp_path, "ptat_step.sp", ["let i_before = 430e-9", "let i_after = 410e-9",
                                                    "let i_least = 407.6e-9", "let vref_before = 0.76"],
                   ["ptat_step_na", "ptat_undershoot_pct"])


# ---- zout.sp -------------------------------------------------------------------------------------------------------

ZOUT_F = "let f = 10 * 10 ^ (vector(121) / 20)"           # sweep like the bench


def run_zout(root, tmp_path, z: str, vref_v: float = 0.76, wild: int = 0) -> dict[str, float]:
    return figure_run(root, tmp_path, "zout.sp", [ZOUT_F, f"let z = {z}", f"let vref_v = {vref_v!r}",
                                                  f"let wild = {wild}"], ["zout_kohm", "zout_pole_khz"])


def first_order_pole_hz(r: float, fp: float) -> float:
    """Where r / sqrt(1 + (f / fp)^2) falls to 1 / sqrt(2) of its value at 10 Hz."""
    return fp * math.sqrt(1 + 2 * (10 / fp) ** 2)


def test_zout_of_a_first_order_output_by_hand(root, tmp_path):
    """100 kOhm with its pole at 20 kHz: Z at 10 Hz and the -3 dB point, log-interpolated, within 0.5 %."""
    f = run_zout(root, tmp_path, "100e3 / sqrt(1 + (f / 20e3) ^ 2)")
    assert f["zout_kohm"] == pytest.approx(100 / math.sqrt(1 + (10 / 20e3) ** 2), rel=1e-6)
    assert f["zout_pole_khz"] == pytest.approx(first_order_pole_hz(100e3, 20e3) / 1e3, rel=0.005)


def test_zout_without_a_3_db_point_prints_no_pole(root, tmp_path):
    """A flat output never falls 3 dB: the pole reads 0."""
    f = run_zout(root, tmp_path, "100e3 + 0 * f")
    assert f["zout_kohm"] == pytest.approx(100, rel=1e-6) and f["zout_pole_khz"] == 0


@pytest.mark.parametrize("vref_v,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False),
                                         (0.0, False)])
def test_zout_operating_check_just_past_each_limit(root, tmp_path, vref_v, live):
    f = run_zout(root, tmp_path, "100e3 / sqrt(1 + (f / 20e3) ^ 2)", vref_v=vref_v)
    assert (f["zout_kohm"] > 99) == live and (f["zout_pole_khz"] > 19) == live
    if not live:
        assert f["zout_kohm"] == 0 and f["zout_pole_khz"] == 0


def test_zout_after_a_wild_walk_prints_zero(root, tmp_path):
    """wild = 1 fails both figures with Vref inside its window; the clean run beside it gives its own."""
    z = "100e3 / sqrt(1 + (f / 20e3) ^ 2)"
    assert run_zout(root, tmp_path, z)["zout_kohm"] == pytest.approx(100, rel=1e-3)
    f = run_zout(root, tmp_path, z, wild=1)
    assert f["zout_kohm"] == 0 and f["zout_pole_khz"] == 0


def test_zout_figure_lines_without_wild_fail(root, tmp_path):
    with pytest.raises(RuntimeError):
        figure_run(root, tmp_path, "zout.sp", [ZOUT_F, "let z = 100e3 + 0 * f", "let vref_v = 0.76"],
                   ["zout_kohm", "zout_pole_khz"])
