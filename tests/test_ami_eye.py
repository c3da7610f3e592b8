# ==============================================================================
# test_ami_eye.py  known-answer checks of the AMI eye at the decision
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import lane  # noqa: E402
import plot_eye  # noqa: E402
from measure import MeasureError, ami, eye  # noqa: E402

LIBRARY = ROOT / "ibis" / "gisdq_rx.so"
UI = 62.5e-12
POINTS = 64
STEP = UI / POINTS
MAIN_MV = 200.0


@pytest.fixture(scope="module")
def parameter_file(tmp_path_factory):
    """A near-transparent CTLE, no dip, zero mid-level at Vref code 16 and
    2 mV of trim a code step, so that h1_code c puts h1 at 2c mV."""
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is not built (make model-build)")
    pulse = np.zeros(4 * POINTS)
    pulse[POINTS:2 * POINTS] = MAIN_MV
    lines = ["corner = test", f"unit_interval_s = {UI!r}", f"pulse_step_s = {STEP!r}",
             "pulse_response_mv = " + " ".join(f"{value:g}" for value in pulse),
             f"pulse_baseline_mv = {-MAIN_MV / 2}", "vref_code_reference = 16",
             "vref_output_mv_per_code = -1.5", "dip_start_s = -15.625e-12",
             "dip_response = 0 0 0 0", "ctle_gain = 1", "ctle_zero_hz = 1e12",
             "ctle_pole1_hz = 1e12", "ctle_pole2_hz = 1e14", "ctle_delay_s = 0"]
    lines += [f"trim_bit_mv_{bit} = {2.0 * (1 << bit)}" for bit in range(8)]
    lines += [f"slicer_offset_mv_{i} = 0" for i in range(8)]
    path = tmp_path_factory.mktemp("ami_eye") / "ami_eye.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def channel(post_mv):
    """Triangle pulse peaking at 3 UI with MAIN_MV, and a flat post-cursor
    of post_mv over the UI after it (mV)."""
    phases = np.arange(8 * POINTS) / POINTS
    pulse = np.clip(MAIN_MV * (1 - np.abs(phases - 3.0)), 0, None)
    pulse[4 * POINTS - POINTS // 2:4 * POINTS + POINTS // 2] += post_mv
    return pulse


def settings(parameter_file, h1_code=None):
    values = {"corner": "tt", "vref_code": 16, "h1_source": "impulse", "ctle_setting": 0,
              "parameter_file": str(parameter_file)}
    if h1_code is not None:
        values.update(h1_source="code", h1_code=h1_code)
    return values


# ------------------------------------------------------------------------------
# Eye at the decision
# ------------------------------------------------------------------------------

# Symbols of +-0.5 put the main cursor at +-100 mV and h1 at half the
# post-cursor; a threshold of h1' leaves 200 - 2 |h1 - h1'| mV open.
@pytest.mark.parametrize("post_mv, h1_code, height_mv", [
    (60.0, None, 200.0), (60.0, 15, 200.0), (60.0, 0, 140.0), (60.0, 30, 140.0), (60.0, -15, 80.0),
    (-40.0, None, 200.0), (-40.0, -10, 200.0), (-40.0, 0, 160.0), (-40.0, 10, 120.0)])
def test_wrong_h1_lowers_the_eye_at_the_decision(parameter_file, post_mv, h1_code, height_mv):
    found = ami.ami_eye(LIBRARY, channel(post_mv), STEP, UI, settings(parameter_file, h1_code))
    assert found.height_mv == pytest.approx(height_mv, abs=1.0)
    expected_h1 = post_mv / 2 if h1_code is None else 2.0 * h1_code
    assert found.h1_mv == pytest.approx(expected_h1, abs=0.1)
    # the output conditioned on the previous bit cannot see the threshold
    assert found.conditioned_height_mv == pytest.approx(MAIN_MV, abs=1.0)


def test_eye_at_the_decision_leaves_out_the_next_bits_threshold():
    # Bit m holds 150 mV cos(pi t) about its centre plus 100 mV times bit
    # m - 1, as a DFE output whose threshold is far off: 100 mV open at the
    # centre, and a spurious 200 mV at +0.5 UI, where bit m + 1 begins.
    ui, points = 1.0, 64
    bits = np.tile([0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0], 6)
    symbols = 2.0 * bits - 1.0
    time = np.arange(bits.size * points) / points * ui
    slot = np.minimum(np.floor(time / ui + 0.5).astype(int), bits.size - 1)
    offset = time / ui - slot
    values = 0.15 * symbols[slot] * np.cos(np.pi * offset) + 0.1 * symbols[slot - 1]
    found = eye.read_eye(time, values, bits[:-2], 0.0, ui, end_phase=False)
    assert found.unconditioned.height_mv == pytest.approx(100.0)
    assert found.unconditioned.centre_ui == pytest.approx(0.0)
    assert found.unconditioned.width_ui == pytest.approx(2 * np.arccos(2 / 3) / np.pi, abs=0.01)
    whole = eye.read_eye(time, values, bits[:-2], 0.0, ui)
    assert whole.unconditioned.height_mv == pytest.approx(200.0)
    assert whole.unconditioned.centre_ui == pytest.approx(0.5)


def test_right_h1_opens_the_whole_unit_interval(parameter_file):
    found = ami.ami_eye(LIBRARY, channel(60.0), STEP, UI, settings(parameter_file))
    assert found.width_ui == pytest.approx(1.0, abs=0.03)
    assert found.bits_compared >= 3 * 127 - 10


def test_decision_errors_fail(parameter_file):
    with pytest.raises(MeasureError, match="wrongly"):
        ami.ami_eye(LIBRARY, channel(60.0), STEP, UI, settings(parameter_file, h1_code=-60))


# ------------------------------------------------------------------------------
# Clock times
# ------------------------------------------------------------------------------

def edited_clocks(monkeypatch, change):
    """Makes AMIModel.getWave return its clock times through `change`."""
    original = ami.AMIModel.getWave

    def get_wave(self, wave, *arguments, **keywords):
        output, clocks, rest = original(self, wave, *arguments, **keywords)
        clocks = np.asarray(clocks, dtype=float)
        valid = clocks[:np.flatnonzero(clocks < 0)[0]]
        return output, np.concatenate((change(valid), [-1.0])), rest

    monkeypatch.setattr(ami.AMIModel, "getWave", get_wave)


def later(clocks, count):
    return np.concatenate((clocks, clocks[-1] + UI * np.arange(1, count + 1)))


@pytest.mark.parametrize("change", [lambda clocks: clocks[:-1], lambda clocks: later(clocks, 1)])
def test_one_clock_time_either_way_is_accepted(parameter_file, monkeypatch, change):
    edited_clocks(monkeypatch, change)
    found = ami.ami_eye(LIBRARY, channel(60.0), STEP, UI, settings(parameter_file))
    assert found.height_mv == pytest.approx(MAIN_MV, abs=1.0)


@pytest.mark.parametrize("change", [lambda clocks: clocks[:-2], lambda clocks: later(clocks, 2)])
def test_missing_or_extra_clock_times_fail(parameter_file, monkeypatch, change):
    edited_clocks(monkeypatch, change)
    with pytest.raises(MeasureError, match="clock times"):
        ami.ami_eye(LIBRARY, channel(60.0), STEP, UI, settings(parameter_file))


def test_half_the_clock_times_fail(parameter_file, monkeypatch):
    # Cut short, the decisions before the pulse arrives can win the alignment
    # a period early, so either check may be the one that refuses the run.
    edited_clocks(monkeypatch, lambda clocks: clocks[:clocks.size // 2 + 10])
    with pytest.raises(MeasureError, match="clock times|wrongly"):
        ami.ami_eye(LIBRARY, channel(60.0), STEP, UI, settings(parameter_file))


# ------------------------------------------------------------------------------
# Output parameters
# ------------------------------------------------------------------------------

def test_output_parameters_by_name():
    text = "(gisdq_rx (sample_delay_s 4.4e-10) (h1_mv -7.9))"
    assert ami.output_parameters(text) == {"sample_delay_s": 4.4e-10, "h1_mv": -7.9}


@pytest.mark.parametrize("text, words", [
    (None, "not a string"),
    ("(gisdq_rx (sample_delay_s 4.4e-10))", "lack h1_mv"),
    ("(gisdq_rx (sample_delay_s 4.4e-10) (h1_mv x))", "not a number"),
    ("(gisdq_rx (h1_mv 1) (sample_delay_s 4.4e-10) (h1_mv 2))", "twice"),
    ("(other (sample_delay_s 4.4e-10) (h1_mv -7.9))", "not"),
    ("(gisdq_rx (sample_delay_s 4.4e-10) (h1_mv -7.9)", "not")])
def test_garbled_output_parameters_fail(text, words):
    with pytest.raises(MeasureError, match=words):
        ami.output_parameters(text)


# ------------------------------------------------------------------------------
# Lane settings and plots
# ------------------------------------------------------------------------------

def test_lane_takes_h1_from_the_impulse(monkeypatch, tmp_path):
    taken = {}

    def record(library, pulse, step, ui, values):
        taken.update(values)
        return "eye"

    monkeypatch.setattr(lane.ami, "ami_eye", record)
    parameters = {"pad_pulse_response_mv": [0.0], "pulse_step_s": STEP, "unit_interval_s": UI}
    assert lane.ami_eye("ss", parameters, tmp_path / "lane.params", 15) == "eye"
    assert taken == {"corner": "ss", "vref_code": 15, "h1_source": "impulse", "ctle_setting": 0,
                     "parameter_file": str(tmp_path / "lane.params")}


@pytest.mark.parametrize("corner, refused", [("tt_0p70v_25c", False), ("ss_0p665v_105c", True),
                                             ("nokit", True)])
def test_plots_refuse_a_run_not_at_tt(tmp_path, corner, refused):
    (tmp_path / "lane.params").write_text(f"corner = {corner}\n")
    if refused:
        with pytest.raises((SystemExit, MeasureError)):
            plot_eye.run_corner(tmp_path)
    else:
        assert plot_eye.run_corner(tmp_path) == "tt"
