"""The Pierce amplifier: its parameter checks, its netlist, the osc bench's arithmetic on made-up envelopes, and
its benches on signoff's model set against hand figures and a second simulation."""
import math
from pathlib import Path

import numpy as np
import pytest
from bench_lines import combined_lib, printed, run_model_deck

from pigment_ring import designs, oscillator
from pigment_ring.blocks.pierce import Pierce
from pigment_ring.primitives import MirrorPmosCC, PairNmos, ResString

PERIOD = 250e-9
DT = 5e-9


@pytest.fixture(scope="module")
def cells(root_dir=Path(__file__).resolve().parent.parent):
    return {c.name: c for c in designs.load(root_dir / "designs" / "pierce.toml")}


@pytest.fixture(scope="module")
def pierce(cells) -> Pierce:
    return cells["pierce"]


def with_child(pierce: Pierce, role: str, **changes) -> Pierce:
    child = getattr(pierce, role)
    params = {k: getattr(child, k) for k in child.__dataclass_fields__ if child.__dataclass_fields__[k].init}
    params.update(changes)
    kwargs = {r: getattr(pierce, r) for r in pierce.roles}
    kwargs[role] = type(child)(**params)
    return Pierce(name="pierce", **kwargs)


# ---- the block ---------------------------------------------------------------------------------------------------

def test_the_netlist_holds_every_child_and_the_ports(pierce):
    text = pierce.netlist()
    assert ".subckt pierce VDD VSS XIN XOUT IBIAS" in text
    for child in pierce.children:
        assert f".subckt {child.name} " in text
    assert pierce.ratio == 56


def test_rf_is_at_least_2_mohm(pierce):
    assert pierce.rf_ohm >= 2e6
    with pytest.raises(ValueError, match=r"rf: 6 segments of 200.0 um, about 1.78 MOhm; allowed: >= 2 MOhm"):
        with_child(pierce, "rf", segments=(6,))


def test_the_source_diode_has_fewer_units(pierce):
    with pytest.raises(ValueError, match=r"source: branches \['A', 'B'\], units \[14, 2\]"):
        kwargs = {r: getattr(pierce, r) for r in pierce.roles}
        kwargs["source"] = MirrorPmosCC(name="s", device=pierce.source.device, w=4.0, l=2.0, branches=("A", "B"),
                                        units=(14, 2), ring=False, dummies="ends")
        Pierce(name="pierce", **kwargs)


def test_the_cascode_repeats_the_source(pierce):
    with pytest.raises(ValueError, match=r"cascode: .* l 4.0; allowed: those of the source"):
        with_child(pierce, "cascode", l=4.0)


def test_the_nmos_mirror_is_one_size(pierce):
    with pytest.raises(ValueError, match=r"nout: w 3.0, l 12.0; allowed: those of nref, w 2.0, l 12.0"):
        with_child(pierce, "nout", w=3.0)


def test_each_shared_ring_leaves_its_side_licons_off_beside_its_lowest_unit(pierce):
    places, rings = pierce.plan()
    by_role = {p.role: p for p in places}
    for ring in rings:
        low = min(by_role[r].origin[1] + by_role[r].cell.low_middle for r in ring.roles)
        assert ring.gap_y == round(low, 3)
        assert sum(ln.startswith("erase ") for ln in ring.tcl()) == 2


def test_a_child_of_the_wrong_kind_is_refused(pierce):
    kwargs = {r: getattr(pierce, r) for r in pierce.roles}
    kwargs["rf"] = pierce.nref
    with pytest.raises(ValueError, match=r"rf: 'pierce_nref' is not a ResString cell"):
        Pierce(name="pierce", **kwargs)


# ---- the osc bench's arithmetic on made-up envelopes -----------------------------------------------------------

def made_up(envelope, t_end=250e-6, vout_scale=1.0) -> oscillator.Run:
    """A 4 MHz sine at DT steps whose peak-to-peak follows envelope(t); V(XOUT) is the same times vout_scale."""
    t = np.arange(0, t_end + DT / 2, DT)
    sine = 0.5 * envelope(t) * np.sin(2 * math.pi * t / PERIOD + 0.3)
    return oscillator.Run(t, 0.55 + vout_scale * sine, sine)


