# ==============================================================================
# test_edges.py  known-answer checks of edges and the best sampling phase
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError, prbs
from measure.edges import best_phase, crossings, falling_edges, rising_edges

PS = 1e-12
UI = 62.5 * PS
STEP = 0.5 * PS


def clock(period, stop, delay):
    """0 to 1 V square wave with 10 ps edges, first rising edge centred at delay."""
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time - delay + 5 * PS, period)
    rise = np.clip(phase / (10 * PS), 0, 1)
    fall = np.clip((phase - period / 2) / (10 * PS), 0, 1)
    return time, rise - fall


def nrz(bits, delay, edge=20 * PS, high=0.1, low=-0.1):
    """NRZ waveform whose bit n is centred at delay + n UI, with linear edges."""
    time = np.arange(0.0, (len(bits) + 2) * UI + delay, STEP)
    corners_t, corners_v = [0.0], [high if bits[0] else low]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = delay + (n - 0.5) * UI
            corners_t += [boundary - edge / 2, boundary + edge / 2]
            corners_v += [high if bits[n - 1] else low, high if bits[n] else low]
    corners_t.append(time[-1])
    corners_v.append(high if bits[-1] else low)
    return time, np.interp(time, corners_t, corners_v)


def test_rising_and_falling_edges_of_a_clock():
    time, values = clock(250 * PS, 1000 * PS, 100 * PS)
    assert rising_edges(time, values, 0.5) == pytest.approx(np.array([100, 350, 600, 850]) * PS,
                                                            abs=0.01 * PS)
    assert falling_edges(time, values, 0.5) == pytest.approx(np.array([225, 475, 725, 975]) * PS,
                                                             abs=0.01 * PS)
    assert rising_edges(time, values, 0.5, after=400 * PS) == pytest.approx(
        np.array([600, 850]) * PS, abs=0.01 * PS)


def test_edge_threshold_moves_the_crossing():
    # 10 ps edge from 0 to 1 V: the 20 % crossing lies 3 ps before the 50 % one
    time, values = clock(250 * PS, 500 * PS, 100 * PS)
    early = rising_edges(time, values, 0.2)
    middle = rising_edges(time, values, 0.5)
    assert middle - early == pytest.approx(np.full(middle.size, 3 * PS), abs=0.01 * PS)


@pytest.mark.parametrize("delay", [20 * PS, 50 * PS, 90 * PS])
def test_best_phase_finds_the_bit_centre(delay):
    bits = prbs.prbs7(140, seed=0x2D)
    time, values = nrz(bits, delay)
    # sliced 60 mV up, the 20 ps edges read wrong within 6 ps of each bit boundary
    errors, compared, centre = best_phase(time, values, 0.06, bits, 2 * UI, time[-1] - UI, UI)
    assert errors == 0
    assert compared >= 127
    # the centre of bit 0 is at delay; a phase step is UI / 64
    assert centre == pytest.approx(delay, abs=UI / 32)


def test_best_phase_follows_an_inverted_stream():
    bits = prbs.prbs7(140, seed=0x2D)
    time, values = nrz(bits, 40 * PS)
    errors, _, _ = best_phase(time, -values, 0.0, bits, 2 * UI, time[-1] - UI, UI)
    assert errors > 40


def test_garbled_or_missing_input_raises():
    time, values = clock(250 * PS, 500 * PS, 100 * PS)
    with pytest.raises(MeasureError):
        crossings(time[:-1], values, 0.5)
    with pytest.raises(MeasureError):
        crossings(time[::-1], values, 0.5)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        rising_edges(time, broken, 0.5)
    with pytest.raises(MeasureError):
        best_phase(time, values, 0.5, [1, 0, 1], 0.0, 2 * time[-1], UI)
    with pytest.raises(MeasureError):
        best_phase(time, values, 0.5, [1, 0, 1], 0.0, time[-1], 0.0)
