"""Command line of pigment_ring."""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from . import designs, magic

VIEW_DIRS = ("netlists", "tcl", "mag", "gds", "lef")


def views(root: Path, design_dir: Path, build: Path, workers: int | None) -> int:
    start = time.time()
    try:
        cells = designs.load_all(design_dir)
    except ValueError as err:
        print(f"views: FAIL {err}")
        return 1
    if not cells:
        print(f"views: FAIL no cells in {design_dir}/*.toml")
        return 1
    for d in VIEW_DIRS:
        shutil.rmtree(build / d, ignore_errors=True)
        (build / d).mkdir(parents=True)
    shutil.rmtree(build / "runs" / "views", ignore_errors=True)
    jobs = []
    for cell in cells:
        (build / "netlists" / f"{cell.name}.spice").write_text(cell.netlist())
        if not getattr(cell, "drawn", True):
            continue        # a block whose layout is not drawn yet: its netlist only
        tcl = build / "tcl" / f"{cell.name}.tcl"
        tcl.write_text(cell.tcl())
        outputs = [build / "gds" / f"{cell.name}.gds", build / "mag" / f"{cell.name}.mag"]
        if getattr(cell, "lef", False):
            outputs.append(build / "lef" / f"{cell.name}.lef")
        jobs.append(magic.Job(cell.name, tcl, [o.relative_to(root) if o.is_absolute() else o for o in outputs],
                              [c.name for c in getattr(cell, "children", [])]))
    try:
        findings = magic.run_jobs(jobs, root, build / "runs" / "views", workers)
    except magic.MagicError as err:
        findings = [str(err)]
    for f in findings:
        print(f"views: FAIL {f}")
    took = time.time() - start
    print(f"views: {len(cells)} cells, {len(findings)} findings, {took:.1f} s wall")
    return 1 if findings else 0


def check_geometry(gds_dir: Path, design_dir: Path, signoff_dir: Path) -> int:
    from .checks import geometry
    try:
        cells = designs.load_all(design_dir)
    except ValueError as err:
        print(f"check-geometry: FAIL {err}")
        return 1
    lines, findings = geometry.run(gds_dir, cells, signoff_dir, signoff_dir / "pending")
    for line in lines:
        print(line)
    return 1 if findings else 0


def size(root: Path, design: Path, run_dir: Path, write: bool) -> int:
    from . import sizing
    try:
        report = sizing.size(root, design, run_dir, workers=min(6, os.cpu_count() or 1), write=write)
    except sizing.SizingError as err:
        print(f"size: FAIL {err}")
        return 1
    for line in report.lines:
        print(line)
    if report.refused:
        print(f"size: REFUSED {report.refused}")
        return 1
    return 0


def tc_kit_lib(root: Path, design: Path, run_dir: Path) -> int:
    from . import sizing
    try:
        lines = sizing.kit_library_tc(root, design, run_dir, workers=min(6, os.cpu_count() or 1))
    except sizing.SizingError as err:
        print(f"tc-kit-lib: FAIL {err}")
        return 1
    for line in lines:
        print(line)
    return 0