def grow(rate, start=1.0):
    return lambda t: start * np.exp(rate * t)


def test_growing_in_both_runs_gives_the_swing():
    f = oscillator.amp_vpp(made_up(grow(2000, 0.3)), made_up(grow(4000, 1e-3)), PERIOD)
    assert f["amp_vpp"] == pytest.approx(0.3 * math.exp(2000 * 250e-6), rel=0.02)
    assert f["amp_vpp"] == f["swing_vpp"]


@pytest.mark.parametrize("decays", ["large", "small"])
def test_decaying_in_either_run_gives_0(decays):
    large = made_up(grow(-500 if decays == "large" else 2000, 0.3))
    small = made_up(grow(-500 if decays == "small" else 4000, 1e-3))
    f = oscillator.amp_vpp(large, small, PERIOD)
    assert f["amp_vpp"] == 0.0
    assert f["swing_vpp"] > 0.2


def test_a_swing_just_under_the_row_is_printed_as_it_is():
    """Both runs grow, and the swing ends at 0.299 Vpp: the figure is 0.299, which the row's 0.3 V refuses."""
    f = oscillator.amp_vpp(made_up(lambda t: 0.290 + 36.0 * t), made_up(grow(3000, 1e-3)), PERIOD)
    assert 0.297 < f["amp_vpp"] < 0.3


