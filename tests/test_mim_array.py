"""mim_array: parameter validation just past each limit, the dummy pattern and template, the bench's unit block
against the design file, the hand value of benches/primitives/mim.sp against a value worked on paper, and its
capacitance arithmetic on made-up capacitors. ngspice must be on PATH: without it these fail, they never skip."""
import os
import tomllib

import pytest

from bench_lines import marked_lines, run_ngspice
from pigment_ring.primitives import MimArray

# The kit's typical MIM parameters as signoff simulates them (libs.tech/combined), read at run time.
CAP_PARAMS = ["parameters_cap_nom.spice"]
SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


@pytest.mark.parametrize("field,value,allowed", [
    ("w", 1.995, "allowed: 2.0 to 30.0 um"), ("w", 30.005, "allowed: 2.0 to 30.0 um"),
    ("l", 1.995, "allowed: 2.0 to 30.0 um"), ("l", 30.005, "allowed: 2.0 to 30.0 um"), ("w", 20.001, "5 nm"),
    ("nx", 0, "allowed: whole numbers 1..12"), ("ny", 13, "allowed: whole numbers 1..12"),
    ("dummy_rings", 3, "allowed: whole numbers 0..2"), ("dummy_rings", -1, "allowed: whole numbers 0..2"),
    ("device", "nokit__cap", "allowed: sky130_fd_pr__cap_mim_m3_1"),
])
def test_validation_names_field_value_and_range(field, value, allowed):
    with pytest.raises(ValueError) as err:
        MimArray(**{field: value})
    assert str(err.value).startswith(f"{field}: ") and allowed in str(err.value), str(err.value)


def test_kit_limits_pass():
    MimArray(w=2.0, l=30.0, nx=1, ny=1, dummy_rings=0)


def test_pattern_and_template():
    m = MimArray()
    assert m.row_patterns == ["DDDD", "DCCD", "DCCD", "DDDD"]
    assert m.dummy_count == 12 and m.active_count == 4
    lines = [ln.split() for ln in m.netlist().splitlines() if ln and not ln.startswith("*")]
    assert lines[0] == [".subckt", "mim_array", "CT", "CB"]
    devices = [ln for ln in lines if ln[0].startswith("X")]
    assert len(devices) == 16
    assert sum(ln[1:3] == ["CT", "CB"] for ln in devices) == 4
    assert sum(ln[1:3] == ["CB", "CB"] for ln in devices) == 12
    assert all(ln[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=20.0", "l=20.0"] for ln in devices)
    assert MimArray(nx=1, ny=1).rail_rows == [1] and MimArray(nx=3, ny=3, dummy_rings=0).rail_rows == [0, 1]


def test_bench_unit_block_is_the_design_file(root):
    (line,) = [ln for ln in marked_lines(root / "benches" / "primitives" / "mim.sp", "unit") if ln.startswith(".param")]
    params = dict(p.split(" = ") for p in line.removeprefix(".param ").split(" mim_") if p)
    params = {k.removeprefix("mim_"): float(v) for k, v in params.items()}
    design = tomllib.loads((root / "designs" / "primitives.toml").read_text())["mim_array"]
    m = MimArray(**{k: (tuple(v) if isinstance(v, list) else v) for k, v in design.items() if k != "primitive"})
    assert params == {"units": m.active_count, "w": m.w, "l": m.l}


def hand_lines(root):
    return marked_lines(root / "benches" / "primitives" / "mim.sp", "hand")


def test_hand_value_of_one_unit_against_paper(root, tmp_path):
    """One 20 x 20 um unit: 2.0 fF/um2 x (20 + 0.15 um)^2 = 2.0 x 406.0225 = 812.045 fF, worked on paper."""
    params = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", *CAP_PARAMS)
    f = run_ngspice(tmp_path, [".title hand value of benches/primitives/mim.sp", SWITCHES, f".include {params}",
                               ".param mim_units = 1 mim_w = 20 mim_l = 20", *hand_lines(root), ".control", "op",
                               "let c_hand_ff = v(hand)", "print c_hand_ff", ".endc", ".end"])
    assert f["c_hand_ff"] == pytest.approx(812.045, rel=1e-6)


def run_c(root, tmp_path, c_ff: float, hand_ff: float = 1000.0, node: str = "cb") -> dict[str, float]:
    """The bench's capacitance lines on a made-up capacitor of c_ff between ct and cb, against hand_ff."""
    return run_ngspice(tmp_path, [".title capacitance arithmetic of benches/primitives/mim.sp",
                                  "VDRV ct 0 dc 0 ac 1", "VAMM cb 0 dc 0", f"C1 ct {node} {c_ff}f", "RL cb 0 1g",
                                  ".control", f"set c_hand_value = {hand_ff}", "ac lin 1 100k 100k",
                                  *marked_lines(root / "benches" / "primitives" / "mim.sp", "c"),
                                  "print c_err_pct", "print c_meas_ff", ".endc", ".end"])


@pytest.mark.parametrize("c_ff,hand_pct,meets", [
    (1000.0, 0.0, True), (1049.0, 4.9, True), (1051.0, 5.1, False), (949.0, 5.1, False), (2000.0, 100.0, False),
    (500.0, 50.0, False),
])
def test_capacitance_against_hand_calculation(root, tmp_path, c_ff, hand_pct, meets):
    """A made-up capacitor against a hand value of 1000 fF: the error is |C / 1000 fF - 1| x 100 %; 5.1 % over or
    under, twice and half the value fail the row's 5 %."""
    f = run_c(root, tmp_path, c_ff)
    assert f["c_meas_ff"] == pytest.approx(c_ff, rel=1e-6)
    assert f["c_err_pct"] == pytest.approx(hand_pct, abs=1e-6)
    assert (f["c_err_pct"] <= 5) is meets


def test_capacitor_not_on_the_ammeter_reads_zero_and_fails(root, tmp_path):
    # the capacitor from ct to a node the ammeter does not see: no charge flows in VAMM, 100 % error
    f = run_c(root, tmp_path, 1000.0, node="0")
    assert f["c_meas_ff"] == pytest.approx(0.0, abs=1e-6) and f["c_err_pct"] == pytest.approx(100.0)


def test_missing_hand_value_fails(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_ngspice(tmp_path, [".title no hand value", "VDRV ct 0 dc 0 ac 1", "VAMM cb 0 dc 0", "C1 ct cb 1p",
                               ".control", "ac lin 1 100k 100k",
                               *marked_lines(root / "benches" / "primitives" / "mim.sp", "c"),
                               "print c_err_pct", ".endc", ".end"])
