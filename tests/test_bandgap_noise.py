"""The bandgap's noise bench and its budget by device; ngspice must be on PATH (these fail without it)."""
import importlib.util
import math
import re
from pathlib import Path

import pytest

from bench_lines import STAND_IN, combined_lib, marked_lines, printed, run_model_deck, run_ngspice, run_on_stand_in

from pigment_ring import designs
from pigment_ring.blocks.bandgap import Bandgap
from pigment_ring.spice import bench_text

K_B = 1.380649e-23
T_27 = 300.15
VT_27 = K_B * T_27 / 1.602176634e-19


def run_deck(tmp_path: Path, lines: list[str]) -> str:
    """One deck with signoff's model set at tt, 27 C and its ngspice settings; stdout (an error line fails)."""
    return run_model_deck(tmp_path, "\n".join([lines[0], f".lib {combined_lib()} tt", ".temp 27", *lines[1:],
                                               ".end", ""]), "deck.sp")


@pytest.fixture(scope="module")
def bandgap() -> Bandgap:
    root = Path(__file__).resolve().parent.parent
    (block,) = [c for c in designs.load(root / "designs" / "bandgap.toml") if isinstance(c, Bandgap)]
    return block


# ---- the figure lines ------------------------------------------------------------------------------------------

def run_figures(root, tmp_path, vref_v: float, vn_total: float, vn_1khz: float, wild: int = 0) -> dict[str, float]:
    lines = [".title noise.sp figures on made-up values", "VDUMMY d 0 0", "RDUMMY d 0 1k", ".control",
             "set num_threads=1", "op", f"let vref_v = {vref_v!r}", f"let vn_total = {vn_total!r}",
             f"let vn_1khz = {vn_1khz!r}", f"let wild = {wild}",
             *marked_lines(root / "benches" / "bandgap" / "noise.sp", "figures"),
             "print vn_uvrms", "print vn_1khz_nv", ".endc", ".end"]
    return run_ngspice(tmp_path, lines)


def test_noise_figures_in_uvrms_and_nv(root, tmp_path):
    f = run_figures(root, tmp_path, 0.761, 187.9e-6, 1.2e-6)
    assert f["vn_uvrms"] == pytest.approx(187.9, rel=1e-6)
    assert f["vn_1khz_nv"] == pytest.approx(1200, rel=1e-6)


@pytest.mark.parametrize("vref_v,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False),
                                         (0.0, False)])
def test_noise_operating_check_just_past_each_limit_and_dead(root, tmp_path, vref_v, live):
    f = run_figures(root, tmp_path, vref_v, 50e-6, 1e-7)
    assert f["vn_uvrms"] == (pytest.approx(50, rel=1e-6) if live else pytest.approx(1e6, rel=1e-9))


def test_noise_point_off_the_rails_prints_the_failing_value(root, tmp_path):
    """A walk with a point off the rails, out of its window or after a jump, or a noise analysis whose operating
    point is not the point reached (wild = 1), prints 1e6 uVrms though Vref lies inside its window; the same point
    on a clean walk gives its own figure."""
    assert run_figures(root, tmp_path, 0.761, 187.9e-6, 1.2e-6)["vn_uvrms"] == pytest.approx(187.9, rel=1e-6)
    f = run_figures(root, tmp_path, 0.761, 187.9e-6, 1.2e-6, wild=1)
    assert f["vn_uvrms"] == pytest.approx(1e6, rel=1e-9) and f["vn_1khz_nv"] == 0


def test_noise_figure_lines_without_their_values_fail(root, tmp_path):
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, [".title no values", "VDUMMY d 0 0", "RDUMMY d 0 1k", ".control", "op",
                               *marked_lines(root / "benches" / "bandgap" / "noise.sp", "figures"),
                               "print vn_uvrms", ".endc", ".end"])


# ---- run the walk whole -----------------------------------------------------------------------------------

STAND_IN_VN = math.sqrt(8 * K_B * T_27 * 100e3)


