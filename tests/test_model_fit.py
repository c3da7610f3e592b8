# ==============================================================================
# test_model_fit.py  known-answer checks of the model parameter extraction
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError, model_fit, prbs
from measure.model_fit import (ctle_transfer, driver_resistance, fit_ctle_transfer,
                               fit_pulse_response, reconnect_dip, trim_codes, trim_weights)

UI = 62.5e-12
POINTS = 64
START = 100e-12


def nrz_response(bits, pulse, baseline, start=START):
    """Waveform of a linear channel on a grid of UI / POINTS, bits before the
    first holding its level."""
    cursors = pulse.size // POINTS
    padded = np.concatenate((np.full(cursors, bits[0]), bits))
    wave = np.full((bits.size + 1) * POINTS, baseline, dtype=float)
    for n, bit in enumerate(padded):
        if bit:
            first = (n - cursors) * POINTS
            low, high = max(first, 0), min(first + pulse.size, wave.size)
            if high > low:
                wave[low:high] += pulse[low - first:high - first]
    time = start + np.arange(wave.size) * UI / POINTS
    return time, wave


# pulse fit

def test_fit_recovers_a_known_pulse():
    phases = np.arange(3 * POINTS) / POINTS
    pulse = 300 * np.exp(-((phases - 1.2) / 0.4) ** 2) - 20 * np.exp(-((phases - 2.2) / 0.5) ** 2)
    bits = prbs.prbs7(200)
    time, wave = nrz_response(bits, pulse, -150.0)
    found, baseline, residual = fit_pulse_response(time, wave, bits, START, UI, 10, 3, POINTS)
    assert np.max(np.abs(found - pulse)) < 1e-6
    assert np.allclose(baseline, -150.0)
    assert residual < 1e-6


def test_fit_keeps_the_sign_and_the_delay_of_the_pulse():
    pulse = np.zeros(4 * POINTS)
    pulse[2 * POINTS:3 * POINTS] = -50.0
    bits = prbs.prbs7(200)
    time, wave = nrz_response(bits, pulse, 0.0)
    found, _, _ = fit_pulse_response(time, wave, bits, START, UI, 10, 4, POINTS)
    assert np.argmin(found) // POINTS == 2
    assert found.min() == pytest.approx(-50.0)


def test_fit_refuses_too_few_bits_and_bad_bits():
    bits = prbs.prbs7(200)
    time, wave = nrz_response(bits, np.ones(POINTS), 0.0)
    with pytest.raises(MeasureError):
        fit_pulse_response(time[:5 * POINTS], wave[:5 * POINTS], bits, START, UI, 1, 40, POINTS)
    with pytest.raises(MeasureError):
        fit_pulse_response(time, wave, np.full(200, 2), START, UI, 1, 2, POINTS)


def test_fit_refuses_a_garbled_waveform():
    bits = prbs.prbs7(200)
    time, wave = nrz_response(bits, np.ones(POINTS), 0.0)
    wave[300] = np.nan
    with pytest.raises(MeasureError):
        fit_pulse_response(time, wave, bits, START, UI, 1, 2, POINTS)


# reconnect dip

def dip_wave(level, fraction, time_constant, instant=250e-12):
    time = np.arange(0, 500e-12, 0.25e-12)
    after = time >= instant
    wave = np.full(time.size, level)
    wave[after] -= level * fraction * np.exp(-(time[after] - instant) / time_constant)
    return time, wave, instant


@pytest.mark.parametrize("level", [0.1, -0.08])
def test_dip_fraction_and_time_constant_of_an_exponential(level):
    time, wave, instant = dip_wave(level, 0.2, 12e-12)
    shape, fraction, time_constant = reconnect_dip(time, wave, instant, UI)
    assert fraction == pytest.approx(0.2, abs=0.005)
    assert time_constant == pytest.approx(12e-12, rel=0.1)
    assert shape[0] == pytest.approx(0.0, abs=1e-9)


def test_dip_refuses_a_node_that_moves_away_or_never_recovers():
    time, wave, instant = dip_wave(0.1, -0.2, 12e-12)
    with pytest.raises(MeasureError):
        reconnect_dip(time, wave, instant, UI)
    time, wave, instant = dip_wave(0.1, 0.2, 1e-9)
    with pytest.raises(MeasureError):
        reconnect_dip(time, wave, instant, UI)


def test_dip_refuses_a_short_waveform():
    time, wave, instant = dip_wave(0.1, 0.2, 12e-12)
    with pytest.raises(MeasureError):
        reconnect_dip(time[:1100], wave[:1100], instant, UI)


# trim weights

def trip_points(weights, centre, low_bits=4):
    def threshold(code):
        return centre + sum(w * (((code >> b) & 1) - ((128 >> b) & 1)) for b, w in enumerate(weights))
    return {code: threshold(code) for code in trim_codes(low_bits)}


@pytest.mark.parametrize("low_bits", [4, 5])
def test_trim_weights_of_a_binary_trim(low_bits):
    weights = [2.1 * (1 << b) for b in range(8)]
    found, end_low, end_high = trim_weights(trip_points(weights, 12.0, low_bits), low_bits)
    assert found == pytest.approx(weights)
    assert end_low == pytest.approx(-2.1 * 128)
    assert end_high == pytest.approx(2.1 * 127)


