"""The sizing script's own arithmetic and rules, on made-up sweeps (no ngspice)."""
import math
import re
import shutil

import pytest

from pigment_ring import sizing
from pigment_ring.sizing import Sweep

TEMPS = tuple(float(t) for t in range(-20, 86))


# ---- equation (3) at one point -------------------------------------------------------------------------------

def test_hand_vref_against_a_value_worked_on_paper():
    # VT at 27 C = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.865 mV; k VT ln(kN) = 2 x 25.865 mV x ln 10
    # = 119.11 mV; VBE1 / R1 = 0.65 V / 600 kOhm = 1.08333 uA; 119.11 mV / 130 kOhm = 0.91624 uA;
    # Vref = (1.08333 + 0.91624) uA x 375 kOhm = 749.84 mV
    vref = sizing.hand_vref(0.65, 27.0, 2, 5, 600e3, 130e3, 375e3)
    assert vref == pytest.approx(0.74984, abs=2e-5)
    # a swapped R1 and R2, or R4 taken twice, would be far off
    assert abs(sizing.hand_vref(0.65, 27.0, 2, 5, 130e3, 600e3, 375e3) - 0.74984) > 0.5
    assert sizing.hand_vref(0.65, 27.0, 2, 5, 600e3, 130e3, 750e3) == pytest.approx(2 * vref)


def test_thermal_voltage_at_27_c():
    assert sizing.thermal_voltage(27.0) == pytest.approx(0.025865, abs=1e-6)


# ---- box TC ----------------------------------------------------------------------------------------------------

