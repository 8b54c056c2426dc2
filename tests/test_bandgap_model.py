"""The model bench's errors (benches/bandgap/model_post.py) on made-up run logs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "bandgap"))
import model_post  # noqa: E402

LOG = {"vref_mv": 741.75, "vref_model_mv": 741.25, "idd_ua": 7.75, "idd_model_ua": 7.9, "iptat_ua": 0.42,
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


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(model_post.PostError, match="no vn_model_1khz_nv"):
        model_post.read(log_text({k: v for k, v in LOG.items() if k != "vn_model_1khz_nv"}))
    with pytest.raises(model_post.PostError, match="is not a number"):
        model_post.read(log_text(LOG).replace("idd_ua = 7.75", "idd_ua = 7.7.5"))


def test_the_script_fails_without_its_log_or_environment(tmp_path):
    script = str(ROOT / "benches" / "bandgap" / "model_post.py")
    run = subprocess.run([sys.executable, script], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 2
    run = subprocess.run([sys.executable, script], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "does not exist" in run.stderr
