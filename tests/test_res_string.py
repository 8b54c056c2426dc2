"""res_string: parameter validation just past each limit, the interdigitated row's centroids, the series links
and their tracks, the template; the ratio arithmetic of benches/primitives/res.sp on made-up resistors; and the
kit's resistor temperature coefficient (stand-in of the tool: row own:res-xhigh-po-tc). ngspice must be on PATH:
without it these fail, they never skip."""
import os

import pytest

from bench_lines import marked_lines, run_ngspice
from pigment_ring.primitives import ResString


@pytest.mark.parametrize("field,value,allowed", [
    ("w", 0.69, "allowed: 1.41, 2.85, 5.73 um"), ("w", 1.4, "allowed: 1.41, 2.85, 5.73 um"),
    ("l", 0.495, "allowed: >= 0.5 um"), ("l", 20.001, "off the 5 nm grid"),
    ("resistors", (), "allowed: one or more"), ("resistors", ("R1", "R1"), "repeats a name"),
    ("resistors", ("D", "R3"), "not a resistor name"), ("resistors", ("1R", "R3"), "not a resistor name"),
    ("segments", (4,), "2 resistors"), ("segments", (0, 8), "allowed: whole numbers >= 1"),
    ("segments", (3, 5), "at most one odd count"),
])
def test_validation_names_field_value_and_range(field, value, allowed):
    with pytest.raises(ValueError) as err:
        ResString(**{field: value})
    assert str(err.value).startswith(f"{field}: ") and allowed in str(err.value), str(err.value)


def test_smallest_length_and_widths_pass():
    ResString(l=0.5)
    for w in (1.41, 2.85, 5.73):
        assert ResString(w=w).device.endswith({1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[w])


@pytest.mark.parametrize("resistors,segments", [(("R1", "R3"), (4, 8)), (("R3", "R1"), (8, 4)),
                                                (("R1", "R2", "R3", "R4"), (6, 12, 12, 7))])
def test_each_resistor_centroid_is_the_row_centre(resistors, segments):
    s = ResString(resistors=resistors, segments=segments)
    row = s.row
    assert row[0] == row[-1] == "D" and row.count("D") == 2
    centre = (len(row) - 1) / 2
    for r, n in zip(resistors, segments):
        cols = [i for i, x in enumerate(row) if x == r]
        assert len(cols) == n and sum(cols) / n == centre


def test_series_chain_and_template():
    s = ResString()
    lines = [ln.split() for ln in s.netlist().splitlines() if ln and not ln.startswith("*")]
    assert lines[0] == [".subckt", "res_string", "R1_1", "R1_2", "R3_1", "R3_2", "SUB"]
    devices = [ln for ln in lines if ln[0].startswith("X")]
    assert len(devices) == 14 and all(ln[4:] == ["sky130_fd_pr__res_xhigh_po_1p41", "w=1.41", "l=20.0"]
                                      for ln in devices)
    for r, n in (("R1", 4), ("R3", 8)):
        segs = [ln[1:3] for ln in devices if ln[0].startswith(f"XR{r}_")]
        assert len(segs) == n
        # walk the chain from <R>_1: each internal node joins exactly two segments, and it ends at <R>_2
        node, seen = f"{r}_1", 0
        remaining = list(segs)
        while node != f"{r}_2":
            (seg,) = [x for x in remaining if node in x]
            remaining.remove(seg)
            node = seg[1] if seg[0] == node else seg[0]
            seen += 1
        assert seen == n and not remaining
    assert sum(ln[1:4] == ["SUB", "SUB", "SUB"] for ln in devices) == 2


def test_tracks_on_one_level_do_not_overlap():
    for s in (ResString(), ResString(resistors=("R1", "R2", "R3", "R4"), segments=(6, 12, 12, 7))):
        rects = [(k.side, s.levels[k], s.span(k)) for k in s.links]
        for i, (side, level, (a1, a2)) in enumerate(rects):
            for side2, level2, (b1, b2) in rects[i + 1:]:
                if side == side2 and level == level2:
                    assert a2 + 0.3 < b1 or b2 + 0.3 < a1, (side, level, (a1, a2), (b1, b2))


# ---- the ratio arithmetic of the bench -------------------------------------------------------------------

def run_ratio(root, tmp_path, r1: str, r3: str) -> dict[str, float]:
    return run_ngspice(tmp_path, [".title ratio arithmetic of benches/primitives/res.sp", "IR1 0 r1 1u",
                                  "IR3 0 r3 1u", f"R1 r1 0 {r1}", f"R3 r3 0 {r3}", ".control", "op",
                                  *marked_lines(root / "benches" / "primitives" / "res.sp", "ratio"),
                                  "print ratio_err_pct", "print r_segment_kohm", ".endc", ".end"])


@pytest.mark.parametrize("r3,hand_pct,meets", [
    ("200k", 0.0, True), ("201.8k", 0.9, True), ("202.2k", 1.1, False), ("197.8k", 1.1, False),
    ("50k", 75.0, False), ("400k", 100.0, False),
])
def test_ratio_against_hand_calculation(root, tmp_path, r3, hand_pct, meets):
    """R1 = 100 kOhm and a made-up R3: the error is |R3 / (2 R1) - 1| x 100 % by hand; a ratio just past 1 %
    either way, the two resistors swapped (R3 = R1 / 2) and twice the ratio fail the row's 1 %."""
    f = run_ratio(root, tmp_path, "100k", r3)
    assert f["ratio_err_pct"] == pytest.approx(hand_pct, abs=1e-6)
    assert (f["ratio_err_pct"] <= 1) is meets


def test_ratio_of_a_missing_node_fails(root, tmp_path):
    with pytest.raises(RuntimeError, match="did not run"):
        run_ngspice(tmp_path, [".title missing node", "IR1 0 r1 1u", "R1 r1 0 100k", ".control", "op",
                               *marked_lines(root / "benches" / "primitives" / "res.sp", "ratio"),
                               "print ratio_err_pct", ".endc", ".end"])


def test_kit_library_gives_the_segment_its_temperature_coefficient(tmp_path):
    """Stand-in of own:res-xhigh-po-tc: one 1.41 x 20 um segment with the kit's sky130.lib.spice (tt) falls with
    temperature as the kit's tc1 of about -1.5e-3 /K says (by hand, 27 -> 85 C: about -8 %), where signoff's runs
    (libs.tech/combined) show it flat (benches/primitives/res.sp, r_segment_kohm at -20 / 27 / 85 C)."""
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    f = run_ngspice(tmp_path, [".title one segment", f".lib {lib} tt", "I1 0 a 1u",
                               "X1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20", ".control", "dc temp 27 85 58",
                               "let r_kohm = v(a) / 1u / 1000", "let r27_kohm = r_kohm[0]",
                               "let r85_kohm = r_kohm[1]", "print r27_kohm", "print r85_kohm", ".endc", ".end"])
    r = {27: f["r27_kohm"], 85: f["r85_kohm"]}
    drop = r[85] / r[27] - 1
    assert 27.5 < r[27] < 30.5, r
    assert -0.10 < drop < -0.06, r
