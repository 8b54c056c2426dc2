"""The spec table's rows against signoff/pending (python -m pigment_ring spec-table)."""
import tomllib
from pathlib import Path

import pytest

from pigment_ring import spec_table

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]


def specs():
    return tomllib.loads(LIMITS.read_text())["spec"]


def table(tmp_path, status=None, drop=None, extra=()):
    lines = list(HEADER)
    for s in specs():
        if s["name"] == drop:
            continue
        st = (status or {}).get(s["name"], "met (stretch)" if s.get("stretch") else "met")
        lines.append(f"| {s['about']} | at most 1 | 1.0 | u | tt | 1.0 | 1.0 | {st} |")
    lines += list(extra)
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{r}    not met by the design yet\n" for r in rows))
    return path


def test_every_row_met_passes(tmp_path, capsys):
    assert spec_table.run(table(tmp_path), LIMITS, pending(tmp_path)) == 0
    out = capsys.readouterr().out
    assert f"spec-table: {len(specs())} rows, 0 missed and not pending" in out
    assert "spec-table: PASS settle_ramp_1ms: met, worst 1.0 u at tt" in out


def test_a_binding_row_missed_fails_unless_pending(tmp_path, capsys):
    missed = table(tmp_path, {"settle_ramp_1ms": "missed"})
    assert spec_table.run(missed, LIMITS, pending(tmp_path)) == 1
    assert "spec-table: FAIL settle_ramp_1ms: missed" in capsys.readouterr().out
    assert spec_table.run(missed, LIMITS, pending(tmp_path, "bandgap:spec:settle_ramp_1ms")) == 0
    assert "spec-table: OPEN settle_ramp_1ms: missed" in capsys.readouterr().out
    # a pending row of another row or another configuration covers nothing; NAME:spec:* and NAME:spec cover all
    assert spec_table.run(missed, LIMITS, pending(tmp_path, "bandgap:spec:settle_ramp_1us")) == 1
    assert spec_table.run(missed, LIMITS, pending(tmp_path, "pierce:spec:settle_ramp_1ms")) == 1
    assert spec_table.run(missed, LIMITS, pending(tmp_path, "bandgap:spec:*")) == 0
    assert spec_table.run(missed, LIMITS, pending(tmp_path, "bandgap:spec")) == 0


def test_a_stretch_row_missed_is_printed_and_gates_nothing(tmp_path, capsys):
    path = table(tmp_path, {"area": "missed (stretch)"})
    assert spec_table.run(path, LIMITS, pending(tmp_path)) == 0
    assert "spec-table: NOTE area: missed (stretch)" in capsys.readouterr().out


