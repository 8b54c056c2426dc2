"""The bandgap's datasheet page (python -m pigment_ring datasheet)."""
import csv
import itertools
import json
import sys
import tomllib
import types
from pathlib import Path

import pytest

import pigment_ring
from pigment_ring import datasheet

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
CONFIG = ROOT / "signoff" / "bandgap.toml"
DESIGN = ROOT / "designs" / "bandgap.toml"
HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
MISSED = {"noise", "mismatch_sigma", "area"}
RECORDS = ("doc/noise/current-split.md", "doc/noise/largest-capacitor.md", "doc/noise/device-sizing.md")


def specs():
    return tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text())["spec"]


def points(spec):
    if spec["name"] == "mismatch_sigma":
        return ["tt, sigma/mean of 40 samples"]
    if "corners" not in spec:
        return ["the bounding box of bandgap"]
    at = spec.get("at", {})
    keys = [k for k in ("temp", "vdd") if k in at]
    combos = itertools.product(*[at[k] if isinstance(at[k], list) else [at[k]] for k in keys])
    settings = [" ".join(f"{k}={v}" for k, v in zip(keys, c)) for c in combos]
    return [f"{c} {s}".strip() for c in spec["corners"] for s in settings]


def figures(spec):
    """Unequal figures a point, within the limit but for the rows of MISSED."""
    wheres = points(spec)
    if spec["name"] in MISSED:
        base = {"noise": 200.0, "mismatch_sigma": 0.0163, "area": 43135.5}[spec["name"]]
        return [(w, base + i) for i, w in enumerate(wheres)]
    if "min" in spec and "max" in spec:
        return [(w, (spec["min"] + spec["max"]) / 2 + 0.01 * i) for i, w in enumerate(wheres)]
    if "max" in spec:
        return [(w, spec["max"] * (0.5 + 0.001 * i)) for i, w in enumerate(wheres)]
    return [(w, spec["min"] * (1.2 + 0.001 * i)) for i, w in enumerate(wheres)]


