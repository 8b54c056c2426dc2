"""Running a bench's own arithmetic on made-up circuits: the lines between '* TAG: begin' and '* TAG: end' of a
deck, and an ngspice batch run that returns the figures printed as `name = number` (a run that errors, or prints
no figure, raises)."""
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def marked_lines(deck: Path, tag: str) -> list[str]:
    text = deck.read_text().splitlines()
    begin = [i for i, ln in enumerate(text) if ln.startswith(f"* {tag}: begin")]
    end = [i for i, ln in enumerate(text) if ln.startswith(f"* {tag}: end")]
    assert len(begin) == 1 and len(end) == 1 and begin[0] < end[0], f"{deck.name} lost its {tag} markers"
    return text[begin[0] + 1:end[0]]


def run_ngspice(tmp_path: Path, lines: list[str], name: str = "bench_lines.sp") -> dict[str, float]:
    deck = tmp_path / name
    deck.write_text("\n".join(lines) + "\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    if proc.returncode != 0 or not figures or re.search(r"^Error", proc.stdout + proc.stderr, re.M):
        raise RuntimeError(f"the bench's lines did not run: {proc.stdout[-800:]} {proc.stderr[-800:]}")
    return figures


# ---- decks on the kit's models ---------------------------------------------------------------------------------

SIGNOFF_SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"   # what signoff's runs set


def combined_lib() -> str:
    """signoff's model set: the kit's libs.tech/combined sky130.lib.spice (sections tt, ss, ff, sf, fs)."""
    return str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")


def run_model_deck(folder: Path, text: str, name: str = "run.sp") -> str:
    """One deck in `folder` with signoff's ngspice settings; its stdout. A non-zero exit or an error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SIGNOFF_SPICEINIT)
    (folder / name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or re.search(r"^\s*Error", proc.stdout + proc.stderr, re.M):
        raise RuntimeError(f"ngspice failed on {folder / name}: {proc.stdout[-1500:]} {proc.stderr[-800:]}")
    return proc.stdout


def printed(stdout: str) -> dict[str, float]:
    """Every `name = number` line of a run (names may hold dots and brackets, as ngspice prints plot.vector[i])."""
    return {k: float(v) for k, v in re.findall(r"^([\w.\[\]]+) = ([-+0-9.eE]+)$", stdout, re.M)}
