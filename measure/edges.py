# ==============================================================================
# edges.py  threshold crossings, clock edges and best sampling phase
# ==============================================================================

import numpy as np

from measure import MeasureError, prbs


def checked_waveform(time, values):
    """Time and values as float arrays of one shape, time strictly rising."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time {time.shape} and values {values.shape} do not match")
    if time.size < 2:
        raise MeasureError(f"waveform has {time.size} points, at least two needed")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("NaN or infinite value in waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time does not increase strictly")
    return time, values


def crossings(time, values, threshold, direction=0):
    """Times at which `values` crosses `threshold`, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling ones, 0 both. A point
    lying exactly on the threshold counts as below it.
    """
    time, values = checked_waveform(time, values)
    above = values > threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, values, threshold, after=-np.inf):
    """Rising crossings of `threshold` later than `after`."""
    edges = crossings(time, values, threshold, 1)
    return edges[edges > after]


def falling_edges(time, values, threshold, after=-np.inf):
    """Falling crossings of `threshold` later than `after`."""
    edges = crossings(time, values, threshold, -1)
    return edges[edges > after]


def best_phase(time, values, threshold, sent, start, stop, ui, steps=64):
    """Sampling phase in the middle of the widest span of fewest errors.

    The waveform is sliced against `threshold` once a UI from `start` to
    `stop`, at `steps` phases across the UI, and each slicing is aligned with
    the bits `sent`. The phases that share the fewest errors form circular
    runs, and the middle of the longest run is taken. Returns (errors,
    bits_compared, centre), centre being the instant at which sent bit 0
    sits in the waveform at that phase.
    """
    time, values = checked_waveform(time, values)
    if not ui > 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    if steps < 2:
        raise MeasureError(f"at least two phases needed, got {steps}")
    if start < time[0] or stop > time[-1] or stop - start < 2 * ui:
        raise MeasureError(
            f"phase window {start:.6g}..{stop:.6g} s empty or outside waveform "
            f"{time[0]:.6g}..{time[-1]:.6g} s")

    phases = np.arange(steps) * ui / steps
    results = []
    for phase in phases:
        instants = np.arange(start + phase, stop - ui, ui)
        bits = prbs.sample_bits(time, values, instants, threshold)
        errors, compared, latency = prbs.align(sent, bits)
        results.append((errors, compared, instants[0] + latency * ui))
    errors = np.array([result[0] for result in results])

    # longest circular run at the fewest errors
    good = errors == errors.min()
    best_length, best_index = 0, int(np.argmin(errors))
    for first in range(steps):
        length = 0
        while length < steps and good[(first + length) % steps]:
            length += 1
        if length > best_length:
            best_length, best_index = length, (first + length // 2) % steps
    return results[best_index]