@pytest.mark.parametrize("vtop,t_at,temp,live", [(1.0, None, 27, True), (4.0, None, 27, False),
                                                  (-4.0, None, 27, False), (4.0, 40, 85, False),
                                                  (4.0, 40, -20, True)])
def test_noise_point_off_the_rails_prints_the_failing_value(root, tmp_path, vtop, t_at, temp, live):
    """The stand-in at 1.8 V: vy 0.5 V lies inside the rails; vy 2.0 V or -2.0 V at the point, or at 40 C on the
    way to 85 C, leaves them with Vref inside its window, and there is no second solve: 1e6 uVrms. Off the rails at
    40 C does not touch the way to -20 C. On the rails, the stand-in's flat 57.6 nV/rtHz (its 100 kOhm at Vref and
    R4A's generator, one 100 kOhm of the replica) over 10 Hz to 100 kHz by hand."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "noise.sp", 1.8, vtop, 1.8, t_at, temp)
    assert f["r4_kohm"] == pytest.approx(200, rel=1e-6)
    if live:
        assert f["wild"] == 0
        assert f["vn_1khz_nv"] == pytest.approx(STAND_IN_VN * 1e9 * math.sqrt((temp + 273.15) / T_27), rel=1e-3)
    else:
        assert f["wild"] >= 1
        assert f["vn_uvrms"] == pytest.approx(1e6, rel=1e-9) and f["vn_1khz_nv"] == 0


def test_noise_on_the_schematic_stays_on_the_rails(tmp_path, bandgap):
    """The block's schematic at tt, 27 C, 1.8 V: every net of the walk exists, the walk stays on the rails and the
    noise analysis lands on the point reached; the noise is the block's, about 235 uVrms."""
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "bandgap.spice").write_text(bandgap.netlist())
    f = printed(run_model_deck(tmp_path, "\n".join([
        "* noise.sp at tt, 27 C, 1.8 V", f".lib {combined_lib()} tt", ".temp 27", ".param vdd=1.8",
        ".include bandgap.spice", bench_text(root, root / "benches" / "bandgap" / "noise.sp")])))
    assert f["wild"] == 0
    assert 100 < f["vn_uvrms"] < 400


def test_ten_points_a_decade_integrate_within_1_percent_of_forty(tmp_path, bandgap):
    """The bench integrates at dec 10; on the block's schematic at tt, 27 C, 1.8 V the integral lies within 1 % of
    the same run at dec 40."""
    root = Path(__file__).resolve().parent.parent
    deck = bench_text(root, root / "benches" / "bandgap" / "noise.sp")
    assert deck.count(" dec 10 10 100k\n") == 1
    figures = {}
    for points in (10, 40):
        folder = tmp_path / f"dec{points}"
        folder.mkdir()
        (folder / "bandgap.spice").write_text(bandgap.netlist())
        figures[points] = printed(run_model_deck(folder, "\n".join([
            "* noise.sp at tt, 27 C, 1.8 V", f".lib {combined_lib()} tt", ".temp 27", ".param vdd=1.8",
            ".include bandgap.spice", deck.replace(" dec 10 10 100k\n", f" dec {points} 10 100k\n")])))
    assert figures[10]["wild"] == 0 and figures[40]["wild"] == 0
    assert figures[10]["vn_uvrms"] == pytest.approx(figures[40]["vn_uvrms"], rel=0.01)
    assert 100 < figures[40]["vn_uvrms"] < 400


# ---- the resistor noise generator (R1): one segment against sqrt(4kTR) --------------------------------------

GENERATOR = re.compile(r"^RN_(\w+) n_(\w+) 0 1e6\nGN_\1 (\S+) (\S+) n_\2 0 1e-6$", re.M)


