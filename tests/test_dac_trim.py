# ==============================================================================
# test_dac_trim.py  known-answer checks of the trim DAC measurements
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.trim import (Search, carry_steps, decision_time, kickback, measured_steps,
                          step_figures, threshold)

PS = 1e-12
VDD = 0.7
STEP_MV = 2.0


def linear_thresholds(step=STEP_MV, codes=None, weights=None):
    """Trip points of a trim with the given bit weights (mV), code 128 at zero."""
    weights = [step * 2**b for b in range(8)] if weights is None else weights
    codes = range(256) if codes is None else codes
    table = {}
    for code in codes:
        table[code] = sum(weights[b] for b in range(8) if (code >> b) & 1) - weights[7]
    return table


# ------------------------------------------------------------------------------
# Trip point from samples
# ------------------------------------------------------------------------------

def test_threshold_between_the_samples_that_bound_it():
    samples = [-3.0, 5.0, 1.0, 2.5, -1.0, 2.0]
    decisions = [0, 1, 0, 1, 0, 1]
    found = threshold(samples, decisions)
    assert found.mv == pytest.approx(1.5)
    assert found.gap_mv == pytest.approx(1.0)
    assert found.disagreements == 0


def test_threshold_keeps_a_flipped_decision_in_the_count():
    samples = np.arange(20, dtype=float)
    decisions = (samples > 9.5).astype(int)
    decisions[8] = 1
    found = threshold(samples, decisions)
    assert found.disagreements == 1
    assert 7.5 <= found.mv <= 9.5


def test_threshold_refuses_an_inverted_slicer():
    samples = np.arange(20, dtype=float)
    with pytest.raises(MeasureError, match="disagree"):
        threshold(samples, (samples < 9.5).astype(int))


@pytest.mark.parametrize("samples, decisions", [
    ([1.0, 2.0, 3.0], [0, 0, 0]),
    ([1.0, 2.0], [0, 1, 1]),
    ([1.0, np.nan], [0, 1]),
    ([1.0, 2.0], [0, 2]),
])
def test_threshold_refuses_unusable_input(samples, decisions):
    with pytest.raises(MeasureError):
        threshold(samples, decisions)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def run_search(trip, low, high, resolution=0.2, limit=400.0, cycles=40):
    search = Search(low, high, resolution, limit)
    for _ in range(cycles):
        if search.done:
            return search
        level = search.trial()
        search.update(level, int(level > trip))
    raise AssertionError("search did not finish")


@pytest.mark.parametrize("trip", [-7.3, 0.05, 3.9])
def test_search_brackets_a_trip_point_inside_its_guess(trip):
    search = run_search(trip, -8.0, 8.0)
    assert search.low < trip < search.high
    assert search.high - search.low <= 0.2


@pytest.mark.parametrize("trip", [-60.3, 45.3])
def test_search_widens_to_a_trip_point_outside_its_guess(trip):
    search = run_search(trip, -8.0, 8.0)
    assert search.low < trip < search.high
    assert search.low_seen and search.high_seen


def test_search_finds_a_trip_point_just_inside_the_reach():
    search = run_search(-392.0, -8.0, 8.0, limit=400.0)
    assert search.low < -392.0 < search.high


def test_search_stops_at_the_reach_of_the_bench():
    with pytest.raises(MeasureError, match="reach"):
        run_search(900.0, -8.0, 8.0, limit=400.0)


def test_search_ignores_nothing_it_is_told():
    search = Search(-8.0, 8.0, 0.2, 400.0)
    with pytest.raises(MeasureError):
        search.update(0.0, 0.5)


# ------------------------------------------------------------------------------
# Steps, weights and range
# ------------------------------------------------------------------------------

def test_carry_steps_of_an_exact_binary_trim_are_one_code():
    assert carry_steps([STEP_MV * 2**b for b in range(8)]) == pytest.approx([STEP_MV] * 8)


def test_carry_steps_of_a_short_msb():
    weights = [STEP_MV * 2**b for b in range(8)]
    weights[7] -= 3.0
    assert carry_steps(weights)[7] == pytest.approx(STEP_MV - 3.0)


def test_step_figures_of_a_linear_trim():
    figures = step_figures(linear_thresholds())
    assert figures["range_pos_mv"] == pytest.approx(127 * STEP_MV)
    assert figures["range_neg_mv"] == pytest.approx(128 * STEP_MV)
    assert figures["trim_mv_per_code"] == pytest.approx(STEP_MV)
    assert figures["step_max_mv"] == pytest.approx(STEP_MV)
    assert figures["step_min_mv"] == pytest.approx(STEP_MV)
    assert figures["weights_mv"][6] == pytest.approx(64 * STEP_MV)


