"""The wiring R and C of a net in an extracted netlist (pigment_ring/wiring.py), against hand values: series and
parallel pieces, a capacitor inside the net not counted, the furthest piece picked whatever order the lines come
in, and a missing file, net, garbled line or stranded piece refused."""
from __future__ import annotations

import pytest

from pigment_ring.wiring import wiring

HAND = """* made-up extraction of a net va in three pieces
X1 va__p1 g s b sky130_fd_pr__nfet_01v8 w=1 l=1
R1 va va__p1 100
R2 va__p1 va__p2 100
R3 va__p1 va__p2 100
C1 va vb 1e-15
C2 va__p2 VSS 2f
C3 va va__p2 5e-15
"""


def write(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    return path


def test_series_and_parallel_pieces_against_a_hand_value(tmp_path):
    # va to va__p1 100 Ohm, then two 100 Ohm in parallel (50): the furthest piece is 150 Ohm away; C 1 + 2 fF, the
    # 5 fF capacitor between two pieces of va is not wiring to another net
    c, r, n = wiring(write(tmp_path, HAND), "va")
    assert (round(c, 6), round(r, 6), n) == (3.0, 150.0, 3)


def test_the_furthest_piece_is_picked_in_either_order(tmp_path):
    lines = HAND.splitlines()
    flipped = "\n".join(lines[:2] + lines[2:5][::-1] + lines[5:]) + "\n"
    assert wiring(write(tmp_path, flipped), "va")[1] == pytest.approx(150.0)
    # a just-longer far branch takes over: 150.5 Ohm
    assert wiring(write(tmp_path, HAND + "R4 va__p1 va__p3 50.5\n"), "va")[1] == pytest.approx(150.5)


@pytest.mark.parametrize("text, net, words", [
    (HAND, "vx", "'vx' has no node"),
    (HAND + "R5 va__p4 va__p5 10\n", "va", "no resistor path to va"),
    (HAND + "R6 va va__p2\n", "va", "is not NAME NODE NODE VALUE"),
    (HAND + "C7 va vb 1e-15x\n", "va", "is not NAME NODE NODE VALUE"),
    (HAND + "+ l=1\n", "va", "continuation line"),
])
def test_bad_input_is_refused(tmp_path, text, net, words):
    with pytest.raises(ValueError, match=words):
        wiring(write(tmp_path, text), net)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        wiring(tmp_path / "none.spice", "va")
