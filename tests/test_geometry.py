"""The geometry check (pigment_ring/checks/geometry.py) on small layouts built with klayout.db in a temporary
folder, and on every cell that `make views` draws."""
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from pigment_ring import designs
from pigment_ring.__main__ import views
from pigment_ring.checks import geometry
from pigment_ring.checks.geometry import Expect, check_cell

L = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "li_label": (67, 5),
     "psdm": (94, 20), "nsdm": (93, 44), "nwell": (64, 20)}
PITCH = 3.0                                    # um between unit centres
PATTERN = ["DDDDDD", "DABBAD", "DDDDDD"]       # rows from the bottom
NETS = {"D": ("SUB", "SUB", "SUB"), "A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}


def um(v):
    return round(v * 1000)


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*L[layer])).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*L["li_label"])).insert(kdb.Text(text, kdb.Trans(um(x), um(y))))


def nmos(cell, layout, x, y, gate, drain, source):
    """An nfet unit centred at (x, y): diffusion 2 x 1 um, a vertical poly gate, li pads on source, drain and gate,
    each with a licon and a label naming its net."""
    box(cell, layout, "diff", x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    box(cell, layout, "nsdm", x - 1.2, y - 0.7, x + 1.2, y + 0.7)
    box(cell, layout, "poly", x - 0.25, y - 0.9, x + 0.25, y + 1.3)
    for (x1, x2, net) in ((x - 0.9, x - 0.45, source), (x + 0.45, x + 0.9, drain)):
        box(cell, layout, "licon", x1 + 0.1, y - 0.1, x1 + 0.27, y + 0.07)
        box(cell, layout, "li", x1, y - 0.3, x2, y + 0.3)
        label(cell, layout, net, (x1 + x2) / 2, y)
    box(cell, layout, "licon", x - 0.085, y + 0.95, x + 0.085, y + 1.12)
    box(cell, layout, "li", x - 0.2, y + 0.9, x + 0.2, y + 1.25)
    label(cell, layout, gate, x, y + 1.1)


def build(tmp_path, pattern=PATTERN, skip=(), shift=None, ring=(-2.0, -2.0, 17.0, 8.0), gap=False,
          name="pair_test"):
    """A GDS of units on the pattern's grid inside a closed p+ tap ring (centre-line box `ring`)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for r, row in enumerate(pattern):
        for c, letter in enumerate(row):
            if (r, c) in skip:
                continue
            x, y = c * PITCH, r * PITCH
            if shift and letter in shift[0]:
                x += shift[1]
            gate, drain, source = NETS[letter]
            nmos(cell, layout, x, y, gate, drain, source)
    if ring:
        x1, y1, x2, y2 = ring
        h = 0.2
        sides = [(x1 - h, y1 - h, x2 + h, y1 + h), (x1 - h, y2 - h, x2 + h, y2 + h),
                 (x1 - h, y1 - h, x1 + h, y2 + h), (x2 - h, y1 - h, x2 + h, y2 + h)]
        if gap:   # the right side stops 5 nm short of the top side
            sides[3] = (x2 - h, y1 - h, x2 + h, y2 - h - 0.005)
        for s in sides:
            box(cell, layout, "tap", *s)
            box(cell, layout, "psdm", s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def want(groups=(("DA", "DB"),), centred=False):
    return Expect("p", "SUB", list(PATTERN), [list(g) for g in groups], centred=centred)


def kinds(findings):
    return sorted({f.split(":")[1].strip() for f in findings})


def test_closed_ring_with_everything_in_place_passes(tmp_path):
    assert check_cell("pair_test", want(), build(tmp_path)) == []


def test_ring_with_one_5_nm_gap_fails(tmp_path):
    findings = check_cell("pair_test", want(), build(tmp_path, gap=True))
    assert findings and kinds(findings) == ["ring"], findings
    assert findings[0].startswith("FAIL pair_test: ring")


def test_ring_whose_hole_misses_one_device_fails(tmp_path):
    # the ring's right side passes between the last two columns: the three right-hand dummies lie outside it
    findings = check_cell("pair_test", want(), build(tmp_path, ring=(-2.0, -2.0, 13.5, 8.0)))
    assert kinds(findings) == ["ring"], findings
    assert len(findings) == 3 and all("(15.000," in f for f in findings), findings


def test_missing_dummy_fails(tmp_path):
    findings = check_cell("pair_test", want(), build(tmp_path, skip={(0, 2)}))
    assert findings == ["FAIL pair_test: dummy: no unit at row 0 column 2, where the pattern puts a dummy"]


def test_missing_row_end_dummy_fails(tmp_path):
    findings = check_cell("pair_test", want(), build(tmp_path, skip={(1, 0)}))
    assert findings == ["FAIL pair_test: dummy: no unit at row 1 column 0, where the pattern puts a dummy"]


def test_dummy_not_tied_off_fails(tmp_path):
    pattern = ["DDDDDD", "AABBAD", "DDDDDD"]      # a unit wired as A where the pattern puts a dummy
    findings = check_cell("pair_test", want(), build(tmp_path, pattern=pattern))
    assert any("dummy: the unit at row 1 column 0 is not tied off" in f for f in findings), findings


def test_group_one_grid_step_off_centre_fails(tmp_path):
    findings = check_cell("pair_test", want(), build(tmp_path, shift=("A", 0.005)))
    assert kinds(findings) == ["centroid"], findings
    assert "DA (2 units)" in findings[0] and "+0.0025" in findings[0], findings


def test_group_exactly_on_centre_passes(tmp_path):
    # every unit moved by the same step: the members still coincide
    path = build(tmp_path, shift=None)
    assert check_cell("pair_test", want(), path) == []
    assert check_cell("pair_test", want(), build(tmp_path, shift=("B", 0.0))) == []


@pytest.mark.parametrize("shift", [None, ("A", 0.005), ("B", -0.005)])
def test_groups_in_both_orders_give_the_same_verdict(tmp_path, shift):
    path = build(tmp_path, shift=shift)
    a = check_cell("pair_test", want([("DA", "DB")]), path)
    b = check_cell("pair_test", want([("DB", "DA")]), path)
    assert a == b
    assert bool(a) == (shift is not None)


@pytest.mark.parametrize("step", [0.005, -0.005])
def test_group_one_step_off_the_grid_centre_fails_where_centred(tmp_path, step):
    # both members moved together by one grid step, either way: they still coincide, but off the grid's centre
    path = build(tmp_path, shift=("AB", step))
    assert check_cell("pair_test", want(), path) == []
    findings = check_cell("pair_test", want(centred=True), path)
    assert kinds(findings) == ["centre"], findings
    assert f"by ({step:+.4f}, +0.0000) um" in findings[0], findings


def test_group_at_the_grid_centre_passes_where_centred(tmp_path):
    assert check_cell("pair_test", want(centred=True), build(tmp_path)) == []


def test_side_by_side_row_fails_centroid(tmp_path):
    pattern = ["DDDDDD", "DAABBD", "DDDDDD"]
    findings = check_cell("pair_test", want(), build(tmp_path, pattern=pattern))
    assert kinds(findings) == ["centroid"], findings


def test_empty_garbled_and_missing_gds_fail(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream of GDS records" * 3)
    for path, words in ((empty, "is empty"), (garbled, "not readable GDS"), (tmp_path / "none.gds", "no GDS")):
        findings = check_cell("pair_test", want(), path)
        assert len(findings) == 1 and findings[0].startswith("FAIL pair_test: gds:") and words in findings[0], \
            findings


def test_gds_without_the_cell_fails(tmp_path):
    path = build(tmp_path, name="other_cell")
    findings = check_cell("pair_test", want(), path)
    assert findings == [f"FAIL pair_test: gds: {path} has no cell pair_test with shapes"]


def test_cell_list_takes_signoff_cells_and_pending_rows(tmp_path):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "x.toml").write_text('[library]\ncells = ["drawn_later", "forgotten"]\n')
    (signoff / "pending").write_text("x:drc:drawn_later   not drawn yet\n")
    lines, findings = geometry.run(tmp_path, [], signoff, signoff / "pending")
    assert lines == ["OPEN drawn_later: no GDS; its layout is the open row x:drc:drawn_later",
                     "FAIL forgotten: gds: a cell of signoff/ with no parameter set in designs/",
                     "2 cells, 1 findings"]
    assert findings == 1


@pytest.mark.magic
def test_every_cell_that_views_draws_passes(tmp_path, root, monkeypatch):
    shutil.copytree(root / "designs", tmp_path / "designs")
    monkeypatch.chdir(tmp_path)
    assert views(tmp_path, tmp_path / "designs", tmp_path / "build", None) == 0
    for cell in designs.load_all(tmp_path / "designs"):
        if not getattr(cell, "drawn", True):
            continue
        gds = tmp_path / "build" / "gds" / f"{cell.name}.gds"
        if getattr(cell, "roles", None):
            findings = geometry.check_block(cell.name, cell, gds)     # a block: its children in place
        else:
            findings = check_cell(cell.name, geometry.expect(cell), gds)
        assert findings == [], findings
    # the bandgap with its PNP array moved onto the amplifier's tail pair (a copy of its GDS): two children overlap,
    # and a child's box holds devices that are not its own
    block = next(c for c in designs.load_all(tmp_path / "designs") if c.name == "bandgap")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "bandgap.gds"))
    top = layout.cell("bandgap")
    boxes = {i.cell.name: i.bbox() for i in top.each_inst()}
    pnp = next(i for i in top.each_inst() if i.cell.name == block.pnp.name)
    tail = boxes[block.amp_tail.name]
    pnp.transform(kdb.Trans(tail.left - pnp.bbox().left, tail.bottom - pnp.bbox().bottom))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    findings = geometry.check_block("bandgap", block, moved)
    assert any(f.startswith("FAIL bandgap: floorplan: amp_tail") and f.endswith("overlap") or
               f.startswith("FAIL bandgap: floorplan: pnp") and f.endswith("overlap") for f in findings), findings
    assert any(f.startswith("FAIL bandgap: ring:") for f in findings), findings
    # the same block with a 0.5 um gap cut in one shared ring's tap on its bottom side (a copy of its GDS)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "bandgap.gds"))
    top = layout.cell("bandgap")
    ring = block.rings()[0]
    x1, y1, x2, _ = ring.line
    xc, dbu = (x1 + x2) / 2, layout.dbu
    cut = kdb.Region(kdb.Box(round((xc - 0.25) / dbu), round((y1 - 1.0) / dbu), round((xc + 0.25) / dbu),
                             round((y1 + 1.0) / dbu)))
    tap = layout.layer(65, 44)
    kept = kdb.Region(top.shapes(tap)) - cut
    top.shapes(tap).clear()
    top.shapes(tap).insert(kept)
    cut_gds = tmp_path / "cut.gds"
    layout.write(str(cut_gds))
    findings = geometry.check_block("bandgap", block, cut_gds)
    assert findings == [f"FAIL bandgap: ring: shared ring {ring.name}'s "
                        f"{'p+ tap' if ring.kind == 'p' else 'n+ tap in n-well'} band is not closed (its tap region "
                        f"has no hole)"], findings


def draw(tmp_path, cell):
    """Draw one primitive with Magic into tmp_path/gds/CELL.gds."""
    from pigment_ring import magic
    (tmp_path / "gds").mkdir(parents=True, exist_ok=True)
    (tmp_path / "mag").mkdir(parents=True, exist_ok=True)
    tcl = tmp_path / f"{cell.name}.tcl"
    tcl.write_text(magic.script(cell.name, cell.body(), gds_dir="gds", mag_dir="mag"))
    job = magic.Job(cell.name, tcl, [Path("gds") / f"{cell.name}.gds", Path("mag") / f"{cell.name}.mag"])
    assert magic.run_one(job, tmp_path, tmp_path / "runs" / cell.name) == []
    return tmp_path / "gds" / f"{cell.name}.gds"


@pytest.mark.magic
def test_resistors_side_by_side_fail_centroid(tmp_path, monkeypatch):
    """A string drawn with R1's segments all left of R3's (template and layout agree): the resistors' centroids,
    found from the series chains in the GDS alone, are apart."""
    from pigment_ring.primitives import ResString, res_string
    monkeypatch.setattr(res_string, "centroid_pattern", lambda names, counts: sorted(
        [n for n, c in zip(names, counts) for _ in range(c)]))
    cell = ResString()
    assert cell.row[1:5] == ["R1"] * 4
    findings = check_cell(cell.name, geometry.expect(cell), draw(tmp_path, cell))
    assert kinds(findings) == ["centroid"], findings
    assert any("R1_1 (4 units)" in f for f in findings) and any("R3_1 (8 units)" in f for f in findings), findings


FOLDED = dict(name="res_string_folded", w=1.41, l=3.75, resistors=("R1", "R2", "R3", "R4A", "R4B", "R5"),
              segments=(5, 4, 10, 2, 6, 2), rows=3)


def test_folded_string_expects_one_pattern_a_row():
    """A folded ResString gives one pattern a row, from the bottom: the odd padding dummy on the left below the
    middle row and on the right above it."""
    from pigment_ring.primitives import ResString
    want = geometry.expect(ResString(**FOLDED))
    assert want.pattern == ["DD" + "R" * 10 + "D", "DD" + "R" * 9 + "DD", "D" + "R" * 10 + "DD"]
    assert want.groups == [["R1_1", "R2_1", "R3_1", "R4A_1", "R4B_1", "R5_1"]] and want.centred
    assert geometry.expect(ResString()).pattern == ["D" + "R" * 12 + "D"]


@pytest.mark.magic
def test_folded_string_passes_and_fails_off_centre_in_y(tmp_path, monkeypatch):
    """The folded string drawn by Magic passes; drawn with every segment in the bottom row (the two rows above it
    dummies only, template and layout agreeing), the resistors' centroids still coincide but lie one row pitch
    below the grid's centre (and half a segment pitch right of it: the bottom row's odd padding dummy, on its left,
    has no row above to mirror it; the bottom-left dummy, DROP lower, stays on its row's line): FAIL centre."""
    from pigment_ring.primitives import ResString, res_string
    cell = ResString(**FOLDED)
    assert check_cell(cell.name, geometry.expect(cell), draw(tmp_path / "ok", cell)) == []
    monkeypatch.setattr(res_string, "fold_shares", lambda n, rows: [n] + [0] * (rows - 1))
    cell = ResString(**FOLDED)
    assert set(cell.row_patterns[1]) == set(cell.row_patterns[2]) == {"D"}
    findings = check_cell(cell.name, geometry.expect(cell), draw(tmp_path / "low", cell))
    assert kinds(findings) == ["centre"], findings
    assert f"by ({cell.pitch / 2:+.4f}, {-cell.row_pitch:+.4f}) um" in findings[0], findings


@pytest.mark.magic
@pytest.mark.parametrize("wrong,words", [
    (["DDDD", "DCCD", "DCDD", "DDDD"], "the unit at row 2 column 2 is not tied off to CB (gate CT, diffusions CB"),
    (["DDDD", "DCCD", "DCCD", "DDDC"], "the unit at row 3 column 3 is tied off, where the pattern puts C"),
])
def test_mim_dummies_against_a_wrong_pattern(tmp_path, wrong, words):
    """The drawn mim_array against a pattern with one place changed either way: the pattern puts a dummy where an
    active unit is drawn, and an active unit where a dummy is drawn."""
    from pigment_ring.primitives import MimArray
    cell = MimArray()
    gds = draw(tmp_path, cell)
    assert check_cell(cell.name, Expect(None, "CB", cell.row_patterns), gds) == []
    findings = check_cell(cell.name, Expect(None, "CB", list(wrong)), gds)
    assert any(words in f for f in findings), findings


def undrawn_bandgap(tmp_path, root, config: str, pending: str):
    """The bandgap taken as a block with no layout writer yet (drawn = False, as a block is before its floorplan
    exists), a signoff folder holding `config` as bandgap.toml and `pending`, and an empty GDS folder: what
    geometry.run needs."""
    bandgap = [c for c in designs.load(root / "designs" / "bandgap.toml") if getattr(c, "roles", None)]
    assert [c.name for c in bandgap] == ["bandgap"]
    object.__setattr__(bandgap[0], "drawn", False)
    signoff_dir = tmp_path / "signoff"
    signoff_dir.mkdir()
    (signoff_dir / "bandgap.toml").write_text(config)
    (signoff_dir / "pending").write_text(pending)
    gds = tmp_path / "gds"
    gds.mkdir()
    return bandgap, signoff_dir, gds


def test_block_with_no_layout_is_open_only_while_its_drc_row_is_pending(tmp_path, root):
    """A block with no layout writer yet: the check prints it OPEN while bandgap:drc:bandgap stands in
    signoff/pending, and a finding once that row is gone (its configuration names a layout path)."""
    bandgap, signoff_dir, gds = undrawn_bandgap(tmp_path, root, '[library]\ncells = ["bandgap"]\n',
                                                "bandgap:drc:bandgap    the bandgap layout is not drawn yet\n")
    lines, findings = geometry.run(gds, bandgap, signoff_dir, signoff_dir / "pending")
    assert findings == 0 and lines[0].startswith("OPEN bandgap:"), lines
    (signoff_dir / "pending").write_text("# nothing open\n")
    lines, findings = geometry.run(gds, bandgap, signoff_dir, signoff_dir / "pending")
    assert findings == 1 and lines[0].startswith("FAIL bandgap: gds:"), lines


def test_block_with_no_layout_is_open_only_while_its_configuration_gives_none(tmp_path, root):
    """With layout = "" in its signoff configuration (signoff then judges the schematic and fails the rows' layout
    items) the undrawn bandgap is OPEN; once the configuration names a layout path and no GDS is there, it is a
    finding."""
    bandgap, signoff_dir, gds = undrawn_bandgap(tmp_path, root, '[library]\ncells = ["bandgap"]\nlayout = ""\n',
                                                "# nothing open\n")
    lines, findings = geometry.run(gds, bandgap, signoff_dir, signoff_dir / "pending")
    assert findings == 0 and lines[0] == 'OPEN bandgap: no GDS; signoff/bandgap.toml gives it no layout yet (layout = "")'
    (signoff_dir / "bandgap.toml").write_text('[library]\ncells = ["bandgap"]\nlayout = "build/gds/{cell}.gds"\n')
    lines, findings = geometry.run(gds, bandgap, signoff_dir, signoff_dir / "pending")
    assert findings == 1 and lines[0].startswith("FAIL bandgap: gds:"), lines
