# ==============================================================================
# energy.py  supply energy per bit over a time window
# ==============================================================================

import numpy as np

from measure import MeasureError

CONVENTIONS = {"source": -1.0, "load": 1.0}


def energy_per_bit(time, voltage, current, start, stop, ui, convention="source"):
    """Energy drawn from one supply between `start` and `stop`, in pJ per bit.

    `voltage` is the supply voltage (array or constant), `current` its
    current. With convention "source" the current is the ngspice branch
    current of the supply's own source, i(vdd), which is negative while the
    source delivers power; with "load" it is the current flowing into the
    circuit. The bit count is the window length over `ui`. A supply that
    absorbs power gives a negative result.
    """
    if convention not in CONVENTIONS:
        raise MeasureError(f"current convention must be 'source' or 'load', got {convention!r}")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if time.ndim != 1 or current.shape != time.shape:
        raise MeasureError(f"time {time.shape} and current {current.shape} do not match")
    if np.isnan(time).any() or np.isnan(voltage).any() or np.isnan(current).any():
        raise MeasureError("NaN in supply waveform")
    if not ui > 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"energy window {start:.6g}..{stop:.6g} s outside data "
            f"{time[0]:.6g}..{time[-1]:.6g} s")

    # window edges interpolated, inner points kept
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = CONVENTIONS[convention] * np.interp(grid, time, voltage) * np.interp(grid, time, current)
    energy = np.trapezoid(power, grid)
    bits = (stop - start) / ui
    return float(energy / bits * 1e12)
