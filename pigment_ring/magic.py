"""Magic 8.3 Tcl writing and the batch runner of `make views`."""
from __future__ import annotations

import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

END_MARKER = "pigment_ring: cell written"
ERROR_WORDS = re.compile(r"error|warning", re.IGNORECASE)


class MagicError(RuntimeError):
    """A Magic run that failed, with the cell and the lines that show why."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set: the kit's sky130A.tcl and magicrc are found through it")
    return Path(root)


def kit_tcl() -> Path:
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tcl"
    if not path.is_file():
        raise MagicError(f"the kit's device generator file is missing: {path}")
    return path


def magicrc() -> Path:
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's magicrc is missing: {path}")
    return path


def _tcl_list(text: str) -> list[str]:
    """Split a flat Tcl list whose elements may be brace-quoted (one level is enough for the defaults)."""
    items, i = [], 0
    while i < len(text):
        c = text[i]
        if c.isspace() or c == "\\":
            i += 1
        elif c == "{":
            depth, j = 1, i + 1
            while depth:
                if j >= len(text):
                    raise ValueError("unbalanced braces in a Tcl list")
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            items.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < len(text) and not text[j].isspace():
                j += 1
            items.append(text[i:j])
            i = j
    return items


def generator_defaults(device: str, tcl_text: str | None = None) -> dict[str, str]:
    """The default parameter dictionary of the kit's generator for `device`, read from sky130A.tcl now."""
    text = kit_tcl().read_text() if tcl_text is None else tcl_text
    m = re.search(r"proc sky130::%s_defaults \{\} \{\s*return \{(.*?)\}\s*\}" % re.escape(device), text, re.S)
    if not m:
        raise ValueError(f"device: {device!r} has no generator defaults in the kit's sky130A.tcl")
    items = _tcl_list(m.group(1))
    if len(items) % 2:
        raise ValueError(f"device: the generator defaults of {device!r} are not key/value pairs")
    return dict(zip(items[0::2], items[1::2]))


def um(x: float) -> str:
    """A length for a Magic command, in microns, on the 5 nm grid."""
    nm = round(x * 1000)
    if nm % 5:
        raise ValueError(f"length {x} um is off the 5 nm manufacturing grid")
    return f"{nm / 1000:.3f}um"


def box(x1: float, y1: float, x2: float, y2: float) -> str:
    return f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}"


def snap(x: float) -> float:
    """The nearest point of the 5 nm manufacturing grid."""
    return round(round(x / 0.005) * 0.005, 3)


def port_labels(ports: list[str], pins: dict, label_x: dict[str, float] | None = None) -> list[str]:
    """Tcl lines that label each port on its pin in the top cell, numbered in the subcircuit's order: a label
    box 0.2 um wide across the pin (layer, rectangle) at the middle of the pin, or at label_x[port]."""
    lines = ["# ports, labelled on metal in the top cell, in the subcircuit's order"]
    for index, port in enumerate(ports, start=1):
        layer, (x1, y1, x2, y2) = pins[port]
        xm = snap((label_x or {}).get(port, (x1 + x2) / 2))
        lines += [box(round(xm - 0.1, 3), y1, round(xm + 0.1, 3), y2), f"label {port} c {layer}",
                  f"port make {index}"]
    return lines