def test_the_bench_has_one_generator_a_resistor_of_the_block(root, bandgap):
    """Every resistor of the string has its generator (gain 1 uS, Rn = 1e12 / Rk by alter) across its own nets."""
    deck = (root / "benches" / "bandgap" / "noise.sp").read_text()
    found = {m.group(1): (m.group(3), m.group(4)) for m in GENERATOR.finditer(deck)}
    nets = {i.inst: i.nets for i in bandgap.instances}["res"]
    name = {"VREF": "vref", "VBIASL": "vbl", "VSS": "0"}
    want = {r.upper(): tuple(name.get(nets[f"{r}_{e}"], "xdut." + nets[f"{r}_{e}"]) for e in (1, 2))
            for r in bandgap.res.resistors}
    assert found == want
    for r in bandgap.res.resistors:
        assert f"let rn_{r.lower()} = 1e12 / r_{r.lower()}\n" in deck
        assert f"alter rn_{r.lower()} = $&rn_{r.lower()}\n" in deck


def segment_noise(tmp_path, with_generator: bool) -> dict[str, float]:
    lines = ["* one res_xhigh_po_1p41 segment of the string (l = 3.75 um) from a to ground, its thermal noise generator "
             "as in benches/bandgap/noise.sp",
             "XSEG a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.75",
             "IIN 0 a dc 0 ac 1",
             "XREP rep 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.75", "VREP rep 0 0.1",
             "XCHK chk 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.75", "ICHK 0 chk 1u"]
    if with_generator:
        lines += ["RN_SEG n_seg 0 1e6", "GN_SEG a 0 n_seg 0 1e-6"]
    lines += [".control", "op", "let r_seg = 0.1 / abs(i(vrep))", "let r_chk = v(chk) / 1u"]
    if with_generator:
        lines += ["let rn_seg = 1e12 / r_seg", "alter rn_seg = $&rn_seg"]
    lines += ["set op_plot = $curplot", "noise v(a) iin dec 10 100 10k",
              "let vn_1k = noise1.onoise_spectrum[10]", "let fr = noise1.frequency[10]",
              "print vn_1k", "print fr", "print {$op_plot}.r_seg", "print {$op_plot}.r_chk", ".endc"]
    f = printed(run_deck(tmp_path, lines))
    return {"vn": f["vn_1k"], "f": f["fr"], "r": f["op1.r_seg"], "r_chk": f["op1.r_chk"]}


def test_one_segment_with_its_generator_gives_sqrt_4ktr_within_2_percent(tmp_path):
    f = segment_noise(tmp_path, True)
    assert f["f"] == pytest.approx(1000, rel=1e-9)
    assert f["r"] == pytest.approx(f["r_chk"], rel=0.005)       # the replica's 0.1 V against 1 uA forced
    assert 4e3 < f["r"] < 8e3                                     # one 3.75 um segment, some 5.5 kOhm
    assert f["vn"] == pytest.approx(math.sqrt(4 * K_B * T_27 * f["r"]), rel=0.02)


def test_without_the_generator_the_kits_segment_is_nearly_silent(tmp_path):
    """The kit's body is a noiseless B-source; only its heads are heard."""
    f = segment_noise(tmp_path, False)
    assert f["vn"] < 0.5 * math.sqrt(4 * K_B * T_27 * f["r"])


# ---- R4 C alone against sqrt(kT/C) ------------------------------------------------------------------------------

