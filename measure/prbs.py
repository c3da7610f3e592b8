# ==============================================================================
# prbs.py  PRBS7 source, bit alignment and waveform slicing
# ==============================================================================

import numpy as np

from measure import MeasureError

PERIOD = 127


def prbs7(count, seed=0x7F):
    """First `count` bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit state.

    Each new bit is state bit 6 xor state bit 5; it is shifted in at bit 0
    and is also the output, so bit n = bit (n-6) xor bit (n-7).
    """
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed must be a non-zero 7-bit state, got {seed}")
    if count < 0:
        raise MeasureError(f"PRBS7 bit count must not be negative, got {count}")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def _bit_stream(bits, what):
    stream = np.asarray(bits)
    if stream.ndim != 1:
        raise MeasureError(f"{what} bits must be a flat sequence, got shape {stream.shape}")
    if stream.size == 0:
        raise MeasureError(f"{what} bit stream is empty")
    binary = (stream == 0) | (stream == 1)
    if not binary.all():
        first = int(np.flatnonzero(~binary)[0])
        raise MeasureError(f"{what} bit {first} is {stream[first]!r}, not 0 or 1")
    return stream.astype(np.uint8)


def align(sent, received, latencies=None, minimum=PERIOD):
    """Find the latency that best matches `received` to `sent`.

    At latency L, received[i] is compared with sent[i - L] wherever both
    exist. Every L with at least `minimum` bits in common is tried (or only
    those in `latencies`). Each received bit left out of the comparison
    counts as half an error, the rate of a guess, so that a short overlap
    cannot win by leaving out the bits in error: with a periodic pattern,
    L and L + 127 compare the same bits where they overlap. Ties go to more
    bits compared, then to the smaller |L|.
    Returns (errors, bits_compared, latency), errors counted over the overlap.
    """
    sent = _bit_stream(sent, "sent")
    received = _bit_stream(received, "received")
    if latencies is None:
        latencies = range(minimum - sent.size, received.size - minimum + 1)

    best = None
    for latency in latencies:
        first = max(0, latency)
        last = min(received.size, sent.size + latency)
        compared = last - first
        if compared < minimum:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first - latency:last - latency]))
        rank = (errors + (received.size - compared) / 2, -compared, abs(latency))
        if best is None or rank < best[0]:
            best = (rank, errors, compared, latency)
    if best is None:
        raise MeasureError(
            f"no latency leaves {minimum} bits to compare "
            f"(sent {sent.size}, received {received.size})")
    return best[1], best[2], best[3]


def sample_bits(time, values, instants, threshold):
    """Slice a logic waveform into bits at the given instants.

    A bit is 1 where the waveform, linearly interpolated, lies above
    `threshold` (normally vdd/2).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError(f"time {time.shape} and values {values.shape} do not match")
    if instants.size == 0:
        raise MeasureError("no sampling instants given")
    if np.isnan(values).any() or np.isnan(time).any() or np.isnan(instants).any():
        raise MeasureError("NaN in waveform or sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(
            f"sampling instants {instants.min():.6g}..{instants.max():.6g} s "
            f"outside waveform {time[0]:.6g}..{time[-1]:.6g} s")
    return (np.interp(instants, time, values) > threshold).astype(np.uint8)
