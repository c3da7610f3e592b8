# ==============================================================================
# waves.py  ngspice wrdata reader and uniform resampling
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from measure import MeasureError

TIME = "time"


def read_wrdata(path, names=()):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames.

    Returns {name: array}, names lower-cased, the scale under "time".
    Every name in `names` must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read waveform file ({error.strerror})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    # header
    header = column_names(path, lines[0])
    if header[0] != TIME:
        raise MeasureError(
            f"{path}: first column is '{header[0]}', not time; "
            "write with wr_singlescale and wr_vecnames set")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    table = numeric_rows(path, lines[1:], len(header), first_line=2).T
    waves = {name: column for name, column in zip(header, table)}
    if np.any(np.diff(waves[TIME]) < 0):
        raise MeasureError(f"{path}: time runs backwards (file appended or garbled)")
    for name in names:
        vector(waves, name, source=path)
    return waves


def vector(waves, name, source="waveforms"):
    """Return one vector by name (case-insensitive) or raise MeasureError."""
    key = name.lower()
    if key not in waves:
        present = ", ".join(sorted(waves))
        raise MeasureError(f"{source}: no vector '{key}' (present: {present})")
    return waves[key]


def resample(waves, step, start=None, stop=None):
    """Interpolate every vector onto a uniform time grid of `step` seconds.

    The grid runs from `start` (default: first time point) in whole steps
    up to `stop` (default: last time point) and must lie inside the data.
    """
    time = vector(waves, TIME)
    first = time[0] if start is None else float(start)
    last = time[-1] if stop is None else float(stop)
    if not step > 0:
        raise MeasureError(f"resample step must be positive, got {step}")
    if first < time[0] or last > time[-1] or last <= first:
        raise MeasureError(
            f"resample window {first:.6g}..{last:.6g} s empty or outside data "
            f"{time[0]:.6g}..{time[-1]:.6g} s")
    # Allow a relative slack of 1e-12 in the step count, so that a stop lying
    # on a whole step is not lost to rounding.
    count = int(math.floor((last - first) / step * (1 + 1e-12))) + 1
    grid = first + step * np.arange(count)
    resampled = {TIME: grid}
    for name, values in waves.items():
        if name != TIME:
            resampled[name] = np.interp(grid, time, values)
    return resampled


def column_names(path, line):
    """Lower-cased names of a header line, each of which may appear once."""
    header = [name.lower() for name in line.split()]
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: names repeated in header: {', '.join(repeated)}")
    return header


def numeric_rows(path, lines, width, first_line=1):
    """Rows of `width` finite numbers from text lines, as a 2-D array; `path`
    and `first_line` only name the place of a fault."""
    rows = []
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header names {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric data: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value: {line.strip()[:80]}")
        rows.append(row)
    return np.array(rows)