def picture(cell: str, gds_dir: Path, out: Path | None, width_px: int) -> int:
    from . import picture as picture_mod
    out = out or Path("build") / "pictures" / f"{cell}.png"
    try:
        w, h = picture_mod.picture(cell, gds_dir / f"{cell}.gds", out, width_px)
    except picture_mod.PictureError as err:
        print(f"picture: FAIL {err}")
        return 1
    print(f"picture: {out} ({w} x {h} px)")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pigment_ring")
    sub = parser.add_subparsers(dest="command", required=True)
    v = sub.add_parser("views", help="render every netlist and draw every cell of designs/*.toml")
    v.add_argument("--designs", default="designs")
    v.add_argument("--build", default="build")
    v.add_argument("--jobs", type=int, default=None, help="Magic processes at once (default: cores)")
    g = sub.add_parser("check-geometry", help="rings, dummies and centroids in each cell's GDS")
    g.add_argument("gds_dir", nargs="?", default="build/gds")
    g.add_argument("--designs", default="designs")
    g.add_argument("--signoff", default="signoff")
    s = sub.add_parser("size", help="the bandgap's k and N sizing: resistor counts into designs/bandgap.toml")
    s.add_argument("--design", default="designs/bandgap.toml")
    s.add_argument("--run-dir", default="build/size")
    s.add_argument("--dry-run", action="store_true", help="print the figures, write nothing")
    k = sub.add_parser("tc-kit-lib", help="the bandgap's box TC on the kit's sky130.lib.spice at every corner and "
                                           "VDD of tc_box (stand-in of own:res-xhigh-po-tc)")
    k.add_argument("--design", default="designs/bandgap.toml")
    k.add_argument("--run-dir", default="build/tc-kit-lib")
    w = sub.add_parser("wiring", help="wiring R and C of named nets in an extracted netlist (pex, rc)")
    w.add_argument("netlist")
    w.add_argument("nets", nargs="+")
    p = sub.add_parser("picture", help="a PNG of build/gds/CELL.gds with the kit's layer properties (sky130A.lyp)")
    p.add_argument("cell")
    p.add_argument("--out", default=None, help="PNG to write (default build/pictures/CELL.png)")
    p.add_argument("--width", type=int, default=1600, help="PNG width in px, 200..8000 (height from the aspect)")
    p.add_argument("--gds-dir", default="build/gds")
    m = sub.add_parser("mc", help="mean, sigma and the 720..780 mV fraction of Vref over a signoff dc run's samples")
    m.add_argument("folder", nargs="?", default="build/mc/spec/dc")
    m.add_argument("--samples", type=int, default=500, help="the sample count the run must hold")
    va = sub.add_parser("veriloga", help="views/bandgap.va from a signoff run's values.csv and make veriloga's runs")
    va.add_argument("--runs", default="build/veriloga")
    va.add_argument("--values", default="build/signoff/bandgap/spec/values.csv")
    va.add_argument("--out", default="views/bandgap.va")
    d = sub.add_parser("datasheet", help="doc/datasheet/bandgap.md from a signoff run of the bandgap, its limits, "
                                         "make mc's samples and the curves")
    d.add_argument("--run", default="build/signoff/bandgap", help="the signoff run folder")
    d.add_argument("--limits", default="signoff/bandgap.limits.toml")
    d.add_argument("--config", default="signoff/bandgap.toml", help="the configuration, for its own rows")
    d.add_argument("--mc", default="build/mc/spec/dc", help="make mc's samples (the page says when absent)")
    d.add_argument("--design", default="designs/bandgap.toml")
    d.add_argument("--out", default="doc/datasheet")
    d.add_argument("--run-commit", default=None, help="the commit whose tree the run was made from, when not this one")
    d.add_argument("--iptat", default=None, help="the iptat bench's run folders (default: the run's spec/iptat)")
    d.add_argument("--restart", default="build/restart", help="make restart's runs (the page says when absent)")
    args = parser.parse_args(argv)
    if args.command == "datasheet":
        from . import datasheet
        return datasheet.run(Path(args.run), Path(args.limits), Path(args.config), Path(args.mc),
                             Path(args.design), Path(args.out), run_commit=args.run_commit,
                             iptat_dir=Path(args.iptat) if args.iptat else None, restart_dir=Path(args.restart))
    if args.command == "veriloga":
        from . import veriloga
        return veriloga.run(Path(args.runs), Path(args.values), Path(args.out))
    if args.command == "mc":
        from . import mc
        return mc.run(Path(args.folder), args.samples)
    if args.command == "wiring":
        from . import wiring
        return wiring.main(Path(args.netlist), args.nets)
    if args.command == "picture":
        return picture(args.cell, Path(args.gds_dir), Path(args.out) if args.out else None, args.width)
    if args.command == "tc-kit-lib":
        return tc_kit_lib(Path("."), Path(args.design), Path(args.run_dir))
    if args.command == "size":
        return size(Path("."), Path(args.design), Path(args.run_dir), not args.dry_run)
    if args.command == "check-geometry":
        return check_geometry(Path(args.gds_dir), Path(args.designs), Path(args.signoff))
    if args.command == "views":
        return views(Path("."), Path(args.designs), Path(args.build), args.jobs)
    return 2


if __name__ == "__main__":
    sys.exit(main())
