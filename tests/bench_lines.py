"""Running a bench's own arithmetic on made-up circuits: the lines between '* TAG: begin' and '* TAG: end' of a
deck, and an ngspice batch run that returns the figures printed as `name = number` (a run that errors, or prints
no figure, raises)."""
import os
import re
import subprocess
from pathlib import Path

from pigment_ring.spice import bench_text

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

SIGNOFF_SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nset num_threads=1\n"   # what signoff's runs set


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


# ---- run benches on a stand-in ---------------------------------------------------------------------------------

STAND_IN = """.subckt bandgap vdd vss vref iptat vbiasu vbiasl
BAT at vss v = (abs(v(vdd) - {vdd_at}) < 0.005) * ((abs(temper - {t_at}) < 0.5) + ({t_at} > 999))
BCORE core vss v = 0.76 + 0.001 * v(vy) + {jump} * v(at)
VNUDGE core core2 0
RREF core2 vref 100k
RBU vbiasu vss 1meg
RBL vbiasl vss 1meg
RIP vdd iptat 1meg
BTOP top vss v = {vtop} * v(at)
DY vy top dstand
CY vy vss 1u
.model dstand d is=1e-30
""" + "".join(f"R{n.upper()} {n} vss 1meg\n" for n in (
    "va", "vb", "ve2", "ve3", "gp", "xp", "xm", "su", "sd", "tail", "nbias", "pa", "pb", "pc", "st", "tp")) + """.ends bandgap
.subckt bandgap_res r1_1 r1_2 r2_1 r2_2 r3_1 r3_2 r4a_1 r4a_2 r4b_1 r4b_2 r5_1 r5_2 sub
""" + "".join(f"R{r} {r.lower()}_1 {r.lower()}_2 100k\n" for r in ("R1", "R2", "R3", "R4A", "R4B", "R5")) + """.ends
"""
STAND_IN_LOAD = """.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
RDS d s 100k
.ends
"""


def stand_in_deck(deck: Path, vdd: float, vtop: float, vdd_at: float, t_at: float | None = None,
                  temp: float = 27, jump: float = 0.0) -> str:
    """The bench on a stand-in of the bandgap at `temp` (vdd: the rows' parameter; the line bench sweeps its own).
    The stand-in holds every net of the walk inside the rails but vy, which sits behind a reverse-biased diode from
    a source at vtop while VDD is within 5 mV of vdd_at and, if t_at is given, the temperature within 0.5 C of it
    (0 V elsewhere): with only gmin across the diode against the benches' rshunt of 1 pS to ground, vy = vtop / 2
    at ngspice's gmin of 1e-12 S. Vref = 0.76 V + vy / 1000 behind 100 kOhm, plus `jump` at the same point, so a
    figure shows which point it was read on. Resistors stand in for the string's replica and the NMOS load, so the
    run needs no model library."""
    root = Path(__file__).resolve().parent.parent
    return "\n".join([f"* {deck.name} on a stand-in block", f".temp {temp!r}",
                      f".param vdd={vdd!r} vtop={vtop!r} vdd_at={vdd_at!r} t_at={1e4 if t_at is None else t_at!r} jump={jump!r}",
                      STAND_IN, STAND_IN_LOAD, bench_text(root, deck)])


def run_on_stand_in(folder: Path, deck: Path, vdd: float, vtop: float, vdd_at: float, t_at: float | None = None,
                    temp: float = 27, jump: float = 0.0) -> dict[str, float]:
    return printed(run_model_deck(folder, stand_in_deck(deck, vdd, vtop, vdd_at, t_at, temp, jump)))