def test_r4_with_the_filter_integrates_to_sqrt_kt_over_c_within_5_percent(tmp_path, bandgap):
    """The block's own string (R4A + R4B from VREF to ground through VBIASL, every other resistor shorted) and its
    filter, the two generators of noise.sp; the noise integrated from 1 Hz to 1 GHz against sqrt(kT/C), C measured
    on a second copy of the filter at 1 kHz."""
    (tmp_path / "cells.spice").write_text(bandgap.res.netlist() + "\n" + bandgap.filter.netlist())
    ports = {f"{r}_{e}": "0" for r in bandgap.res.resistors for e in (1, 2)}
    ports.update({"R4A_1": "vref", "R4A_2": "vbl", "R4B_1": "vbl", "SUB": "0"})
    rep = {f"{r}_{e}": (f"rep_{r.lower()}" if e == 1 else "0") for r in bandgap.res.resistors for e in (1, 2)}
    rep["SUB"] = "0"
    order = bandgap.res.ports
    lines = ["* R4 and the filter, with the noise bench's generators", ".include cells.spice",
             f"XRES {' '.join(ports[p] for p in order)} {bandgap.res.name}",
             f"XF vref 0 {bandgap.filter.name}", "IIN 0 vref dc 0 ac 1",
             f"XREP {' '.join(rep[p] for p in order)} {bandgap.res.name}",
             "VREP_R4A rep_r4a 0 0.1", "VREP_R4B rep_r4b 0 0.1",
             "RN_R4A n_r4a 0 1e6", "GN_R4A vref vbl n_r4a 0 1e-6", "RN_R4B n_r4b 0 1e6", "GN_R4B vbl 0 n_r4b 0 1e-6",
             f"XC cprobe 0 {bandgap.filter.name}", "VC cprobe 0 dc 0 ac 1",
             ".control", "op", "let r_r4a = 0.1 / abs(i(vrep_r4a))", "let r_r4b = 0.1 / abs(i(vrep_r4b))",
             "let rn_r4a = 1e12 / r_r4a", "let rn_r4b = 1e12 / r_r4b", "alter rn_r4a = $&rn_r4a",
             "alter rn_r4b = $&rn_r4b", "ac lin 1 1k 1k", "let c_f = abs(i(vc)) / (2 * pi * 1k)", "print c_f",
             "noise v(vref) iin dec 20 1 1g", "setplot noise2", "let vn_total = onoise_total", "print vn_total",
             ".endc"]
    f = printed(run_deck(tmp_path, lines))
    c = f["c_f"]
    assert 8e-12 < c < 12e-12, c                                   # 12 units of 20 x 20 um at 2 fF/um2
    assert f["vn_total"] == pytest.approx(math.sqrt(K_B * T_27 / c), rel=0.05)


# ---- one PNP's flicker at 100 Hz against VT / beta times its base current's relative noise -----------------------

def test_pnp_flicker_at_100_hz_against_the_hand_figure(tmp_path):
    """One kit PNP unit, base and collector grounded, 1 uA forced into its emitter: with IE fixed, a base noise
    current i_n moves the junction's base current by -i_n / (beta + 1), so V(e) moves by
    VT / (beta + 1) x i_n / IB, i_n = sqrt(kf IB^af / f) (ngspice's BJT flicker; kf, af and IB as ngspice reads
    them). ngspice's 1/f contribution at 100 Hz within 10 %; a factor of 2 or a beta taken as IB / IE fails."""
    dev = "q.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
    out = run_deck(tmp_path, [
        "* one PNP unit fed 1 uA at its emitter", "XQ 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "IE 0 e dc 1u ac 1", ".control", "op", f"let ib = abs(@{dev}[ib])", f"let ic = abs(@{dev}[ic])",
        "print ib", "print ic", f"showmod {dev} : kf af", "noise v(e) ie dec 10 10 1k 1",
        f"let vn_f = noise1.onoise_{dev}_1overf[10]", "let fr = noise1.frequency[10]", "print vn_f", "print fr", ".endc"])
    f = printed(out)
    model = dict(re.findall(r"^\s+(kf|af)\s+(\S+)$", out, re.M))
    assert set(model) == {"kf", "af"}, out[-1500:]
    kf, af = float(model["kf"]), float(model["af"])
    ib, ic = f["ib"], f["ic"]
    assert f["fr"] == pytest.approx(100, rel=1e-9)
    assert 2 < ic / ib < 100
    i_n = math.sqrt(kf * ib ** af / 100)
    hand = VT_27 / ((ic + ib) / ib) * i_n / ib
    assert f["vn_f"] == pytest.approx(hand, rel=0.10)


# ---- the budget's reading of ngspice's table (benches/bandgap/noise_budget.py) ----------------------------------

