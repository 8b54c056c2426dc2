"""The bandgap's loop bench (benches/bandgap/loop.py)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bandgap"
sys.path.insert(0, str(BENCH))
import loop  # noqa: E402


def curve(freq, a0, poles, delay_s=0.0):
    s = 2j * np.pi * freq
    t = a0 * np.exp(-s * delay_s)
    for p in poles:
        t = t / (1 + s / (2 * np.pi * p))
    return t


def hand_margins(a0, poles, delay_s=0.0):
    """Unity crossing and -180 degree crossing found on a dense grid, for comparison."""
    f = np.logspace(0, 10, 400001)
    t = curve(f, a0, poles, delay_s)
    mag, ph = np.abs(t), np.degrees(np.unwrap(np.angle(t)))
    k = np.argmax(mag < 1)
    j = np.argmax(ph < -180)
    return 180 + ph[k], -20 * np.log10(mag[j]), f[k]


F = np.logspace(1, 9, 81)


# ---- margins ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("poles", [(1e3, 2e6, 5e6), (1e2, 1e6, 1e6), (3e3, 5e5, 2e7)])
def test_margins_of_three_pole_loops_against_a_dense_grid(poles):
    pm, gm, ugf = hand_margins(1000, poles)
    m = loop.margins(F, curve(F, 1000, poles))
    assert m["pm_deg"] == pytest.approx(pm, abs=1.5)
    assert m["gm_db"] == pytest.approx(gm, abs=0.5)
    assert m["ugf_hz"] == pytest.approx(ugf, rel=0.05)


def second_order_pm(a0: float, f1: float, f2: float) -> float:
    """Hand phase margin of a0 / ((1 + s / w1)(1 + s / w2)): |T| = 1 solved as a quadratic in w^2."""
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 ** 2
    wc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(wc / w1) + np.arctan(wc / w2))


@pytest.mark.parametrize("target", [30.0, 45.0, 60.0])
def test_second_order_loops_against_their_hand_phase_margin(target):
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if second_order_pm(1000, 100, mid) < target else (lo, mid)
    f2 = np.sqrt(lo * hi)
    assert second_order_pm(1000, 100, f2) == pytest.approx(target, abs=1e-6)
    assert loop.margins(F, curve(F, 1000, (100, f2)))["pm_deg"] == pytest.approx(target, abs=1.0)


def test_a_loop_whose_gain_never_falls_to_one_fails():
    assert loop.margins(F, curve(F, 1e9, (1e3,))) == loop.FAIL


def test_a_loop_gain_just_above_one_at_dc_is_measured_and_just_below_fails():
    assert loop.margins(F, curve(F, 1.05, (1e4, 1e8)))["ugf_hz"] > 0
    assert loop.margins(F, curve(F, 0.95, (1e4, 1e8))) == loop.FAIL


def test_positive_feedback_at_dc_fails():
    assert loop.margins(F, curve(F, -1000, (1e3, 1e6))) == loop.FAIL


def two_crossings(first_pm_low: bool):
    """|T| crosses 1 down, up and down again: a notch of gain between two crossings; the phase there set so
    that one crossing has 30 degrees less margin than the other."""
    lf = np.log10(F)
    mag = np.interp(lf, [1, 4, 5, 6, 7, 9], [100, 0.5, 0.5, 2, 0.01, 0.001])
    low, high = (-140.0, -110.0) if first_pm_low else (-110.0, -140.0)
    ph = np.where(lf < 3, 0.0, np.where(lf < 5.5, low, high))
    return mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("first_pm_low", [True, False])
def test_the_least_phase_margin_of_several_crossings_in_both_orders(first_pm_low):
    m = loop.margins(F, two_crossings(first_pm_low))
    assert m["pm_deg"] == pytest.approx(40.0, abs=1e-6)


def test_without_a_180_degree_crossing_the_gain_margin_is_the_least_one_over_t_above_the_crossing():
    t = curve(F, 1000, (1e3,))
    m = loop.margins(F, t)
    assert m["gm_db"] == pytest.approx(-20 * np.log10(np.abs(t[F > m["ugf_hz"]]).max()), rel=1e-9)


# ---- Tian's injection against a hand loop gain --------------------------------------------------------------

TIAN_DECK = """* Tian's probe on a two-sided loop: a VCCS with its own output RC drives a load RC; a buffered RC senses it
Gm lb_x 0 c 0 {gm}
Ra lb_x 0 {ra}
Ca lb_x 0 {ca}
Vlb x lb_x dc 0 ac 0
Ilb 0 x dc 0 ac 0
Rb x 0 {rb}
Cb x 0 {cb}
E1 e 0 x 0 1
Rc e c {rc}
Cc c 0 {cc}
.control
alter @vlb[acmag] = 1
ac dec 10 10 1g
wrdata tv.txt v(lb_x)
alter @vlb[acmag] = 0
alter @ilb[acmag] = 1
ac dec 10 10 1g
wrdata ti.txt i(vlb)
.endc
.end
"""
VALUES = dict(gm=1e-3, ra=1e6, ca=1e-12, rb=2e5, cb=5e-12, rc=1e4, cc=1e-11)


def test_tian_against_the_hand_loop_gain(tmp_path):
    """T = gm (Za || Zb) / (1 + s Rc Cc): the VCCS's return ratio, which the probe between its output and the
    load must give at every frequency; both sides load the break, so a one-sided ratio would not."""
    v = VALUES
    text = TIAN_DECK.format(**v)
    (tmp_path / "t.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    f, vd = loop.read_wrdata(tmp_path / "tv.txt")
    _, ip = loop.read_wrdata(tmp_path / "ti.txt")
    s = 2j * np.pi * f
    za = v["ra"] / (1 + s * v["ra"] * v["ca"])
    zb = v["rb"] / (1 + s * v["rb"] * v["cb"])
    hand = v["gm"] * za * zb / (za + zb) / (1 + s * v["rc"] * v["cc"])
    assert np.max(np.abs(loop.tian(vd, ip) / hand - 1)) < 1e-4
    tv = -vd / (vd + 1)
    assert np.max(np.abs(tv / hand - 1)) > 0.1


# ---- the break ----------------------------------------------------------------------------------------------

FLAT = """.subckt bandgap VDD VSS VREF IPTAT VBIASU VBIASL
X1 VBIASU__t1 va tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X2 VBIASU__t2 xm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=20
X3 VBIASU__t3 su VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20
X4 gp va tp VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X5 VDD xp gp__t9 VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=20
Rw1 VBIASU VBIASU__t1 10
Rw2 VBIASU__t1 VBIASU__t2 5
+
C1 VBIASU 0 1f
.ends
"""


def test_the_break_moves_the_driving_drains_only():
    cell = loop.loop_cell(FLAT)
    lines = cell.splitlines()
    assert "X1 lb_main va tail VSS sky130_fd_pr__nfet_01v8 w=8 l=4" in lines
    assert "X2 lb_main xm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=20" in lines
    assert "X3 VBIASU__t3 su VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20" in lines
    assert "X5 VDD xp lb_ptat VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=20" in lines
    assert "Vlb_main VBIASU__t1 lb_main dc 0 ac 0" in lines
    assert "Vlb_ptat gp lb_ptat dc 0 ac 0" in lines


def test_a_loop_without_its_drivers_is_refused():
    with pytest.raises(loop.BenchError, match="VBIASU: 1 driving drains"):
        loop.loop_cell(FLAT.replace("X2 VBIASU__t2 xm", "X2 other xm"))


def test_a_netlist_without_the_block_is_refused():
    with pytest.raises(loop.BenchError, match="not found"):
        loop.loop_cell(FLAT.replace(".subckt bandgap ", ".subckt other "))


def test_a_hierarchical_netlist_is_flattened_with_its_port_map():
    text = """.subckt pair D_A D_B G_A G_B S B