def make_run(tmp_path, figures_of=None, status=None, drop=(), standing=("noise",)):
    """A run folder with values.csv, table.md and report.json; figures_of and status replace rows' figures and
    signoff's status, drop leaves rows unmeasured, standing names the rows that signoff records as out of reach."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines, table = ["row,where,value,unit,netlist"], list(HEADER)
    for s in specs():
        word = "not measured" if s["name"] in drop else "missed" if s["name"] in MISSED else "met"
        st = (status or {}).get(s["name"], f"{word} (stretch)" if s.get("stretch") else word)
        table.append(f"| {s['about']} | x | 1 | {s['unit']} | tt | 1 | 1 | {st} |")
        if s["name"] in drop:
            continue
        figs = (figures_of or {}).get(s["name"]) or figures(s)
        lines += [f"{s['name']},\"{w}\",{v!r},{s['unit']},layout" for w, v in figs]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "spec" / "table.md").write_text("\n".join(table) + "\n")
    items = [{"name": n, "status": "fail", "text": "275.2 uVrms", "pending": "out of reach", "may_stand": True}
             for n in standing]
    report = {"version": "1.6c", "name": "bandgap", "verdict": "OPEN", "figures": {},
              "checks": {"drc": {"status": "pass", "items": []}, "spec": {"status": "open", "items": items}}}
    (run / "report.json").write_text(json.dumps(report))
    return run


@pytest.fixture(autouse=True)
def stub_plots(monkeypatch):
    fake = types.ModuleType("pigment_ring.datasheet_plots")
    fake.PlotError = type("PlotError", (ValueError,), {})

    def make_plots(run, out, mc):
        (out / "vref_temp.png").write_bytes(b"png")
        return [("vref_temp.png", "Vref against temperature")]
    fake.make_plots = make_plots
    monkeypatch.setitem(sys.modules, "pigment_ring.datasheet_plots", fake)
    monkeypatch.setattr(pigment_ring, "datasheet_plots", fake, raising=False)
    return fake


def generate(tmp_path, run, capsys):
    out = tmp_path / "out"
    code = datasheet.run(run, LIMITS, CONFIG, tmp_path / "no_mc", DESIGN, out, ROOT)
    printed = capsys.readouterr().out
    return code, printed, (out / "bandgap.md").read_text() if code == 0 else ""


def line(page, row):
    """Min, Typ, Max and status of a row of the electrical table."""
    for ln in page.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cells[0] in (row, f"{row} (own)") and len(cells) == 8:
            return cells[2], cells[3], cells[4], cells[7]
    raise AssertionError(f"no line of {row}")


def read_csv(run):
    with (run / "spec" / "values.csv").open(newline="") as f:
        rows = {}
        for r in csv.DictReader(f):
            rows.setdefault(r["row"], {})[r["where"]] = float(r["value"])
    return rows


@pytest.mark.parametrize("row, typical", [("psrr_1khz", "tt temp=27 vdd=1.62"),
                                          ("loop_pm_main", "tt temp=27 vdd=1.62"),
                                          ("supply_current", "tt temp=27 vdd=1.8"),
                                          ("tc_box", "tt vdd=1.8"),
                                          ("line_regulation", "tt temp=27"),
                                          ("noise", "tt temp=27 vdd=1.8")])
def test_every_table_value_is_the_figure_in_values_csv(tmp_path, capsys, row, typical):
    run = make_run(tmp_path)
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    figs = read_csv(run)[row]
    low, typ, high, status = line(page, row)
    assert float(low) == pytest.approx(min(figs.values()), rel=1e-4)
    assert float(typ) == pytest.approx(figs[typical], rel=1e-4)
    assert float(high) == pytest.approx(max(figs.values()), rel=1e-4)
    if row == "noise":
        assert status.startswith("missed, out of reach (records: ")


@pytest.mark.parametrize("row, verdict", [("area", "missed (stretch)"), ("mismatch_sigma", "missed (stretch)")])
def test_a_single_figure_shows_once_under_its_limit(tmp_path, capsys, row, verdict):
    run = make_run(tmp_path)
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    (value,) = read_csv(run)[row].values()
    low, typ, high, got = line(page, row)
    assert (low, typ, got) == ("", "", verdict)
    assert float(high) == pytest.approx(value, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_from_unequal_figures_in_either_order(tmp_path, capsys, order):
    figs = [("ss temp=85 vdd=1.98", 9.5), ("tt temp=27 vdd=1.8", 8.25), ("ff temp=-20 vdd=1.62", 7.125)][::order]
    run = make_run(tmp_path, {"supply_current": figs})
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    assert line(page, "supply_current") == ("7.125", "8.25", "9.5", "met")


@pytest.mark.parametrize("row, value, status", [("supply_current", 10.5, "met"),
                                                ("supply_current", 7.5, "missed"),
                                                ("psrr_1khz", 49.0, "met (stretch)"),
                                                ("psrr_1khz", 55.0, "missed (stretch)"),
                                                ("tc_box", 28.0, "missed on the schematic")])
def test_the_status_is_signoffs_whatever_the_figures(tmp_path, capsys, row, value, status):
    figs = [("tt temp=27 vdd=1.8", value), ("ss temp=-20 vdd=1.98", value + 0.5)]
    run = make_run(tmp_path, {row: figs}, {row: status})
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    assert line(page, row)[3] == status


def test_the_noise_row_out_of_reach_links_its_three_records(tmp_path, capsys):
    run = make_run(tmp_path)
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    status = line(page, "noise")[3]
    links = [part.split(")")[0] for part in status.split("](")[1:]]
    assert status.startswith("missed, out of reach (records: [current-split](")
    assert [(tmp_path / "out" / ln).resolve() for ln in links] == [ROOT / r for r in RECORDS]
    assert "1 of them out of reach" in printed
    spec = next(s for s in datasheet.read_specs(LIMITS, CONFIG)[0] if s.name == "noise")
    judged = datasheet.Judged(spec, [], "missed", spec.records)
    assert datasheet.status_cell(judged, ROOT, ROOT / "doc" / "datasheet") == (
        "missed, out of reach (records: [current-split](../noise/current-split.md), "
        "[largest-capacitor](../noise/largest-capacitor.md), [device-sizing](../noise/device-sizing.md))")


def test_a_missed_row_that_signoff_does_not_record_as_out_of_reach_is_plain_missed(tmp_path, capsys):
    code, printed, page = generate(tmp_path, make_run(tmp_path, standing=()), capsys)
    assert code == 0, printed
    assert line(page, "noise")[3] == "missed"


@pytest.mark.parametrize("standing, status, words", [
    (("noise",), {"noise": "met"}, "as out of reach, but"),
    (("supply_current",), {"supply_current": "missed"}, "the limits name 0 records of it"),
])
def test_out_of_reach_against_the_table_or_the_limits_fails(tmp_path, capsys, standing, status, words):
    code, printed, _ = generate(tmp_path, make_run(tmp_path, status=status, standing=standing), capsys)
    assert code == 1
    assert printed.startswith("datasheet: FAIL report:") and words in printed


def test_a_row_not_measured_shows_no_figure_never_met(tmp_path, capsys):
    run = make_run(tmp_path, drop={"dvbe_slope", "model_vref"})
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    assert line(page, "dvbe_slope") == ("", "", "", "not measured")
    assert line(page, "model_vref") == ("", "", "", "not measured")
    assert "2 not measured" in printed


@pytest.mark.parametrize("status, drop", [({"dvbe_slope": "met"}, {"dvbe_slope"}),
                                          ({"dvbe_slope": "not measured"}, ())])
def test_figures_against_a_status_of_not_measured_fail(tmp_path, capsys, status, drop):
    code, printed, _ = generate(tmp_path, make_run(tmp_path, status=status, drop=drop), capsys)
    assert code == 1
    assert printed.startswith("datasheet: FAIL values:") and "figures of row dvbe_slope" in printed


@pytest.mark.parametrize("case, words", [
    ("absent", "table.md does not exist"),
    ("header", "does not begin with the columns"),
    ("rule", "does not begin with the columns"),
    ("columns", "has 7 columns; allowed: 8"),
    ("stranger", "names a row that neither the limits nor the configuration holds"),
    ("status", "gives row supply_current the status 'passed'"),
    ("stretch", "gives row area the status 'missed'"),
    ("twice", "gives row noise twice"),
    ("lacking", "has no line of the rows ['supply_current']"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, capsys, case, words):
    about = {s["name"]: s["about"] for s in specs()}
    run = make_run(tmp_path, status={"status": {"supply_current": "passed"}, "stretch": {"area": "missed"}}.get(case))
    table = run / "spec" / "table.md"
    lines = table.read_text().splitlines()
    if case == "absent":
        table.unlink()
    elif case == "header":
        table.write_text("\n".join([lines[0].replace("| Worst |", "| Value |")] + lines[1:]) + "\n")
    elif case == "rule":
        table.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    elif case == "columns":
        table.write_text("\n".join(lines + [f"| {about['noise']} | x | 1 | uVrms | tt | 1 | missed |"]) + "\n")
    elif case == "stranger":
        table.write_text("\n".join(lines + ["| a row of another block | x | 1 | u | tt | 1 | 1 | met |"]) + "\n")
    elif case == "twice":
        table.write_text("\n".join(lines + [f"| {about['noise']} | x | 1 | uVrms | tt | 1 | 1 | missed |"]) + "\n")
    elif case == "lacking":
        table.write_text("\n".join(ln for ln in lines if f"| {about['supply_current']} |" not in ln) + "\n")
    code, printed, _ = generate(tmp_path, run, capsys)
    assert code == 1
    assert printed.startswith("datasheet: FAIL table:") and words in printed, printed


def test_the_committed_run_table_reads_whole():
    """doc/datasheet/run/table.md, as signoff wrote it, against the limits and the configuration."""
    status = datasheet.read_table(ROOT / "doc" / "datasheet" / "run" / "table.md",
                                  datasheet.read_specs(LIMITS, CONFIG)[0])
    assert len(status) == len(specs()) and status["noise"] == "missed" and status["area"] == "missed (stretch)"


@pytest.mark.parametrize("case, words", [
    ("values absent", "values.csv does not exist"),
    ("values header", "values.csv does not begin with the header row,where,value,unit"),
    ("values fields", "values.csv line 3 has 3 fields"),
    ("values number", "values.csv line 3: value 'abc' is not a number"),
    ("report absent", "report.json does not exist"),
    ("report json", "report.json is not JSON"),
    ("report checks", "report.json has no field 'checks'"),
    ("report items", "field 'checks.spec.items' is not a list of named items"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, capsys, case, words):
    run = make_run(tmp_path)
    values, report = run / "spec" / "values.csv", run / "report.json"
    lines = values.read_text().splitlines()
    if case == "values absent":
        values.unlink()
    elif case == "values header":
        values.write_text("\n".join(["row,place,value,unit,netlist"] + lines[1:]) + "\n")
    elif case == "values fields":
        values.write_text("\n".join(lines[:2] + ["tc_box,tt vdd=1.8,28.7"] + lines[2:]) + "\n")
    elif case == "values number":
        values.write_text("\n".join(lines[:2] + ["tc_box,tt vdd=1.8,abc,ppm/C,layout"] + lines[2:]) + "\n")
    elif case == "report absent":
        report.unlink()
    elif case == "report json":
        report.write_text("{\"name\": ")
    elif case == "report items":
        report.write_text(json.dumps({"name": "bandgap", "verdict": "OPEN",
                                      "checks": {"spec": {"status": "open", "items": {"noise": "fail"}}}}))
    else:
        report.write_text(json.dumps({"name": "bandgap", "verdict": "OPEN"}))
    code, printed, _ = generate(tmp_path, run, capsys)
    assert code == 1
    assert printed.startswith("datasheet: FAIL") and words in printed


def test_a_plot_error_fails(tmp_path, capsys, stub_plots):
    def broken(run, out, mc):
        raise stub_plots.PlotError(f"{run}/spec/temp/tt_vdd_1.8/curve_vref_temp.txt: does not exist")
    stub_plots.make_plots = broken
    code, printed, _ = generate(tmp_path, make_run(tmp_path), capsys)
    assert code == 1 and "curves:" in printed and "curve_vref_temp.txt" in printed


def test_iptat_logs_and_make_mc_samples_are_read_when_present(tmp_path, capsys):
    run = make_run(tmp_path)
    code, printed, page = generate(tmp_path, run, capsys)
    assert code == 0, printed
    assert "the iptat bench has no row" in page and "make mc was not given" in page
    for where, ua in (("tt_temp_27_vdd_1.8", 0.4236), ("ss_temp_27_vdd_1.62", 0.4101)):
        (run / "spec" / "iptat" / where).mkdir(parents=True)
        (run / "spec" / "iptat" / where / "run.log").write_text(
            f"iptat_ua = {ua}\niptat_m20_ua = 0.358\niptat_85_ua = 0.505\niptat_tc_ppm = 3310.9\n")
    mc_dir = tmp_path / "mc"
    for i in range(1, datasheet.MC_SAMPLES + 1):
        (mc_dir / f"tt_temp_27.0_vdd_1.8_sample_{i}").mkdir(parents=True)
        (mc_dir / f"tt_temp_27.0_vdd_1.8_sample_{i}" / "run.log").write_text(f"vref_mv = {740 + i % 2 * 10}\n")
    out = tmp_path / "out"
    assert datasheet.run(run, LIMITS, CONFIG, mc_dir, DESIGN, out, ROOT) == 0, capsys.readouterr().out
    page = (out / "bandgap.md").read_text()
    assert "| IPTAT at 27 C | 0.4101 | 0.4236 | 0.4236 | uA |" in page
    assert "IPTAT rises faster than PTAT" in page.split("## IPTAT")[1].split("##")[0]
    assert "| models | every simulated figure here is on signoff's libs.tech/combined models" in page
    assert "rise faster with temperature than the model's" in page.split("## Views")[1]
    assert "| 500 | 745.00 | 5.005 | 0.672 % | 500 (100.0 %) |" in page


def test_the_committed_page_gives_the_figures_of_its_run():
    """doc/datasheet/bandgap.md against the run it came from (doc/datasheet/run/values.csv), read here with the csv
    module: a max row, a min row, a stretch row and the noise row."""
    import csv
    root = Path(__file__).resolve().parent.parent
    values = {}
    with (root / "doc" / "datasheet" / "run" / "values.csv").open(newline="") as f:
        for line in csv.DictReader(f):
            values.setdefault(line["row"], []).append(float(line["value"]))
    page = (root / "doc" / "datasheet" / "bandgap.md").read_text().splitlines()
    for name, kind in (("supply_current", "max"), ("psrr_1khz", "min"), ("area", "max"), ("noise", "max")):
        line = next(ln for ln in page if ln.startswith(f"| {name} |"))
        shown = [float(c) for c in line.split("|")[3:6] if c.strip()]
        want = max(values[name]) if kind == "max" else min(values[name])
        assert any(abs(v - want) <= 5e-5 * abs(want) for v in shown), (name, shown, want)
    assert "missed, out of reach" in next(ln for ln in page if ln.startswith("| noise |"))


# ---- a point's settings ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("where,keys", [
    ("tt temp=-20 toff=5u vdd=1.62", {"temp": -20.0, "toff": 5e-6, "vdd": 1.62}),
    ("ss_rc_high temp=27 toff=20U vdd=1.8", {"temp": 27.0, "toff": 20e-6, "vdd": 1.8}),
    ("ff cload=1.5meg rload=2k", {"cload": 1.5e6, "rload": 2e3}),
    ("fs temp=85 vdd=1.98", {"temp": 85.0, "vdd": 1.98}),
])
def test_a_points_settings_take_spice_scales(where, keys):
    corner, got = datasheet.point(where)
    assert corner == where.split()[0]
    assert got == pytest.approx(keys, rel=1e-12)


@pytest.mark.parametrize("value", ["5x", "u5", "5uu", "", "1e"])
def test_a_garbled_setting_fails(value):
    with pytest.raises(datasheet.DatasheetError, match=rf"toff = '{value}' is not a number"):
        datasheet.point(f"tt temp=27 toff={value} vdd=1.8")


def test_the_typical_figure_of_a_row_with_a_third_setting_is_at_27_c_and_1_8_v():
    """Two tt figures of a restart row at -20 and 27 C: the one at 27 C, nearer tt's 27 C, is typical, in either
    order."""
    rows = [datasheet.Row("tt temp=-20 toff=5u vdd=1.8", 30.0, "us"),
            datasheet.Row("tt temp=27 toff=5u vdd=1.8", 20.0, "us")]
    for order in (rows, rows[::-1]):
        assert datasheet.typical(order).value == 20.0


# ---- make restart's runs ---------------------------------------------------------------------------------------

def write_restart(folder: Path, bench: str, point: str, settle: float, after: float, cold: float) -> None:
    run = folder / "x" / "spec" / bench / point
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text(f"settle_us = {settle}\novershoot_pct = {after}\ncold_overshoot_pct = {cold}\n"
                                       f"vref_final_mv = 741.9\n")


def test_restart_without_make_restarts_runs_says_so(tmp_path):
    text = "\n".join(datasheet.restart(tmp_path / "absent"))
    assert "make restart was not given" in text


@pytest.mark.parametrize("first", [0, 1])
def test_restart_takes_each_figures_greatest_in_either_order(tmp_path, first):
    """Two points, each the greatest of one figure and the least of the others, written in either order."""
    points = [("ss_temp_-20_toff_5u_vdd_1.62", 28.5, 0.0, 0.1), ("ff_temp_85_toff_5u_vdd_1.98", 17.5, 26.4, 35.8)]
    for bench in ("restart_1us", "restart_1ms"):
        for point, settle, after, cold in (points if first == 0 else points[::-1]):
            write_restart(tmp_path, bench, point, settle, after, cold)
    lines = datasheet.restart(tmp_path)
    row = next(ln for ln in lines if ln.startswith("| restart_1us "))
    assert row == ("| restart_1us (back in 1 us) | 2 | 28.5 (ss temp=-20 toff=5u vdd=1.62) | 26.4 (ff temp=85 toff=5u "
                   "vdd=1.98) | 35.8 (ff temp=85 toff=5u vdd=1.98) |")


def test_restart_log_without_a_figure_fails(tmp_path):
    write_restart(tmp_path, "restart_1us", "tt_temp_27_toff_5u_vdd_1.8", 20.0, 1.0, 2.0)
    write_restart(tmp_path, "restart_1ms", "tt_temp_27_toff_5u_vdd_1.8", 0.0, 0.0, 2.0)
    log = tmp_path / "x" / "spec" / "restart_1ms" / "tt_temp_27_toff_5u_vdd_1.8" / "run.log"
    log.write_text("settle_us = 0\novershoot_pct = 0\n")
    with pytest.raises(datasheet.DatasheetError, match="cold_overshoot_pct"):
        datasheet.restart(tmp_path)


def test_restart_folder_without_one_bench_fails(tmp_path):
    write_restart(tmp_path, "restart_1us", "tt_temp_27_toff_5u_vdd_1.8", 20.0, 1.0, 2.0)
    with pytest.raises(datasheet.DatasheetError, match="holds no run of restart_1ms"):
        datasheet.restart(tmp_path)