@pytest.mark.parametrize("case, words", [
    ("missing", "does not exist"),
    ("header", "does not begin with the columns"),
    ("columns", "has 7 columns; allowed: 8"),
    ("unknown", "names a row that neither the limits nor the configuration holds"),
    ("status", "has status 'passed'; allowed"),
    ("lacking", "lacks rows ['noise']"),
    ("twice", "repeats rows ['noise']"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, capsys, case, words):
    about = next(s["about"] for s in specs() if s["name"] == "noise")
    if case == "missing":
        path = tmp_path / "none.md"
    elif case == "header":
        path = table(tmp_path)
        path.write_text(path.read_text().replace("| Worst |", "| Value |"))
    elif case == "columns":
        path = table(tmp_path, extra=[f"| {about} | at most 1 | 1.0 | u | tt | 1.0 | met |"])
    elif case == "unknown":
        path = table(tmp_path, extra=["| a row of another block | at most 1 | 1.0 | u | tt | 1.0 | 1.0 | met |"])
    elif case == "status":
        path = table(tmp_path, {"noise": "passed"})
    elif case == "lacking":
        path = table(tmp_path, drop="noise")
    else:
        path = table(tmp_path, extra=[f"| {about} | at most 1 | 1.0 | u | tt | 1.0 | 1.0 | met |"])
    assert spec_table.run(path, LIMITS, pending(tmp_path)) == 1
    out = capsys.readouterr().out
    assert out.startswith("spec-table: FAIL table:") and words in out, out


def test_missing_or_garbled_limits_and_pending_fail(tmp_path, capsys):
    path = table(tmp_path)
    assert spec_table.run(path, tmp_path / "none.limits.toml", pending(tmp_path)) == 1
    garbled = tmp_path / "bad.limits.toml"
    garbled.write_text("[[spec]\nname = \n")
    assert spec_table.run(path, garbled, pending(tmp_path)) == 1
    empty = tmp_path / "empty.limits.toml"
    empty.write_text('kind = "analog"\n')
    assert spec_table.run(path, empty, pending(tmp_path)) == 1
    assert spec_table.run(path, LIMITS, tmp_path / "no_pending") == 1
    out = capsys.readouterr().out
    assert out.count("spec-table: FAIL") == 4


OWN = '[[spec]]\nname = "loop_pm_main"\nfigure = "loop.pm_main_deg"\nmin = 45\nabout = "phase margin of the main loop"\n'
OWN_LINE = "| phase margin of the main loop | at least 45 | {w} | deg | sf | {w} | 60 | {st} |"


def config(tmp_path, text=OWN):
    path = tmp_path / "bandgap.toml"
    path.write_text('include = "signoff/bandgap.limits.toml"\n' + text)
    return path


def test_a_row_of_the_configuration_is_read_with_the_locked_rows(tmp_path, capsys):
    t = table(tmp_path, extra=[OWN_LINE.format(w=57.5, st="met")])
    assert spec_table.run(t, LIMITS, pending(tmp_path), config(tmp_path)) == 0
    assert "spec-table: PASS loop_pm_main: met, worst 57.5 deg at sf" in capsys.readouterr().out
    assert spec_table.run(t, LIMITS, pending(tmp_path)) == 1
    assert "neither the limits nor the configuration" in capsys.readouterr().out


def test_a_missed_row_of_the_configuration_fails_unless_pending(tmp_path):
    t = table(tmp_path, extra=[OWN_LINE.format(w=44.9, st="missed")])
    assert spec_table.run(t, LIMITS, pending(tmp_path), config(tmp_path)) == 1
    assert spec_table.run(t, LIMITS, pending(tmp_path, "bandgap:spec:loop_pm_main"), config(tmp_path)) == 0


def test_a_configuration_row_that_the_table_lacks_fails(tmp_path, capsys):
    assert spec_table.run(table(tmp_path), LIMITS, pending(tmp_path), config(tmp_path)) == 1
    assert "lacks rows ['loop_pm_main']" in capsys.readouterr().out


@pytest.mark.parametrize("text,message", [(None, "does not exist"), ("[[spec]\nname = 1\n", "is not TOML"),
                                          ('[[spec]]\nname = "x"\n', "no name or no about")])
def test_a_missing_or_garbled_configuration_fails(tmp_path, capsys, text, message):
    path = tmp_path / "none.toml" if text is None else config(tmp_path, text)
    assert spec_table.run(table(tmp_path), LIMITS, pending(tmp_path), path) == 1
    assert message in capsys.readouterr().out


def test_a_configuration_that_repeats_a_locked_row_fails(tmp_path, capsys):
    locked = specs()[0]
    text = f'[[spec]]\nname = "again"\nabout = "{locked["about"]}"\n'
    assert spec_table.run(table(tmp_path), LIMITS, pending(tmp_path), config(tmp_path, text)) == 1
    assert "repeats the locked rows" in capsys.readouterr().out


def test_the_projects_configuration_holds_the_loop_rows():
    rows = spec_table.all_rows(LIMITS, ROOT / "signoff" / "bandgap.toml")
    assert {"loop_pm_main", "loop_gm_main", "loop_pm_ptat", "loop_gm_ptat"} <= set(rows.values())
