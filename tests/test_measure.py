# ==============================================================================
# test_measure.py  known-answer checks of the measure package
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, align, energy_per_bit, prbs7, read_eye, read_wrdata,
                     resample, sample_bits, vector, write_eye)

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12
CENTRE = 100e-12


def eye_wave(bits, levels, widths, h1, offset=0.0, first_centre=CENTRE):
    """Each bit is a triangle about its centre whose peak and half-width are
    set by the previous bit, plus h1 times the previous bit's sign. The
    waveform stops just short of the right edge of the last bit."""
    phases = np.arange(-32, 32) / 64
    bits = np.asarray(bits)
    previous = np.concatenate(([0], bits[:-1]))
    shape = 1 - np.abs(phases)[None, :] / np.asarray(widths)[previous][:, None]
    peak = (2.0 * bits - 1) * np.asarray(levels)[previous]
    values = offset + peak[:, None] * shape + h1 * (2.0 * previous - 1)[:, None]
    time = first_centre + (np.arange(bits.size)[:, None] + phases[None, :]) * UI
    return time.ravel(), values.ravel()


# PRBS7

def test_prbs7_start_period_and_recurrence():
    bits = prbs7(400)
    assert "".join(map(str, bits[:21])) == "000000100000110000101"
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


@pytest.mark.parametrize("seed", [0, 128])
def test_prbs7_refuses_bad_seed(seed):
    with pytest.raises(MeasureError):
        prbs7(10, seed=seed)


# alignment

def test_align_counts_injected_errors_at_latency():
    sent = prbs7(300)
    received = np.concatenate((np.ones(13, dtype=np.uint8), sent[:-13]))
    for index in (20, 21, 90, 200, 299):
        received[index] ^= 1
    assert align(sent, received) == (5, 287, 13)


def test_align_negative_latency_and_inverted_data():
    sent = prbs7(300)
    assert align(sent, sent[9:]) == (0, 291, -9)
    errors, compared, _ = align(sent, 1 - sent)
    assert errors > 0 and compared >= 127


@pytest.mark.parametrize("received", [[], prbs7(120), [0, 1, 2] * 60, [0.5] * 200])
def test_align_refuses_what_cannot_be_compared(received):
    with pytest.raises(MeasureError):
        align(prbs7(300), received)


def test_sample_bits_against_threshold():
    time = np.array([0, 10, 20, 30, 40]) * 1e-12
    values = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    instants = np.array([4, 6, 24, 26, 40]) * 1e-12
    assert sample_bits(time, values, instants, 0.35).tolist() == [0, 1, 1, 0, 0]
    with pytest.raises(MeasureError):
        sample_bits(time, values, [41e-12], 0.35)


# read eye

def test_read_eye_symmetric_known_answer():
    sent = prbs7(136)
    time, values = eye_wave(sent, (0.1, 0.1), (0.375, 0.375), 0.025)
    values[:8 * 64] = 0.0
    eye = read_eye(time, values, sent[:-1], CENTRE, UI, preamble_ui=8)
    assert eye.height_mv == pytest.approx(200, abs=1e-6)
    assert eye.width_ui == pytest.approx(0.75, abs=1e-9)
    assert eye.centre_ui == pytest.approx(0, abs=1e-9)
    assert eye.unconditioned.height_mv == pytest.approx(150, abs=1e-6)
    assert eye.unconditioned.width_ui == pytest.approx(0.5625, abs=1e-9)
    assert eye.h1_mv == pytest.approx(25, abs=1e-6)
    assert eye.means_mv[1, 1] == pytest.approx(125, abs=1e-6)
    assert min(eye.counts.values()) >= 4


@pytest.mark.parametrize("levels, widths", [((0.08, 0.10), (0.375, 0.25)),
                                            ((0.10, 0.08), (0.25, 0.375))])
def test_read_eye_takes_worse_condition(levels, widths):
    sent = prbs7(136)
    time, values = eye_wave(sent, levels, widths, 0.025)
    eye = read_eye(time, values, sent[:-1], CENTRE, UI)
    assert eye.height_mv == pytest.approx(160, abs=1e-6)
    assert eye.width_ui == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("shift", [0.1875, -0.1875])
