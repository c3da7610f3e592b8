# ==============================================================================
# ibis_tables.py  I-V tables, C_comp and ramps for the IBIS file
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.edges import checked_waveform, crossings
from measure.waves import column_names, numeric_rows

# Every I-V table of gisdq.ibs has these rows at every corner. The span covers
# -vddq to 2 vddq at the highest vddq of the corners, 0.735 V, and 91 rows
# stay under the 100 that IBIS allows.
GRID_LOW = -0.75
GRID_HIGH = 1.50
GRID_STEP = 0.025


def grid():
    count = int(round((GRID_HIGH - GRID_LOW) / GRID_STEP)) + 1
    return np.round(GRID_LOW + GRID_STEP * np.arange(count), 6)


# ------------------------------------------------------------------------------
# Column files
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a text file whose first line names them, as {name: array}.

    Reads ngspice wrdata output (wr_singlescale, wr_vecnames) of any
    analysis, and the tables that the ibis bench writes. Every name in
    `names` must be present; names are compared in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read table ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: a header and at least two rows expected")

    header = column_names(path, lines[0])
    columns = dict(zip(header, numeric_rows(path, lines[1:], len(header), first_line=2).T))
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (present: {', '.join(header)})")
    return {name: columns[name.lower()] for name in names}


def write_columns(path, columns, digits=6):
    """Writes {name: array} as a column file that read_columns reads back."""
    names = list(columns)
    values = np.array([np.asarray(columns[name], dtype=float) for name in names]).T
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.{digits}e}" for value in row) for row in values]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# I-V tables
# ------------------------------------------------------------------------------

def resample_table(voltage, current, rows):
    """Current at each voltage of `rows`, linear between the swept points.

    The sweep must rise strictly and cover every row: an I-V table is never
    extrapolated."""
    voltage, current = checked_waveform(voltage, current)
    rows = np.asarray(rows, dtype=float)
    if rows.min() < voltage[0] - 1e-9 or rows.max() > voltage[-1] + 1e-9:
        raise MeasureError(f"table rows {rows.min():.4g}..{rows.max():.4g} V outside the sweep "
                           f"{voltage[0]:.4g}..{voltage[-1]:.4g} V")
    return np.interp(rows, voltage, current)


def slope_resistance(voltage, current, at, span=0.05):
    """Small-signal resistance |dV/dI| of an I-V curve at `at`, over +-span volts."""
    voltage, current = checked_waveform(voltage, current)
    if at - span < voltage[0] or at + span > voltage[-1]:
        raise MeasureError(f"{at:.4g} V +-{span:g} V lies outside the curve "
                           f"{voltage[0]:.4g}..{voltage[-1]:.4g} V")
    low, high = np.interp([at - span, at + span], voltage, current)
    if high == low:
        raise MeasureError(f"I-V curve is flat at {at:.4g} V")
    return abs(2 * span / (high - low))


def chord_resistance(voltage, current, at, reference):
    """Large-signal resistance |at - reference| / |I(at)| of a driver held
    towards `reference`, at the pin voltage `at`."""
    voltage, current = checked_waveform(voltage, current)
    if not voltage[0] <= at <= voltage[-1]:
        raise MeasureError(f"{at:.4g} V lies outside the curve "
                           f"{voltage[0]:.4g}..{voltage[-1]:.4g} V")
    flowing = float(np.interp(at, voltage, current))
    if at == reference or flowing == 0:
        raise MeasureError(f"no voltage or no current across the driver at {at:.4g} V")
    if (flowing > 0) != (at > reference):
        raise MeasureError(f"current {flowing:.4g} A at {at:.4g} V flows against the "
                           f"{reference:.4g} V the driver holds to")
    return abs(at - reference) / abs(flowing)


def capacitance(frequency, admittance_imag):
    """Capacitance of an admittance whose imaginary part is `admittance_imag` at
    `frequency`. An inductive or zero reading is refused."""
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if not (math.isfinite(admittance_imag) and admittance_imag > 0):
        raise MeasureError(f"admittance imaginary part {admittance_imag} S at {frequency:.4g} Hz "
                           "is not capacitive")
    return admittance_imag / (2 * math.pi * frequency)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def settled(time, values, window, tolerance):
    """True when the last `window` seconds of a waveform stay within `tolerance`."""
    time, values = checked_waveform(time, values)
    if window <= 0 or window >= time[-1] - time[0]:
        raise MeasureError(f"settling window {window:.4g} s does not fit the waveform")
    tail = values[time >= time[-1] - window]
    return float(tail.max() - tail.min()) <= tolerance


def ramp(time, values, rising):
    """20-80 % swing and time of one edge, as IBIS [Ramp] gives them.

    The swing runs from the first to the last value of the waveform, which
    must settle on both sides of the edge. Returns (dv, dt), both positive;
    an edge of the other direction than `rising` is refused."""
    time, values = checked_waveform(time, values)
    start, end = values[0], values[-1]
    swing = end - start
    if swing == 0 or (swing > 0) != bool(rising):
        raise MeasureError(f"{'rising' if rising else 'falling'} edge expected, "
                           f"waveform runs from {start:.4g} to {end:.4g} V")
    direction = 1 if rising else -1
    first = crossings(time, values, start + 0.2 * swing, direction)
    if first.size == 0:
        raise MeasureError("waveform never crosses 20 % of its swing")
    last = crossings(time, values, start + 0.8 * swing, direction)
    last = last[last > first[0]]
    if last.size == 0:
        raise MeasureError("waveform never crosses 80 % of its swing after 20 %")
    return 0.6 * abs(swing), float(last[0] - first[0])
