# ==============================================================================
# model_fit.py  model parameters from block waveforms
# ==============================================================================

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from measure import MeasureError


def _waveform(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"{what}: time {time.shape} and values {values.shape} do not match")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError(f"{what}: non-finite sample in waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return time, values


def fit_pulse_response(time, values, bits, start, ui, first_bit, cursors, points=64):
    """Least-squares pulse response of a linear channel driven by NRZ bits.

    Bit n of `bits` (0 or 1) is launched at start + n * ui. The waveform at
    start + (n + j / points) * ui, for every bit n from `first_bit` on and
    every phase j, is fitted as baseline[j] + sum over k < `cursors` of
    bits[n - k] * pulse[k * points + j], where bits before the first hold
    the level of bits[0], as a stream held before it starts. Returns (pulse, baseline, residual),
    pulse on a grid of ui / points from the launch instant, residual the
    largest misfit, all in the units of `values`.
    """
    time, values = _waveform(time, values, "pulse fit")
    bits = np.asarray(bits)
    if bits.ndim != 1 or not ((bits == 0) | (bits == 1)).all():
        raise MeasureError("pulse fit: bits must be a flat sequence of 0 and 1")
    if cursors < 1 or first_bit < 0:
        raise MeasureError(f"pulse fit: needs at least one cursor and a first bit, got "
                           f"{cursors} and {first_bit}")
    last_bit = int(np.floor((time[-1] - start) / ui)) - 1
    last_bit = min(last_bit, bits.size - 1)
    rows = np.arange(first_bit, last_bit + 1)
    if rows.size < 2 * (cursors + 1):
        raise MeasureError(f"pulse fit: {rows.size} bits covered, {2 * (cursors + 1)} needed "
                           f"for {cursors} cursors")
    if start + first_bit * ui < time[0]:
        raise MeasureError("pulse fit: waveform starts after the first fitted bit")

    # design matrix of bit history
    history = np.stack([bits[np.maximum(rows - k, 0)] for k in range(cursors)], axis=1).astype(float)
    design = np.hstack([history, np.ones((rows.size, 1))])
    rank = np.linalg.matrix_rank(design)
    if rank < design.shape[1]:
        raise MeasureError(f"pulse fit: bit pattern leaves the fit singular (rank {rank})")

    # one fit a phase
    pulse = np.empty((cursors, points))
    baseline = np.empty(points)
    residual = 0.0
    for j in range(points):
        samples = np.interp(start + (rows + j / points) * ui, time, values)
        solution, _, _, _ = np.linalg.lstsq(design, samples, rcond=None)
        pulse[:, j] = solution[:cursors]
        baseline[j] = solution[cursors]
        residual = max(residual, float(np.max(np.abs(design @ solution - samples))))
    return pulse.ravel(), baseline, residual


def _low_pass(values, step, pole_hz):
    """First-order low pass of unit DC gain, exact for an input linear between
    samples and at rest, with zero input, before the first sample."""
    pole = 2 * np.pi * pole_hz * step
    decay = np.exp(-pole)
    spread = -np.expm1(-pole) / pole
    return lfilter([1 - spread, spread - decay], [1, -decay], values)


def ctle_transfer(values, step, gain, zero_hz, pole1_hz, pole2_hz, delay_s):
    """Waveform on a grid of `step` seconds through the CTLE transfer

        H(s) = gain * exp(-s delay) * (1 + s / wz) / ((1 + s / wp1) (1 + s / wp2))

    taken as a delay (linear interpolation, zero before the first sample),
    a zero-pole section and a low pass. model/ctle.cpp applies the same steps.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.isfinite(values).all():
        raise MeasureError("CTLE transfer: input must be a flat finite sequence")
    corners = np.array([zero_hz, pole1_hz, pole2_hz], dtype=float)
    if not (step > 0 and np.isfinite(corners).all() and (corners > 0).all()
            and np.isfinite(gain) and delay_s >= 0):
        raise MeasureError(f"CTLE transfer: step {step}, corners {corners} Hz and delay "
                           f"{delay_s} s must be positive (delay non-negative)")
    grid = np.arange(values.size) * step
    delayed = np.interp(grid - delay_s, np.concatenate(([-step], grid)),
                        np.concatenate(([0.0], values)), left=0.0)
    ratio = pole1_hz / zero_hz
    zero_pole = gain * (ratio * delayed + (1 - ratio) * _low_pass(delayed, step, pole1_hz))
    return _low_pass(zero_pole, step, pole2_hz)


CTLE_STARTS_HZ = [(z, p1, p2) for z in (1e9, 3e9) for p1 in (6e9, 15e9) for p2 in (25e9, 60e9)]
CTLE_CORNER_BOUNDS_HZ = (1e8, 2e11)
CTLE_EARLY_UI = 2


def fit_ctle_transfer(input_pulse, output_pulse, step, max_delay_s, ui, late_limit):
    """CTLE transfer (ctle_transfer) that maps one pulse response onto another.

    Both pulses lie on the same grid of `step` seconds from the same launch.
    The gain, zero, two poles and a delay of at most `max_delay_s` are fitted
    by least squares from several starts. Returns a dict of gain, zero_hz,
    pole1_hz (the lower pole), pole2_hz, delay_s, residual (the largest
    misfit) and residual_late (the largest misfit after the first
    CTLE_EARLY_UI UIs of `ui` seconds), misfits in the units of
    `output_pulse`. A fit whose optimiser fails, or whose late misfit
    exceeds `late_limit`, is refused.
    """
    source = np.asarray(input_pulse, dtype=float)
    target = np.asarray(output_pulse, dtype=float)
    if source.ndim != 1 or source.shape != target.shape or source.size < 16:
        raise MeasureError(f"CTLE fit: pulses of {source.shape} and {target.shape} samples do not "
                           "match or are too short")
    if not (np.isfinite(source).all() and np.isfinite(target).all()):
        raise MeasureError("CTLE fit: non-finite sample in a pulse")
    area = source.sum()
    if not abs(area) > 0 or not np.ptp(target) > 0:
        raise MeasureError("CTLE fit: a pulse is flat")
    if not (step > 0 and ui >= step and late_limit > 0):
        raise MeasureError(f"CTLE fit: step {step} s, UI {ui} s and late limit {late_limit} "
                           "must be positive, the UI no shorter than the step")
    early = int(round(CTLE_EARLY_UI * ui / step))
    if source.size <= early:
        raise MeasureError(f"CTLE fit: pulses of {source.size} samples end within the first "
                           f"{CTLE_EARLY_UI} UIs")

    def misfit(point):
        gain, zero, pole1, pole2, delay = point
        return ctle_transfer(source, step, gain, 10 ** zero, 10 ** pole1, 10 ** pole2,
                             delay * step) - target

    low, high = np.log10(CTLE_CORNER_BOUNDS_HZ)
    bounds = ([-np.inf, low, low, low, 0.0], [np.inf, high, high, high, max_delay_s / step])
    best = None
    for corners in CTLE_STARTS_HZ:
        start = [target.sum() / area, *np.log10(corners), 0.0]
        found = least_squares(misfit, start, bounds=bounds)
        if best is None or found.cost < best.cost:
            best = found
    if not best.success:
        raise MeasureError(f"CTLE fit: the optimiser did not converge ({best.message})")

    residual_late = float(np.max(np.abs(best.fun[early:])))
    if residual_late > late_limit:
        raise MeasureError(f"CTLE fit: misfit of {residual_late:.4g} after the first "
                           f"{CTLE_EARLY_UI} UIs exceeds {late_limit:.4g}")
    gain, zero, pole1, pole2, delay = best.x
    pole1, pole2 = sorted((10 ** pole1, 10 ** pole2))
    return {"gain": float(gain), "zero_hz": float(10 ** zero), "pole1_hz": float(pole1),
            "pole2_hz": float(pole2), "delay_s": float(delay * step),
            "residual": float(np.max(np.abs(best.fun))), "residual_late": residual_late}


def reconnect_dip(time, values, instant, ui, before=0.25, after=2.0, points=64, settle=0.4):
    """Normalised dip of a node that a reconnecting track-and-hold pulls toward zero.

    The level before the event is the mean over `settle` UI ending UI/8
    before `instant`. The dip is (level - value) / level on a grid of
    ui / points from `before` UI ahead of `instant` to `after` UI past it.
    Returns (shape, fraction, time_constant): fraction is the largest dip,
    time_constant the time from that peak until the dip has fallen to 1/e of
    it (seconds).
    """
    time, values = _waveform(time, values, "reconnect dip")
    window = (time >= instant - (settle + 0.125) * ui) & (time <= instant - 0.125 * ui)
    if np.count_nonzero(window) < 3:
        raise MeasureError("reconnect dip: too few samples before the event")
    level = float(np.mean(values[window]))
    if abs(level) < 1e-3:
        raise MeasureError(f"reconnect dip: level {level * 1e3:.3g} mV before the event is too "
                           "small to scale the dip")
    grid = instant + np.arange(-round(before * points), round(after * points) + 1) * ui / points
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("reconnect dip: waveform does not cover the dip window")
    shape = (level - np.interp(grid, time, values)) / level
    peak = int(np.argmax(shape))
    fraction = float(shape[peak])
    if fraction <= 0:
        raise MeasureError("reconnect dip: the node does not move toward zero after the event")
    below = np.nonzero(shape[peak:] < fraction / np.e)[0]
    if below.size == 0:
        raise MeasureError("reconnect dip: the dip does not recover within the window")
    stop = peak + int(below[0])
    crossing = np.interp(fraction / np.e, [shape[stop], shape[stop - 1]], [grid[stop], grid[stop - 1]])
    return shape, fraction, float(crossing - grid[peak])


def trim_codes(low_bits):
    """Codes whose trip points trim_weights needs: the centre, both ends, the
    low bits together and each higher bit below bit 7 alone."""
    return [128, 0, 255, 128 + (1 << low_bits) - 1] + [128 + (1 << b) for b in range(low_bits, 7)]


def trim_weights(thresholds, low_bits):
    """Bit weights and end codes of an offset-binary trim from trip points.

    `thresholds` maps each code of trim_codes(low_bits) to the input at which
    the slicer trips (mV). Bit 7 weighs code 128 against code 0, each bit from
    `low_bits` to 6 its own code against code 128, and the bits below share
    the shift of code 128 + 2**low_bits - 1 in binary ratio. Bits 0 to 6 are
    then scaled together so that they add up to code 255 against code 128.
    Returns (weights, end_low, end_high), the ends being codes 0 and 255
    against 128.

    The kick trim is slightly expansive, so single bits taken about code 128
    add up to 8-10 % less than code 255. Left unscaled, a model linear in its
    bits would step by that shortfall (about 24 mV) between codes 127 and
    128, where the transistors step by about 2 mV.
    """
    needed = trim_codes(low_bits)
    missing = [code for code in needed if code not in thresholds]
    if missing:
        raise MeasureError(f"trim weights: no threshold for codes {missing}")
    values = {code: float(thresholds[code]) for code in needed}
    if not all(np.isfinite(list(values.values()))):
        raise MeasureError("trim weights: non-finite threshold")
    centre = values[128]
    low_sum = values[needed[3]] - centre
    weights = [low_sum * (1 << b) / ((1 << low_bits) - 1) for b in range(low_bits)]
    weights += [values[128 + (1 << b)] - centre for b in range(low_bits, 7)]
    upper = sum(weights)
    if upper == 0 or (values[255] - centre) / upper <= 0:
        raise MeasureError(f"trim weights: bits 0 to 6 add up to {upper:.4g} mV but code 255 "
                           f"sits {values[255] - centre:.4g} mV from code 128")
    weights = [weight * (values[255] - centre) / upper for weight in weights]
    weights.append(centre - values[0])
    return weights, values[0] - centre, values[255] - centre


def driver_resistance(supply, pad, current, pull):
    """Large-signal resistance of one side of a driver held at a pad voltage.

    `current` flows from the pad into the driver (A). A pull-up sources
    current, so the current is negative and the resistance is
    (supply - pad) / -current; a pull-down sinks it, pad / current.
    """
    if pull == "up":
        drop, flow = supply - pad, -current
    elif pull == "down":
        drop, flow = pad, current
    else:
        raise MeasureError(f"driver resistance: pull must be 'up' or 'down', got {pull!r}")
    if not (np.isfinite(drop) and np.isfinite(flow)) or flow <= 0 or drop <= 0:
        raise MeasureError(f"driver resistance: pull-{pull} carries {current:.4g} A "
                           f"across {drop:.4g} V, not a resistance")
    return drop / flow
