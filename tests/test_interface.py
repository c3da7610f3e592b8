# ==============================================================================
# test_interface.py  known-answer checks of the logic boundary windows
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.interface import (Aperture, Trials, brackets, captured_levels, change_window,
                               clock_timing, fine_offsets, first_at_or_after,
                               fixed_step_search, hold_search, refined_aperture,
                               required_window, setup_search, trial_offsets, worst)

PS = 1e-12
PERIOD = 500 * PS
VDD = 0.7
STEP = 0.5 * PS
EDGE = 10 * PS


def logic_wave(toggles, stop, start_high=False):
    """Logic waveform with 10 ps linear edges centred on the toggles."""
    level = VDD if start_high else 0.0
    corners_time, corners_level = [0.0], [level]
    for toggle in toggles:
        corners_time += [toggle - EDGE / 2, toggle + EDGE / 2]
        corners_level += [level, VDD - level]
        level = VDD - level
    corners_time.append(stop)
    corners_level.append(level)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, np.interp(time, corners_time, corners_level)


def clock_wave(stop, high=250 * PS, first_rise=100 * PS):
    """Clock starting low, rising at first_rise + n PERIOD, high for `high`."""
    rises = np.arange(first_rise, stop - PERIOD / 4, PERIOD)
    toggles = np.sort(np.concatenate((rises, rises + high)))
    return logic_wave(toggles[toggles < stop - EDGE], stop)


def stream_after(falls, delay, pattern, stop):
    """Stream changing `delay` after the falling edges where the pattern toggles."""
    toggles = [fall + delay for fall, flip in zip(falls, pattern) if flip]
    return logic_wave(toggles, stop)[1]


# ------------------------------------------------------------------------------
# Clock and valid window
# ------------------------------------------------------------------------------

def test_clock_period_and_high_time():
    time, clock = clock_wave(4000 * PS, high=240 * PS)
    timing = clock_timing(time, clock, VDD / 2)
    assert timing.period == pytest.approx(PERIOD, abs=0.01 * PS)
    assert timing.high == pytest.approx(240 * PS, abs=0.01 * PS)


def test_clock_without_edges_fails():
    time = np.arange(0.0, 2000 * PS, STEP)
    with pytest.raises(MeasureError):
        clock_timing(time, np.zeros(time.size), VDD / 2)


def window_case(delays, names, high=250 * PS):
    stop = 5000 * PS
    time, clock = clock_wave(stop, high=high)
    falls = np.arange(100 * PS, stop, PERIOD) + high
    pattern = [1, 0, 1, 1, 0, 1, 1, 1, 0]
    streams = {name: stream_after(falls, delay, pattern, stop) for name, delay in zip(names, delays)}
    return change_window(time, clock, streams, VDD / 2, 200 * PS, stop - 300 * PS)


def test_change_window_of_two_streams():
    found = window_case([25 * PS, 40 * PS], ["q0", "q1"], high=240 * PS)
    assert found.change_min == pytest.approx(25 * PS, abs=0.05 * PS)
    assert found.change_max == pytest.approx(40 * PS, abs=0.05 * PS)
    assert found.delay_min == pytest.approx(265 * PS, abs=0.05 * PS)
    assert found.delay_max == pytest.approx(280 * PS, abs=0.05 * PS)
    assert found.setup_min == pytest.approx(220 * PS, abs=0.05 * PS)
    assert (found.earliest, found.latest) == ("q0", "q1")


def test_change_window_in_both_orders():
    found = window_case([40 * PS, 25 * PS], ["q0", "q1"])
    assert (found.earliest, found.latest) == ("q1", "q0")
    assert found.change_min == pytest.approx(25 * PS, abs=0.05 * PS)
    assert found.change_max == pytest.approx(40 * PS, abs=0.05 * PS)


def test_change_after_rising_edge_counts_from_falling_edge():
    stop = 5000 * PS
    time, clock = clock_wave(stop)
    rises = np.arange(100 * PS, stop, PERIOD)
    streams = {"q0": stream_after(rises, 25 * PS, [1, 1, 0, 1, 1, 0, 1, 1, 1], stop)}
    found = change_window(time, clock, streams, VDD / 2, 200 * PS, stop - 300 * PS)
    assert found.change_min == pytest.approx(275 * PS, abs=0.05 * PS)
    assert found.setup_min == pytest.approx(-25 * PS, abs=0.05 * PS)