XMA1 D_A G_A S B sky130_fd_pr__nfet_01v8 w=8 l=4
XMB1 D_B G_B S B sky130_fd_pr__nfet_01v8 w=8 l=4
Rt S n1 1
.ends
.subckt bandgap VDD VSS VREF IPTAT VBIASU VBIASL
Xamp VBIASU xm va vb tail VSS pair
.ends
"""
    flat = loop.flatten(loop.read_subckts(text), "bandgap")
    assert ("X_Xamp_XMA1", ["VBIASU", "va", "tail", "VSS"], "sky130_fd_pr__nfet_01v8", ["w=8", "l=4"]) in flat
    assert ("R_Xamp_Rt", ["tail", "Xamp_n1"], "", ["1"]) in flat


@pytest.mark.parametrize("text,message", [
    (".subckt bandgap VDD VSS VREF IPTAT VBIASU VBIASL\nXa VBIASU pair\n.subckt pair A\n.ends\n", "opens inside"),
    (".subckt bandgap VDD VSS VREF IPTAT VBIASU VBIASL\nQ1 a b c pnp\n.ends\n", "element kind"),
    (".subckt bandgap VDD VSS VREF IPTAT VBIASU VBIASL\nR1 a b\n.ends\n", "without a value"),
    (".subckt bandgap VDD VSS VREF IPTAT VBIASU VBIASL\n", "no .ends"),
])
def test_a_garbled_netlist_is_refused(text, message):
    with pytest.raises(loop.BenchError, match=message):
        loop.loop_cell(text)


# ---- wrdata files -------------------------------------------------------------------------------------------

def test_a_missing_or_garbled_wrdata_file_fails(tmp_path):
    with pytest.raises(loop.BenchError, match="not written"):
        loop.read_wrdata(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text(" 1.0e3  0.5 -0.1\n 1.0e4  nan? 0.2\n")
    with pytest.raises(loop.BenchError, match="line 2"):
        loop.read_wrdata(tmp_path / "bad.txt")
    (tmp_path / "one.txt").write_text(" 1.0e3  0.5 -0.1\n")
    with pytest.raises(loop.BenchError, match="1 points"):
        loop.read_wrdata(tmp_path / "one.txt")


def write_runs(folder: Path, t: np.ndarray) -> None:
    """A made-up pair of runs for each loop that give this T."""
    # V(driver) = -T / (T + 1) makes Tv = T; I(probe) near 1 makes Ti large, so that T from both is T within 1e-6
    vd = -t / (t + 1)
    ip = np.full_like(t, 1 - 1e-9)
    for loop_name in loop.LOOPS:
        for suffix, vec in (("v", vd), ("i", ip)):
            (folder / f"{loop_name}_{suffix}.txt").write_text(
                "\n".join(f"{f:.8e} {z.real:.12e} {z.imag:.12e}" for f, z in zip(F, vec)) + "\n")


def test_an_operating_point_off_the_window_prints_the_failing_values(tmp_path):
    t = curve(F, 1000, (1e3, 2e6, 5e6))
    write_runs(tmp_path, t)
    inside = loop.figures(tmp_path, 0.760)
    assert inside["pm_main_deg"] == pytest.approx(loop.margins(F, t)["pm_deg"], abs=1e-3)
    outside = loop.figures(tmp_path, 0.674)
    assert outside["pm_main_deg"] == 0 and outside["gm_ptat_db"] == 0


def test_the_script_fails_without_signoffs_environment(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "bandgap" / "loop.py")], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1 and "SIGNOFF_DIR is not set" in run.stderr


def test_the_deck_walks_to_its_point_and_prints_wild_op():
    """The nodesets of start.inc on the circuit; in the control block the anchor, the walk, the hand-over, the
    operating point and its check against the point reached, then wild_op and Vref before the ac runs."""
    lines = loop.deck("header.spice").splitlines()
    at = {name: lines.index(f".include {BENCH / name}")
          for name in ("start.inc", "anchor.inc", "walk.inc", "hand.inc", "same.inc")}
    assert all((BENCH / name).is_file() for name in at)
    order = [at["start.inc"], lines.index(".control"), at["anchor.inc"], at["walk.inc"], at["hand.inc"],
             lines.index("op"), at["same.inc"], lines.index("echo wild_op = $&wild"),
             lines.index("echo vref_op = $&v(vref)"), lines.index(f"ac {loop.FREQ}")]
    assert order == sorted(order)
    assert not [ln for ln in lines if ln.lower().startswith(".nodeset")]


LOOP_LOG = "Note: Simulation executed from .control section\n"


def run_main(monkeypatch, capsys, folder: Path, log: str) -> tuple[int, dict[str, float], str]:
    """loop.main() under a made-up signoff setting whose ngspice run gives `log` and the runs already written."""
    (folder / "bandgap.spice").write_text(FLAT)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "bandgap.spice"))
    monkeypatch.setattr(loop.spice, "run_command_deck", lambda where, deck, text: log)
    code = loop.main()
    out, err = capsys.readouterr()
    return code, {k: float(v) for k, v in (ln.split(" = ") for ln in out.splitlines())}, err


@pytest.mark.parametrize("wild", [0, 1])
def test_a_wild_operating_point_prints_the_failing_margins(monkeypatch, capsys, tmp_path, wild):
    """wild_op = 1 (the walk left the rails or its window, or the operating point is not the point reached) fails
    every margin with Vref inside its window; wild_op = 0 gives the made-up loops' own."""
    t = curve(F, 1000, (1e3, 2e6, 5e6))
    write_runs(tmp_path, t)
    code, f, _ = run_main(monkeypatch, capsys, tmp_path, f"wild_op = {wild}\nvref_op = 7.6e-01\n" + LOOP_LOG)
    assert code == 0
    margins = [f[f"{k}_{name}_{u}"] for name in loop.LOOPS for k, u in (("pm", "deg"), ("gm", "db"), ("ugf", "hz"))]
    if wild:
        assert margins == [0.0] * len(margins) and f["vref_op_mv"] == 0
    else:
        assert f["pm_main_deg"] == pytest.approx(loop.margins(F, t)["pm_deg"], abs=1e-3)
        assert min(margins) > 0 and f["vref_op_mv"] == pytest.approx(760)
    assert f["second_solutions"] == 0


