# ==============================================================================
# test_ibis_tables.py  known answers of the IBIS table measurements
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasureError, ibis_tables

PS = 1e-12


def exponential_edge(start, end, tau, delay=20 * PS, stop=300 * PS, step=0.25 * PS):
    time = np.arange(0.0, stop, step)
    rise = np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0.0)
    return time, start + (end - start) * rise


# ------------------------------------------------------------------------------
# Grid and column files
# ------------------------------------------------------------------------------

def test_grid_spans_minus_vddq_to_twice_vddq_within_100_rows():
    rows = ibis_tables.grid()
    assert rows[0] == pytest.approx(-0.75) and rows[-1] == pytest.approx(1.50)
    assert rows[0] <= -0.735 and rows[-1] >= 2 * 0.735
    assert len(rows) <= 100
    assert np.allclose(np.diff(rows), ibis_tables.GRID_STEP)


def test_columns_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    ibis_tables.write_columns(path, {"voltage": [0.0, 0.5, 1.0], "current": [-1e-3, 0.0, 2e-3]})
    columns = ibis_tables.read_columns(path, ["current", "voltage"])
    assert columns["voltage"].tolist() == [0.0, 0.5, 1.0]
    assert columns["current"].tolist() == pytest.approx([-1e-3, 0.0, 2e-3])


def test_wrdata_header_of_a_dc_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(pad) pin_current\n"
                    " -1.0e-01 -1.0e-01 -2.0e-03\n"
                    " 0.0e+00 0.0e+00 0.0e+00\n"
                    " 1.0e-01 1.0e-01 2.0e-03\n")
    columns = ibis_tables.read_columns(path, ["V(pad)", "pin_current"])
    assert columns["V(pad)"].tolist() == [-0.1, 0.0, 0.1]


