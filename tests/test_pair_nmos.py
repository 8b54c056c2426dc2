"""Parameter validation, the cross-coupled pattern and the template of pair_nmos and ring_ptap (no Magic)."""
import pytest

from pigment_ring.primitives.pair_nmos import PairNmos
from pigment_ring.primitives.rings import RingPtap
from pigment_ring.spice import device_lines, subckt_ports


def test_w_just_below_kit_minimum_is_refused():
    with pytest.raises(ValueError, match=r"^w: 0.415 um is below the kit's minimum; allowed: >= 0.42 um"):
        PairNmos(w=0.415)


def test_l_just_below_015_is_refused():
    with pytest.raises(ValueError, match=r"^l: 0.145 um is below the kit's minimum; allowed: >= 0.15 um"):
        PairNmos(l=0.145)
    assert PairNmos(l=0.15).l == 0.15


def test_w_just_below_the_track_room_is_refused():
    assert PairNmos(w=1.35).w == 1.35
    with pytest.raises(ValueError, match=r"^w: 1.345 um leaves no room for 3 metal2 tracks"):
        PairNmos(w=1.345)


@pytest.mark.parametrize("units", [0, -2, 1, 3])
def test_zero_negative_or_odd_units_are_refused(units):
    with pytest.raises(ValueError, match=r"^units: -?\d+ units a side; allowed: even whole numbers >= 2"):
        PairNmos(units=units)


@pytest.mark.parametrize("tail", [1, 3, 6, -2])
def test_tail_count_off_the_row_is_refused(tail):
    with pytest.raises(ValueError, match=r"^tail_units: -?\d+; allowed: 0, 2, 4"):
        PairNmos(tail_units=tail)


def test_latchup_reach_just_past_15_um_is_refused():
    # 4 units a side over a 2-unit tail: 5 rows; at w 4.655 um the middle lies 14.993 um from the tap, at 4.66 um
    # 15.005 um (LU.2 allows under 15 um)
    assert PairNmos(units=4, tail_units=2, w=4.655).units == 4
    with pytest.raises(ValueError, match=r"^units: 4 a side \(w 4.66 um\) puts the array's middle 15.005 um from "
                                         r"the ring's tap; allowed: under 15.0 um \(LU.2\)"):
        PairNmos(units=4, tail_units=2, w=4.66)


def test_rows_and_centroids_in_x_and_y():
    for units, tail in ((2, 0), (4, 0), (4, 2), (6, 4)):
        p = PairNmos(units=units, tail_units=tail, w=2.0)
        aw, ah = p.array_size
        active = [u for u in p.unit_list if u.branch != "D"]
        centre_rows = [p.unit_centre(u) for u in active if u.branch in "AB"]
        cy = sum(y for _, y in centre_rows) / len(centre_rows)
        for side in "AB":
            pts = [p.unit_centre(u) for u in p.unit_list if u.branch == side]
            assert len(pts) == units
            assert abs(sum(x for x, _ in pts) / units - aw / 2) < 1e-9
            assert abs(sum(y for _, y in pts) / units - cy) < 1e-9
        tails = [p.unit_centre(u) for u in p.unit_list if u.branch == "T"]
        assert len(tails) == tail
        if tails:
            assert abs(sum(x for x, _ in tails) / tail - aw / 2) < 1e-9


def test_signed_off_row_is_abba_with_dummies_round():
    p = PairNmos()
    assert p.row_patterns == ["DDDDDD", "DABBAD", "DDDDDD"]


def test_template_port_order_and_device_count():
    p = PairNmos()
    text = p.netlist()
    assert subckt_ports(text, p.name) == ["DA", "DB", "GA", "GB", "S", "SUB"]
    devices = device_lines(text, p.name)
    assert len(devices) == 18
    terminals = [d.split()[1:5] for d in devices]
    assert terminals.count(["DA", "GA", "S", "SUB"]) == 2 and terminals.count(["DB", "GB", "S", "SUB"]) == 2
    assert terminals.count(["SUB"] * 4) == 14


