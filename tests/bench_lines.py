"""Running a bench's own arithmetic on made-up circuits: the lines between '* TAG: begin' and '* TAG: end' of a
deck, and an ngspice batch run that returns the figures printed as `name = number` (a run that errors, or prints
no figure, raises)."""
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