def test_still_stream_fails():
    stop = 3000 * PS
    time, clock = clock_wave(stop)
    with pytest.raises(MeasureError, match="q3"):
        change_window(time, clock, {"q3": np.zeros(time.size)}, VDD / 2, 0.0, stop)


def test_garbled_stream_fails():
    stop = 3000 * PS
    time, clock = clock_wave(stop)
    with pytest.raises(MeasureError):
        change_window(time, clock, {"q0": np.zeros(time.size - 3)}, VDD / 2, 0.0, stop)


# ------------------------------------------------------------------------------
# Fixed-step search
# ------------------------------------------------------------------------------

OFFSETS = np.arange(-30, 31, 2) * PS


def test_search_stops_at_first_failure():
    found = fixed_step_search(OFFSETS, OFFSETS < 7 * PS, 2 * PS, 100)
    assert found.last_pass == pytest.approx(6 * PS)
    assert found.first_fail == pytest.approx(8 * PS)
    assert found.trials == 20


def test_search_walks_downwards():
    walk = OFFSETS[::-1]
    found = fixed_step_search(walk, walk > -9 * PS, 2 * PS, 100)
    assert found.last_pass == pytest.approx(-8 * PS)


def test_search_ignores_a_pass_after_the_first_failure():
    passes = OFFSETS < 7 * PS
    passes[OFFSETS > 20 * PS] = True
    assert fixed_step_search(OFFSETS, passes, 2 * PS, 100).last_pass == pytest.approx(6 * PS)


@pytest.mark.parametrize("passes, limit, message", [
    (OFFSETS < -40 * PS, 100, "already fails"),
    (OFFSETS < 40 * PS, 100, "no failure"),
    (OFFSETS < 7 * PS, 10, "no failure"),
])
def test_search_without_a_boundary_fails(passes, limit, message):
    with pytest.raises(MeasureError, match=message):
        fixed_step_search(OFFSETS, passes, 2 * PS, limit)


def test_search_on_uneven_steps_fails():
    offsets = OFFSETS.copy()
    offsets[5] += 1.5 * PS
    with pytest.raises(MeasureError, match="fixed"):
        fixed_step_search(offsets, offsets < 7 * PS, 2 * PS, 100)


# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------

def flop_trials(planned, rising=(-13 * PS, 5 * PS), falling=None):
    """Trials of a flop whose aperture spans the given offsets, one for a
    rising and one for a falling data edge; trials alternate rise and fall."""
    falling = rising if falling is None else falling
    new = (np.arange(planned.size) % 2 == 0).astype(int)
    old = 1 - new
    start = np.where(new == 1, rising[0], falling[0])
    stop = np.where(new == 1, rising[1], falling[1])
    captured = np.where(planned < start, new, old)
    captured[(planned >= start) & (planned < stop)] = -1
    return Trials(planned, captured, old, new, planned)


COARSE = np.repeat(np.arange(-48, 33, 8), 2) * PS


def refined(rising, falling=None):
    coarse = flop_trials(COARSE, rising, falling)
    points = fine_offsets(brackets(coarse, 8 * PS), 8 * PS, 2 * PS)
    fine = flop_trials(np.repeat(points, 2), rising, falling)
    return refined_aperture(coarse, fine, 8 * PS, 2 * PS), points


def test_setup_and_hold_of_a_known_aperture():
    found, points = refined((-13 * PS, 5 * PS))
    assert found.setup == pytest.approx(14 * PS)
    assert found.hold == pytest.approx(6 * PS)
    assert points == pytest.approx(np.array([-14, -12, -10, 2, 4, 6]) * PS)


def test_negative_hold_of_an_early_aperture():
    found, points = refined((-21 * PS, -11 * PS))
    assert found.setup == pytest.approx(22 * PS)
    assert found.hold == pytest.approx(-10 * PS)


def test_worst_direction_sets_each_side():
    found, _ = refined((-13 * PS, -11 * PS), (-19 * PS, -17 * PS))
    assert found.setup == pytest.approx(20 * PS)
    assert found.hold == pytest.approx(-10 * PS)
    found, _ = refined((-19 * PS, -17 * PS), (-13 * PS, -11 * PS))
    assert found.setup == pytest.approx(20 * PS)
    assert found.hold == pytest.approx(-10 * PS)