@pytest.fixture(scope="module")
def budget_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "bandgap" / "noise_budget.py"
    spec = importlib.util.spec_from_file_location("noise_budget", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TABLE = """onoise_total = 5.000000e-05
onoise_total.m.xdut.xamp_pair.xu1.msky130_fd_pr__nfet_01v8 = 3.000000e-05
onoise_total.m.xdut.xamp_pair.xu1.msky130_fd_pr__nfet_01v8.id = 2.000000e-05
onoise_total.m.xdut.xamp_pair.xu1.msky130_fd_pr__nfet_01v8.1overf = 2.236068e-05
onoise_total_q.xdut.xpnp.xq1_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 4.000000e-05
onoise_total_q.xdut.xpnp.xq1_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 4.000000e-05
onoise_total_rn_r2 = 0.000000e+00
onoise_total_rn_r2_thermal = 0.000000e+00
"""


def test_budget_counts_each_device_once_and_names_its_group(budget_module):
    devices = budget_module.device_totals(TABLE)
    assert devices == {"m.xdut.xamp_pair.xu1.msky130_fd_pr__nfet_01v8": 3e-05,
                       "q.xdut.xpnp.xq1_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 4e-05, "rn_r2": 0.0}
    rows = budget_module.budget(devices, 5e-05)
    assert [(g, round(v * 1e6, 6), round(s, 6)) for g, v, s in rows] == [
        ("Q1", 40.0, 0.64), ("amp_pair", 30.0, 0.36), ("R2 thermal (bench generator)", 0.0, 0.0)]


def test_budget_orders_unequal_groups_largest_first_in_both_orders(budget_module):
    a = {"m.xdut.xmirror.xu1.m": 1e-6, "m.xdut.xamp_load.xu1.m": 2e-6}
    b = dict(reversed(list(a.items())))
    for devices in (a, b):
        rows = budget_module.budget(devices, math.sqrt(5) * 1e-6)
        assert [g for g, _, _ in rows] == ["amp_load", "mirror"]


def test_budget_that_misses_the_total_fails(budget_module):
    devices = {"m.xdut.xmirror.xu1.m": 3e-6, "m.xdut.xamp_load.xu1.m": 4e-6}
    budget_module.budget(devices, 5.04e-6)                               # 0.8 % off: taken
    with pytest.raises(budget_module.BudgetError, match="sum to 5.00 uVrms against onoise_total 5.06"):
        budget_module.budget(devices, 5.06e-6)                           # 1.2 % off: refused


@pytest.mark.parametrize("text,message", [
    ("", "no onoise_total_<device> lines"),
    ("onoise_total = 1e-6\n", "no onoise_total_<device> lines"),
    ("onoise_total_rn_r2 = garbled\nonoise_total_rn_r2_thermal = 1e-6\n", "an unparsed line"),
    ("onoise_total_rn_r2 = 1e-6\n", "no device with its generators"),
])
def test_budget_of_a_missing_or_garbled_table_fails(budget_module, text, message):
    with pytest.raises(budget_module.BudgetError, match=message):
        budget_module.device_totals(text)


def test_budget_reads_the_benchs_integrated_plot(budget_module, root, tmp_path):
    """noise_budget.py runs the bench with the summary on and prints the plot noise2: the bench's integrated plot,
    R4A's generator 40.7 nV/rtHz at Vref on the stand-in over 10 Hz to 100 kHz by hand."""
    (tmp_path / "bandgap.spice").write_text(".param vtop=1 vdd_at=1.8 t_at=1e4 jump=0\n" + STAND_IN)
    run_model_deck(tmp_path, budget_module.noise_deck(root, "tt", 27, 1.8))
    devices = budget_module.device_totals((tmp_path / "noise_totals.txt").read_text())
    assert devices["rn_r4a"] == pytest.approx(STAND_IN_VN / math.sqrt(2) * math.sqrt(100e3 - 10), rel=1e-3)


def test_budget_deck_is_the_bench_with_its_summary_and_table(budget_module, root):
    """The bench read as outside signoff (its includes at the project), the summary on its one noise line after the
    switch to the default solver, and the table printed from the integrated plot before .endc."""
    deck = budget_module.noise_deck(root, "tt", 27, 1.8)
    assert "$ROOT" not in deck
    assert f".include {root.resolve()}/benches/bandgap/start.inc\n" in deck
    assert "option sparse\nnoise v(vref) vdd dec 10 10 100k 1\n" in deck
    assert deck.count("noise v(vref) vdd dec 10 10 100k") == 1
    assert deck.endswith("\nsetplot noise2\nprint all > noise_totals.txt\n.endc\n.end\n")


@pytest.mark.parametrize("old,new", [("noise v(vref) vdd dec 10 10 100k\n", "noise v(vref) vdd dec 20 10 100k\n"),
                                     ("\n.endc\n", "\n"),
                                     ("\n.endc\n", "\n.endc\n.control\n.endc\n")])
def test_budget_refuses_a_bench_without_its_noise_line_or_one_endc(budget_module, root, tmp_path, old, new):
    bench = tmp_path / "benches" / "bandgap"
    bench.mkdir(parents=True)
    text = (root / "benches" / "bandgap" / "noise.sp").read_text()
    assert text.count(old) == 1
    (bench / "noise.sp").write_text(text.replace(old, new))
    with pytest.raises(budget_module.BudgetError, match="no longer has its noise line or its .endc"):
        budget_module.noise_deck(tmp_path, "tt", 27, 1.8)


def test_budget_without_the_bench_fails(budget_module, tmp_path):
    with pytest.raises(FileNotFoundError, match="noise.sp does not exist"):
        budget_module.noise_deck(tmp_path, "tt", 27, 1.8)


def test_budget_on_the_schematic_sums_to_the_benchs_total(budget_module, root, tmp_path, bandgap):
    """tt, 27 C, 1.8 V: the walk stays clean, the table holds the block's devices and the bench's generators, and
    their power sums to the bench's vn_uvrms within the budget's 1 %."""
    (tmp_path / "bandgap.spice").write_text(bandgap.netlist())
    f = printed(run_model_deck(tmp_path, budget_module.noise_deck(root, "tt", 27, 1.8)))
    assert f["wild"] == 0 and 100 < f["vn_uvrms"] < 400
    rows = budget_module.budget(budget_module.device_totals((tmp_path / "noise_totals.txt").read_text()),
                                f["vn_uvrms"] * 1e-6)
    groups = {g for g, _, _ in rows}
    assert {"amp_pair", "mirror", "Q1", "Q2", "R4A thermal (bench generator)"} <= groups


def test_budget_refuses_a_garbled_setting(budget_module, root):
    with pytest.raises(budget_module.BudgetError, match="allowed: CELL.FIELD=VALUE"):
        budget_module.with_settings(root / "designs" / "bandgap.toml", ["bandgap_filter nx 5"])
    with pytest.raises(budget_module.BudgetError, match=r"has no cell \[bandgap_nokit\]"):
        budget_module.with_settings(root / "designs" / "bandgap.toml", ["bandgap_nokit.w=1.0"])
    with pytest.raises(ValueError, match=r"\[bandgap_filter\] nx"):
        budget_module.with_settings(root / "designs" / "bandgap.toml", ["bandgap_filter.nx=0"])


def test_the_1khz_density_is_read_at_1khz(root):
    """The index that noise.sp reads as 1 kHz lies at 1 kHz on the sweep that it runs."""
    import re
    text = (root / "benches" / "bandgap" / "noise.sp").read_text()
    (per_decade, start) = re.findall(r"^\s*noise v\(vref\) vdd dec (\d+) (\S+) \S+$", text, re.M)[0]
    (index,) = re.findall(r"^let vn_1khz = \{\$spec\}\.onoise_spectrum\[(\d+)\]$", text, re.M)
    assert float(start) * 10 ** (int(index) / int(per_decade)) == pytest.approx(1000, rel=1e-9)