def test_trim_weights_keep_a_swapped_pair_and_its_sign():
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 64.0, 32.0, 128.0]
    found, _, _ = trim_weights(trip_points(weights, -5.0), 4)
    assert found[5] == pytest.approx(64.0) and found[6] == pytest.approx(32.0)
    negative = [-w for w in weights]
    found, end_low, _ = trim_weights(trip_points(negative, 0.0), 4)
    assert found[7] == pytest.approx(-128.0) and end_low == pytest.approx(128.0)


def test_trim_weights_share_the_low_bits_in_binary_ratio():
    weights = [5.0, 0.0, 0.0, 10.0, 16.0, 32.0, 64.0, 128.0]
    found, _, _ = trim_weights(trip_points(weights, 0.0), 4)
    assert found[:4] == pytest.approx([1.0, 2.0, 4.0, 8.0])


def test_trim_weights_close_the_gap_at_code_128_of_an_expansive_trim():
    # 1.87 mV a code about code 128, 264 mV at either end
    def threshold(code):
        x = code - 128
        return 3.0 + 1.87 * x + (264.0 - 1.87 * 128) * (x / 128) ** 3
    points = {code: threshold(code) for code in trim_codes(5)}
    found, end_low, end_high = trim_weights(points, 5)
    assert end_high == pytest.approx(threshold(255) - 3.0)
    assert sum(found[:7]) == pytest.approx(end_high)
    assert found[7] == pytest.approx(-end_low) == pytest.approx(264.0)
    singles = (points[159] - 3.0) + sum(points[128 + (1 << b)] - 3.0 for b in range(5, 7))
    assert found[7] - singles > 15.0
    assert abs(found[7] - sum(found[:7])) < 5.0


def test_trim_weights_refuse_an_upper_half_of_the_wrong_sign():
    points = trip_points([2.0 * (1 << b) for b in range(8)], 0.0, 5)
    points[255] = -30.0
    with pytest.raises(MeasureError, match="code 255"):
        trim_weights(points, 5)


def test_trim_weights_refuse_a_missing_code():
    points = trip_points([1.0] * 8, 0.0)
    del points[144]
    with pytest.raises(MeasureError):
        trim_weights(points, 4)


# driver resistance

def test_driver_resistance_both_sides():
    assert driver_resistance(0.7, 0.35, -0.35 / 50, "up") == pytest.approx(50.0)
    assert driver_resistance(0.7, 0.35, 0.35 / 40, "down") == pytest.approx(40.0)


@pytest.mark.parametrize("current, pull", [(0.35 / 50, "up"), (-0.35 / 40, "down"), (0.0, "down")])
def test_driver_resistance_refuses_a_current_the_wrong_way(current, pull):
    with pytest.raises(MeasureError):
        driver_resistance(0.7, 0.35, current, pull)


# CTLE transfer

def ctle_step(time, gain, zero_hz, pole1_hz, pole2_hz):
    """Step response of gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)), distinct poles."""
    z, p1, p2 = (2 * np.pi * f for f in (zero_hz, pole1_hz, pole2_hz))
    return gain * (1 - p2 * (1 - p1 / z) / (p2 - p1) * np.exp(-p1 * time)
                   - p1 * (1 - p2 / z) / (p1 - p2) * np.exp(-p2 * time))


@pytest.mark.parametrize("pole1_hz, pole2_hz", [(5e9, 30e9), (30e9, 5e9)])
def test_ctle_step_response_matches_its_transfer(pole1_hz, pole2_hz):
    step = 0.05e-12
    time = np.arange(4000) * step
    found = ctle_transfer(np.ones(time.size), step, 0.8, 1.7e9, pole1_hz, pole2_hz, 0.0)
    expected = ctle_step(time + step / 2, 0.8, 1.7e9, pole1_hz, pole2_hz)
    assert np.max(np.abs(found - expected)[1:]) < 1e-3
    # peaking: the step overshoots its DC gain before settling
    assert found.max() > 1.3 * 0.8 and found[-1] == pytest.approx(0.8, rel=0.05)


def test_ctle_delay_shifts_the_response_and_keeps_its_sign():
    step = 1e-12
    pulse = np.zeros(200)
    pulse[20:40] = -1.0
    plain = ctle_transfer(pulse, step, 1.0, 2e9, 6e9, 30e9, 0.0)
    later = ctle_transfer(pulse, step, 1.0, 2e9, 6e9, 30e9, 10e-12)
    assert np.allclose(later[10:], plain[:-10], atol=1e-12)
    assert plain.min() < -0.5 and np.argmin(later) == np.argmin(plain) + 10


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 2e9, 6e9, 30e9, 0.0), (1e-12, 1.0, -2e9, 6e9, 30e9, 0.0),
                                       (1e-12, 1.0, 2e9, 6e9, 30e9, -1e-12),
                                       (1e-12, np.nan, 2e9, 6e9, 30e9, 0.0)])