def test_coarse_brackets_of_each_direction():
    found = brackets(flop_trials(COARSE, (-13 * PS, 5 * PS), (-3 * PS, 1 * PS)), 8 * PS)
    assert found[1] == pytest.approx((-16 * PS, 8 * PS))
    assert found[0] == pytest.approx((-8 * PS, 8 * PS))


def test_inverted_capture_fails():
    coarse = flop_trials(COARSE)
    with pytest.raises(MeasureError):
        brackets(coarse._replace(captured=1 - coarse.captured), 8 * PS)


def test_unchanged_input_fails():
    coarse = flop_trials(COARSE)
    with pytest.raises(MeasureError, match="does not change"):
        brackets(coarse._replace(new=coarse.old), 8 * PS)


def test_missing_fine_trial_fails():
    coarse = flop_trials(COARSE)
    points = fine_offsets(brackets(coarse, 8 * PS), 8 * PS, 2 * PS)
    fine = flop_trials(np.repeat(points[1:], 2))
    with pytest.raises(MeasureError, match="fine trials"):
        refined_aperture(coarse, fine, 8 * PS, 2 * PS)


def test_setup_walk_needs_the_new_value():
    trials = flop_trials(OFFSETS[::2].repeat(2))
    assert setup_search(trials.take(slice(0, None, 2)), 4 * PS, 100).last_pass == -14 * PS
    down = trials.take(slice(None, None, -2))
    assert hold_search(down, 4 * PS, 100).last_pass == pytest.approx(6 * PS)


def test_worst_in_both_orders():
    assert worst({"0": 12 * PS, "1": 19 * PS}) == (19 * PS, "1")
    assert worst({"1": 19 * PS, "0": 12 * PS}) == (19 * PS, "1")
    with pytest.raises(MeasureError):
        worst({})


def test_required_window_around_the_rising_edge():
    before, after = required_window(Aperture(20 * PS, 10 * PS), Aperture(15 * PS, 8 * PS),
                                    250 * PS)
    assert before == pytest.approx(270 * PS)
    assert after == pytest.approx(8 * PS)
    before, after = required_window(Aperture(20 * PS, 270 * PS), Aperture(300 * PS, 8 * PS),
                                    250 * PS)
    assert before == pytest.approx(300 * PS)
    assert after == pytest.approx(20 * PS)


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

def test_trial_offsets_of_known_toggles():
    captures = np.array([600, 1100, 1600, 2100]) * PS
    toggles = captures + np.array([-30, -28, -26, -24]) * PS
    time, values = logic_wave(toggles, 2600 * PS)
    offsets = trial_offsets(time, values, VDD / 2, captures)
    assert offsets == pytest.approx(np.array([-30, -28, -26, -24]) * PS, abs=0.01 * PS)


def test_trial_with_two_changes_fails():
    captures = np.array([600, 1100, 1600]) * PS
    time, values = logic_wave(np.array([570, 1080, 1120, 1580]) * PS, 2200 * PS)
    with pytest.raises(MeasureError, match="trial 1"):
        trial_offsets(time, values, VDD / 2, captures)


def test_first_edge_at_or_after_includes_equal():
    found = first_at_or_after(np.array([100, 150]) * PS, np.array([100, 200, 300]) * PS)
    assert found == pytest.approx(np.array([100, 200]) * PS)
    with pytest.raises(MeasureError):
        first_at_or_after(np.array([350 * PS]), np.array([100, 200, 300]) * PS)


def test_captured_levels_with_an_undecided_sample():
    time = np.arange(0.0, 1000 * PS, STEP)
    values = np.interp(time, [0, 400 * PS, 600 * PS, 1000 * PS], [0, 0, VDD, VDD])
    found = captured_levels(time, values, np.array([200, 500, 800]) * PS, VDD / 2, 0.2 * VDD)
    assert list(found) == [0, -1, 1]
    with pytest.raises(MeasureError):
        captured_levels(time, values, np.array([1200 * PS]), VDD / 2, 0.2 * VDD)
