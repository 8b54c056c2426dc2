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
    ("unknown", "names a row the limits do not hold"),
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
