"""pnp_array and ring_pnp: parameter validation just past each limit, the Q2 pattern's centroid, the template's
ports and devices, and the slope arithmetic of benches/primitives/pnp.sp run by ngspice on made-up straight
lines (ngspice must be on PATH: without it the slope tests fail, they never skip)."""
import math

import pytest

from bench_lines import marked_lines, run_ngspice

from pigment_ring.primitives import PnpArray, RingPnp
from pigment_ring.primitives.pnp_array import q2_offsets, q3_offsets

SLOPE_TARGET = 8.617333e-5 * math.log(10)        # (k/q) ln(kN) for k = 2, N = 5: 198.42 uV/K


@pytest.mark.parametrize("field,value,allowed", [
    ("tile", 2, "allowed: whole numbers 3..5"), ("tile", 6, "allowed: whole numbers 3..5"),
    ("tile", 4, "allowed: odd"), ("tile", True, "allowed"),
    ("dummy_rings", -1, "allowed: whole numbers 0..2"), ("dummy_rings", 3, "allowed: whole numbers 0..2"),
    ("n", 1, "allowed: even 2..8, or odd 3..5"), ("n", 7, "allowed: even 2..8, or odd 3..5"),
    ("n", 9, "allowed: even 2..8"), ("n", 0, "allowed"), ("n", 2.0, "whole number"),
    ("device", "nokit__pnp", "allowed: sky130_fd_pr__pnp_05v5_W3p40L3p40"),
])
def test_validation_names_field_value_and_range(field, value, allowed):
    with pytest.raises(ValueError) as err:
        PnpArray(**{field: value})
    assert str(err.value).startswith(f"{field}: ") and allowed in str(err.value), str(err.value)


def test_largest_odd_count_of_a_5_x_5_tile():
    PnpArray(tile=5, n=21)
    with pytest.raises(ValueError, match="n: 23 .*odd 3..21"):
        PnpArray(tile=5, n=23)