def test_the_bench_prints_its_second_solutions(monkeypatch, capsys, tmp_path):
    write_runs(tmp_path, curve(F, 1000, (1e3, 2e6, 5e6)))
    log = "Note: Starting dynamic gmin stepping\nwild_op = 0\nvref_op = 7.6e-01\n" + LOOP_LOG
    code, f, _ = run_main(monkeypatch, capsys, tmp_path, log)
    assert code == 0 and f["second_solutions"] == 1


@pytest.mark.parametrize("log,message", [("vref_op = 7.6e-01\n", "prints no wild_op"),
                                         ("wild_op = 0\n", "prints no vref_op"),
                                         ("wild_op = O\nvref_op = 7.6e-01\n", "wild_op = 'O' is not a number")])
def test_a_log_without_wild_op_or_vref_op_fails(monkeypatch, capsys, tmp_path, log, message):
    write_runs(tmp_path, curve(F, 1000, (1e3, 2e6, 5e6)))
    code, f, err = run_main(monkeypatch, capsys, tmp_path, log + LOOP_LOG)
    assert code == 1 and f == {} and message in err


# ---- the main loop's margin against a step ------------------------------------------------------------------

def pm_of_damping(zeta: float) -> float:
    """Phase margin of the unity-feedback loop w_n^2 / (s (s + 2 zeta w_n))."""
    x = np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return float(np.degrees(np.arctan(2 * zeta / x)))


