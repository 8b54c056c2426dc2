"""res_string: parameter validation just past each limit, the interdigitated row's centroids, the series links
and their tracks, the template; the folded string (rows): its split, its 2-D centroids, its series chains; the ratio arithmetic of benches/primitives/res.sp on made-up resistors; and the
kit's resistor temperature coefficient (stand-in of the tool: row own:res-xhigh-po-tc); the lowered bottom-left
dummy and the bandgap string's substrate nodes in Magic's extraction (marker `magic`). ngspice and magic must be on
PATH: without them these fail, they never skip."""
import os
import re
import resource
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from bench_lines import marked_lines, run_ngspice
from pigment_ring import designs, magic
from pigment_ring.primitives import ResString
from pigment_ring.primitives.res_string import DROP, fold_shares

BANDGAP = dict(w=1.41, l=3.75, resistors=("R1", "R2", "R3", "R4A", "R4B", "R5"), segments=(109, 24, 218, 32, 36, 20))
FOLDED = dict(w=1.41, l=3.75, resistors=("R1", "R2", "R3", "R4A", "R4B", "R5"), segments=(5, 4, 10, 2, 6, 2), rows=3)


@pytest.mark.parametrize("field,value,allowed", [
    ("w", 0.69, "allowed: 1.41, 2.85, 5.73 um"), ("w", 1.4, "allowed: 1.41, 2.85, 5.73 um"),
    ("l", 0.495, "allowed: >= 0.5 um"), ("l", 20.001, "off the 5 nm grid"),
    ("resistors", (), "allowed: one or more"), ("resistors", ("R1", "R1"), "repeats a name"),
    ("resistors", ("D", "R3"), "not a resistor name"), ("resistors", ("1R", "R3"), "not a resistor name"),
    ("segments", (4,), "2 resistors"), ("segments", (0, 8), "allowed: whole numbers >= 1"),
    ("segments", (3, 5), "at most one odd count"),
    ("rows", 0, "allowed: odd whole numbers 1..9"), ("rows", 11, "allowed: odd whole numbers 1..9"),
    ("rows", 10, "allowed: odd whole numbers 1..9"), ("rows", 2, "allowed: odd whole numbers 1..9"),
    ("rows", 3.0, "allowed: odd whole numbers 1..9"), ("rows", True, "allowed: odd whole numbers 1..9"),
    ("ring", "n", "allowed: true (its own p-tap ring), 'nwell'"), ("ring", 1, "allowed: true"),
])
def test_validation_names_field_value_and_range(field, value, allowed):
    with pytest.raises(ValueError) as err:
        ResString(**{field: value})
    assert str(err.value).startswith(f"{field}: ") and allowed in str(err.value), str(err.value)


def test_nwell_ring_draws_the_well_round_the_string_and_drops_one_dummy():
    """ring = "nwell": an n+ tap ring round an n-well that covers the string, on SUB; a folded string's bottom-left
    dummy alone is drawn DROP lower, a one-row string in a p-tap ring not at all."""
    from pigment_ring.primitives.res_string import DROP
    from pigment_ring.primitives.rings import RingNwell
    s = ResString(ring="nwell", **FOLDED)
    assert isinstance(s.guard, RingNwell) and s.guard.port == "SUB"
    body = s.body()
    assert "sky130::nwell_draw" in body
    first = body.index(next(ln for ln in body if ln.startswith("magic::gencell") and "_row1_first " in ln))
    assert body[first - 1] == f"box 0.000um {-DROP:.3f}um 0.000um {-DROP:.3f}um" and " nx 1 " in body[first]
    assert sum(" nx 1 " in ln for ln in body) == 1
    assert not any("_first" in ln for ln in ResString().body())


def test_one_row_string_in_its_nwell_drops_its_first_dummy_beside_a_licon_gap():
    """A one-row string in its n-well draws its first dummy ROW_DROP lower and its ring leaves the licons off both
    upright sides within SIDE_GAP of that dummy's middle (the n+ tap and li repainted there)."""
    from pigment_ring.primitives.res_string import ROW_DROP
    from pigment_ring.primitives.rings import SIDE_GAP
    s = ResString(ring="nwell")
    assert s.drop == ROW_DROP and ResString(ring=False).drop == 0.0
    body = s.body()
    first = body.index(next(ln for ln in body if "_segments_first " in ln))
    assert body[first - 1] == f"box 0.000um {-ROW_DROP:.3f}um 0.000um {-ROW_DROP:.3f}um"
    x1, y1, x2, _ = s.ring_box
    yc = s.centre_y - ROW_DROP
    gaps = [body[i - 1] for i, ln in enumerate(body) if ln == "erase nsc"]
    assert gaps == [magic.box(round(x - 0.085, 3), round(yc - SIDE_GAP, 3), round(x + 0.085, 3),
                              round(yc + SIDE_GAP, 3)) for x in (x1, x2)]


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
        walk(devices, r, n)
    assert sum(ln[1:4] == ["SUB", "SUB", "SUB"] for ln in devices) == 2


