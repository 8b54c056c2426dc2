"""The batch runner of `make views` and the kit generator's unit geometry, against Magic itself (marker `magic`)."""
import os
import subprocess
import time

import klayout.db as kdb
import pytest

from pathlib import Path

from pigment_ring import magic
from pigment_ring.__main__ import views
from pigment_ring.primitives.mos_units import UnitGeometry, place_unit
from pigment_ring.primitives.pnp_array import BASE_LI, COLLECTOR_LI, DEVICE, EMITTER_MET1, UNIT_SIZE, RingPnp
from pigment_ring.primitives.mim_array import CAPM_SHIFT, MET3_X, MET3_Y, STRIP_X, STRIP_Y, TOP_INSET
from pigment_ring.primitives.res_string import HEAD, HEAD_MET1, RES_SPACING
from pigment_ring.primitives.rings import RingNwell, RingPtap

pytestmark = pytest.mark.magic


def run(tmp_path, cell, text, outputs=None):
    tcl = tmp_path / f"{cell}.tcl"
    tcl.write_text(text)
    (tmp_path / "gds").mkdir(exist_ok=True)
    (tmp_path / "mag").mkdir(exist_ok=True)
    outs = outputs if outputs is not None else [f"gds/{cell}.gds", f"mag/{cell}.mag"]
    job = magic.Job(cell, tcl, [Path(p) for p in outs])
    return magic.run_one(job, tmp_path, tmp_path / "runs" / cell)


def cell_script(cell, body):
    return magic.script(cell, body, gds_dir="gds", mag_dir="mag")


def test_clean_script_passes(tmp_path):
    assert run(tmp_path, "ok", cell_script("ok", [magic.box(0, 0, 1, 1), "paint metal1"])) == []


def test_tcl_error_in_the_body_fails(tmp_path):
    findings = run(tmp_path, "bad", cell_script("bad", ["nosuchcommand_pigment 1 2 3"]))
    assert any("Tcl error" in f for f in findings), findings
    assert any("end marker" in f for f in findings), findings


def test_garbled_script_fails(tmp_path):
    text = cell_script("garbled", [magic.box(0, 0, 1, 1), "paint metal1"]).replace("} err]} {", "} err]} {{{", 1)
    findings = run(tmp_path, "garbled", text)
    assert findings, "a script with unbalanced braces was taken"
    assert any("end marker" in f for f in findings), findings


def test_out_of_range_generator_call_fails(tmp_path):
    # w 0.2 um is under the pfet generator's wmin 0.42 um: Magic clamps it, says so on stderr and exits 0
    body = place_unit("sky130_fd_pr__pfet_01v8", "XU", 0.2, 0.15, 0.0, 0.0)
    findings = run(tmp_path, "clamped", cell_script("clamped", body))
    assert any("stderr" in f for f in findings), findings


def test_stale_gds_is_not_taken_for_this_runs_output(tmp_path):
    stale = tmp_path / "gds" / "stale.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"an earlier run's GDS")
    old = time.time() - 3600
    os.utime(stale, (old, old))
    # this run writes its GDS elsewhere, so the old file is all that stands at the expected path
    text = magic.script("stale", [magic.box(0, 0, 1, 1), "paint metal1"], gds_dir="mag", mag_dir="mag")
    findings = run(tmp_path, "stale", text, outputs=["gds/stale.gds"])
    assert any("stale output" in f for f in findings), findings


def test_views_empties_the_build_folders_first(tmp_path, root, monkeypatch):
    designs = tmp_path / "designs"
    designs.mkdir()
    designs.joinpath("rings.toml").write_text('[ring_a]\nprimitive = "ring_nwell"\nwidth = 2.0\nheight = 1.0\n')
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "gds" / "gone_cell.gds").write_bytes(b"left from an earlier run")
    monkeypatch.chdir(tmp_path)
    assert views(tmp_path, designs, build, 2) == 0
    assert sorted(p.name for p in (build / "gds").iterdir()) == ["ring_a.gds"]
    assert (build / "netlists" / "ring_a.spice").is_file()


