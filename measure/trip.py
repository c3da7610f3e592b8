# ==============================================================================
# trip.py  slicer trip codes and thresholds from search decisions
# ==============================================================================

import numpy as np

from measure import MeasureError

CODE_BITS = 8
CODE_MIDDLE = 128


def search_code(decisions):
    """Final code of a successive-approximation search from the MSB.

    Step s tries the code found so far with bit 7 - s set; a decision of 1
    means the input lies above the threshold, so the bit is kept, because
    codes above 128 raise the threshold. The result is the highest code at
    which the slicer still decided 1, or 0 where it never did.
    """
    decisions = list(decisions)
    if len(decisions) != CODE_BITS:
        raise MeasureError(f"a code search takes {CODE_BITS} decisions, got {len(decisions)}")
    code = 0
    for step, decision in enumerate(decisions):
        if decision not in (0, 1):
            raise MeasureError(f"decision {step} is {decision!r}, not 0 or 1")
        trial = code | (1 << (CODE_BITS - 1 - step))
        if decision:
            code = trial
    return code


def trim_mv(code, bit_mv):
    """Threshold shift at the CTLE output of an offset-binary trim code, against
    code 128, from the weight of each bit (`bit_mv[b]` for bit b, signed).

    A fractional code interpolates between its two neighbours."""
    bit_mv = np.asarray(bit_mv, dtype=float)
    if bit_mv.shape != (CODE_BITS,) or not np.isfinite(bit_mv).all():
        raise MeasureError(f"trim transfer needs {CODE_BITS} finite bit weights, got {bit_mv}")
    if not 0 <= code <= 2**CODE_BITS - 1:
        raise MeasureError(f"trim code {code} outside 0..255")

    def whole(value):
        bits = [(value >> b) & 1 for b in range(CODE_BITS)]
        return float(np.dot(bits, bit_mv) - bit_mv[CODE_BITS - 1])

    low = int(np.floor(code))
    if low == code:
        return whole(low)
    return whole(low) + (code - low) * (whole(low + 1) - whole(low))


def trip_offset_mv(code, bit_mv):
    """Lumped offset of a slicer whose search ended at `code`, at the CTLE output.

    The slicer trips between `code` and the next code, where the trim
    cancels its offset (trim_mv = -offset). A search that ends at an end
    code found no trip inside the trim range and is refused."""
    if code <= 0 or code >= 2**CODE_BITS - 1:
        raise MeasureError(f"trip search ended at end code {code}: the offset lies beyond the trim")
    return -trim_mv(code + 0.5, bit_mv)


def bracket(levels, decisions):
    """Threshold between the highest level decided 0 and the lowest decided 1.

    Returns (threshold, width) in the unit of `levels`. A width below zero
    means the decisions overlap (noise or hysteresis wider than the search
    step); the threshold is still their midpoint. A slicer that never
    decided both ways is not bracketed and is refused.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise MeasureError(f"levels {levels.shape} and decisions {decisions.shape} do not match")
    if not np.isfinite(levels).all():
        raise MeasureError("NaN or infinite search level")
    if not ((decisions == 0) | (decisions == 1)).all():
        raise MeasureError("decisions must be 0 or 1")
    ones = levels[decisions == 1]
    zeros = levels[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(
            f"threshold not bracketed: {ones.size} decisions of 1 and {zeros.size} of 0 "
            f"over {levels.min():.4g}..{levels.max():.4g}")
    high, low = float(ones.min()), float(zeros.max())
    return (high + low) / 2, high - low
