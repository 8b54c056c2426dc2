"""The bandgap's benches: their figure lines on made-up values, the walk on a stand-in block, dc on the schematic."""
import math
import re
from pathlib import Path

import pytest

from bench_lines import combined_lib, marked_lines, printed, run_model_deck, run_ngspice, run_on_stand_in

from pigment_ring import designs
from pigment_ring.spice import bench_text
from pigment_ring.blocks.bandgap import Bandgap

SLOPE_TARGET = 8.617333e-5 * math.log(10)        # (k/q) ln(kN) for k = 2, N = 5: 198.42 uV/K
T_UP = "let t = vector(22) * 5 - 20"              # the temp bench's sweep, -20..85 C in 5 C steps
T_DOWN = "let t = 85 - vector(22) * 5"             # the same points in the other order, 85..-20 C
VDD_DOWN = "let vdd_v = 1.98 - vector(99) * 0.01"  # the line bench's sweep, 1.98 V down to 1.00 V in 10 mV steps


def run_figures(root, tmp_path, bench: str, made_up: list[str], figures: list[str]) -> dict[str, float]:
    """The bench's figures lines on the vectors that `made_up` defines; a dummy .op gives the run its plot."""
    lines = [f".title figures of benches/bandgap/{bench} on made-up values", "VDUMMY d 0 0", "RDUMMY d 0 1k",
             ".control", "set num_threads=1", "op", *made_up,
             *marked_lines(root / "benches" / "bandgap" / bench, "figures"),
             *(f"print {name}" for name in figures), ".endc", ".end"]
    f = run_ngspice(tmp_path, lines)
    missing = [name for name in figures if name not in f]
    if missing:
        raise RuntimeError(f"the bench's lines did not run: no {missing}")
    return f


# ---- dc.sp: vref_mv and idd_ua ----------------------------------------------------------------------------

def run_dc(root, tmp_path, vref_v: float, idd_a: float, wild: int = 0) -> dict[str, float]:
    return run_figures(root, tmp_path, "dc.sp", [f"let vref_v = {vref_v!r}", f"let idd_a = {idd_a!r}",
                                                 f"let wild = {wild}"], ["vref_mv", "idd_ua"])


def test_dc_live_point_gives_vref_and_idd_in_mv_and_ua(root, tmp_path):
    f = run_dc(root, tmp_path, 0.7612, 7.34e-6)
    assert f["vref_mv"] == pytest.approx(761.2, rel=1e-6)
    assert f["idd_ua"] == pytest.approx(7.34, rel=1e-6)