def test_box_tc_of_a_straight_line_against_hand():
    # 0.75 V +- 2 mV over 105 C: (4 mV / (0.75 V x 105 C)) x 1e6 = 50.79 ppm/C
    values = [0.75 + 4e-3 * (t - 32.5) / 105 for t in TEMPS]
    assert sizing.box_tc_ppm(list(TEMPS), values) == pytest.approx(50.794, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_box_tc_takes_the_extremes_in_either_order(order):
    values = [0.75] * len(TEMPS)
    values[3], values[90] = 0.7510, 0.7495          # the largest early, the smallest late, and the reverse
    temps, vals = list(TEMPS)[::order], values[::order]
    assert sizing.box_tc_ppm(temps, vals) == pytest.approx(1.5e-3 / (sum(values) / len(values) * 105) * 1e6)


@pytest.mark.parametrize("temps,values", [([27.0], [0.75]), ([27.0, 28.0], [0.75]), ([27.0, 27.0], [0.75, 0.75]),
                                          ([-20.0, 85.0], [0.0, 0.0])])
def test_box_tc_refuses_too_little_or_garbled_input(temps, values):
    with pytest.raises(ValueError, match="box TC"):
        sizing.box_tc_ppm(temps, values)


# ---- the choice of R1 between two model sets ------------------------------------------------------------------

def made_up_sweep(name: str, vbe_slope: float, curvature: float = 2e-7) -> Sweep:
    """VBE1 = 0.68 V + slope (T - 27) - curvature (T - 32.5)^2; dVBE = (k/q) ln 10 x T (exactly PTAT)."""
    vbe1 = tuple(0.68 + vbe_slope * (t - 27) - curvature * (t - 32.5) ** 2 for t in TEMPS)
    dvbe = tuple(8.617333e-5 * math.log(10) * (t + 273.15) for t in TEMPS)
    return Sweep(name, TEMPS, vbe1, dvbe)


def test_zero_tc_count_against_hand():
    # Vref slope = slope / n1 + k / n2 x 198.42 uV/K = 0 -> n1 = 1.8e-3 x 12 / (2 x 198.42e-6) = 54.43
    s = made_up_sweep("a", -1.8e-3, 0.0)
    assert s.zero_tc_r1(2, 12) == pytest.approx(1.8e-3 * 12 / (2 * 8.617333e-5 * math.log(10)), rel=1e-9)


def test_two_model_sets_in_either_order_pick_the_same_count():
    a, b = made_up_sweep("sky130.lib.spice", -1.77e-3), made_up_sweep("combined", -1.81e-3)
    first, second = sizing.choose_r1([a, b], 2, 12), sizing.choose_r1([b, a], 2, 12)
    assert first.n1 == second.n1
    assert first.window == second.window
    assert first.tc == second.tc
    # the count lies between the two sets' zero-TC counts (53.5 and 54.7), in the window, within 40 on both
    assert min(first.zero_tc.values()) - 1 < first.n1 < max(first.zero_tc.values()) + 1
    assert max(first.tc.values()) <= sizing.TC_ROW_MAX


def test_no_count_within_40_on_both_sets_is_an_error():
    far_apart = [made_up_sweep("a", -1.5e-3), made_up_sweep("b", -2.1e-3)]
    with pytest.raises(sizing.SizingError, match="no R1 count"):
        sizing.choose_r1(far_apart, 2, 12)


# ---- the refusal at 20 ppm/C ---------------------------------------------------------------------------------

@pytest.mark.parametrize("tc", [{"sky130.lib.spice": 20.01, "combined": 12.0},
                                {"combined": 12.0, "sky130.lib.spice": 20.01},
                                {"sky130.lib.spice": 12.0, "combined": 20.01}])
def test_a_tc_just_past_20_on_either_set_is_refused(tc):
    with pytest.raises(sizing.SizingRefused, match=r"above 20.0 ppm/C on .*20.01 ppm/C"):
        sizing.refuse_above(tc)


@pytest.mark.parametrize("tc", [{"sky130.lib.spice": 19.99, "combined": 12.0},
                                {"combined": 19.99, "sky130.lib.spice": 19.99}])
def test_a_tc_just_under_20_is_written(tc):
    sizing.refuse_above(tc)


def test_a_tc_that_is_not_a_number_is_refused():
    with pytest.raises(sizing.SizingRefused):
        sizing.refuse_above({"combined": float("nan")})


# ---- R2 first, then R4's split ----------------------------------------------------------------------------------

def test_r2_rounds_to_an_even_count_of_at_least_12():
    # VT ln 10 / 0.45 uA = 132.35 kOhm: 12.17 segments of 10.871 kOhm -> 12; 16.6 segments -> 16; 17.1 -> 18
    r2, n2 = sizing.r2_segments(0.45, 2, 5, 10.871e3)
    assert r2 == pytest.approx(0.025865 * math.log(10) / 0.45e-6, rel=1e-4) and n2 == 12
    assert sizing.r2_segments(0.45, 2, 5, r2 / 16.6)[1] == 16
    assert sizing.r2_segments(0.45, 2, 5, r2 / 17.1)[1] == 18
    assert sizing.r2_segments(0.45, 2, 5, r2 / 5.0)[1] == 12          # never under 12


def test_r4_split_keeps_one_odd_count_in_the_string():
    # R1 odd: R4A and R4B must both be even, so R4 is even
    n4a, n4b = sizing.r4_split(0.75 / 33.4, 0.75, 0.32, {"R1": 55, "R2": 12, "R3": 110})
    assert n4a % 2 == 0 and n4b % 2 == 0 and n4a + n4b in (32, 34)
    # R1 even: R4 takes the count nearest the target, 33, with one odd part
    n4a, n4b = sizing.r4_split(0.75 / 33.0, 0.75, 0.32, {"R1": 54, "R2": 12, "R3": 108})
    assert n4a + n4b == 33 and (n4a % 2) + (n4b % 2) == 1
    assert abs(n4b / 33 * 0.75 - 0.32) < 0.75 / 33


def test_r4_split_refuses_a_string_with_two_odd_counts_already():
    with pytest.raises(sizing.SizingError, match="odd counts"):
        sizing.r4_split(0.75 / 33.0, 0.75, 0.32, {"R1": 55, "R2": 13, "R3": 110})


def test_r4_parts_takes_r4b_nearest_the_tap():
    # R4 66 with R1 odd: both parts even; R4B 36 puts the tap at 409.1 mV against 34's 386.4 (target 400)
    assert sizing.r4_parts(66, 0.75, 0.40, 1) == (30, 36)
    # R4 67 with no odd count elsewhere: R4B 36 (402.99 mV) beside R4A 31
    assert sizing.r4_parts(67, 0.75, 0.40, 0) == (31, 36)
    # R4 67 with R1 odd: no split keeps one odd count
    assert sizing.r4_parts(67, 0.75, 0.40, 1) is None


# ---- R4 from the block's simulated Vref --------------------------------------------------------------------------

def made_up_dc(vref_of, log=None):
    """A stand-in of the block's dc bench: vref_of(n4) in mV, each count's run logged."""
    def run(n4):
        if log is not None:
            log.append(n4)
        return {"vref_mv": vref_of(n4), "idd_ua": 7.8}
    return run


def test_r4_proportional_vref_takes_the_nearest_count():
    # 11.2224 mV a segment: R4 68 763.12 mV, 66 740.68; estimate 68 x 750 / 763.12 = 66.8 -> 66, whose neighbour
    # towards 750 (68) has run, so two runs settle it
    log = []
    n4, vref = sizing.search_r4(made_up_dc(lambda n4: 11.2224 * n4, log), 68, 2, 750.0)
    assert n4 == 66 and sorted(log) == [66, 68]
    assert vref[66] == pytest.approx(740.68, abs=0.01)
    # any count allowed: 66.8 -> 67 (751.90 mV), then 66 (740.68) to confirm it
    assert sizing.search_r4(made_up_dc(lambda n4: 11.2224 * n4), 68, 1, 750.0)[0] == 67


def test_r4_walks_on_when_vref_is_not_proportional():
    # 700 mV at 60 and 5 mV a segment: the estimate 64 (720 mV) is short, the walk runs 66, 68 and 70 (750 mV)
    log = []
    n4, _ = sizing.search_r4(made_up_dc(lambda n4: 700 + 5 * (n4 - 60), log), 60, 2, 750.0)
    assert n4 == 70 and log == [60, 64, 66, 68, 70]


def test_r4_that_settles_in_no_allowed_run_count_fails():
    with pytest.raises(sizing.SizingError, match="no count settled nearest 750 mV in 6 runs"):
        sizing.search_r4(made_up_dc(lambda n4: 700 + 1 * (n4 - 60)), 60, 2, 750.0)
    # the walk above takes five runs: a limit of five settles it, four fails
    assert sizing.search_r4(made_up_dc(lambda n4: 700 + 5 * (n4 - 60)), 60, 2, 750.0, runs_max=5)[0] == 70
    with pytest.raises(sizing.SizingError, match=r"in 4 runs \(R4 60 700.00 mV, R4 64 720.00 mV"):
        sizing.search_r4(made_up_dc(lambda n4: 700 + 5 * (n4 - 60)), 60, 2, 750.0, runs_max=4)


@pytest.mark.parametrize("vref,chosen", [({66: 745.0, 68: 755.0}, 66),             # a tie: the smaller count
                                         ({66: 749.996, 68: 750.005}, 66),         # near-ties, either way
                                         ({66: 749.995, 68: 750.004}, 68),
                                         ({66: 740.0, 68: 760.001}, 66),
                                         ({66: 739.999, 68: 760.0}, 68)])
def test_r4_nearest_count_in_either_order(vref, chosen):
    assert sizing.nearest_r4(vref, 750.0) == chosen
    assert sizing.nearest_r4(dict(reversed(vref.items())), 750.0) == chosen


def test_r4_search_on_a_tie_takes_the_smaller_count():
    # 68 at 755 mV: the estimate 67.5 rounds to 68, its neighbour 66 runs at 745 mV, a tie
    n4, vref = sizing.search_r4(made_up_dc({66: 745.0, 68: 755.0}.__getitem__), 68, 2, 750.0)
    assert n4 == 66 and vref == {66: 745.0, 68: 755.0}


@pytest.mark.parametrize("value", [675.0, 825.0])
def test_simulated_vref_at_the_bench_window_edges_is_taken(value):
    assert sizing.block_vref_mv({"vref_mv": value}, "R4 66") == value


@pytest.mark.parametrize("value", [674.99, 825.01, 0.0, float("nan"), float("inf"), "740.7"])
def test_simulated_vref_garbled_or_off_the_window_fails(value):
    with pytest.raises(sizing.SizingError, match=r"R4 66: vref_mv = .*; allowed: 675 to 825 mV"):
        sizing.block_vref_mv({"vref_mv": value}, "R4 66")


def test_simulated_vref_missing_fails():
    with pytest.raises(sizing.SizingError, match="printed no vref_mv for R4 66"):
        sizing.block_vref_mv({"idd_ua": 7.8}, "R4 66")


@pytest.mark.parametrize("bad_at", [68, 66])
def test_r4_search_with_a_failed_run_fails(bad_at):
    # the dc bench prints vref_mv 0 for a point it could not reach: at the hand count, or at the check run
    def run(n4):
        return {"vref_mv": 0.0} if n4 == bad_at else {"vref_mv": 11.2224 * n4}
    with pytest.raises(sizing.SizingError, match=rf"R4 {bad_at}: vref_mv = 0.0"):
        sizing.search_r4(run, 68, 2, 750.0)


def test_r4_search_with_no_vref_printed_fails():
    with pytest.raises(sizing.SizingError, match="printed no vref_mv for R4 68"):
        sizing.search_r4(lambda n4: {}, 68, 2, 750.0)


def test_r4_search_where_vref_falls_with_r4_fails():
    with pytest.raises(sizing.SizingError, match="does not rise with R4: R4 68 740.00 mV, R4 70 730.00 mV"):
        sizing.search_r4(made_up_dc({68: 740.0, 70: 730.0}.__getitem__), 68, 2, 750.0)


# ---- the file's counts against the choice ------------------------------------------------------------------------

RESISTORS = ("R1", "R2", "R3", "R4A", "R4B", "R5")
HELD = {"R1": 109, "R2": 24, "R3": 218, "R4A": 30, "R4B": 36, "R5": 20}
HELD_MV = {"sky130.lib.spice": 740.68, "combined": 740.68}


def test_file_counts_that_differ_from_the_choice_are_named():
    chosen = {**HELD, "R4A": 32}
    lines = sizing.file_lines("designs/bandgap.toml", RESISTORS, HELD, chosen, 737.46, HELD_MV, 763.12)
    assert lines[0] == ("size: designs/bandgap.toml holds R1 109, R2 24, R3 218, R4A 30, R4B 36, R5 20; Vref at tt, "
                        "27 C, 1.8 V: hand (equation 3) 737.46 mV, the block's schematic 740.68 mV (sky130.lib.spice), "
                        "740.68 mV (combined)")
    assert lines[1:] == ["size: R4A differs from the choice: designs/bandgap.toml holds 30, the script chooses 32; "
                         "simulated Vref (sky130.lib.spice) 740.68 mV with the file's counts, 763.12 mV with the "
                         "script's"]


def test_file_counts_that_differ_in_two_resistors_give_two_lines():
    chosen = {**HELD, "R1": 108, "R3": 216}
    lines = sizing.file_lines("d.toml", RESISTORS, HELD, chosen, 737.46, HELD_MV, 745.0)
    assert [line.split(":")[1] for line in lines[1:]] == [" R1 differs from the choice", " R3 differs from the choice"]
    assert "holds 109, the script chooses 108" in lines[1] and "holds 218, the script chooses 216" in lines[2]


def test_file_counts_that_agree_with_the_choice_give_no_difference_line():
    lines = sizing.file_lines("designs/bandgap.toml", RESISTORS, HELD, dict(HELD), 737.46, HELD_MV, 740.68)
    assert len(lines) == 1 and "differs" not in lines[0]
    assert "hand (equation 3) 737.46 mV, the block's schematic 740.68 mV" in lines[0]


# ---- the design file -----------------------------------------------------------------------------------------

def test_missing_design_file_fails_with_a_clear_message(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"design file: .*does not exist"):
        sizing.load_bandgap(tmp_path / "bandgap.toml")


def test_garbled_design_file_fails_with_a_clear_message(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text("[bandgap]\nblock = \"bandgap\"\npnp = [unclosed\n")
    with pytest.raises(sizing.SizingError, match=r"design file: .*is not TOML"):
        sizing.load_bandgap(path)


def test_design_file_without_a_bandgap_fails(tmp_path, root):
    path = tmp_path / "primitives.toml"
    shutil.copy(root / "designs" / "primitives.toml", path)
    with pytest.raises(sizing.SizingError, match="0 bandgap blocks"):
        sizing.load_bandgap(path)


def test_counts_are_written_into_the_string_table_only(tmp_path, root):
    path = tmp_path / "bandgap.toml"
    shutil.copy(root / "designs" / "bandgap.toml", path)
    before = path.read_text()
    bandgap = sizing.load_bandgap(path)
    counts = {"R1": 50, "R2": 14, "R3": 100, "R4A": 20, "R4B": 12}
    sizing.write_segments(path, bandgap, counts)
    after = sizing.load_bandgap(path)
    assert after.segments == {**counts, "R5": bandgap.segments["R5"]}     # the PTAT loop's R5 is carried over
    assert "# segments written by python -m pigment_ring size" in path.read_text()
    # nothing else moved: every other line of the file is as it was (the comment block above the counts,
    # which begins `# segments`, is the writer's to replace)
    strip = lambda text: re.sub(r"^# segments.*\n(# .*\n)*segments = .*\n", "", text, flags=re.M)
    assert strip(after_text := path.read_text()) == strip(before), after_text


def test_counts_that_break_the_block_are_not_taken(tmp_path, root):
    path = tmp_path / "bandgap.toml"
    shutil.copy(root / "designs" / "bandgap.toml", path)
    bandgap = sizing.load_bandgap(path)
    text = path.read_text()
    # R3 must be k x R1: a file written with R3 = 99 no longer loads, naming the field
    path.write_text(text.replace(f"segments = [{', '.join(str(bandgap.segments[r]) for r in bandgap.res.resistors)}]",
                                 "segments = [50, 12, 99, 20, 12, 20]"))
    with pytest.raises(sizing.SizingError, match=r"R3 has 99 segments; allowed: k x R1"):
        sizing.load_bandgap(path)


# ---- tc-kit-lib's verdict (stand-in of the tool: row own:res-xhigh-po-tc) -------------------------------------

def kit_points(**tcs: float) -> dict:
    return {(corner, 1.8): {"tc_ppm": tc, "dvbe_slope_err_pct": 1.0} for corner, tc in tcs.items()}


def test_kit_tc_just_under_40_is_met():
    lines = sizing.kit_tc_verdict(kit_points(tt=12.0, ss=39.99))
    assert "met: worst 39.990 ppm/C" in lines[-1] and "at ss 1.8 V" in lines[-1]


def test_kit_tc_just_past_40_fails():
    with pytest.raises(sizing.SizingError, match=r"missed: worst 40\.010 ppm/C .* at ff 1\.8 V"):
        sizing.kit_tc_verdict(kit_points(tt=12.0, ff=40.01))


@pytest.mark.parametrize("order", [1, -1])
def test_kit_tc_takes_the_worst_in_either_order(order):
    points = list(kit_points(tt=15.0, sf=31.0, fs=22.0).items())[::order]
    where, tc = sizing.worst_tc(dict(points))
    assert (where, tc) == (("sf", 1.8), 31.0)


@pytest.mark.parametrize("figures", [{}, {"tc_ppm": float("nan")}, {"dvbe_slope_err_pct": 1.0}])
def test_kit_tc_point_without_a_figure_fails(figures):
    points = kit_points(tt=12.0)
    points[("ss", 1.62)] = figures
    with pytest.raises(sizing.SizingError, match=r"worst 1000000\.000 ppm/C .* at ss 1\.62 V"):
        sizing.kit_tc_verdict(points)


def test_kit_tc_with_no_point_fails():
    with pytest.raises(sizing.SizingError, match="no temp bench point"):
        sizing.kit_tc_verdict({})