def test_read_eye_centre_off_and_cut_at_window_edge(shift):
    sent = prbs7(136)
    time, values = eye_wave(sent, (0.1, 0.1), (0.375, 0.375), 0.025)
    eye = read_eye(time, values, sent[:-1], CENTRE - shift * UI, UI)
    assert eye.centre_ui == pytest.approx(shift, abs=1e-9)
    assert eye.height_mv == pytest.approx(200, abs=1e-6)
    assert eye.width_ui == pytest.approx(0.6875, abs=1e-9)


def test_read_eye_refusals():
    sent = prbs7(136)
    time, values = eye_wave(sent, (0.1, 0.1), (0.375, 0.375), 0.025)
    with pytest.raises(MeasureError, match="cover"):
        read_eye(time, values, sent, CENTRE, UI)
    with pytest.raises(MeasureError, match="condition"):
        alternating = np.arange(136) % 2
        read_eye(*eye_wave(alternating, (0.1, 0.1), (0.375, 0.375), 0.0), alternating[:-1], CENTRE, UI)
    values[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        read_eye(time, values, sent[:-1], CENTRE, UI)


# write eye

@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_write_eye_against_threshold(offset):
    sent = prbs7(136)
    time, values = eye_wave(sent, (0.1, 0.1), (0.375, 0.375), 0.025, offset=0.35 + offset)
    values[:8 * 64] = 0.35
    eye = write_eye(time, values, sent[:-1], CENTRE, UI, threshold=0.35, preamble_ui=8)
    assert eye.height_mv == pytest.approx(130, abs=1e-6)
    assert eye.width_ui == pytest.approx(0.4875, abs=1e-9)


# energy

def test_energy_per_bit_ramp_and_sign():
    time = np.concatenate(([0.0, 1e-13, 3e-13], np.linspace(1e-12, 10e-9, 37)))
    current = -1e-3 * time / 1e-9
    energy = energy_per_bit(time, 0.7, current, 2e-9, 6e-9, UI)
    assert energy == pytest.approx(0.175, rel=1e-9)
    assert energy_per_bit(time, 0.7, -current, 2e-9, 6e-9, UI, convention="load") == pytest.approx(0.175)
    assert energy_per_bit(time, 0.7, -current, 2e-9, 6e-9, UI) == pytest.approx(-0.175)


def test_energy_constant_power_and_window():
    time = np.array([0.0, 1e-12, 5e-12, 3e-9, 10e-9])
    current = np.full(time.size, -1e-3)
    assert energy_per_bit(time, np.full(time.size, 0.7), current, 1e-9, 9e-9, UI) == pytest.approx(0.04375)
    for start, stop in ((-1e-12, 9e-9), (1e-9, 11e-9), (5e-9, 5e-9)):
        with pytest.raises(MeasureError):
            energy_per_bit(time, 0.7, current, start, stop, UI)


# waveform files

def test_wrdata_sample_from_ngspice():
    waves = read_wrdata(CASES / "wrdata_pulse.txt", names=("V(OUT)",))
    assert sorted(waves) == ["i(vdd)", "time", "v(in)", "v(out)"]
    assert np.ptp(np.diff(waves["time"])) > 0
    assert np.allclose(vector(waves, "I(Vdd)"), -0.7e-3)
    uniform = resample(waves, 1e-12, stop=20e-12)
    assert uniform["time"].size == 21
    assert uniform["v(in)"][5] == pytest.approx(0.35, abs=1e-9)


def test_resample_window():
    waves = {"time": np.array([0.0, 3e-12, 10e-12]), "v(a)": np.array([0.0, 0.3, 1.0])}
    uniform = resample(waves, 2e-12, start=1e-12)
    assert np.allclose(uniform["time"], [1e-12, 3e-12, 5e-12, 7e-12, 9e-12])
    assert np.allclose(uniform["v(a)"], [0.1, 0.3, 0.5, 0.7, 0.9])
    with pytest.raises(MeasureError):
        resample(waves, 1e-12, stop=11e-12)


@pytest.mark.parametrize("text, names", [
    (None, ()),
    ("", ()),
    (" time v(a) v(b)\n 0 1 2\n 1e-12 1\n", ()),
    (" time v(a)\n 0 0.1\n 1e-12 high\n", ()),
    (" time v(a)\n 0 0.1\n 1e-12 nan\n", ()),
    (" time v(a)\n 0 0.1\n 1e-12 0.2\n", ("v(xdut.outp)",)),
    (" v(a) v(b)\n 0 0.1\n 1 0.2\n", ()),
])
def test_wrdata_refusals(tmp_path, text, names):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, names)
