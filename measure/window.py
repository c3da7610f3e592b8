# ==============================================================================
# window.py  stable windows of logic decisions at capture edges
# ==============================================================================

from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.edges import checked_waveform, crossings


class Shortest(NamedTuple):
    """Shortest stable window, with the phase and cycle where it occurred."""
    length: float
    phase: int
    cycle: int


def _instants(instants, what="instants"):
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise MeasureError(f"no {what} given")
    if not np.isfinite(instants).all():
        raise MeasureError(f"NaN or infinite value in {what}")
    return instants


def next_edges(references, edges):
    """For each reference instant, the first edge strictly after it."""
    references = _instants(references, "reference instants")
    edges = np.sort(_instants(edges, "edges"))
    index = np.searchsorted(edges, references, side="right")
    if np.any(index >= edges.size):
        late = references[index >= edges.size][0]
        raise MeasureError(f"no edge after {late:.6g} s (last edge {edges[-1]:.6g} s)")
    return edges[index]


def stable_windows(time, values, instants, threshold, period, margin=0.0):
    """Stable window of a logic waveform around each capture instant.

    The window at instant c runs from the last crossing of `threshold` at or
    before c to the first crossing after c, searched over the whole record,
    and is capped at `period`, so a waveform that does not move gives a full
    period. A waveform within `margin` of the threshold at c holds no level
    to capture and gets a window of zero. Each instant needs a full period
    of record on both sides, so that a missing crossing means a full window.
    """
    time, values = checked_waveform(time, values)
    instants = _instants(instants)
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    if instants.min() - period < time[0] or instants.max() + period > time[-1]:
        raise MeasureError(
            f"instants {instants.min():.6g}..{instants.max():.6g} s need {period:.6g} s "
            f"of record each side, record is {time[0]:.6g}..{time[-1]:.6g} s")

    edges = crossings(time, values, threshold)
    bounded = np.concatenate(([-np.inf], edges, [np.inf]))
    position = np.searchsorted(edges, instants, side="right")
    windows = np.minimum(bounded[position + 1] - bounded[position], period)

    # no level at the capture instant
    level = np.interp(instants, time, values)
    windows[np.abs(level - threshold) < margin] = 0.0
    return windows


def shortest_window(windows):
    """Shortest window over phases, `windows[k]` holding the windows of phase k."""
    if len(windows) == 0:
        raise MeasureError("no phases given")
    best = None
    for phase, series in enumerate(windows):
        series = np.asarray(series, dtype=float)
        if series.ndim != 1 or series.size == 0:
            raise MeasureError(f"phase {phase} has no windows")
        if not np.isfinite(series).all():
            raise MeasureError(f"phase {phase} has a NaN or infinite window")
        cycle = int(np.argmin(series))
        if best is None or series[cycle] < best.length:
            best = Shortest(float(series[cycle]), phase, cycle)
    return best