def test_a_dead_amplifier_gives_0(tmp_path, root):
    """Case 1's deck (benches/review/pierce_no_gain.sp): a crystal round an amplifier with no gain; its waveforms
    through the osc arithmetic."""
    deck = (root / "benches" / "review" / "pierce_no_gain.sp").read_text()
    circuit = deck[:deck.index(".control")]
    runs = []
    for im in ("{im_large}", "{im_small}"):
        text = circuit.replace(".param im0 = {im_large}", f".param im0 = {im}") + "\n".join([
            ".control", "set num_threads=1", "set wr_singlescale", "tran 2.5n 100u 0 2.5n uic",
            "let vr1 = v(m2) - v(xo)", "wrdata run.txt v(xo) vr1", ".endc", ".end"])
        run_model_deck(tmp_path / im.strip("{}"), text)
        runs.append(oscillator.read_run(tmp_path / im.strip("{}") / "run.txt"))
    f = oscillator.amp_vpp(runs[0], runs[1], 1 / 10e6)
    assert f["amp_vpp"] == 0.0
    assert f["grow_large"] < 1 and f["grow_small"] < 1


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(oscillator.WaveformError, match="not written"):
        oscillator.read_run(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(oscillator.WaveformError, match="unreadable"):
        oscillator.read_run(tmp_path / "bad.txt")
    (tmp_path / "two.txt").write_text("0 1\n1e-9 2\n")
    with pytest.raises(oscillator.WaveformError, match="2 columns"):
        oscillator.read_run(tmp_path / "two.txt")
    (tmp_path / "nan.txt").write_text("0 1 2\n1e-9 nan 3\n")
    with pytest.raises(oscillator.WaveformError, match="not finite"):
        oscillator.read_run(tmp_path / "nan.txt")


def test_a_run_too_short_or_too_coarse_fails():
    short = made_up(grow(0), t_end=9e-6)
    with pytest.raises(oscillator.WaveformError, match=r"allowed: >= 40 cycles"):
        oscillator.amp_vpp(short, short, PERIOD)
    coarse = oscillator.Run(np.arange(0, 250e-6, 50e-9), np.zeros(5000), np.zeros(5000))
    with pytest.raises(oscillator.WaveformError, match=r"samples; allowed: >= 200 \(10 a cycle\)"):
        oscillator.amp_vpp(coarse, coarse, PERIOD)


# ---- the start-up arithmetic on made-up envelopes --------------------------------------------------------------

def startup_of(envelope, t_end=4e-3):
    run = made_up(envelope, t_end=t_end)
    return oscillator.startup(run.t, run.vout, PERIOD)


def test_a_start_that_crosses_90_percent_and_stays():
    """0.7 Vpp x (1 - exp(-t / 0.5 ms)): 90 % of 0.7 at t = 0.5 ms x ln 10 = 1.151 ms."""
    f = startup_of(lambda t: 0.7 * (1 - np.exp(-t / 0.5e-3)))
    assert f["reached"] == 1.0
    assert f["steady_vpp"] == pytest.approx(0.7, rel=0.01)
    assert f["startup_ms"] == pytest.approx(0.5 * math.log(10), abs=0.01)


def test_a_start_that_crosses_twice_counts_the_last_crossing():
    """Over 90 % from 0.6 to 1.0 ms, under it to 1.6 ms, over it after."""
    def env(t):
        return np.where(t < 0.6e-3, 0.3, np.where(t < 1.0e-3, 0.7, np.where(t < 1.6e-3, 0.5, 0.7)))
    f = startup_of(env)
    assert f["reached"] == 1.0
    assert f["startup_ms"] == pytest.approx(1.6, abs=2 * PERIOD * 1e3)


def test_a_start_that_never_settles_prints_the_window_length():
    f = startup_of(grow(4000, 1e-5), t_end=3e-3)
    assert f["reached"] == 0.0
    assert f["startup_ms"] == pytest.approx(3.0, abs=1e-6)
    assert f["window_ms"] == f["startup_ms"]


def test_the_growth_rate_of_a_made_up_envelope():
    run = made_up(grow(4800, 1e-3), t_end=200e-6)
    assert oscillator.growth_rate(run.t, run.motional, PERIOD, 10e-6, 190e-6) == pytest.approx(4800, rel=0.01)


# ---- the benches on signoff's model set --------------------------------------------------------------------------

def bench_deck(root, pierce, bench, temp=27, vdd=1.8, corner="tt", extra=""):
    text = (root / "benches" / "pierce" / bench).read_text().replace("$ROOT/", f"{root}/")
    lines = text.splitlines()
    return "\n".join([lines[0], f".lib {combined_lib()} {corner}", f".temp {temp}", f".param vdd={vdd}",
                      ".include cell.spice", *lines[1:]]).replace(".endc", extra + "\n.endc")


GM_UNITS = ["xma1", "xma2", "xmb1", "xmb2"]


def gm_sum(kind):
    return " + ".join(f"@m.xdut.xgm.{u}.msky130_fd_pr__nfet_01v8[{kind}]" for u in GM_UNITS)


def test_the_negative_resistance_against_the_hand_formula(tmp_path, root, pierce):
    """tt, 27 C, 1.8 V: Rneg = gm CA CB / ((gm C0)^2 + w^2 (CA CB + C0 CA + C0 CB)^2), gm of the four gm units from
    the .op, against negr.sp's -Re(Z) within 10 %."""
    (tmp_path / "cell.spice").write_text(pierce.netlist())
    extra = f"setplot op1\nlet gm_s = {gm_sum('gm')}\nprint gm_s"
    out = printed(run_model_deck(tmp_path, bench_deck(root, pierce, "negr.sp", extra=extra)))
    gm, w, ca, c0 = out["gm_s"], 2 * math.pi * 4e6, 16e-12, 4e-12
    hand = gm * ca * ca / ((gm * c0) ** 2 + w ** 2 * (ca * ca + 2 * c0 * ca) ** 2)
    assert 0.45e-3 < gm < 0.7e-3
    assert out["rneg_ohm"] == pytest.approx(hand, rel=0.10)
    assert out["margin"] == pytest.approx(out["rneg_ohm"] / 150, rel=1e-6)


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_the_amplifier_current_is_56_times_iptat(tmp_path, root, pierce, temp):
    """The gm stage's drain current at the .op against 56 times the bench's PTAT source, within 3 %."""
    (tmp_path / "cell.spice").write_text(pierce.netlist())
    text = "\n".join([f"* bias chain at {temp} C", f".lib {combined_lib()} tt", f".temp {temp}", ".param vdd=1.8",
                      ".include cell.spice", f".include {root}/benches/pierce/ptat.inc", "VDD vdd 0 1.8",
                      "XDUT vdd 0 xin xout ibias pierce", ".control", "op", f"let iamp = {gm_sum('id')}",
                      "let ibias = -i(vdd) - iamp", "print iamp", ".endc", ".end"])
    out = printed(run_model_deck(tmp_path, text))
    iptat = 0.4278e-6 * (temp + 273.15) / 300.15
    assert out["iamp"] == pytest.approx(56 * iptat, rel=0.03)


# ---- the start-up against negr ---------------------------------------------------------------------------------

def test_the_startup_growth_against_negr(tmp_path, root, pierce):
    """tt, 27 C, 1.8 V: startup.sp cut to 0.6 ms; the envelope's growth over 0.2 to 0.6 ms (after Rf has settled
    XIN) against (|Rneg| - R1) / (2 L1) from negr.sp, within 10 %."""
    (tmp_path / "cell.spice").write_text(pierce.netlist())
    text = bench_deck(root, pierce, "startup.sp")
    assert "tran 5n 5.25m 0 5n" in text
    run_model_deck(tmp_path, text.replace("tran 5n 5.25m 0 5n", "tran 5n 0.6m 0 5n"))
    wave = oscillator.read_raw(tmp_path / "startup.raw", ("time", "v(xout)"))
    growth = oscillator.growth_rate(wave["time"], wave["v(xout)"], PERIOD, 0.2e-3, 0.6e-3)
    out = printed(run_model_deck(tmp_path / "negr", bench_deck(root, pierce, "negr.sp").replace(
        ".include cell.spice", f".include {tmp_path / 'cell.spice'}")))
    l1 = 1 / ((2 * math.pi * 4e6) ** 2 * 12e-15)
    assert growth == pytest.approx((out["rneg_ohm"] - 150) / (2 * l1), rel=0.10)


# ---- the phase-noise arithmetic and the noise waveforms ---------------------------------------------------------

def made_up_crossings(sigma, n=400000, f0=4e6, seed=3):
    """Crossings of a 4 MHz carrier whose phase is white noise of rms sigma (rad): S_phi = 2 sigma^2 / f0."""
    rng = np.random.default_rng(seed)
    return (np.arange(n) + sigma * rng.standard_normal(n) / (2 * math.pi)) / f0


def test_white_phase_noise_of_made_up_crossings():
    sigma = 1e-4
    want = 10 * math.log10(sigma ** 2 / 4e6)
    assert oscillator.phase_noise_dbc(made_up_crossings(sigma), 1e3, 1e-3) == pytest.approx(want, abs=1.5)


def test_the_phase_noise_grows_with_the_noise():
    low = oscillator.phase_noise_dbc(made_up_crossings(1e-4), 1e3, 1e-3)
    high = oscillator.phase_noise_dbc(made_up_crossings(1e-3), 1e3, 1e-3)
    assert high - low == pytest.approx(20, abs=0.5)


def test_too_short_a_record_fails():
    with pytest.raises(oscillator.WaveformError, match="allowed: a record of at least one segment"):
        oscillator.phase_noise_dbc(made_up_crossings(1e-4, n=1000), 1e3, 1e-3)
    with pytest.raises(oscillator.WaveformError, match="rising crossings"):
        oscillator.rising_crossings(np.arange(10.0), np.zeros(10), 0.5)


def load_pn():
    import importlib.util
    here = Path(__file__).resolve().parent.parent / "benches" / "pierce"
    spec = importlib.util.spec_from_file_location("pn_bench", here / "pn.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_sizing_splits_white_and_flicker():
    pn = load_pn()
    s = pn.sizing(1e-21 + 1e-18 / 1e3, 1e-21 + 1e-18 / 4e6, 2.5e-18)
    assert s["si_white"] == pytest.approx(1e-21, rel=1e-9)
    assert s["si_flicker"] == pytest.approx(1e-18, rel=1e-9)
    x = math.pi * 4e6 * 25e-9
    assert s["amp_sigma"] == pytest.approx(math.sqrt(1e-21 / (50e-9 * (math.sin(x) / x) ** 4)), rel=1e-9)
    with pytest.raises(Exception, match="allowed: both positive"):
        pn.sizing(1e-22, 1e-21, 2.5e-18)
    with pytest.raises(Exception, match="sv_r1 = 0"):
        pn.sizing(1e-21, 1e-22, 0)


def test_the_flicker_waveform_has_its_density():
    """1/f of 1e-18 A^2 over 2.5 ms of samples: the density at 10 to 20 kHz within 15 %, 4 seeds averaged."""
    pn = load_pn()
    n = int(round(2.5e-3 / pn.NT))
    seg = 1 << 15
    window = np.hanning(seg)
    got = []
    for seed in range(4):
        x = pn.waveform(0.0, 1e-18, np.random.default_rng(seed), n)
        psd = np.mean([np.abs(np.fft.rfft(x[i:i + seg] * window)) ** 2 for i in range(0, n - seg, seg // 2)],
                      axis=0) * 2 * pn.NT / (window ** 2).sum()
        f = np.fft.rfftfreq(seg, pn.NT)
        band = (f >= 1e4) & (f <= 2e4)
        got.append(np.mean(psd[band] * f[band]))
    assert np.mean(got) == pytest.approx(1e-18, rel=0.15)


def test_noise_waveform_against_noise_at_r1(tmp_path, root, pierce):
    """R1's density from pn_noise.sp's .noise against the PSD of the waveform that pn.py writes for it, played by
    ngspice's filesource as pn.sp plays it, over 3 to 5 MHz, within 5 %."""
    pn = load_pn()
    (tmp_path / "cell.spice").write_text(pierce.netlist())
    dens = printed(run_model_deck(tmp_path, bench_deck(root, pierce, "pn_noise.sp")))
    sizes = pn.sizing(dens["si_1k"], dens["si_4meg"], dens["sv_r1"])
    (tmp_path / "tn").mkdir()
    pn.write_waveforms(tmp_path / "tn", sizes, 1)
    run_model_deck(tmp_path / "tn", "\n".join([
        "* R1's waveform", "ARN %vd([a 0]) r1_noise", "RL a 0 1",
        '.model r1_noise filesource (file="r1_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1',
        "+ timerelative=false amplstep=false)", ".control", "set filetype=binary", "tran 5n 2.4m 0 5n",
        "write tn.raw v(a)", ".endc", ".end"]))
    wave = oscillator.read_raw(tmp_path / "tn" / "tn.raw", ("time", "v(a)"))
    grid = np.arange(0, 2.4e-3, 5e-9)
    x = np.interp(grid, wave["time"], wave["v(a)"])
    seg = 1 << 14
    window = np.hanning(seg)
    psd = np.mean([np.abs(np.fft.rfft((x[i:i + seg] - x[i:i + seg].mean()) * window)) ** 2
                   for i in range(0, len(x) - seg, seg // 2)], axis=0) * 2 * 5e-9 / (window ** 2).sum()
    f = np.fft.rfftfreq(seg, 5e-9)
    band = (f > 3e6) & (f < 5e6)
    assert psd[band].mean() == pytest.approx(dens["sv_r1"], rel=0.05)
    assert dens["sv_r1"] == pytest.approx(4 * 1.380649e-23 * 300.15 * 150, rel=0.01)


def test_a_large_run_that_decays_needs_no_small_run():
    f = oscillator.amp_vpp(made_up(grow(-500, 0.3)), None, PERIOD)
    assert f["amp_vpp"] == 0.0 and f["small_run"] == 0.0
    with pytest.raises(oscillator.WaveformError, match="the small run is missing"):
        oscillator.amp_vpp(made_up(grow(2000, 0.3)), None, PERIOD)
