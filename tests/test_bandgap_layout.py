"""The bandgap's layout writer: floorplan, shared rings and router."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from pigment_ring import designs
from pigment_ring.blocks import bandgap as bandgap_module
from pigment_ring.blocks.layout import (GAP, INNER_CLEAR, INNER_GAP, LATCHUP_MAX, PITCH, TAP_HALF, Pin, Place,
                                        Router, SharedRing, Waypoint, check_floorplan, painted, path, rect_gap,
                                        ring_round, via_stack)
from pigment_ring.primitives import MimArray, MirrorPmosCC, PairNmos

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def block():
    return [c for c in designs.load(ROOT / "designs" / "bandgap.toml") if c.name == "bandgap"][0]


def pair_at(role, x, y):
    return Place(role, PairNmos(name=role), x, y)


def test_two_children_closer_than_the_gap_are_refused():
    a = pair_at("a", 0.0, 0.0)
    w = a.box[2] - a.box[0]
    check_floorplan([a, pair_at("b", round(w + GAP, 3), 0.0)], {})           # exactly the gap: accepted
    with pytest.raises(ValueError, match=r"floorplan: a .* and b .* \(too close\); allowed: 2.0 um or more apart"):
        check_floorplan([a, pair_at("b", round(w + GAP - 0.005, 3), 0.0)], {})
    for order in ((a, pair_at("b", 5.0, 3.0)), (pair_at("b", 5.0, 3.0), a)):  # overlapping, in both orders
        with pytest.raises(ValueError, match=r"overlapping\); allowed"):
            check_floorplan(list(order), {})


def test_a_child_listed_over_another_must_lie_inside_it():
    under = pair_at("under", 0.0, 0.0)
    small = Place("plate", MimArray(name="plate", w=5.0, l=5.0, nx=1, ny=1, dummy_rings=0), 2.0, 2.0)
    check_floorplan([under, small], {"plate": ("under",)})
    big = Place("plate", MimArray(name="plate", w=20.0, l=20.0, nx=2, ny=2, dummy_rings=0), 2.0, 2.0)
    with pytest.raises(ValueError, match=r"floorplan: plate .* is not inside under .*no larger than the area it "
                                         r"covers"):
        check_floorplan([under, big], {"plate": ("under",)})
    with pytest.raises(ValueError, match=r"overlapping"):                     # not listed: refused as overlap
        check_floorplan([under, small], {})


def test_the_block_refuses_a_filter_larger_than_the_string(block):
    big = dataclasses.replace(block.filter, nx=12, ny=3)
    wide = dataclasses.replace(block, filter=big)
    with pytest.raises(ValueError, match=r"floorplan: filter .* is not inside res"):
        wide.places()


def test_the_floorplan_keeps_every_child_apart_and_the_filter_over_the_string(block):
    places = {p.role: p for p in block.places()}
    rings = block.rings()
    assert set(places) == set(block.roles)
    f, r = places["filter"].box, places["res"].box
    assert r[0] <= f[0] and r[1] <= f[1] and f[2] <= r[2] and f[3] <= r[3]
    ring_of = {role: ring for ring in rings for role in ring.roles}
    roles = [k for k in places if k != "filter"]
    for i, a in enumerate(roles):
        for b in roles[i + 1:]:
            if a in ring_of and ring_of.get(b) is ring_of[a]:
                assert rect_gap(places[a].box, places[b].box) >= INNER_GAP - 1e-9, (a, b)
            else:
                box_a = ring_of[a].box if a in ring_of else places[a].box
                box_b = ring_of[b].box if b in ring_of else places[b].box
                assert rect_gap(box_a, box_b) >= GAP - 1e-9, (a, b)
    # every MOS child inside one shared ring, within the latch-up distance of its tap
    mos = [role for role in roles if isinstance(places[role].cell, (MirrorPmosCC, PairNmos))]
    assert sorted(mos) == sorted(ring_of)
    for role in mos:
        assert ring_of[role].reach(places[role].box) < LATCHUP_MAX
    # the PNP field on the block's centre line, within one child's width
    px1, _, px2, _ = places["pnp"].box
    assert abs((px1 + px2) / 2) < 30.0


def ringless_at(role, x, y):
    return Place(role, PairNmos(name=role, ring=False), x, y)


def test_a_child_placed_across_a_shared_rings_edge_is_refused():
    a = ringless_at("a", 0.0, 0.0)
    b = ringless_at("b", round(a.box[2] + INNER_GAP, 3), 0.0)
    ring = ring_round("ring_n", "p", [a, b])
    check_floorplan([a, b], {}, rings=(ring,))
    x1, y1, x2, y2 = ring.line
    for line in ((x1 + 0.5, y1, x2, y2), (x1, y1, x2 - 0.5, y2), (x1, y1 + 0.5, x2, y2), (x1, y1, x2, y2 - 0.5)):
        narrow = SharedRing("ring_n", "p", ("a", "b"), line)
        with pytest.raises(ValueError, match=r"floorplan: [ab] .* lies across ring ring_n .*allowed: inside it, "
                                             r"0.3 um or more from its centre line"):
            check_floorplan([a, b], {}, rings=(narrow,))
    # just inside the clearance: accepted
    snug = SharedRing("ring_n", "p", ("a", "b"), (round(a.box[0] - INNER_CLEAR, 3), y1, x2, y2))
    check_floorplan([a, b], {}, rings=(snug,))


def test_children_inside_one_ring_need_the_inner_gap_only():
    a = ringless_at("a", 0.0, 0.0)
    w = a.box[2] - a.box[0]
    b = ringless_at("b", round(w + INNER_GAP, 3), 0.0)
    check_floorplan([a, b], {}, rings=(ring_round("r", "p", [a, b]),))
    for first, second in ((a, b), (b, a)):
        close = ringless_at(second.role, round(w + INNER_GAP - 0.005, 3), 0.0) if second is b else second
        places = [first, close] if second is b else [close, first]
        if second is b:
            with pytest.raises(ValueError, match=r"0.495 um apart \(too close\); allowed: 0.5 um or more apart"):
                check_floorplan(places, {}, rings=(ring_round("r", "p", places),))
    # a child outside the ring keeps the full gap from the ring's box
    ring = ring_round("r", "p", [a, b])
    outside = pair_at("c", round(ring.box[2] + GAP - 0.005, 3), 0.0)
    with pytest.raises(ValueError, match=r"floorplan: .*\(in ring r\).* \(too close\); allowed: 2.0 um"):
        check_floorplan([a, b, outside], {}, rings=(ring,))


def test_a_child_past_the_latchup_distance_of_its_ring_is_refused():
    tall = ringless_at("a", 0.0, 0.0)
    x1, y1, x2, y2 = tall.box
    # the ring's tap 15 um from the box's middle in y, 0.005 um nearer: accepted; at 15 um: refused
    mid = (y1 + y2) / 2
    for reach, ok in ((round(LATCHUP_MAX - 0.005, 3), True), (LATCHUP_MAX, False)):
        d = reach + TAP_HALF
        line = (round(x1 - 40, 3), round(mid - d, 3), round(x2 + 40, 3), round(mid + d, 3))
        ring = SharedRing("r", "p", ("a",), line)
        assert ring.reach(tall.box) == pytest.approx(reach)
        if ok:
            check_floorplan([tall], {}, rings=(ring,))
        else:
            with pytest.raises(ValueError, match=r"reaches 15.0 um from the tap of ring r; allowed: under 15.0 um"):
                check_floorplan([tall], {}, rings=(ring,))


def test_reach_is_the_furthest_point_from_the_tap_in_both_axes():
    ring = SharedRing("r", "p", ("a",), (0.0, 0.0, 100.0, 20.0))
    # a box over the ring's middle: 10 um (less the tap's half) to the top and bottom
    assert ring.reach((40.0, 5.0, 60.0, 15.0)) == pytest.approx(10.0 - TAP_HALF)
    # a box in a corner: its inner corner is the furthest point
    assert ring.reach((1.0, 1.0, 3.0, 4.0)) == pytest.approx(3.0 - TAP_HALF)
    assert ring.reach((97.0, 16.0, 99.0, 19.0)) == pytest.approx(3.0 - TAP_HALF)


def test_a_mos_child_must_sit_in_exactly_the_ring_its_parameters_say(block):
    ringed = dataclasses.replace(block.amp_pair, ring=True, dummies="rows")
    with pytest.raises(ValueError, match=r"^amp_pair: ring true but placed inside a shared ring; allowed: ring = "
                                         r"false inside one"):
        dataclasses.replace(block, amp_pair=ringed).places()
    with pytest.raises(ValueError, match=r"floorplan: amp_pair is inside rings .* and .*; allowed: one"):
        first = ring_round("one", "p", [pair_at("amp_pair", 0.0, 0.0)])
        check_floorplan([ringless_at("amp_pair", 0.0, 0.0)], {}, rings=(first, first))


def test_a_shared_ring_of_unknown_kind_is_refused():
    with pytest.raises(ValueError, match=r"ring r: kind 'x'; allowed: n \(n\+ tap in n-well\) or p \(p\+ tap\)"):
        SharedRing("r", "x", ("a",), (0.0, 0.0, 10.0, 10.0))


def test_each_shared_ring_is_routed_to_its_supply(block):
    lines, _ = block.routing()
    for ring in block.rings():
        net = "VDD" if ring.kind == "n" else "VSS"
        assert any(line == f"# {net}: {ring.name} (metal1)" for line in lines), ring.name


def test_a_path_between_two_layers_gets_its_via_stack():
    lines = path([Waypoint(0.0, 0.0, "metal2"), Waypoint(0.0, 0.0, "metal4")])
    assert [ln for ln in lines if ln.startswith("paint via")] == ["paint via2", "paint via3"]
    lines = via_stack(1.0, 1.0, "metal4", "metal1")           # downwards: the same three vias
    assert [ln for ln in lines if ln.startswith("paint via")] == ["paint via1", "paint via2", "paint via3"]
    assert via_stack(1.0, 1.0, "metal3", "metal3") == []
    # a wire, then a change of layer at its end
    lines = path([Waypoint(0.0, 0.0, "metal3"), Waypoint(0.0, 5.0, "metal3"), Waypoint(0.0, 5.0, "metal4")])
    assert lines[:2] == ["box -0.200um -0.200um 0.200um 5.200um", "paint metal3"]
    assert lines[-1] == "paint via3"


@pytest.mark.parametrize("points, words", [
    ([Waypoint(0.0, 0.0, "metal3"), Waypoint(2.0, 3.0, "metal3")], "diagonal"),
    ([Waypoint(0.0, 0.0, "metal3"), Waypoint(0.0, 3.0, "metal4")], "one layer along a wire"),
    ([Waypoint(0.0, 0.0, "metal3"), Waypoint(0.0, 0.0, "metal3")], "a change of layer"),
    ([Waypoint(0.0, 0.0, "metal3")], "two or more"),
])
def test_a_path_that_is_not_manhattan_is_refused(points, words):
    with pytest.raises(ValueError, match=words):
        path(points)


def test_a_waypoint_off_the_grid_or_on_an_unknown_layer_is_refused():
    Waypoint(0.005, -0.005, "metal1")
    with pytest.raises(ValueError, match=r"waypoint x: 0.0025 um is off the 5 nm grid"):
        Waypoint(0.0025, 0.0, "metal3")
    with pytest.raises(ValueError, match=r"waypoint y: 1.001 um is off the 5 nm grid"):
        Waypoint(0.0, 1.001, "metal3")
    with pytest.raises(ValueError, match=r"waypoint layer: 'metal5'; allowed: metal1, metal2, metal3, metal4"):
        Waypoint(0.0, 0.0, "metal5")


def bus(where, x1, x2, y):
    return Pin(where, "metal2", (x1, round(y - 0.15, 3), x2, round(y + 0.15, 3)))


def test_columns_of_two_nets_on_one_span_keep_the_metal3_spacing():
    router = Router(track_ys=[20.0, 20.9, 21.8])
    a = router.route("a", [bus("x DA", 0.0, 10.0, 0.0), bus("y DA", 0.0, 10.0, 40.0)])
    b = router.route("b", [bus("x DB", 0.0, 10.0, 1.0), bus("y DB", 0.0, 10.0, 41.0)])
    assert a.trunk_y != b.trunk_y

    def rects(r):      # each column with its 0.5 um via pads at both ends
        return [(x - 0.25, min(y, r.trunk_y) - 0.25, x + 0.25, max(y, r.trunk_y) + 0.25) for _, x, y in r.columns]
    for ra in rects(a):
        for rb in rects(b):
            assert rect_gap(ra, rb) >= 0.3, (ra, rb)    # metal3 spacing


def test_a_column_keeps_off_a_childs_own_metal3():
    strap = (4.0, -5.0, 4.4, 50.0)                    # a child's metal3 strap across the span's middle
    router = Router(obstacles3=[strap], track_ys=[20.0])
    r = router.route("a", [bus("x DA", 0.0, 10.0, 0.0), bus("y DA", 0.0, 10.0, 40.0)])
    for _, x, _ in r.columns:
        assert x + 0.25 <= 4.0 - 0.3 or x - 0.25 >= 4.4 + 0.3


def test_the_trunk_track_is_the_same_for_tracks_given_in_either_order():
    pins = [bus("x DA", 0.0, 10.0, 0.0), bus("y DA", 0.0, 10.0, 9.0)]
    tracks = [round(i * PITCH, 3) for i in range(12)]
    one = Router(track_ys=list(tracks)).route("a", pins)
    two = Router(track_ys=list(reversed(tracks))).route("a", pins)
    assert one.trunk_y == two.trunk_y == 4.5


def test_a_net_with_one_pin_is_routed_only_as_a_port():
    router = Router(track_ys=[5.0])
    with pytest.raises(ValueError, match=r"net a: 1 pin; allowed: two or more"):
        router.route("a", [bus("x DA", 0.0, 10.0, 0.0)])
    r = router.route("IPTAT", [bus("x DO", 0.0, 10.0, 0.0)], port=True)
    assert r.trunk_x[1] - r.trunk_x[0] == pytest.approx(2.0)


def test_no_free_track_is_a_clear_error():
    router = Router(obstacles3=[(-100.0, -100.0, 100.0, 100.0)], track_ys=[5.0])
    with pytest.raises(ValueError, match=r"net a: no free trunk and columns for its 2 pins \(x DA, y DA\)"):
        router.route("a", [bus("x DA", 0.0, 10.0, 0.0), bus("y DA", 0.0, 10.0, 9.0)])


def test_painted_reads_a_childs_own_metal3_from_its_body():
    lines = ["box 0.000um 0.000um 1.000um 2.000um", "paint metal2", "box 1.000um 1.000um 1.400um 9.000um",
             "paint metal3", "box -1.000um 0.000um 0.000um 0.280um", "paint via2"]
    assert painted(lines, ("metal3", "via2")) == [(1.0, 1.0, 1.4, 9.0), (-1.0, 0.0, 0.0, 0.28)]


def test_every_net_of_the_block_is_routed_and_every_port_has_a_trunk(block):
    lines, trunks = block.routing()
    assert sorted(trunks) == sorted(bandgap_module.NET_ORDER)
    assert all(layer == "metal4" for layer, _ in trunks.values())
    for port in block.ports:
        assert port in trunks
    single = [n for n, ends in block.nets().items() if len(ends) == 1 and n not in block.ports]
    assert sorted(single) == ["st", "tp"]      # the sensor's and the PTAT pair's tail nodes: inside their cells