def test_step_figures_see_exchanged_msb_capacitors():
    weights = [STEP_MV * 2**b for b in range(8)]
    weights[6], weights[7] = weights[7] * 0.75, weights[6] * 1.5
    figures = step_figures(linear_thresholds(weights=weights))
    assert figures["step_min_mv"] < -20


@pytest.mark.parametrize("position", [31, 191])
def test_step_figures_pick_the_worst_step_wherever_it_lies(position):
    table = linear_thresholds()
    for code in range(position + 1, 256):
        table[code] += 3.0
    figures = step_figures(table)
    assert figures["step_max_mv"] == pytest.approx(STEP_MV + 3.0)
    assert figures["step_min_mv"] == pytest.approx(STEP_MV)
    table = linear_thresholds()
    for code in range(position + 1, 256):
        table[code] -= 3.0
    figures = step_figures(table)
    assert figures["step_min_mv"] == pytest.approx(STEP_MV - 3.0)
    assert figures["step_max_mv"] == pytest.approx(STEP_MV)


def test_step_figures_need_the_end_codes():
    table = linear_thresholds()
    del table[255]
    with pytest.raises(MeasureError, match="255"):
        step_figures(table)


def test_step_figures_refuse_a_lost_threshold():
    table = linear_thresholds()
    table[64] = float("nan")
    with pytest.raises(MeasureError):
        step_figures(table)


def test_measured_steps_between_neighbouring_codes_only():
    table = {0: -256.0, 1: -253.5, 31: -190.0, 32: -191.5, 128: 0.0}
    steps = measured_steps(table)
    assert steps == {0: pytest.approx(2.5), 31: pytest.approx(-1.5)}


def test_measured_steps_need_a_neighbouring_pair():
    with pytest.raises(MeasureError, match="neighbouring"):
        measured_steps({0: -256.0, 128: 0.0, 255: 254.0})


def test_measured_steps_refuse_a_lost_threshold():
    with pytest.raises(MeasureError, match="code 127"):
        measured_steps({127: float("nan"), 128: 0.0})


# ------------------------------------------------------------------------------
# Kickback and decision time
# ------------------------------------------------------------------------------

def bump(time, centre, height, width=10 * PS):
    return height * np.exp(-((time - centre) / width) ** 2)


def test_kickback_reads_the_largest_excursion_in_its_window():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    held = 2.0 + bump(time, 200 * PS, -2.5) + bump(time, 650 * PS, 1.8) + bump(time, 450 * PS, 9.0)
    found = kickback(time, held, [150 * PS, 600 * PS], [300 * PS, 720 * PS])
    assert found == pytest.approx(2.5, rel=0.02)
    found = kickback(time, held, [600 * PS], [720 * PS])
    assert found == pytest.approx(1.8, rel=0.02)


def test_kickback_needs_a_release_after_each_edge():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    with pytest.raises(MeasureError, match="release"):
        kickback(time, np.zeros_like(time), [800 * PS], [300 * PS])


def ramp(time, start, level_from, level_to, edge=8 * PS):
    return np.interp(time, [start - edge / 2, start + edge / 2], [level_from, level_to])


@pytest.mark.parametrize("rising", [True, False])
def test_decision_time_from_clock_edge_to_output(rising):
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    clock = ramp(time, 160 * PS, 0.0, VDD) - ramp(time, 285 * PS, 0.0, VDD) \
        + ramp(time, 410 * PS, 0.0, VDD)
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    output = ramp(time, 223 * PS, low, high)
    assert decision_time(time, clock, output, VDD / 2, 100 * PS) == pytest.approx(63 * PS, abs=0.1 * PS)


def test_decision_time_refuses_an_output_that_never_moves():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    clock = ramp(time, 160 * PS, 0.0, VDD)
    with pytest.raises(MeasureError, match="did not cross"):
        decision_time(time, clock, np.zeros_like(time), VDD / 2, 100 * PS)


def test_decision_time_ignores_a_move_after_the_next_clock_edge():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    clock = ramp(time, 160 * PS, 0.0, VDD) - ramp(time, 285 * PS, 0.0, VDD) \
        + ramp(time, 410 * PS, 0.0, VDD)
    output = ramp(time, 450 * PS, 0.0, VDD)
    with pytest.raises(MeasureError, match="did not cross"):
        decision_time(time, clock, output, VDD / 2, 100 * PS)