def test_tracks_on_one_level_do_not_overlap():
    for s in (ResString(), ResString(resistors=("R1", "R2", "R3", "R4"), segments=(6, 12, 12, 7))):
        rects = [(k.side, s.levels[k], s.span(k)) for k in s.links]
        for i, (side, level, (a1, a2)) in enumerate(rects):
            for side2, level2, (b1, b2) in rects[i + 1:]:
                if side == side2 and level == level2:
                    assert a2 + 0.3 < b1 or b2 + 0.3 < a1, (side, level, (a1, a2), (b1, b2))


# ---- the folded string (rows) ----------------------------------------------------------------------------

def test_rows_limits_pass():
    for rows in (1, 3, 9):
        assert len(ResString(rows=rows).row_patterns) == rows


def test_bandgap_split_over_three_rows():
    """109, 24, 218, 32, 36, 20 over 3 rows: the outer rows equal and even, about n / 3, the middle the rest."""
    s = ResString(rows=3, **BANDGAP)
    assert s.shares == [(36, 8, 72, 10, 12, 6), (37, 8, 74, 12, 12, 8), (36, 8, 72, 10, 12, 6)]
    for i, n in enumerate(BANDGAP["segments"]):
        bottom, middle, top = (row[i] for row in s.shares)
        assert bottom == top and bottom % 2 == 0 and bottom + middle + top == n
        assert abs(bottom - n / 3) <= 1 and middle >= 0
    for rows in (5, 7, 9):
        for n in BANDGAP["segments"]:
            split = fold_shares(n, rows)
            assert split == split[::-1] and sum(split) == n and all(x % 2 == 0 for x in split[:rows // 2])


@pytest.mark.parametrize("n,rows,split", [(1, 3, [0, 1, 0]), (2, 3, [0, 2, 0]), (3, 3, [0, 3, 0]),
                                          (4, 3, [2, 0, 2]), (5, 3, [2, 1, 2]), (9, 3, [2, 5, 2]),
                                          (1, 9, [0, 0, 0, 0, 1, 0, 0, 0, 0]), (8, 9, [0, 0, 0, 0, 8, 0, 0, 0, 0]),
                                          (9, 9, [0, 0, 0, 0, 9, 0, 0, 0, 0]), (16, 9, [2, 2, 2, 2, 0, 2, 2, 2, 2])])
def test_small_counts_split(n, rows, split):
    """Counts too small to give each row about n / rows: the outer rows take the nearest even share (0 below 1),
    fewer while they would hold more than n, so a small resistor lies in the middle row only (9 over 9 rows: the
    outer rows' 2 each would need 16) and 4 over 3 rows lies in the outer rows only."""
    assert fold_shares(n, rows) == split


@pytest.mark.parametrize("cell", [FOLDED, dict(BANDGAP, rows=3), dict(BANDGAP, rows=5), dict(BANDGAP, rows=9)],
                         ids=["res_string_folded", "bandgap_rows3", "bandgap_rows5", "bandgap_rows9"])
def test_folded_centroids_are_the_string_centre(cell):
    """Every row the same length; each resistor's 2-D segment centroid (drawn positions, um) at the centre of the
    segment grid, in x and y."""
    s = ResString(**cell)
    assert len({len(p) for p in s.row_patterns}) == 1
    segs = [g for g in s.segment_list if g.resistor != "D"]
    xs = [s.centre_x(c) for c in range(s.columns)]
    ys = [s.centre_y + s.row_y(r) for r in range(s.rows)]
    cx, cy = (xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2
    for r, n in zip(s.resistors, s.segments):
        mine = [g for g in segs if g.resistor == r]
        assert len(mine) == n
        assert sum(s.centre_x(g.col) for g in mine) / n == pytest.approx(cx, abs=1e-9)
        assert sum(s.centre_y + s.row_y(g.row) for g in mine) / n == pytest.approx(cy, abs=1e-9)
    for p in s.row_patterns:
        assert p[0] == p[-1] == "D"


def test_one_row_is_the_row_of_before():
    """rows = 1 draws the one row of centroid_pattern with a dummy at each end, as before folding existed."""
    from pigment_ring.primitives.mirror_pmos_cc import centroid_pattern
    for resistors, segments in ((("R1", "R3"), (4, 8)), (BANDGAP["resistors"], BANDGAP["segments"])):
        s = ResString(resistors=resistors, segments=segments)
        assert s.row_patterns == [["D"] + centroid_pattern(resistors, segments) + ["D"]] == [s.row]
        assert s.verticals == [] and s.row_pitch == 0.0
    with pytest.raises(ValueError, match="rows: 3; row is the pattern of rows = 1"):
        ResString(rows=3).row


def walk(devices, r, n):
    """Walk resistor r's series chain from <R>_1: each node joins exactly two segments, the chain ends at <R>_2
    after n segments."""
    segs = [ln[1:3] for ln in devices if ln[0].startswith(f"XR{r}_")]
    assert len(segs) == n
    node, seen, remaining = f"{r}_1", 0, list(segs)
    while node != f"{r}_2":
        (seg,) = [x for x in remaining if node in x]
        remaining.remove(seg)
        node = seg[1] if seg[0] == node else seg[0]
        seen += 1
    assert seen == n and not remaining


@pytest.mark.parametrize("cell", [FOLDED, dict(BANDGAP, rows=5)], ids=["res_string_folded", "bandgap_rows5"])
def test_folded_netlist_series_chains(cell):
    s = ResString(**cell)
    text = s.netlist()
    lines = [ln.split() for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert lines[0][2:] == s.ports
    devices = [ln for ln in lines if ln[0].startswith("X")]
    assert len(devices) == sum(s.segments) + s.dummy_count
    for r, n in zip(s.resistors, s.segments):
        walk(devices, r, n)
    assert sum(ln[1:4] == ["SUB", "SUB", "SUB"] for ln in devices) == s.dummy_count
    for i, p in enumerate(s.row_patterns):
        assert f"* row {i + 1}: {' '.join(p)}" in text.splitlines()


def test_folded_verticals_join_each_chunk_to_the_next():
    """Each vertical joins two chunk-end runs of one net in two rows; the ports run to the right-hand edge; the
    verticals stand apart by the metal1 rules (0.3 um wide, 0.3 um apart) and inside the ring."""
    s = ResString(**FOLDED)
    chunks = {r: sum(1 for row in s.shares if row[i]) for i, r in enumerate(s.resistors)}
    assert len(s.verticals) == sum(c - 1 for c in chunks.values()) == 7
    for a, b in s.verticals:
        assert a.net == b.net and a.row < b.row and a.vertical == b.vertical
    xs = [s.vertical_x(v) for v in range(len(s.verticals))]
    assert all(x2 - x1 >= 0.6 - 1e-9 for x1, x2 in zip(xs, xs[1:])) and xs[0] - 0.15 > s.string_size[0]
    pins = s.pins()
    assert {pins[p][1][2] for p in s.ports if p != "SUB"} == {s.right_edge} and s.right_edge > xs[-1] + 0.3
    x1, y1, x2, y2 = s.bbox
    assert x2 > s.right_edge and (x1, y1) == (-1.41, round(s.track_extent[0] - 1.2 - 0.21, 3))


def test_folded_rows_clear_each_other():
    """The rows' tracks and poly: each row's highest y at least ROW_GAP below the next row's lowest."""
    from pigment_ring.primitives.res_string import ROW_GAP
    for cell in (FOLDED, dict(BANDGAP, rows=5)):
        s = ResString(**cell)
        for i in range(s.rows - 1):
            hi = s.row_extent(i)[1] + s.row_y(i)
            lo = s.row_extent(i + 1)[0] + s.row_y(i + 1)
            assert lo - hi >= ROW_GAP - 1e-9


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


def test_a_ringless_string_keeps_its_box_and_ties_its_dummies_to_a_frame():
    ringed, ringless = ResString(), ResString(ring=False)
    assert ringless.bbox == ringed.bbox and ringless.pins() == ringed.pins()
    assert "sky130::subconn_guard_draw" in ringed.body()
    assert "sky130::subconn_guard_draw" not in ringless.body()
    assert "paint mcon" in ringed.body() and "paint mcon" not in ringless.body()
    with pytest.raises(ValueError, match=r"^ring: 'yes'; allowed: true"):
        ResString(ring="yes")


# ---- the lowered bottom-left dummy ------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [FOLDED, dict(FOLDED, ring=False), dict(FOLDED, ring="nwell"), dict(BANDGAP, rows=3),
                                  dict(BANDGAP, rows=9), dict(resistors=("R1",), segments=(1,), rows=3)],
                         ids=["folded", "folded_ringless", "folded_nwell", "bandgap_rows3", "bandgap_rows9",
                              "one_segment_rows3"])
def test_the_lowered_segment_is_the_bottom_left_dummy(cell):
    """Every row begins with a dummy, so no parameter set puts a resistor at the bottom left: the one segment drawn
    DROP lower is the dummy RD1 (column 0, row 0, both heads on SUB), the rest of the row at its own height."""
    s = ResString(**cell)
    first = s.segment_list[0]
    assert (first.inst, first.resistor, first.col, first.row, first.bottom, first.top) == ("RD1", "D", 0, 0, "SUB",
                                                                                           "SUB")
    call = f"magic::gencell sky130::{s.device} x{{}} w {s.w} l {s.l} m 1 nx {{}} guard 0"
    assert s.row_cells(0, "x") == [f"box 0.000um {-DROP:.3f}um 0.000um {-DROP:.3f}um", call.format("_first", 1),
                                   f"box {s.pitch:.3f}um 0.000um {s.pitch:.3f}um 0.000um",
                                   call.format("", s.columns - 1)]
    assert sum("_first " in ln for ln in s.body()) == 1


def test_a_resistor_at_the_bottom_left_is_not_lowered():
    """The rule on a pattern that no parameter set gives (the string's cached pattern replaced, R3 swapped into
    the bottom-left place): the resistor segment is drawn with its row, nothing lower."""
    s = ResString(**FOLDED)
    patterns = [list(p) for p in ResString(**FOLDED).row_patterns]
    assert patterns[0][:3] == ["D", "D", "R3"]
    patterns[0][0], patterns[0][2] = "R3", "D"
    s.__dict__["row_patterns"] = patterns
    assert s.row_cells(0, "x") == ["box 0.000um 0.000um 0.000um 0.000um",
                                   f"magic::gencell sky130::{s.device} x w {s.w} l {s.l} m 1 nx {s.columns} guard 0"]
    assert s.segment_list[0].resistor == "R3"
    assert not any("_first" in ln for ln in s.body())


# ---- the bandgap string's substrate nodes in Magic's extraction ---------------------------------------------

EXTRACT = """crashbackups stop
drc off
if {[catch {
gds read gds/CELL.gds
load CELL
flatten flat
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o flat.spice
} err]} {
    puts stderr "Tcl error: $err"
    exit 3
}
puts "substrate test: extracted"
quit -noprompt
"""


def substrate_nets(spice: str) -> Counter:
    """The res_xhigh_po devices of an extracted netlist by the net on their third (substrate) terminal."""
    nets = Counter()
    for line in spice.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any("res_xhigh_po" in w for w in words):
            nets[words[3]] += 1
    return nets


def test_substrate_nets_count_each_third_terminal():
    spice = ("X0 a b SUB.t1 sky130_fd_pr__res_xhigh_po_1p41 l=3.75\nX1 c d\n+ SUB.t0 sky130_fd_pr__res_xhigh_po_1p41 "
             "l=3.75\nX2 e f SUB.t1 sky130_fd_pr__res_xhigh_po_1p41 l=3.75\nX3 g h SUB.t9 sky130_fd_pr__nfet_01v8\n"
             "R0 SUB.t0 SUB.t1 0.5\n")
    assert substrate_nets(spice) == Counter({"SUB.t1": 2, "SUB.t0": 1})


@pytest.mark.magic
def test_the_bandgap_string_extracts_to_four_substrate_nodes(root, tmp_path):
    """bandgap_res as designs/bandgap.toml draws it, flattened and extracted with resistance (extresist) as
    signoff's pex does: its res_xhigh_po devices' substrate terminals lie on 4 nets (151, one a column, with
    the bottom-left dummy in its row). Two Magic runs, about 6 s."""
    cell = next(c for c in designs.load(root / "designs" / "bandgap.toml") if c.name == "bandgap_res")
    for d in ("gds", "mag"):
        (tmp_path / d).mkdir()
    draw = tmp_path / "draw.tcl"
    draw.write_text(magic.script(cell.name, cell.body(), gds_dir="gds", mag_dir="mag"))
    job = magic.Job(cell.name, draw, [Path(f"gds/{cell.name}.gds")])
    assert magic.run_one(job, tmp_path, tmp_path / "draw") == []
    extract = tmp_path / "extract.tcl"
    extract.write_text(EXTRACT.replace("CELL", cell.name))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), str(extract)],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          preexec_fn=lambda: resource.setrlimit(resource.RLIMIT_NOFILE, (1024, 1024)))
    said = proc.stdout[-2000:] + proc.stderr[-2000:]
    assert proc.returncode == 0 and "substrate test: extracted" in proc.stdout, said
    refused = [ln for ln in proc.stdout.splitlines() if re.search(r"(?i)\berror\b|unknown|usage", ln)]
    assert not refused, refused
    assert (tmp_path / "flat.res.ext").is_file() and (tmp_path / "flat.spice").is_file(), said
    nets = substrate_nets((tmp_path / "flat.spice").read_text())
    assert sum(nets.values()) == sum(cell.segments) + cell.dummy_count, nets
    assert len(nets) == 4, sorted(nets.items())