def test_views_fails_on_a_clamped_size(tmp_path, monkeypatch):
    # a ring under the generator's 0.6 um is refused by validation before Magic runs
    designs = tmp_path / "designs"
    designs.mkdir()
    designs.joinpath("rings.toml").write_text('[ring_a]\nprimitive = "ring_nwell"\nwidth = 0.5\nheight = 1.0\n')
    monkeypatch.chdir(tmp_path)
    assert views(tmp_path, designs, tmp_path / "build", 2) == 1


def boxes(layout, cell, layer, datatype):
    li = layout.find_layer(layer, datatype)
    assert li is not None, f"no layer {layer}/{datatype}"
    region = kdb.Region(cell.begin_shapes_rec(li)).merged()
    out = []
    for poly in region.each():
        b = poly.bbox()
        out.append(tuple(round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out)


@pytest.mark.parametrize("device,w,l", [
    ("sky130_fd_pr__pfet_01v8", 6.0, 12.0), ("sky130_fd_pr__pfet_01v8", 1.5, 0.5),
    ("sky130_fd_pr__pfet_01v8_lvt", 6.0, 12.0),
    ("sky130_fd_pr__nfet_01v8", 5.0, 10.0), ("sky130_fd_pr__nfet_01v8", 1.5, 0.5),
])
def test_unit_geometry_matches_generator(tmp_path, device, w, l):
    body = place_unit(device, "XU", w, l, 0.0, 0.0)
    assert run(tmp_path, "unit", cell_script("unit", body)) == []
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "unit.gds"))
    top = layout.cell("unit")
    g = UnitGeometry(w, l, device)
    if device.startswith("sky130_fd_pr__pfet"):
        assert boxes(layout, top, 64, 20) == [(0.0, 0.0, g.width, g.height)]  # n-well: the unit's outline
    else:
        assert boxes(layout, top, 65, 20) == [(0.0, round(g._o["sd_y"], 3), g.width, round(g._o["sd_y"] + w, 3))]
    expected = sorted([g.sd_strip("L"), g.sd_strip("R"), g.gate_strip("B"), g.gate_strip("T")])
    assert boxes(layout, top, 68, 20) == expected      # metal1


def test_pnp_unit_matches_generator(tmp_path):
    """The PNP unit's outline, emitter metal1, and the bottom sides of its base and collector li rings, as
    pnp_array.py takes them, against a unit drawn by the kit's generator."""
    body = [magic.box(0, 0, 0, 0), f"magic::gencell sky130::{DEVICE} Q nx 1 ny 1"]
    assert run(tmp_path, "unit", cell_script("unit", body)) == []
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "unit.gds"))
    top = layout.cell("unit")
    b = top.bbox()
    assert [round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top)] == [0.0, 0.0, UNIT_SIZE, UNIT_SIZE]
    e1, e2 = EMITTER_MET1
    assert boxes(layout, top, 68, 20) == [(e1, e1, e2, e2)]
    li = kdb.Region(top.begin_shapes_rec(layout.find_layer(67, 20))).merged()
    cut = li & kdb.Region(kdb.Box(3300, 0, 3400, 1500))          # a thin vertical cut below the emitter's li
    spans = sorted((round(p.bbox().bottom / 1000, 3), round(p.bbox().top / 1000, 3)) for p in cut.each())
    assert spans == [COLLECTOR_LI, BASE_LI], spans


