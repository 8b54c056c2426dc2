"""benches/bandgap/mismatch_table.py, the sigma table of Vref's mismatch by source (doc/bandgap.md), on made-up
run logs: hand sigmas, and a missing, garbled or short input, which must fail."""
import importlib.util
import statistics

import pytest


@pytest.fixture
def table_module(root):
    spec = importlib.util.spec_from_file_location("mismatch_table", root / "benches" / "bandgap" / "mismatch_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_samples(folder, samples, log="run.log"):
    for i, s in enumerate(samples, start=1):
        d = folder / f"tt_sample_{i}"
        d.mkdir(parents=True)
        d.joinpath(log).write_text("Circuit: bandgap mismatch deck\n" + "".join(
            f"{k} = {v:.10e}\n" for k, v in s.items()) + "Note: Simulation executed from .control section\n")


SAMPLES = [dict(vref_mv=750.0, vos_uv=100.0, vos_part_pct=-0.1, mirror_part_pct=0.2),
           dict(vref_mv=760.0, vos_uv=-300.0, vos_part_pct=0.3, mirror_part_pct=0.5),
           dict(vref_mv=740.0, vos_uv=200.0, vos_part_pct=-0.2, mirror_part_pct=-0.9)]


def test_sigmas_against_hand(table_module, tmp_path):
    write_samples(tmp_path, SAMPLES)
    lines = table_module.table([table_module.read_sample(p) for p in sorted(tmp_path.glob("*/run.log"))])
    total = [(v / 750.0 - 1) * 100 for v in (750.0, 760.0, 740.0)]           # mean 750 mV
    rest = [t - o - m for t, o, m in zip(total, (-0.1, 0.3, -0.2), (0.2, 0.5, -0.9))]
    assert lines[0] == "3 samples, mean Vref 750.00 mV"
    assert f"| {statistics.stdev((-0.1, 0.3, -0.2)):.3f} |" in lines[3] and "(sigma 265 uV" in lines[3]
    assert f"| {statistics.stdev((0.2, 0.5, -0.9)):.3f} |" in lines[4]
    assert f"| {statistics.stdev(rest):.3f} |" in lines[5]
    assert f"| {statistics.stdev(total):.3f} | 0.90 | over |" in lines[6]


def test_missing_folder_fails(table_module, tmp_path):
    assert table_module.main([str(tmp_path / "nowhere")]) == 1


def test_a_sample_without_its_figures_fails(table_module, tmp_path):
    write_samples(tmp_path, [SAMPLES[0], {k: v for k, v in SAMPLES[1].items() if k != "mirror_part_pct"}])
    assert table_module.main([str(tmp_path)]) == 1


def test_a_garbled_figure_fails(table_module, tmp_path):
    write_samples(tmp_path, SAMPLES[:2])
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("vos_uv = -3.0000000000e+02", "vos_uv = -3.0e+0x2"))
    assert table_module.main([str(tmp_path)]) == 1


def test_one_sample_is_too_few(table_module, tmp_path):
    write_samples(tmp_path, SAMPLES[:1])
    assert table_module.main([str(tmp_path)]) == 1


def test_a_command_benchs_logs_are_read(table_module, tmp_path, capsys):
    write_samples(tmp_path, SAMPLES, log="command.log")
    assert table_module.main([str(tmp_path)]) == 0
    assert "3 samples, mean Vref 750.00 mV" in capsys.readouterr().out


def test_a_sample_folder_without_a_log_fails(table_module, tmp_path):
    write_samples(tmp_path, SAMPLES[:2])
    (tmp_path / "tt_sample_3").mkdir()
    assert table_module.main([str(tmp_path)]) == 1