def overshoot_of_damping(zeta: float) -> float:
    return float(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))) if zeta < 1 else 0.0


def pm_of_overshoot(pct: float) -> float:
    """The second-order loop's phase margin for a step's overshoot in %; 76.3 degrees (zeta 1) for none."""
    lo, hi = 0.01, 1.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if overshoot_of_damping(mid) > pct else (lo, mid)
    return pm_of_damping((lo + hi) / 2)


@pytest.mark.parametrize("pm, pct", [(30.0, 41.0), (45.0, 23.3), (60.0, 8.8)])
def test_second_order_overshoot_against_its_table(pm, pct):
    assert pm_of_overshoot(pct) == pytest.approx(pm, abs=1.0)


def test_the_main_loops_margin_against_the_overshoot_of_a_1_mv_step(tmp_path):
    """Schematic, tt, 27 C, 1.8 V: the loop bench's main-loop phase margin, and V(va) - V(vb) after a 1 mV step in
    series with the amplifier's Vb input, which the loop follows through T / (1 + T). The second-order margin of
    that overshoot must lie within 10 degrees of the bench's: 30, 45 and 60 degrees give 41, 23 and 9 %."""
    sys.path.insert(0, str(ROOT))
    from pigment_ring import sizing
    import startup_offset
    net = sizing.load_bandgap(ROOT / "designs" / "bandgap.toml").netlist()
    header = tmp_path / "header.spice"
    header.write_text(f"{sizing.models_line('combined', 'tt')}\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "loop_cell.spice").write_text(loop.loop_cell(net))
    (tmp_path / "loop.sp").write_text(loop.deck(str(header)))
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-800:]
    op = loop.spice.figures(run.stdout, ["wild_op", "vref_op"])
    assert op["wild_op"] == 0
    pm = loop.figures(tmp_path, op["vref_op"])["pm_main_deg"]

    step = startup_offset.offset_netlist(net, 0.0).replace("VOS vbos vb 0.0", "VOS vbos vb pwl(0 0 5u 0 5.01u 1m)")
    (tmp_path / "step_cell.spice").write_text(step)
    (tmp_path / "step.sp").write_text("\n".join([
        "* a 1 mV step at the amplifier's input", f".include {header}", ".include step_cell.spice",
        ".options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12", "VDD vdd 0 dc {vdd}",
        "XDUT vdd 0 vref iptat vbu vbl bandgap", "VIPTAT iptat iptat_load 0",
        "XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1", f".include {BENCH / 'start.inc'}",
        ".control", "set num_threads=1", f".include {BENCH / 'anchor.inc'}", "set walk_to = $walk_temp",
        f".include {BENCH / 'walk.inc'}", f".include {BENCH / 'hand.inc'}", "op", "set point = $curplot",
        f".include {BENCH / 'same.inc'}", "let wild = vecmax(path_bad) + walk_bad", "echo wild_step = $&wild",
        "tran 2n 35u 0 50n", "wrdata step.txt v(xdut.va)-v(xdut.vb)", ".endc", ".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-1500:] + run.stderr[-800:]
    assert loop.spice.figures(run.stdout, ["wild_step"])["wild_step"] == 0
    data = np.loadtxt(tmp_path / "step.txt")
    t, e = data[:, 0], data[:, 1]
    before, final = np.interp(4.9e-6, t, e), e[-1]
    assert final - before == pytest.approx(1e-3, rel=0.05)
    # skip the step's feedthrough through the pair's gate capacitance
    rising = t > 5.5e-6
    pct = max(0.0, (e[rising].max() - final) / (final - before) * 100)
    print(f"pm_main_deg = {pm:.2f}, overshoot_pct = {pct:.3f}, pm_of_overshoot = {pm_of_overshoot(pct):.2f}")
    assert pm_of_overshoot(pct) == pytest.approx(pm, abs=10.0), (pm, pct)