def test_template_with_tail():
    p = PairNmos(units=4, tail_units=2, w=3.0)
    text = p.netlist()
    assert subckt_ports(text, p.name) == ["DA", "DB", "GA", "GB", "S", "GT", "SUB"]
    terminals = [d.split()[1:5] for d in device_lines(text, p.name)]
    assert terminals.count(["S", "GT", "SUB", "SUB"]) == 2
    assert len(terminals) == 5 * 6


def test_ptap_ring_template_and_minimum():
    r = RingPtap("ring_ptap", 20.0, 10.0)
    assert subckt_ports(r.netlist(), "ring_ptap") == ["SUB"]
    with pytest.raises(ValueError, match=r"^width: 0.595 um is below the ring's minimum"):
        RingPtap("r", 0.595, 1.0)


@pytest.mark.parametrize("value", ["some", "", None, True])
def test_an_unknown_dummies_value_is_refused(value):
    with pytest.raises(ValueError, match=r"^dummies: .*; allowed: rows, ends, none"):
        PairNmos(ring=False, dummies=value)


def test_fewer_dummies_with_its_own_ring_is_refused():
    for dummies in ("ends", "none"):
        with pytest.raises(ValueError, match=rf"^dummies: '{dummies}' with its own ring; allowed: rows"):
            PairNmos(dummies=dummies)


@pytest.mark.parametrize("value", [0, 1, "false", None])
def test_a_ring_that_is_not_true_or_false_is_refused(value):
    with pytest.raises(ValueError, match=r"^ring: .*; allowed: true .* or false"):
        PairNmos(ring=value)


def test_no_dummies_is_refused_where_rows_or_a_tail_row_hold_them():
    PairNmos(ring=False, dummies="none", units=2, tail_units=4)
    with pytest.raises(ValueError, match=r"^dummies: 'none' with units 4 and tail_units 0; allowed: units 2"):
        PairNmos(ring=False, dummies="none", units=4)
    with pytest.raises(ValueError, match=r"^dummies: 'none' with units 2 and tail_units 2; allowed: units 2"):
        PairNmos(ring=False, dummies="none", tail_units=2)


def test_ringless_patterns_and_templates_by_dummies():
    rows = PairNmos(ring=False)
    ends = PairNmos(ring=False, dummies="ends", tail_units=4)
    none = PairNmos(ring=False, dummies="none")
    assert rows.row_patterns == ["DDDDDD", "DABBAD", "DDDDDD"]
    assert ends.row_patterns == ["DTTTTD", "DABBAD"]
    assert none.row_patterns == ["ABBA"]
    for cell, dummies in ((rows, 14), (ends, 4), (none, 0)):
        lines = device_lines(cell.netlist(), cell.name)
        assert sum(1 for ln in lines if ln.split()[0].startswith("XMD")) == dummies
        assert cell.dummy_count == dummies
    # a ringless cell ties its dummies (and a tail row's sources) to a metal1 frame and draws no tap
    for cell in (rows, ends, none):
        body = cell.body()
        assert "sky130::subconn_guard_draw" not in body
        assert ("SUB" in cell.pins()) == cell.framed
    assert not none.framed and rows.framed and ends.framed
    assert "sky130::subconn_guard_draw" in PairNmos().body()


def test_drop_lowers_the_bottom_left_dummy_alone():
    from pigment_ring.primitives.pair_nmos import DROP
    p = PairNmos(units=4, ring=False, dummies="ends", drop=True)
    first, *rest = p.unit_list
    assert first.branch == "D" and p.unit_origin(first) == (0.0, -DROP)
    assert all(p.unit_origin(u) == p.origin(u.col, u.row) for u in rest)
    assert f"box 0.000um {-DROP:.3f}um 0.000um {-DROP:.3f}um" in p.body()
    assert p.low_middle == round(p.geometry.height / 2 - DROP, 3)


def test_drop_without_dummies_is_refused():
    with pytest.raises(ValueError, match=r"^drop: true with dummies 'none'"):
        PairNmos(ring=False, dummies="none", drop=True)
    with pytest.raises(ValueError, match=r"^drop: 1; allowed: true"):
        PairNmos(ring=False, dummies="ends", drop=1)
