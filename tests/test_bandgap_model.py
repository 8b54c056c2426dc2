"""The model bench's errors (benches/bandgap/model_post.py) on made-up run logs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "bandgap"))
import model_post  # noqa: E402

LOG = {"wild": 0.0, "vref_mv": 741.75, "vref_model_mv": 741.25, "idd_ua": 7.75, "idd_model_ua": 7.9, "iptat_ua": 0.42,
       "iptat_model_ua": 0.41, "psrr_1khz_db": 57.6, "psrr_model_1khz_db": 55.6, "vn_1khz_nv": 1800.0,
       "vn_model_1khz_nv": 1980.0}


def log_text(values):
    return "".join(f"{k} = {v!r}\n" for k, v in values.items())


def test_errors_against_hand_figures():
    e = model_post.errors(model_post.read(log_text(LOG)))
    assert e["model_dvref_mv"] == pytest.approx(0.5)
    assert e["model_didd_pct"] == pytest.approx((7.9 / 7.75 - 1) * 100)
    assert e["model_diptat_pct"] == pytest.approx((1 - 0.41 / 0.42) * 100)
    assert e["model_dpsrr_db"] == pytest.approx(2.0)
    assert e["model_dvn_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("block, model", [(741.75, 741.25), (741.25, 741.75)])
def test_the_error_is_the_distance_in_both_orders(block, model):
    e = model_post.errors(model_post.read(log_text({**LOG, "vref_mv": block, "vref_model_mv": model})))
    assert e["model_dvref_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("vref", [674.9, 825.1])
def test_a_block_off_its_window_prints_the_failing_values(vref):
    e = model_post.errors(model_post.read(log_text({**LOG, "vref_mv": vref})))
    assert set(e.values()) == {model_post.FAIL}


@pytest.mark.parametrize("vref", [675.1, 824.9])
def test_a_block_just_inside_its_window_is_judged(vref):
    e = model_post.errors(model_post.read(log_text({**LOG, "vref_mv": vref, "vref_model_mv": vref + 0.5})))
    assert e["model_dvref_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("wild", [0, 1])
def test_a_wild_run_prints_the_failing_values(wild):
    """wild = 1 (the walk left the rails or its window, or the model run's operating point is not the point
    reached) fails every figure with Vref inside its window; the clean run beside it gives its own."""
    e = model_post.errors(model_post.read(log_text({**LOG, "wild": wild})))
    if wild:
        assert e == dict.fromkeys(e, model_post.FAIL) and len(e) == 5
    else:
        assert e["model_dvref_mv"] == pytest.approx(0.5) and model_post.FAIL not in e.values()


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(model_post.PostError, match="no vn_model_1khz_nv"):
        model_post.read(log_text({k: v for k, v in LOG.items() if k != "vn_model_1khz_nv"}))
    with pytest.raises(model_post.PostError, match="is not a number"):
        model_post.read(log_text(LOG).replace("idd_ua = 7.75", "idd_ua = 7.7.5"))


def test_a_log_without_wild_or_with_a_garbled_one_fails():
    with pytest.raises(model_post.PostError, match="prints no wild"):
        model_post.read(log_text({k: v for k, v in LOG.items() if k != "wild"}))
    with pytest.raises(model_post.PostError, match="wild = 'O' is not a number"):
        model_post.read(log_text(LOG).replace("wild = 0.0", "wild = O"))


def test_the_script_prints_the_errors_and_the_second_solutions(tmp_path):
    """A made-up run.log with one dynamic gmin stepping: the five errors and second_solutions = 1."""
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + log_text(LOG))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "bandgap" / "model_post.py")], capture_output=True,
                         text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    out = dict(ln.split(" = ") for ln in run.stdout.splitlines())
    assert list(out) == ["model_dvref_mv", "model_didd_pct", "model_diptat_pct", "model_dpsrr_db", "model_dvn_pct",
                         "second_solutions"]
    assert float(out["model_dvref_mv"]) == pytest.approx(0.5) and out["second_solutions"] == "1"
    (tmp_path / "run.log").write_text(log_text(LOG))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "bandgap" / "model_post.py")], capture_output=True,
                         text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0 and "second_solutions = 0\n" in run.stdout


def test_the_script_fails_without_its_log_or_environment(tmp_path):
    script = str(ROOT / "benches" / "bandgap" / "model_post.py")
    run = subprocess.run([sys.executable, script], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 2
    run = subprocess.run([sys.executable, script], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "does not exist" in run.stderr