def script(cell: str, body: list[str], gds_dir: str = "build/gds", mag_dir: str = "build/mag",
           read_paths: tuple[str, ...] = (), children: tuple[str, ...] = (), lef_dir: str | None = None) -> str:
    """A whole Magic batch script: the body inside `catch`, then save, GDS and the end marker. The generator cells
    that the body made are renamed CELL__NAME (the generator names a cell by its parameters, so two cells of one
    block would otherwise hold two cells of one name) and saved in MAG_DIR/CELL.cells/, so that a block can place
    the cell from its .mag: `children` names the cells a block places, whose folders it reads. With lef_dir, Magic
    also writes the cell's LEF there (`lef write -hide`: the pins, and one obstruction over the rest)."""
    lines = [
        f"# Magic 8.3 batch script for cell {cell}, written by pigment_ring (python -m pigment_ring views).",
        "drc off",
    ]
    lines += [f"addpath {p}" for p in read_paths]
    if children:
        lines += [f"addpath {mag_dir}"] + [f"addpath {mag_dir}/{c}.cells" for c in children]
    lines += [
        "if {[catch {",
        f"load {cell} -silent",
        *body,
        "select top cell",
        f"gds write {gds_dir}/{cell}.gds",
        f"file mkdir {mag_dir}/{cell}.cells",
        "set made {}",
        "foreach c [cellname list allcells] {",
        f'    if {{$c ne "{cell}" && $c ne "(UNNAMED)" && [cellname list filepath $c] eq "default"}} {{',
        f"        cellname rename $c {cell}__$c",
        f"        cellname filepath {cell}__$c {mag_dir}/{cell}.cells",
        f"        lappend made {cell}__$c",
        "    }",
        "}",
        # rename every child before writing any: a rename after a write in the same second leaves the top cell's
        # stamp stale
        "foreach c $made {",
        "    writeall force $c",
        "}",
        *([f"file mkdir {lef_dir}", f"lef write {lef_dir}/{cell}.lef -hide"] if lef_dir else []),
        f"save {mag_dir}/{cell}.mag",
        "} err]} {",
        '    puts stderr "Tcl error: $err"',
        "    exit 3",
        "}",
        f'puts "{END_MARKER}: {cell}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Job:
    cell: str
    tcl: Path
    outputs: list[Path]
    children: list[str] = field(default_factory=list)


def _limit_files():
    # Cap open files at 1024: Magic then drops its one start-up warning (RLIMIT_NOFILE), so every warning left counts
    resource.setrlimit(resource.RLIMIT_NOFILE, (1024, 1024))


def run_one(job: Job, root: Path, run_dir: Path) -> list[str]:
    """Run Magic on one script; return the list of findings (empty when the cell was written cleanly)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    start = time.time()
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(job.tcl.resolve())]
    try:
        proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True,
                              preexec_fn=_limit_files, stdin=subprocess.DEVNULL,
                              env={**os.environ, "PIGMENT_RUN_DIR": str(run_dir)})
    except FileNotFoundError:
        return [f"{job.cell}: magic is not on PATH"]
    (run_dir / "magic.stdout").write_text(proc.stdout)
    (run_dir / "magic.stderr").write_text(proc.stderr)
    # Fail on any stderr line: the kit's generators clamp an out-of-range size with only a stderr line and exit 0
    findings = [f"{job.cell}: stderr: {line}" for line in proc.stderr.splitlines() if line.strip()]
    findings += [f"{job.cell}: stdout: {line}" for line in proc.stdout.splitlines() if ERROR_WORDS.search(line)]
    if proc.returncode != 0:
        findings.append(f"{job.cell}: magic exited with {proc.returncode}")
    if f"{END_MARKER}: {job.cell}" not in proc.stdout:
        findings.append(f"{job.cell}: the script did not reach its end marker")
    for out in job.outputs:
        path = root / out
        if not path.is_file() or path.stat().st_size == 0:
            findings.append(f"{job.cell}: {out} was not written")
        elif path.stat().st_mtime < start - 1:
            findings.append(f"{job.cell}: {out} is older than this run (stale output)")
    return findings


def run_jobs(jobs: list[Job], root: Path, run_root: Path, workers: int | None = None) -> list[str]:
    """Run every job, children first, as many at once as cores; return all findings."""
    workers = workers or os.cpu_count() or 1
    by_cell = {j.cell: j for j in jobs}
    for j in jobs:
        for c in j.children:
            if c not in by_cell:
                raise MagicError(f"{j.cell}: child cell {c} has no job")
    done: set[str] = set()
    findings: list[str] = []
    pending = list(jobs)
    while pending:
        ready = [j for j in pending if all(c in done for c in j.children)]
        if not ready:
            raise MagicError("cells place each other in a loop: " + ", ".join(j.cell for j in pending))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda j: run_one(j, root, run_root / j.cell), ready))
        for j, f in zip(ready, results):
            findings += f
            done.add(j.cell)
        pending = [j for j in pending if j.cell not in done]
        if findings:
            break
    return findings
