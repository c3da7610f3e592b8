# ==============================================================================
# test_trip.py  known-answer checks of trip codes and threshold brackets
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.trip import bracket, search_code, trim_mv, trip_offset_mv

WEIGHTS = [2.0 * 2**b for b in range(8)]   # 2 mV a code


def decisions_for(trip):
    """Decisions of a search on a slicer that decides 1 at codes up to `trip`."""
    code, decisions = 0, []
    for step in range(8):
        trial = code | (1 << (7 - step))
        decision = int(trial <= trip)
        decisions.append(decision)
        if decision:
            code = trial
    return decisions


@pytest.mark.parametrize("trip", [1, 37, 127, 128, 200, 254])
def test_search_replays_to_the_trip_code(trip):
    assert search_code(decisions_for(trip)) == trip


def test_trim_transfer_and_sign():
    assert trim_mv(128, WEIGHTS) == pytest.approx(0.0)
    assert trim_mv(138, WEIGHTS) == pytest.approx(20.0)
    assert trim_mv(118, WEIGHTS) == pytest.approx(-20.0)
    assert trim_mv(128.5, WEIGHTS) == pytest.approx(1.0)
    # unequal weights: a compressive top bit
    squeezed = WEIGHTS[:7] + [200.0]
    assert trim_mv(0, squeezed) == pytest.approx(-200.0)
    assert trim_mv(255, squeezed) == pytest.approx(254.0)


def test_offset_is_the_negative_trim_at_the_trip():
    # a slicer 30 mV high needs the threshold lowered by 30 mV: trip near code 113
    assert trip_offset_mv(112, WEIGHTS) == pytest.approx(31.0)
    assert trip_offset_mv(143, WEIGHTS) == pytest.approx(-31.0)


def test_end_codes_are_refused():
    for code in (0, 255):
        with pytest.raises(MeasureError, match="end code"):
            trip_offset_mv(code, WEIGHTS)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_takes_the_closest_levels_either_order(order):
    levels = np.array([-0.02, 0.01, 0.004, -0.003, 0.0005, -0.001])[::order]
    decisions = (levels > 0.0002).astype(int)
    middle, width = bracket(levels, decisions)
    assert middle == pytest.approx(-0.00025)
    assert width == pytest.approx(0.0015)


def test_bracket_reports_overlap_as_negative_width():
    middle, width = bracket([0.002, -0.001, 0.001], [0, 1, 1])
    assert width == pytest.approx(-0.003)
    assert middle == pytest.approx(0.0005)


def test_refusals():
    with pytest.raises(MeasureError, match="not bracketed"):
        bracket([0.1, 0.2], [1, 1])
    with pytest.raises(MeasureError):
        bracket([0.1, np.nan], [0, 1])
    with pytest.raises(MeasureError):
        bracket([0.1, 0.2], [0, 2])
    with pytest.raises(MeasureError):
        bracket([0.1, 0.2, 0.3], [0, 1])
    with pytest.raises(MeasureError):
        search_code([1, 0, 1])
    with pytest.raises(MeasureError):
        search_code([1, 0, 1, 1, 0, 0, 1, 3])
    with pytest.raises(MeasureError):
        trim_mv(128, WEIGHTS[:7])
    with pytest.raises(MeasureError):
        trim_mv(256, WEIGHTS)
