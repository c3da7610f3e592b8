# ==============================================================================
# test_model.py  known-answer checks of the C++ model through its programs
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
EYE = ROOT / "build" / "model" / "eye"
MODEL_TEST = ROOT / "build" / "model" / "model_test"
IBIS = ROOT / "ibis"

UI = 62.5e-12
POINTS = 64
MAIN = 200.0


def parameter_text(pulse, extra=""):
    """A parameter file for a pulse on a grid of UI / POINTS, no dip, zero offsets."""
    lines = ["corner = test", "vdd = 0.7", "vddq = 0.7", f"unit_interval_s = {UI}",
             f"pulse_step_s = {UI / POINTS!r}",
             "pulse_response_mv = " + " ".join(f"{value:.6g}" for value in pulse),
             f"pulse_baseline_mv = {-MAIN / 2}", "vref_code_reference = 16",
             "vref_output_mv_per_code = -1.3", "dip_start_s = -15.625e-12",
             "dip_response = 0 0 0 0", "noise_mv_rms = 2", "jitter_ui_rms = 0.01",
             "sst_pullup_ohm = 50", "sst_pulldown_ohm = 55"]
    lines += [f"trim_bit_mv_{b} = {2.0 * (1 << b)}" for b in range(8)]
    lines += [f"slicer_offset_mv_{i} = 0" for i in range(8)]
    return "\n".join(lines) + "\n" + extra


def triangle(peak_ui=1.5, cursors=4, height=MAIN):
    """A triangle one UI each side of its peak: no ISI at the sampling instant."""
    phases = np.arange(cursors * POINTS) / POINTS
    return np.clip(height * (1 - np.abs(phases - peak_ui)), 0, None)


def run_eye(tmp_path, text, *arguments):
    if not EYE.is_file():
        pytest.fail(f"{EYE.relative_to(ROOT)} is not built (make model-build)")
    path = tmp_path / "case.params"
    path.write_text(text)
    done = subprocess.run([str(EYE), str(path), *arguments], capture_output=True, text=True)
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    return found


def test_triangle_pulse_gives_its_height_and_a_full_width(tmp_path):
    found = figures(run_eye(tmp_path, parameter_text(triangle())))
    assert found["eye_height_mv"] == pytest.approx(MAIN, rel=0.01)
    assert found["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert found["unconditioned_height_mv"] == pytest.approx(MAIN, rel=0.01)
    assert found["sample_delay_ps"] == pytest.approx(1.5 * UI * 1e12, abs=1.0)
    assert found["noise_mv_rms"] == 2 and found["jitter_ui_rms"] == 0.01


def test_h1_is_removed_by_conditioning_and_not_otherwise(tmp_path):
    found = figures(run_eye(tmp_path, parameter_text(triangle()), "h1_mv=30"))
    assert found["h1_mv"] == pytest.approx(30.0, abs=0.5)
    assert found["eye_height_mv"] == pytest.approx(MAIN, rel=0.01)
    assert found["unconditioned_height_mv"] == pytest.approx(MAIN - 60.0, rel=0.02)


def test_negative_h1_closes_the_plain_eye_the_same_way(tmp_path):
    found = figures(run_eye(tmp_path, parameter_text(triangle()), "h1_mv=-30"))
    assert found["h1_mv"] == pytest.approx(-30.0, abs=0.5)
    assert found["unconditioned_height_mv"] == pytest.approx(MAIN - 60.0, rel=0.02)


def test_post_cursor_isi_halves_the_height(tmp_path):
    pulse = triangle()
    pulse += np.clip(MAIN / 2 * (1 - np.abs(np.arange(pulse.size) / POINTS - 3.5)), 0, None)
    found = figures(run_eye(tmp_path, parameter_text(pulse)))
    # a second post-cursor of MAIN / 2 lifts the highest 0 by as much
    assert found["eye_height_mv"] == pytest.approx(MAIN / 2, rel=0.02)


def test_margin_shrinks_with_noise_and_is_zero_on_a_closed_eye(tmp_path):
    quiet = figures(run_eye(tmp_path, parameter_text(triangle())))
    assert 0.8 < quiet["margin_1e12_ui"] <= 1.0
    noisy = figures(run_eye(tmp_path, parameter_text(triangle()), "noise_mv_rms=10"))
    assert noisy["margin_1e12_ui"] < quiet["margin_1e12_ui"] - 0.1
    closed = figures(run_eye(tmp_path, parameter_text(triangle(height=10.0)), "noise_mv_rms=5"))
    assert closed["margin_1e12_ui"] == 0


def test_bathtub_file_is_written(tmp_path):
    target = tmp_path / "bathtub.txt"
    figures(run_eye(tmp_path, parameter_text(triangle()), f"--bathtub={target}"))
    rows = np.loadtxt(target)
    assert rows.shape[1] == 2 and rows[:, 1].min() < -12


def test_write_swing_from_the_pull_down(tmp_path):
    found = figures(run_eye(tmp_path, parameter_text(triangle())))
    assert found["write_swing_mv"] == pytest.approx(700 * 50 / 105, rel=1e-3)


@pytest.mark.parametrize("extra", ["garbled line without equals\n", "noise_mv_rms = 2\n",
                                   "another = 1 x 2\n"])
def test_garbled_parameter_file_fails(tmp_path, extra):
    done = run_eye(tmp_path, parameter_text(triangle(), extra))
    assert done.returncode == 1 and "eye:" in done.stderr


def test_missing_parameter_and_missing_file_fail(tmp_path):
    text = parameter_text(triangle()).replace("dip_start_s = -15.625e-12\n", "")
    done = run_eye(tmp_path, text)
    assert done.returncode == 1 and "dip_start_s" in done.stderr
    done = subprocess.run([str(EYE), str(tmp_path / "absent.params")], capture_output=True, text=True)
    assert done.returncode == 1


def test_receiver_core_known_answers(tmp_path):
    if not MODEL_TEST.is_file():
        pytest.fail(f"{MODEL_TEST.relative_to(ROOT)} is not built (make model-build)")
    done = subprocess.run([str(MODEL_TEST), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_parameter_sets_load(corner):
    path = IBIS / f"gisdq_rx_{corner}.params"
    found = figures(subprocess.run([str(EYE), str(path)], capture_output=True, text=True))
    assert found["eye_height_mv"] > 0