@pytest.mark.parametrize("vref_v,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False)])
def test_dc_operating_check_just_past_and_inside_each_limit(root, tmp_path, vref_v, live):
    """Vref 0.1 mV outside 675..825 mV prints the failing values vref 0 mV and idd 1e3 uA; 0.1 mV inside does not."""
    f = run_dc(root, tmp_path, vref_v, 6.0e-6)
    if live:
        assert f["vref_mv"] == pytest.approx(vref_v * 1000, rel=1e-6)
        assert f["idd_ua"] == pytest.approx(6.0, rel=1e-6)
    else:
        assert f["vref_mv"] == 0 and f["idd_ua"] == pytest.approx(1e3, rel=1e-9)


def test_dc_dead_core_prints_failing_values(root, tmp_path):
    f = run_dc(root, tmp_path, 0.0, 0.0)
    assert f["vref_mv"] == 0 and f["idd_ua"] == pytest.approx(1e3, rel=1e-9)


def test_dc_lines_without_vref_fail(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_figures(root, tmp_path, "dc.sp", ["let idd_a = 6e-6", "let wild = 0"], ["vref_mv", "idd_ua"])


def test_dc_point_off_the_rails_prints_failing_values(root, tmp_path):
    """A point whose nodes left the rails (wild = 1, after its second solution) fails both figures though Vref lies
    inside its window; the same point on the rails gives its own figures."""
    f = run_dc(root, tmp_path, 0.7612, 7.34e-6)
    assert f["vref_mv"] == pytest.approx(761.2, rel=1e-6) and f["idd_ua"] == pytest.approx(7.34, rel=1e-6)
    f = run_dc(root, tmp_path, 0.7612, 7.34e-6, wild=1)
    assert f["vref_mv"] == 0 and f["idd_ua"] == pytest.approx(1e3, rel=1e-9)


@pytest.mark.parametrize("text", ["* dc bench with its markers lost\n.end\n",
                                  "* dc bench\n* figures: begin\nlet vref_mv = 0\n.end\n"])
def test_deck_without_figures_markers_fails(tmp_path, text):
    deck = tmp_path / "dc.sp"
    deck.write_text(text)
    with pytest.raises(AssertionError, match="lost its figures markers"):
        marked_lines(deck, "figures")


# ---- temp.sp: tc_ppm and dvbe_slope_err_pct ---------------------------------------------------------------

def run_temp(root, tmp_path, vr: str, dv: str = f"0.1 + {SLOPE_TARGET!r} * (t - 27)",
             t: str = T_UP, wild: str = "0 * t") -> dict[str, float]:
    return run_figures(root, tmp_path, "temp.sp", [t, f"let vr = {vr}", f"let dv = {dv}", f"let wild = {wild}"],
                       ["tc_ppm", "dvbe_slope_err_pct"])


@pytest.mark.parametrize("tc_hand,sign,meets", [(40.1, 1, False), (39.9, 1, True), (40.1, -1, False),
                                                (39.9, -1, True)])
def test_temp_straight_line_box_tc_just_past_and_inside_40_ppm(root, tmp_path, tc_hand, sign, meets):
    """vr = 0.75 + s (t - 32.5): mean 0.75 V (32.5 C is the sweep's mean), max - min = |s| x 105 C, so by hand
    tc = |s| / 0.75 V x 1e6; rising (largest at 85 C) and falling (largest at -20 C)."""
    s = sign * tc_hand * 1e-6 * 0.75
    f = run_temp(root, tmp_path, f"0.75 + {s!r} * (t - 32.5)")
    assert f["tc_ppm"] == pytest.approx(tc_hand, rel=1e-5)
    assert (f["tc_ppm"] <= 40) is meets
    assert f["dvbe_slope_err_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("t", [T_UP, T_DOWN])
def test_temp_parabola_box_tc_in_either_temperature_order(root, tmp_path, t):
    """vr = 0.76 - a (t - 35)^2: maximum 0.76 V at 35 C, minimum at -20 C (55^2 against 50^2 at 85 C), so
    max - min = a x 3025; the mean of (t - 35)^2 over the 22 points -20, -15, .., 85 C is 25 (1^2 + .. + 11^2 +
    1^2 + .. + 10^2) / 22 = 25 x 891 / 22 = 1012.5. The sweep given from 85 C down puts the least value at the end
    instead of the start; the figure is the same."""
    a = 1e-7
    hand = a * 3025 / ((0.76 - a * 1012.5) * 105) * 1e6     # 3.791 ppm/C
    f = run_temp(root, tmp_path, f"0.76 - {a!r} * (t - 35) * (t - 35)", t=t)
    assert f["tc_ppm"] == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("t", [T_UP, T_DOWN])
@pytest.mark.parametrize("factor,hand_pct,meets", [(1.0, 0.0, True), (1.05, 5.0, None), (1.049, 4.9, True),
                                                   (0.951, 4.9, True), (1.051, 5.1, False), (0.949, 5.1, False)])
def test_temp_dvbe_slope_against_hand_calculation(root, tmp_path, t, factor, hand_pct, meets):
    """dv a straight line of slope factor x 198.42 uV/K: the error is |factor - 1| x 100 % by hand, given with
    temperature rising and falling along the vectors."""
    f = run_temp(root, tmp_path, "0.75 + 0 * t", dv=f"0.1 + {factor * SLOPE_TARGET!r} * (t - 27)", t=t)
    assert f["dvbe_slope_err_pct"] == pytest.approx(hand_pct, abs=1e-4)
    if meets is not None:
        assert (f["dvbe_slope_err_pct"] <= 5) is meets
    assert f["tc_ppm"] == pytest.approx(0, abs=1e-6)


def test_temp_one_point_off_the_rails_prints_failing_values(root, tmp_path):
    """A flat 0.75 V curve with one point whose nodes left the rails (wild = 1 at 70 C, after its second route)
    fails both figures; the same curve with no wild point gives 0 ppm/C."""
    assert run_temp(root, tmp_path, "0.75 + 0 * t")["tc_ppm"] == pytest.approx(0, abs=1e-6)
    f = run_temp(root, tmp_path, "0.75 + 0 * t", wild="abs(t - 70) lt 0.5")
    assert f["tc_ppm"] == pytest.approx(1e6, rel=1e-9)
    assert f["dvbe_slope_err_pct"] == pytest.approx(1e3, rel=1e-9)


def test_temp_dead_core_prints_failing_values(root, tmp_path):
    f = run_temp(root, tmp_path, "0 * t", dv="0 * t")
    assert f["tc_ppm"] == pytest.approx(1e6, rel=1e-9)
    assert f["dvbe_slope_err_pct"] == pytest.approx(1e3, rel=1e-9)


@pytest.mark.parametrize("value,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False)])
def test_temp_one_point_just_past_and_inside_the_operating_window(root, tmp_path, value, live):
    """vr = 0.75 V flat but at 50 C: 0.1 mV outside 675..825 mV fails both figures, 0.1 mV inside gives by hand
    tc = |value - 0.75| / (mean x 105) x 1e6 with mean = 0.75 + (value - 0.75) / 22 (22 points)."""
    f = run_temp(root, tmp_path, f"0.75 + {value - 0.75!r} * (abs(t - 50) lt 0.5)")
    if live:
        mean = 0.75 + (value - 0.75) / 22
        assert f["tc_ppm"] == pytest.approx(abs(value - 0.75) / (mean * 105) * 1e6, rel=1e-5)
        assert f["dvbe_slope_err_pct"] == pytest.approx(0, abs=1e-4)
    else:
        assert f["tc_ppm"] == pytest.approx(1e6, rel=1e-9)
        assert f["dvbe_slope_err_pct"] == pytest.approx(1e3, rel=1e-9)


# ---- line.sp: reg_mv_per_v and vdd_min_v ------------------------------------------------------------------

def run_line(root, tmp_path, vr: str, wild: str = "0 * vdd_v") -> dict[str, float]:
    return run_figures(root, tmp_path, "line.sp", [VDD_DOWN, f"let vr = {vr}", f"let wild = {wild}"],
                       ["reg_mv_per_v", "vdd_min_v"])


def at(vdd: float) -> str:
    """1 at the sweep's point vdd, 0 elsewhere."""
    return f"(abs(vdd_v - {vdd!r}) lt 0.001)"


def test_line_flat_vref_gives_zero_and_the_sweep_end(root, tmp_path):
    f = run_line(root, tmp_path, "0.75 + 0 * vdd_v")
    assert f["reg_mv_per_v"] == pytest.approx(0, abs=1e-9)
    assert f["vdd_min_v"] == pytest.approx(1.00, abs=1e-6)


@pytest.mark.parametrize("a,hand,meets", [(5.01e-3, 5.01, False), (4.99e-3, 4.99, True), (-5.01e-3, 5.01, False),
                                          (-4.99e-3, 4.99, True)])
def test_line_straight_line_just_past_and_inside_5_mv_per_v(root, tmp_path, a, hand, meets):
    """vr = 0.75 + a (VDD - 1.8): over 1.62..1.98 V max - min = |a| x 0.36 V, so |a| x 1000 mV/V by hand (the line
    goes on below 1.62 V, which must not count); largest at 1.98 V or at 1.62 V."""
    f = run_line(root, tmp_path, f"0.75 + {a!r} * (vdd_v - 1.8)")
    assert f["reg_mv_per_v"] == pytest.approx(hand, rel=1e-5)
    assert (f["reg_mv_per_v"] <= 5) is meets


@pytest.mark.parametrize("top_mv,bottom_mv", [(0.9, -0.9), (-0.9, 0.9), (1.8, 0.0), (-1.8, 0.0), (0.0, 1.8),
                                              (0.0, -1.8)])
def test_line_extremes_at_the_window_ends_in_both_orders(root, tmp_path, top_mv, bottom_mv):
    """vr = 0.75 V flat but at 1.98 V and at 1.62 V, the window's end points: max - min = 1.8 mV, so 5.0 mV/V."""
    f = run_line(root, tmp_path, f"0.75 + {top_mv * 1e-3!r} * {at(1.98)} + {bottom_mv * 1e-3!r} * {at(1.62)}")
    assert f["reg_mv_per_v"] == pytest.approx(5.0, rel=1e-5)


@pytest.mark.parametrize("excursion", [0.5, -0.75])
def test_line_points_below_1v62_do_not_enter_regulation(root, tmp_path, excursion):
    """vr = 0.75 V down to 1.62 V, then 1.25 V or 0 V from 1.61 V down: regulation 0, lowest supply 1.62 V."""
    f = run_line(root, tmp_path, f"0.75 + {excursion!r} * (vdd_v lt 1.615)")
    assert f["reg_mv_per_v"] == pytest.approx(0, abs=1e-9)
    assert f["vdd_min_v"] == pytest.approx(1.62, abs=1e-6)


@pytest.mark.parametrize("offset,hand_v", [(0.0099, 1.40), (-0.0099, 1.40), (0.0101, 1.41), (-0.0101, 1.41)])
def test_line_lowest_supply_at_the_1_percent_boundary(root, tmp_path, offset, hand_v):
    """vr = 0.75 V from 1.98 V to 1.41 V, 0.75 (1 + offset) at 1.40 V and 2 % off below: 0.99 % at 1.40 V is still
    inside (1.40 V), 1.01 % is out (1.41 V), above or below the value at 1.8 V."""
    sign = 1 if offset > 0 else -1
    f = run_line(root, tmp_path, f"0.75 * (1 + {offset!r} * {at(1.40)} + {sign * 0.02!r} * (vdd_v lt 1.395))")
    assert f["vdd_min_v"] == pytest.approx(hand_v, abs=1e-6)


def test_line_lowest_supply_needs_every_vdd_above_inside(root, tmp_path):
    """vr 2 % low from 1.70 V to 1.61 V and back at 0.75 V from 1.60 V down: lowest supply 1.71 V, not 1.00 V;
    regulation 15 mV / 0.36 V = 41.67 mV/V."""
    f = run_line(root, tmp_path, "0.75 - 0.015 * (vdd_v lt 1.705) * (vdd_v gt 1.605)")
    assert f["vdd_min_v"] == pytest.approx(1.71, abs=1e-6)
    assert f["reg_mv_per_v"] == pytest.approx(15 / 0.36, rel=1e-5)


def test_line_sag_that_stays_inside_gives_the_sweep_end(root, tmp_path):
    """vr falls linearly to 0.9 % under its 1.8 V value at 1.00 V: never out of the band, lowest supply 1.00 V."""
    f = run_line(root, tmp_path, "0.75 * (1 - 0.009 * (1.8 - vdd_v) / 0.8 * (vdd_v lt 1.8))")
    assert f["vdd_min_v"] == pytest.approx(1.00, abs=1e-6)


def test_line_out_of_band_at_the_top_gives_failing_lowest_supply(root, tmp_path):
    """vr at 1.98 V already 2 % over its 1.8 V value: no VDD qualifies, vdd_min_v is the failing 10."""
    f = run_line(root, tmp_path, f"0.75 + 0.015 * {at(1.98)}")
    assert f["vdd_min_v"] == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("value,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False)])
def test_line_one_point_just_past_and_inside_the_operating_window(root, tmp_path, value, live):
    """vr = 0.75 V flat but at 1.70 V: 0.1 mV outside 675..825 mV fails both figures (1e3 mV/V, 10 V); 0.1 mV
    inside gives |value - 0.75| / 0.36 V by hand, and 1.71 V (the point is 10 % off)."""
    f = run_line(root, tmp_path, f"0.75 + {value - 0.75!r} * {at(1.70)}")
    if live:
        assert f["reg_mv_per_v"] == pytest.approx(abs(value - 0.75) / 0.36 * 1000, rel=1e-5)
        assert f["vdd_min_v"] == pytest.approx(1.71, abs=1e-6)
    else:
        assert f["reg_mv_per_v"] == pytest.approx(1e3, rel=1e-9)
        assert f["vdd_min_v"] == pytest.approx(10, rel=1e-9)


def test_line_dead_core_prints_failing_values(root, tmp_path):
    f = run_line(root, tmp_path, "0 * vdd_v")
    assert f["reg_mv_per_v"] == pytest.approx(1e3, rel=1e-9)
    assert f["vdd_min_v"] == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("vdd", [1.98, 1.70, 1.20, 1.00])
def test_line_one_point_off_the_rails_prints_failing_values(root, tmp_path, vdd):
    """A flat 0.75 V curve with one point whose nodes left the rails (wild = 1, after its second routes), inside
    the regulation window or below it (the lowest supply's points), fails both figures; the same curve with no
    wild point gives 0 mV/V and the sweep's end."""
    f = run_line(root, tmp_path, "0.75 + 0 * vdd_v")
    assert f["reg_mv_per_v"] == pytest.approx(0, abs=1e-9) and f["vdd_min_v"] == pytest.approx(1.00, abs=1e-6)
    f = run_line(root, tmp_path, "0.75 + 0 * vdd_v", wild=at(vdd))
    assert f["reg_mv_per_v"] == pytest.approx(1e3, rel=1e-9)
    assert f["vdd_min_v"] == pytest.approx(10, rel=1e-9)


# ---- run the walk whole ------------------------------------------------------------------------------------------

WALKED = ["dc.sp", "temp.sp", "line.sp", "noise.sp", "ac.sp", "iptat.sp", "zout.sp", "ptat_step.sp", "headroom.sp",
          "mismatch.sp", "model.sp"]


@pytest.mark.parametrize("bench", WALKED)
def test_each_op_bench_reaches_its_point_by_the_walk(root, bench):
    """Every deck that starts from an operating point takes the nodesets of start.inc and the anchor; a deck whose
    analysis solves its own operating point hands the walk's point to it and checks it landed there."""
    text = (root / "benches" / "bandgap" / bench).read_text()
    for fragment in ("start.inc", "anchor.inc", "walk.inc"):
        assert f".include $ROOT/benches/bandgap/{fragment}" in text, f"{bench} lacks {fragment}"
    assert ".nodeset" not in text and "gmin" not in text
    if bench not in ("dc.sp", "temp.sp", "line.sp", "iptat.sp"):
        assert text.index("hand.inc") < text.index("same.inc")


def test_the_walk_checks_every_net_of_the_nodesets(root):
    """anchor.inc's lists of nets are the nets that start.inc sets."""
    folder = root / "benches" / "bandgap"
    start = (folder / "start.inc").read_text()
    nets = set(re.findall(r"v\((?:xdut\.)?(\w+)\)=\{ns_\1\}", start))
    anchor = (folder / "anchor.inc").read_text()
    listed = set()
    for name in ("walk_top", "walk_inner"):
        (words,) = re.findall(rf"^set {name} = \( (.+) \)$", anchor, re.M)
        listed |= set(words.split())
    assert len(nets) == 21 and listed == nets


@pytest.mark.parametrize("vtop,vdd_at,live", [(1.0, 1.8, True), (4.0, 1.8, False), (-4.0, 1.8, False),
                                              (4.0, 1.5, True)])
def test_dc_point_off_the_rails_prints_failing_values(root, tmp_path, vtop, vdd_at, live):
    """At 27 C, 1.8 V: vy 0.5 V lies inside the rails, so Vref reads 760.5 mV and the supply current 1.8 V over
    the stand-in's 1 MOhm and its load's 100 kOhm; vy 2.0 V and -2.0 V leave them, and there is no second solve:
    vref 0 mV and idd 1e3 uA. vy off the rails at 1.5 V, a supply the bench never visits, does not matter."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "dc.sp", 1.8, vtop, vdd_at)
    if live:
        assert f["wild"] == 0
        assert f["vref_mv"] == pytest.approx(760 + (vtop / 2 if vdd_at == 1.8 else 0), rel=1e-6)
        assert f["idd_ua"] == pytest.approx(1.8 / 1.1, rel=1e-5)
    else:
        assert f["wild"] >= 1
        assert f["vref_mv"] == 0 and f["idd_ua"] == pytest.approx(1e3, rel=1e-9)


@pytest.mark.parametrize("temp,t_at,live", [(85, 40, False), (-20, 40, True), (-20, -5, False), (85, 90, True)])
def test_dc_point_whose_way_leaves_the_rails_prints_failing_values(root, tmp_path, temp, t_at, live):
    """The point at 85 C or -20 C is reached from 27 C in 5 C steps: vy off the rails at 40 C fails the point at
    85 C, which passes through it, and not the point at -20 C; at -5 C it fails -20 C; at 90 C, beyond the way,
    nothing."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "dc.sp", 1.8, 4.0, 1.8, t_at, temp)
    assert (f["wild"] == 0) is live
    assert (f["vref_mv"] == pytest.approx(760, rel=1e-6)) if live else (f["vref_mv"] == 0)


@pytest.mark.parametrize("vtop,live", [(1.0, True), (4.0, False), (-4.0, False)])
def test_temp_first_solve_off_the_rails_at_one_temperature_prints_failing_tc(root, tmp_path, vtop, live):
    """vy held at vtop / 2 at 40 C alone: 0.5 V stays on the rails, and the box TC is the 0.5 mV bump over 105 C
    by hand; 2.0 V or -2.0 V at 40 C leaves them, and the bench prints 1e6 ppm/C, never a passing figure."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "temp.sp", 1.8, vtop, 1.8, 40)
    assert f["n"] == 23
    if live:
        mean = 0.76 + 0.0005 / 23
        assert f["tc_ppm"] == pytest.approx(0.0005 / (mean * 105) * 1e6, rel=1e-4)
    else:
        assert f["tc_ppm"] == pytest.approx(1e6, rel=1e-9)
        assert f["dvbe_slope_err_pct"] == pytest.approx(1e3, rel=1e-9)


@pytest.mark.parametrize("jump,live", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_temp_jump_of_vref_just_inside_and_past_10_mv_prints_failing_tc(root, tmp_path, jump, live):
    """Vref steps by `jump` at 60 C alone, every net on the rails: a step of 9.9 mV between neighbouring points is
    taken as the curve (the box TC by hand), 10.1 mV either way is taken as a false point."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "temp.sp", 1.8, 0.0, 1.8, 60, jump=jump)
    if live:
        mean = 0.76 + jump / 23
        assert f["tc_ppm"] == pytest.approx(abs(jump) / (mean * 105) * 1e6, rel=1e-4)
    else:
        assert f["tc_ppm"] == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize("vtop,vdd_at,live", [(1.0, 1.70, True), (5.0, 1.70, False), (5.0, 1.98, False),
                                              (5.0, 1.20, False), (-5.0, 1.62, False)])
def test_line_point_off_the_rails_prints_failing_values(root, tmp_path, vtop, vdd_at, live):
    """One point of the sweep (vy at vtop / 2 there, 0 V elsewhere): vy 0.5 V at 1.70 V lies on the rails, so the
    regulation is 0.5 mV / 0.36 V by hand and the flat curve runs to 1.00 V; vy 2.5 V at 1.70 V, at 1.98 V (the
    sweep's start) or at 1.20 V (below the window, on the lowest supply's way), and -2.5 V at 1.62 V, fail both
    figures: 1e3 mV/V and 10 V."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "line.sp", 1.8, vtop, vdd_at)
    if live:
        assert f["reg_mv_per_v"] == pytest.approx(0.5 / 0.36, rel=1e-4)
        assert f["vdd_min_v"] == pytest.approx(1.00, abs=1e-6)
        assert f["vref_1v8_mv"] == pytest.approx(760, rel=1e-6)
    else:
        assert f["reg_mv_per_v"] == pytest.approx(1e3, rel=1e-9)
        assert f["vdd_min_v"] == pytest.approx(10, rel=1e-9)


def test_line_stops_once_vref_leaves_its_band(root, tmp_path):
    """Vref 20 mV up at 1.30 V alone: the lowest supply is 1.31 V, and the bench stops there, 69 points from
    1.98 V, instead of sweeping on to 1.00 V."""
    f = run_on_stand_in(tmp_path, root / "benches" / "bandgap" / "line.sp", 1.8, 0.0, 1.30, jump=0.02)
    assert f["vdd_min_v"] == pytest.approx(1.31, abs=1e-6)
    assert f["n"] == 69


@pytest.mark.parametrize("nudge,live", [(0.0009, True), (0.0011, False)])
def test_an_analysis_that_lands_off_the_walk_point_is_caught(root, tmp_path, nudge, live):
    """same.inc after a stand-in's Vref is moved between the walk and the analysis: 0.9 mV passes, 1.1 mV counts as
    an analysis that landed on another point."""
    folder = root / "benches" / "bandgap"
    deck = tmp_path / "same.sp"
    deck.write_text("\n".join([
        "* same.inc on the stand-in", ".options rshunt=1e12", "VDD vdd 0 {vdd}",
        "XDUT vdd 0 vref iptat vbu vbl bandgap", "VIPTAT iptat iptat_load 0",
        "XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        f".include {folder / 'start.inc'}", ".control", f".include {folder / 'anchor.inc'}",
        "set walk_to = $walk_temp", f".include {folder / 'walk.inc'}", f".include {folder / 'hand.inc'}",
        f"alter v.xdut.vnudge dc = {nudge!r}", "op", "set point = $curplot", f".include {folder / 'same.inc'}",
        "print walk_bad", ".endc", ".end"]))
    f = run_on_stand_in(tmp_path, deck, 1.8, 0.0, 1.8)
    assert f["walk_bad"] == (0 if live else 1)


def test_dc_on_the_schematic_stays_on_the_rails(tmp_path):
    """The block's schematic at tt, 27 C, 1.8 V: every net of the walk exists and lies on the rails."""
    root = Path(__file__).resolve().parent.parent
    (block,) = [c for c in designs.load(root / "designs" / "bandgap.toml") if isinstance(c, Bandgap)]
    (tmp_path / "bandgap.spice").write_text(block.netlist())
    f = printed(run_model_deck(tmp_path, "\n".join([
        "* dc.sp at tt, 27 C, 1.8 V", f".lib {combined_lib()} tt", ".temp 27", ".param vdd=1.8",
        ".include bandgap.spice", bench_text(root, root / "benches" / "bandgap" / "dc.sp")])))
    assert f["wild"] == 0
    assert 720 < f["vref_mv"] < 780 and 1 < f["idd_ua"] < 20


# ---- startup_1us.sp and startup_1ms.sp: settle_us -----------------------------------------------------------

T_SETTLE = "let t = vector(2011) * 1e-7"          # 0 to 201 us in 0.1 us steps; the ramp ends at 1 us


def run_settle(root, tmp_path, vr: str, bench: str = "startup_1us.sp", t: str = T_SETTLE,
               t_ramp: float = 1e-6) -> float:
    f = run_figures(root, tmp_path, bench, [t, f"let t_ramp = {t_ramp!r}", f"let vr = {vr}"], ["settle_us"])
    return f["settle_us"]


@pytest.mark.parametrize("bench", ["startup_1us.sp", "startup_1ms.sp"])
def test_settle_step_inside_the_band_from_the_ramp_end_is_zero(root, tmp_path, bench):
    """0 V during the ramp (outside the band, but before its end) and 0.76 V from 1 us on: 0 us."""
    assert run_settle(root, tmp_path, "0.76 * (t ge 1e-6)", bench) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("tau_us", [5.0, 12.0])
def test_settle_slow_exponential_against_hand(root, tmp_path, tau_us):
    """vr = 0.76 (1 - 0.5 exp(-(t - 1 us) / tau)) after the ramp: |vr / final - 1| = 0.01 at tau ln 50 after the
    ramp's end (19.560 us for tau = 5 us, 46.944 us for 12 us), by hand."""
    vr = f"0.76 * (1 - 0.5 * exp(-(t - 1e-6) / {tau_us * 1e-6!r})) * (t ge 1e-6)"
    assert run_settle(root, tmp_path, vr) == pytest.approx(tau_us * math.log(50), abs=0.02)


@pytest.mark.parametrize("tau_us,meets", [(50.1 / math.log(50), False), (49.9 / math.log(50), True)])
def test_settle_just_past_and_inside_50_us(root, tmp_path, tau_us, meets):
    vr = f"0.76 * (1 - 0.5 * exp(-(t - 1e-6) / {tau_us * 1e-6!r})) * (t ge 1e-6)"
    settle = run_settle(root, tmp_path, vr)
    assert (settle <= 50) is meets, settle


def test_settle_ringing_that_exits_again_counts_the_last_entry(root, tmp_path):
    """Inside from 5 us, 2 % high from 40.0 to 42.0 us, inside again from 42.1 us: the deviation falls from 0.02
    to 0 between 42.0 and 42.1 us, so the entry is at 42.05 us by linear interpolation: 41.05 us after the ramp."""
    vr = "0.76 * (t ge 1e-6) * (1 + 0.5 * (t lt 5e-6) * (t gt 1e-6) + 0.02 * (t gt 39.95e-6) * (t lt 42.05e-6))"
    assert run_settle(root, tmp_path, vr) == pytest.approx(41.05, abs=1e-6)


def test_settle_that_never_stays_inside_prints_200(root, tmp_path):
    """vr rings +-2 % at 1 MHz to the end; the final point happens to be inside, the point before it is not."""
    assert run_settle(root, tmp_path, "0.76 * (1 + 0.02 * sin(2 * pi * t / 1e-6))") == pytest.approx(200)


def test_settle_dead_block_prints_200(root, tmp_path):
    assert run_settle(root, tmp_path, "0 * t") == pytest.approx(200)


@pytest.mark.parametrize("final,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False)])
def test_settle_final_value_just_past_and_inside_the_operating_window(root, tmp_path, final, live):
    settle = run_settle(root, tmp_path, f"{final!r} * (t ge 1e-6)")
    assert settle == pytest.approx(0 if live else 200, abs=1e-9)


def test_settle_lines_without_a_waveform_fail(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_figures(root, tmp_path, "startup_1us.sp", [T_SETTLE, "let t_ramp = 1e-6"], ["settle_us"])


# ---- restart_1us.sp and restart_1ms.sp: settle_us after a power-off ------------------------------------------

T_RESTART = "let t = vector(3071) * 1e-7"        # 0 to 307 us in 0.1 us steps
RESTART_TIMES = ["let t_fall = 100e-6", "let t_ret = 107e-6"]   # the fall starts at 100 us, the return ends at 107
SETTLED = "0.76 * ((t le 100e-6) + (t ge 107e-6))"               # settled before the fall and from the return on
RESTART_FIGURES = ["settle_us", "overshoot_pct", "cold_overshoot_pct"]


def run_restart(root, tmp_path, vr: str, bench: str = "restart_1us.sp") -> dict[str, float]:
    return run_figures(root, tmp_path, bench, [T_RESTART, *RESTART_TIMES, f"let vr = {vr}"], RESTART_FIGURES)


def after_return(tau_us: float) -> str:
    """0.76 V before the fall, 0 V while off, then 0.76 (1 - 0.5 exp(-(t - 107 us) / tau)) from the return on."""
    return (f"0.76 * (t le 100e-6) + 0.76 * (1 - 0.5 * exp(-(t - 107e-6) / {tau_us * 1e-6!r})) * (t ge 107e-6)")


@pytest.mark.parametrize("bench", ["restart_1us.sp", "restart_1ms.sp"])
def test_restart_inside_the_band_from_the_return_is_zero(root, tmp_path, bench):
    """Outside while off (before the return ends), inside from the return's end on: 0 us."""
    assert run_restart(root, tmp_path, SETTLED, bench)["settle_us"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("tau_us", [5.0, 12.0])
def test_restart_slow_exponential_against_hand(root, tmp_path, tau_us):
    """|vr / final - 1| = 0.01 at tau ln 50 after the return's end: 19.560 us for tau = 5 us, 46.944 us for 12 us."""
    f = run_restart(root, tmp_path, after_return(tau_us))
    assert f["settle_us"] == pytest.approx(tau_us * math.log(50), abs=0.02)


@pytest.mark.parametrize("tau_us,meets", [(50.1 / math.log(50), False), (49.9 / math.log(50), True)])
def test_restart_just_past_and_inside_50_us(root, tmp_path, tau_us, meets):
    settle = run_restart(root, tmp_path, after_return(tau_us))["settle_us"]
    assert (settle <= 50) is meets, settle


@pytest.mark.parametrize("before,same", [(1.0011, False), (1.0009, True), (0.9989, False), (0.9991, True)])
def test_restart_first_start_just_past_and_inside_its_01_pct(root, tmp_path, before, same):
    """Vref before the fall 0.11 % over or under the final value (the first start not settled, or the return landing
    elsewhere) prints the window, 200 us; 0.09 % gives the return's own figure, 0 here."""
    vr = f"0.76 * {before!r} * (t le 100e-6) + 0.76 * (t ge 107e-6)"
    settle = run_restart(root, tmp_path, vr)["settle_us"]
    assert settle == pytest.approx(0 if same else 200, abs=1e-6)


@pytest.mark.parametrize("final,live", [(0.6749, False), (0.6751, True), (0.8249, True), (0.8251, False)])
def test_restart_final_value_just_past_and_inside_the_operating_window(root, tmp_path, final, live):
    vr = f"{final!r} * ((t le 100e-6) + (t ge 107e-6))"
    assert run_restart(root, tmp_path, vr)["settle_us"] == pytest.approx(0 if live else 200, abs=1e-6)


def test_restart_that_never_stays_inside_prints_the_window(root, tmp_path):
    """vr rings +-2 % at 1 MHz from the return to the end; the first start was settled at the same mean."""
    vr = "0.76 * (t le 100e-6) + 0.76 * (1 + 0.02 * sin(2 * pi * t / 1e-6)) * (t ge 107e-6)"
    assert run_restart(root, tmp_path, vr)["settle_us"] == pytest.approx(200, abs=1e-6)


def test_restart_dead_after_the_return_prints_the_window(root, tmp_path):
    assert run_restart(root, tmp_path, "0.76 * (t le 100e-6)")["settle_us"] == pytest.approx(200, abs=1e-6)


@pytest.mark.parametrize("cold,warm", [(4.0, 10.0), (10.0, 4.0)])
def test_restart_overshoots_each_taken_on_its_own_side_of_the_fall(root, tmp_path, cold, warm):
    """A bump of cold % at 5 us in the first start and warm % at 110 us after the return, either the larger: each
    figure takes its own peak over the final 0.76 V."""
    vr = (f"{SETTLED} * (1 + {cold / 100!r} * (t gt 4.95e-6) * (t lt 5.05e-6)"
          f" + {warm / 100!r} * (t gt 109.95e-6) * (t lt 110.05e-6))")
    f = run_restart(root, tmp_path, vr)
    assert f["cold_overshoot_pct"] == pytest.approx(cold, abs=1e-6)
    assert f["overshoot_pct"] == pytest.approx(warm, abs=1e-6)


def test_restart_lines_without_a_waveform_fail(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_figures(root, tmp_path, "restart_1us.sp", [T_RESTART, *RESTART_TIMES], RESTART_FIGURES)


def test_restart_lines_without_the_return_time_fail(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_figures(root, tmp_path, "restart_1us.sp", [T_RESTART, "let t_fall = 100e-6", f"let vr = {SETTLED}"],
                    RESTART_FIGURES)