@pytest.mark.parametrize("w,l", [(1.41, 20.0), (2.85, 5.0), (5.73, 3.0)])
def test_res_segments_match_generator(tmp_path, w, l):
    """Three segments of one generator row: pitch w + 0.48 um, the poly from the box's corner, each head's metal1
    where res_string.py takes it."""
    dev = {1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[w]
    body = [magic.box(0, 0, 0, 0), f"magic::gencell sky130::sky130_fd_pr__res_xhigh_po_{dev} R w {w} l {l} m 1 nx 3 "
                                   f"guard 0"]
    assert run(tmp_path, "res", cell_script("res", body)) == []
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "res.gds"))
    top = layout.cell("res")
    pitch = round(w + RES_SPACING, 3)
    yc = l / 2 + HEAD
    assert boxes(layout, top, 66, 13) == [(round(i * pitch, 3), HEAD, round(i * pitch + w, 3), round(HEAD + l, 3))
                                          for i in range(3)]                       # the resistor bodies
    inset, a, b = HEAD_MET1[w]
    expected = []
    for i in range(3):
        x1, x2 = round(i * pitch + inset, 3), round(i * pitch + w - inset, 3)
        expected += [(x1, round(yc - l / 2 - b, 3), x2, round(yc - l / 2 - a, 3)),
                     (x1, round(yc + l / 2 + a, 3), x2, round(yc + l / 2 + b, 3))]
    assert boxes(layout, top, 68, 20) == sorted(expected)


@pytest.mark.parametrize("w,l", [(20.0, 20.0), (10.0, 6.0)])
def test_mim_unit_matches_generator(tmp_path, w, l):
    """The MIM unit's metal3, capm, top-plate metal4 and bottom-plate strip where mim_array.py takes them."""
    body = [magic.box(0, 0, 0, 0), f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C w {w} l {l} nx 1 ny 1"]
    assert run(tmp_path, "mim", cell_script("mim", body)) == []
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "mim.gds"))
    top = layout.cell("mim")
    xc, yc = w / 2 + MET3_X, l / 2 + MET3_Y
    r = lambda *v: tuple(round(x, 3) for x in v)
    assert boxes(layout, top, 70, 20) == [(0.0, 0.0, r(2 * xc)[0], r(2 * yc)[0])]
    cx1, cx2 = xc - w / 2 - CAPM_SHIFT, xc + w / 2 - CAPM_SHIFT
    assert boxes(layout, top, 89, 44) == [r(cx1, yc - l / 2, cx2, yc + l / 2)]
    assert boxes(layout, top, 71, 20) == sorted([
        r(cx1 + TOP_INSET, yc - l / 2 + TOP_INSET, cx2 - TOP_INSET, yc + l / 2 - TOP_INSET),
        r(xc + w / 2 + STRIP_X[0], yc - l / 2 - STRIP_Y, xc + w / 2 + STRIP_X[1], yc + l / 2 + STRIP_Y)])


@pytest.mark.parametrize("ring", [RingNwell("ring_nwell", 20.0, 10.0), RingPtap("ring_ptap", 20.0, 10.0),
                                  RingPnp("ring_pnp", 34.06, 34.06)],
                         ids=["ring_nwell", "ring_ptap", "ring_pnp"])
def test_ring_extracts_to_its_port(tmp_path, ring):
    """Stand-in for signoff's lvs of ring_nwell, ring_ptap and ring_pnp (tool: rows in signoff/pending): Magic extracts the
    ring's GDS to a subcircuit with its one port, no device, and no net but the port."""
    assert run(tmp_path, ring.name, magic.script(ring.name, ring.paint(), gds_dir="gds", mag_dir="mag")) == []
    extract = tmp_path / "extract.tcl"
    extract.write_text("\n".join([
        f"gds read gds/{ring.name}.gds", f"load {ring.name}", "select top cell",
        "extract path ext", "extract all", "ext2spice lvs", f"ext2spice -p ext -o ext/{ring.name}.spice",
        "quit -noprompt", ""]))
    (tmp_path / "ext").mkdir()
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), str(extract)],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stderr
    text = (tmp_path / "ext" / f"{ring.name}.spice").read_text()
    lines = [ln for ln in text.replace("\n+", " ").splitlines() if ln.strip() and not ln.startswith("*")]
    assert lines[0].split() == [".subckt", ring.name, ring.port], lines
    assert lines[1:] == [".ends"], lines