def test_ctle_transfer_refuses_bad_values(arguments):
    with pytest.raises(MeasureError):
        ctle_transfer(np.ones(10), *arguments)


LATE_LIMIT_MV = 10.0


def channel_pulse():
    phases = np.arange(20 * POINTS) / POINTS
    return 200 * np.exp(-((phases - 5.0) / 0.8) ** 2) + 40 * np.exp(-((phases - 6.5) / 1.5) ** 2)


def test_ctle_fit_recovers_a_known_transfer():
    step = UI / POINTS
    pad = channel_pulse()
    output = ctle_transfer(pad, step, 0.83, 1.7e9, 5.2e9, 32e9, 6e-12)
    found = fit_ctle_transfer(pad, output, step, UI, UI, LATE_LIMIT_MV)
    assert found["gain"] == pytest.approx(0.83, rel=0.01)
    assert found["zero_hz"] == pytest.approx(1.7e9, rel=0.02)
    assert found["pole1_hz"] == pytest.approx(5.2e9, rel=0.02)
    assert found["pole2_hz"] == pytest.approx(32e9, rel=0.05)
    assert found["delay_s"] == pytest.approx(6e-12, abs=0.3e-12)
    assert found["residual"] < 0.05 and found["residual_late"] < 0.05


def test_ctle_fit_keeps_a_negative_gain():
    step = UI / POINTS
    pad = channel_pulse()
    output = ctle_transfer(pad, step, -0.83, 1.7e9, 5.2e9, 32e9, 6e-12)
    found = fit_ctle_transfer(pad, output, step, UI, UI, LATE_LIMIT_MV)
    assert found["gain"] == pytest.approx(-0.83, rel=0.01)


def test_ctle_fit_refuses_mismatched_or_garbled_pulses():
    pad = channel_pulse()
    with pytest.raises(MeasureError):
        fit_ctle_transfer(pad, pad[:-1], UI / POINTS, UI, UI, LATE_LIMIT_MV)
    garbled = pad.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        fit_ctle_transfer(pad, garbled, UI / POINTS, UI, UI, LATE_LIMIT_MV)
    with pytest.raises(MeasureError):
        fit_ctle_transfer(np.zeros(pad.size), pad, UI / POINTS, UI, UI, LATE_LIMIT_MV)


def bump(centre_ui, height_mv):
    phases = np.arange(20 * POINTS) / POINTS
    return height_mv * np.exp(-((phases - centre_ui) / 0.3) ** 2)


def test_ctle_fit_reports_an_early_misfit_apart_from_the_late_one():
    step = UI / POINTS
    pad = channel_pulse()
    output = ctle_transfer(pad, step, 0.83, 1.7e9, 5.2e9, 32e9, 6e-12) + bump(1.0, 15.0)
    found = fit_ctle_transfer(pad, output, step, UI, UI, LATE_LIMIT_MV)
    assert found["residual"] == pytest.approx(15.0, abs=0.5)
    assert found["residual_late"] < 0.5


@pytest.mark.parametrize("height_mv, refused", [(8.0, False), (20.0, True), (-20.0, True)])
def test_ctle_fit_refuses_a_late_misfit_over_its_limit(height_mv, refused):
    step = UI / POINTS
    pad = channel_pulse()
    output = ctle_transfer(pad, step, 0.83, 1.7e9, 5.2e9, 32e9, 6e-12) + bump(14.0, height_mv)
    if refused:
        with pytest.raises(MeasureError, match="after the first 2 UIs exceeds 10"):
            fit_ctle_transfer(pad, output, step, UI, UI, LATE_LIMIT_MV)
    else:
        found = fit_ctle_transfer(pad, output, step, UI, UI, LATE_LIMIT_MV)
        assert found["residual_late"] == pytest.approx(abs(height_mv), abs=0.5)


def test_ctle_fit_refuses_an_optimiser_that_fails(monkeypatch):
    real = model_fit.least_squares

    def failing(*arguments, **keywords):
        found = real(*arguments, **keywords)
        found.success = False
        found.message = "iteration limit"
        return found

    monkeypatch.setattr(model_fit, "least_squares", failing)
    pad = channel_pulse()
    output = ctle_transfer(pad, UI / POINTS, 0.83, 1.7e9, 5.2e9, 32e9, 6e-12)
    with pytest.raises(MeasureError, match="did not converge"):
        fit_ctle_transfer(pad, output, UI / POINTS, UI, UI, LATE_LIMIT_MV)


@pytest.mark.parametrize("size, ui, limit", [(2 * POINTS, UI, LATE_LIMIT_MV),
                                             (20 * POINTS, UI / (2 * POINTS), LATE_LIMIT_MV),
                                             (20 * POINTS, UI, 0.0), (20 * POINTS, UI, np.nan)])
def test_ctle_fit_refuses_a_short_pulse_or_a_bad_limit(size, ui, limit):
    pad = channel_pulse()[:size]
    with pytest.raises(MeasureError):
        fit_ctle_transfer(pad, pad, UI / POINTS, UI, ui, limit)
