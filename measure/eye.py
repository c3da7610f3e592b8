# ==============================================================================
# eye.py  read and write eyes from bit-aligned waveforms
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from measure import MeasureError


@dataclass
class Eye:
    """One eye: its height at the centre, where that is, and its width.

    `profile_mv` is the opening at each phase of `phases_ui`, phase 0 being
    the given bit centre. A closed eye keeps its (negative) height and has
    zero width.
    """
    height_mv: float
    centre_ui: float
    width_ui: float
    phases_ui: np.ndarray = field(repr=False)
    profile_mv: np.ndarray = field(repr=False)


@dataclass
class ReadEye:
    """Read eye conditioned on the previous bit, with the plain eye beside it.

    `means_mv[(previous, current)]` and `counts[(previous, current)]` are taken
    at the conditioned eye centre; `h1_mv` is half the shift of the mean
    level from previous 0 to previous 1, averaged over both current values.
    """
    conditioned: Eye
    unconditioned: Eye
    h1_mv: float
    means_mv: dict
    counts: dict

    @property
    def height_mv(self):
        return self.conditioned.height_mv

    @property
    def centre_ui(self):
        return self.conditioned.centre_ui

    @property
    def width_ui(self):
        return self.conditioned.width_ui


def _phase_samples(time, values, bits, first_centre, ui, first_bit, points, end_phase=True):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time {time.shape} and values {values.shape} do not match")
    if np.isnan(time).any() or np.isnan(values).any():
        raise MeasureError("NaN in eye waveform")
    if bits.ndim != 1 or not ((bits == 0) | (bits == 1)).all():
        raise MeasureError("bits must be a flat sequence of 0 and 1")
    if not ui > 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    if points < 64:
        raise MeasureError(f"at least 64 phase points across the UI, got {points}")
    if first_bit >= bits.size:
        raise MeasureError(f"preamble leaves no bits ({bits.size} bits, first measured {first_bit})")

    # sampling grid across one UI
    phases = np.linspace(-0.5, 0.5, points + 1)
    if not end_phase:
        phases = phases[:-1]
    index = np.arange(first_bit, bits.size)
    instants = first_centre + (index[:, None] + phases[None, :]) * ui
    if instants[0, 0] < time[0] or instants[-1, -1] > time[-1]:
        raise MeasureError(
            f"waveform {time[0]:.6g}..{time[-1]:.6g} s does not cover bits "
            f"{first_bit}..{bits.size - 1} ({instants[0, 0]:.6g}..{instants[-1, -1]:.6g} s)")
    samples = np.interp(instants.ravel(), time, values).reshape(instants.shape)
    return phases, index, samples


def _gap(samples, ones, zeros):
    return samples[ones].min(axis=0) - samples[zeros].max(axis=0)


def positive_span(phases, margin, centre):
    """Width of the run of positive `margin` about index `centre`, its ends
    interpolated to the zero crossings; zero when the centre is not positive."""
    if margin[centre] <= 0:
        return 0.0
    left = centre
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = centre
    while right < phases.size - 1 and margin[right + 1] > 0:
        right += 1
    start = phases[left]
    if left > 0:
        start = np.interp(0.0, [margin[left - 1], margin[left]], [phases[left - 1], phases[left]])
    stop = phases[right]
    if right < phases.size - 1:
        stop = np.interp(0.0, [margin[right + 1], margin[right]], [phases[right + 1], phases[right]])
    return float(stop - start)


def _eye(phases, opening):
    # centre and zero crossings either side of it
    centre = int(np.argmax(opening))
    height = float(opening[centre])
    width = positive_span(phases, opening, centre)
    return Eye(height * 1e3, float(phases[centre]), width, phases, opening * 1e3)


def read_eye(time, differential, bits, first_centre, ui, preamble_ui=0, points=64, minimum=4,
             end_phase=True):
    """Read eye at the CTLE output, conditioned on the previous bit.

    `differential` is outp - outn in volts, `bits` the bits sent, bit 0
    centred at `first_centre` seconds at this node. The first `preamble_ui`
    bits are skipped. For previous bit p the opening at a phase is the
    lowest 1 minus the highest 0 among bits that follow p; the conditioned
    opening is the smaller of the two. Each of the four (previous, current)
    pairs must occur at least `minimum` times. Phases span one UI about the
    given centre, so an eye lying far from it is cut at the window edge.
    With `end_phase` false the window stops one phase short of +0.5 UI,
    for a waveform that already belongs to the next bit there.
    """
    first_bit = max(int(preamble_ui), 1)
    phases, index, samples = _phase_samples(time, differential, bits, first_centre, ui, first_bit,
                                            points, end_phase)
    bits = np.asarray(bits).astype(np.uint8)
    current = bits[index]
    previous = bits[index - 1]

    # condition counts
    masks = {(p, c): (previous == p) & (current == c) for p in (0, 1) for c in (0, 1)}
    counts = {pair: int(np.count_nonzero(mask)) for pair, mask in masks.items()}
    short = [f"previous {p} current {c}: {n}" for (p, c), n in counts.items() if n < minimum]
    if short:
        raise MeasureError(f"fewer than {minimum} bits of a condition ({'; '.join(short)})")

    # openings over phase
    conditioned = np.minimum(
        _gap(samples, masks[0, 1], masks[0, 0]),
        _gap(samples, masks[1, 1], masks[1, 0]))
    unconditioned = _gap(samples, current == 1, current == 0)
    eye = _eye(phases, conditioned)

    # levels at the centre
    column = int(np.argmax(conditioned))
    means = {pair: float(samples[mask, column].mean()) * 1e3 for pair, mask in masks.items()}
    h1 = ((means[1, 0] - means[0, 0]) + (means[1, 1] - means[0, 1])) / 4
    return ReadEye(eye, _eye(phases, unconditioned), h1, means, counts)


def write_eye(time, voltage, bits, first_centre, ui, threshold, preamble_ui=0, points=64, minimum=4):
    """Write eye at the DRAM input, single-ended, against a fixed threshold.

    At each phase the margin is the smaller of (lowest 1 - threshold) and
    (threshold - highest 0). The height is twice the best margin, i.e. the
    tallest window centred on the threshold; the width is where the margin
    stays positive. At least `minimum` ones and zeros are needed.
    """
    first_bit = max(int(preamble_ui), 0)
    phases, index, samples = _phase_samples(time, voltage, bits, first_centre, ui, first_bit, points)
    current = np.asarray(bits).astype(np.uint8)[index]
    ones = current == 1
    zeros = current == 0
    if min(np.count_nonzero(ones), np.count_nonzero(zeros)) < minimum:
        raise MeasureError(
            f"fewer than {minimum} ones or zeros "
            f"({np.count_nonzero(ones)} ones, {np.count_nonzero(zeros)} zeros)")
    margin = np.minimum(samples[ones].min(axis=0) - threshold, threshold - samples[zeros].max(axis=0))
    return _eye(phases, 2 * margin)
