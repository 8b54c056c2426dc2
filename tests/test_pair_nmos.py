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