@pytest.mark.parametrize("tile,n", [(3, n) for n in (2, 3, 4, 5, 6, 8)] + [(5, n) for n in (2, 5, 7, 12, 21, 24)])
def test_q2_centroid_is_q1(tile, n):
    offsets = q2_offsets(tile, n)
    assert len(offsets) == n == len(set(offsets))
    assert (0, 0) not in offsets
    assert sum(dx for dx, _ in offsets) == 0 and sum(dy for _, dy in offsets) == 0
    assert all(abs(dx) <= tile // 2 and abs(dy) <= tile // 2 for dx, dy in offsets)


def test_signed_off_pattern_and_template():
    a = PnpArray(tile=3, n=5, dummy_rings=1)
    rows = a.row_patterns
    assert len(rows) == 5 and all(len(r) == 5 for r in rows)
    assert rows[2][2] == "1"                                          # Q1 at the tile's centre
    assert sum(r.count("2") for r in rows) == 5
    assert sum(r.count("D") for r in rows[1:4]) - 2 * 3 == 3          # 3 dummies inside the tile
    assert a.dummy_count == 3 + 16
    text = a.netlist()
    lines = [ln.split() for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert lines[0] == [".subckt", "pnp_array", "E1", "E2", "B", "C"]
    devices = [ln for ln in lines if ln[0].startswith("X")]
    assert len(devices) == 25 and all(ln[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for ln in devices)
    assert sum(ln[1:4] == ["C", "B", "E1"] for ln in devices) == 1
    assert sum(ln[1:4] == ["C", "B", "E2"] for ln in devices) == 5
    assert sum(ln[1:4] == ["C", "C", "C"] for ln in devices) == 19


# ---- the optional third group Q3 (the bandgap's PTAT loop) ---------------------------------------------------

def test_q3_takes_the_tile_places_q2_leaves_with_its_centroid_on_q1():
    a = PnpArray(tile=3, n=5, n3=3)
    assert a.row_patterns == ["DDDDD", "D223D", "D312D", "D232D", "DDDDD"]
    offsets = q3_offsets(3, 5, 3)
    assert sorted(offsets) == sorted([(-1, 0), (1, -1), (0, 1)])
    assert not set(offsets) & set(q2_offsets(3, 5))
    assert sum(dx for dx, _ in offsets) == 0 and sum(dy for _, dy in offsets) == 0
    assert a.ports == ["E1", "E2", "E3", "B", "C"]
    lines = [ln.split() for ln in a.netlist().splitlines() if ln and not ln.startswith("*")]
    assert lines[0] == [".subckt", "pnp_array", "E1", "E2", "E3", "B", "C"]
    devices = [ln for ln in lines if ln[0].startswith("X")]
    assert sum(ln[1:4] == ["C", "B", "E3"] for ln in devices) == 3
    assert a.dummy_count == 16
    assert "E3" in a.pins() and "E3" in a.strap_nets


@pytest.mark.parametrize("n3", [-1, 1, 2, 4])
def test_a_q3_count_that_fits_no_centred_pattern_is_refused(n3):
    with pytest.raises(ValueError, match=rf"^n3: {n3} Q3 units fit no pattern .* allowed: 0, 3$"):
        PnpArray(tile=3, n=5, n3=n3)


def test_q3_in_a_5_x_5_tile_takes_pairs_and_the_triple():
    a = PnpArray(tile=5, n=5, n3=5, dummy_rings=0)
    offsets = q3_offsets(5, 5, 5)
    assert len(offsets) == 5 and sum(dx for dx, _ in offsets) == 0 and sum(dy for _, dy in offsets) == 0
    assert sum(r.count("3") for r in a.row_patterns) == 5
    with pytest.raises(ValueError, match=r"^n3: 'x' is not a whole number"):
        PnpArray(n3="x")


def test_without_q3_the_ports_stay_e1_e2_b_c():
    assert PnpArray(tile=3, n=5).ports == ["E1", "E2", "B", "C"]


def test_pitch_is_read_from_the_kit():
    assert PnpArray().pitch == (6.44, 6.44)
    assert PnpArray().array_size == (32.46, 32.46)


def test_ring_pnp_port_and_template():
    r = RingPnp("ring_pnp", 34.06, 34.06)
    assert r.ports == ["C"]
    assert ".subckt ring_pnp C" in r.netlist()
    with pytest.raises(ValueError, match="width: 0.5 um is below"):
        RingPnp("ring_pnp", 0.5, 34.06)


# ---- the slope arithmetic of the bench --------------------------------------------------------------------

def slope_lines(root) -> list[str]:
    return marked_lines(root / "benches" / "primitives" / "pnp.sp", "slope")


def run_slope(root, tmp_path, source: str) -> dict[str, float]:
    """The bench's slope lines, run on the V(E1) - V(E2) that `source` makes, over the bench's own sweep."""
    f = run_ngspice(tmp_path, [".title slope arithmetic of benches/primitives/pnp.sp", source, "VE2 e2 0 0.6",
                               "BTEMP tc 0 V = temper", "RTEMP tc 0 1meg", ".control", "set num_threads=1",
                               "dc temp -20 85 5", *slope_lines(root), "print dvbe_slope_err_pct",
                               "print dvbe_slope_uv_k", ".endc", ".end"])
    if "dvbe_slope_err_pct" not in f:
        raise RuntimeError("the slope lines did not run: no dvbe_slope_err_pct")
    return f


def line(slope: float) -> str:
    return f"BE1 e1 0 V = 0.66 + {slope!r} * (temper - 27)"


@pytest.mark.parametrize("factor,hand_pct,meets", [
    (1.0, 0.0, True), (2.0, 100.0, False), (1.049, 4.9, True), (1.051, 5.1, False), (0.949, 5.1, False),
    (-1.0, 200.0, False),
])
def test_slope_against_hand_calculation(root, tmp_path, factor, hand_pct, meets):
    """A straight line of slope factor x 198.42 uV/K: the bench's error is |factor - 1| x 100 % by hand; twice
    the slope, a line just past 5 % either way, and the reversed sense all break the row's 5 %."""
    f = run_slope(root, tmp_path, line(factor * SLOPE_TARGET))
    assert f["dvbe_slope_err_pct"] == pytest.approx(hand_pct, abs=1e-3)
    assert f["dvbe_slope_uv_k"] == pytest.approx(factor * SLOPE_TARGET * 1e6, rel=1e-5)
    assert (f["dvbe_slope_err_pct"] <= 5) is meets


def test_slope_of_a_missing_node_fails(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_slope(root, tmp_path, "BE9 e9 0 V = 0.66")      # no e1: v(e1) is garbled input


def test_deck_without_markers_fails(root, tmp_path):
    bench = tmp_path / "benches" / "primitives"
    bench.mkdir(parents=True)
    (bench / "pnp.sp").write_text("* pnp bench with its markers lost\n.end\n")
    with pytest.raises(AssertionError, match="lost its slope markers"):
        slope_lines(tmp_path)