@pytest.mark.parametrize("text, message", [
    ("voltage current\n0 1\n0.1\n", "columns"),
    ("voltage current\n0 1\n0.1 x\n", "non-numeric"),
    ("voltage current\n0 1\n0.1 nan\n", "non-finite"),
    ("voltage current\n0 1\n", "at least two rows"),
    ("voltage other\n0 1\n0.1 2\n", "no column current"),
    ("voltage current Current\n0 1 2\n0.1 2 3\n", "names repeated in header: current"),
])
def test_garbled_column_files_are_refused(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        ibis_tables.read_columns(path, ["voltage", "current"])


def test_missing_column_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        ibis_tables.read_columns(tmp_path / "absent.txt", ["voltage"])


# ------------------------------------------------------------------------------
# I-V tables
# ------------------------------------------------------------------------------

def test_resample_is_exact_on_a_resistor_and_refuses_to_extrapolate():
    voltage = np.arange(-1.0, 2.0001, 0.01)
    current = voltage / 50
    rows = ibis_tables.grid()
    assert ibis_tables.resample_table(voltage, current, rows) == pytest.approx(rows / 50, abs=1e-12)
    with pytest.raises(MeasureError, match="outside the sweep"):
        ibis_tables.resample_table(voltage[voltage < 1.4], current[voltage < 1.4], rows)


def test_resample_refuses_a_falling_sweep():
    voltage = np.arange(-1.0, 2.0001, 0.01)
    with pytest.raises(MeasureError, match="increase"):
        ibis_tables.resample_table(voltage[::-1], voltage[::-1] / 50, ibis_tables.grid())


def test_slope_and_chord_of_a_driver_with_a_square_law():
    # 40 ohm with a square-law term: slope 1/(1/40 + 2 * 0.01 * v), chord 1/(1/40 + 0.01 * v)
    voltage = np.arange(-0.8, 1.6, 0.001)
    current = voltage / 40 + 0.01 * voltage**2
    at = 0.35
    slope = ibis_tables.slope_resistance(voltage, current, at, span=0.01)
    assert slope == pytest.approx(1 / (1 / 40 + 2 * 0.01 * at), rel=1e-4)
    chord = ibis_tables.chord_resistance(voltage, current, at, 0.0)
    assert chord == pytest.approx(1 / (1 / 40 + 0.01 * at), rel=1e-6)


def test_chord_of_a_pull_up_is_referred_to_vddq():
    vddq = 0.7
    voltage = np.arange(-0.8, 1.6, 0.01)
    current = (voltage - vddq) / 60
    assert ibis_tables.chord_resistance(voltage, current, vddq / 2, vddq) == pytest.approx(60)


def test_chord_refuses_a_current_of_the_wrong_sign():
    voltage = np.arange(-0.8, 1.6, 0.01)
    with pytest.raises(MeasureError, match="against"):
        ibis_tables.chord_resistance(voltage, -voltage / 50, 0.35, 0.0)


def test_slope_refuses_a_point_off_the_curve():
    voltage = np.arange(0.0, 1.0, 0.01)
    with pytest.raises(MeasureError, match="outside"):
        ibis_tables.slope_resistance(voltage, voltage / 50, 0.98, span=0.05)


# ------------------------------------------------------------------------------
# C_comp
# ------------------------------------------------------------------------------

def test_capacitance_of_a_known_admittance():
    frequency = 8e9
    assert ibis_tables.capacitance(frequency, 2 * math.pi * frequency * 210e-15) == \
        pytest.approx(210e-15, rel=1e-9)
    assert ibis_tables.capacitance(frequency / 2, 2 * math.pi * frequency * 210e-15) == \
        pytest.approx(420e-15, rel=1e-9)


@pytest.mark.parametrize("imag", [-1e-2, 0.0, float("nan")])
def test_inductive_or_missing_admittance_is_refused(imag):
    with pytest.raises(MeasureError, match="not capacitive"):
        ibis_tables.capacitance(8e9, imag)


# ------------------------------------------------------------------------------
# Ramps
# ------------------------------------------------------------------------------

def test_ramp_of_an_exponential_edge():
    # 20 to 80 % of a first-order edge takes tau * ln(4)
    tau = 6 * PS
    time, values = exponential_edge(0.0, 0.35, tau)
    dv, dt = ibis_tables.ramp(time, values, rising=True)
    assert dv == pytest.approx(0.21, rel=1e-6)
    assert dt == pytest.approx(tau * math.log(4), rel=5e-3)


def test_ramp_of_a_linear_falling_edge():
    time = np.arange(0.0, 200 * PS, 0.5 * PS)
    values = np.interp(time, [50 * PS, 80 * PS], [0.7, 0.35])
    dv, dt = ibis_tables.ramp(time, values, rising=False)
    assert dv == pytest.approx(0.21)
    assert dt == pytest.approx(18 * PS, rel=1e-6)


def test_ramp_refuses_an_edge_of_the_other_direction():
    time, values = exponential_edge(0.35, 0.0, 6 * PS)
    with pytest.raises(MeasureError, match="rising edge expected"):
        ibis_tables.ramp(time, values, rising=True)
    time, values = exponential_edge(0.0, 0.35, 6 * PS)
    with pytest.raises(MeasureError, match="falling edge expected"):
        ibis_tables.ramp(time, values, rising=False)


def test_ramp_refuses_a_flat_or_garbled_waveform():
    time = np.arange(0.0, 100 * PS, PS)
    with pytest.raises(MeasureError):
        ibis_tables.ramp(time, np.full(time.size, 0.35), rising=True)
    values = np.linspace(0, 0.35, time.size)
    values[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ibis_tables.ramp(time, values, rising=True)


def test_settled_sees_a_tail_that_still_moves():
    time, values = exponential_edge(0.0, 0.35, 6 * PS, stop=100 * PS)
    assert ibis_tables.settled(time, values, 20 * PS, 0.0035)
    time, values = exponential_edge(0.0, 0.35, 30 * PS, stop=100 * PS)
    assert not ibis_tables.settled(time, values, 20 * PS, 0.0035)
