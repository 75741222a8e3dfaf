"""Digital stimulus for the benches: d8 words and PWL sources with real edges."""

import numpy as np


def d8_words(bits):
    """Pack a bit stream into 8-bit words, d8[0] of each word sent first."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % 8:
        raise ValueError(f"need a flat stream of whole 8-bit words, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")

    weights = 1 << np.arange(8)
    return (bits.reshape(-1, 8).astype(np.int64) * weights).sum(axis=1).astype(np.uint8)


def pwl_text(times, levels, edge, vdd):
    """Time-value pairs of a digital waveform for an ngspice PWL source.

    levels[i] (0 or 1) is driven from times[i] on, and levels[0] also holds
    before times[0]. Every change is a linear ramp whose 50% point is at
    times[i] and whose 0-100% time is edge, so its 10-90% time is 0.8 edge.
    The result is one line of "t v t v ..." in seconds and volts, for
    `V1 n 0 PWL(...)`.
    """
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels)
    if times.ndim != 1 or times.shape != levels.shape or times.size == 0:
        raise ValueError("times and levels must be flat arrays of the same nonzero length")
    if not np.isin(levels, (0, 1)).all():
        raise ValueError("levels must be 0 or 1")
    if not edge > 0 or not vdd > 0:
        raise ValueError(f"edge and vdd must be positive, got {edge} and {vdd}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")

    points = [(0.0, levels[0] * vdd)]
    for time, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if before == after:
            continue
        start = time - edge / 2
        stop = time + edge / 2
        # Back-to-back ramps share a corner, which PWL takes only once.
        if start < points[-1][0] - 1e-18 or start <= 0:
            raise ValueError(f"edge at {time:.4e} s overlaps the one before or time 0")
        if start > points[-1][0] + 1e-18:
            points.append((start, before * vdd))
        points.append((stop, after * vdd))

    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def d8_pwl(words, t_launch, word_period, edge, vdd):
    """PWL texts of d8[0] to d8[7], word n launched at t_launch + n * word_period."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise ValueError("need a flat, nonempty array of words")
    if np.any((words < 0) | (words > 255)):
        raise ValueError("words must fit in 8 bits")
    if not word_period > edge:
        raise ValueError(f"word period {word_period} must exceed the edge {edge}")

    launches = t_launch + word_period * np.arange(words.size)
    words = words.astype(np.int64)
    return [pwl_text(launches, (words >> bit) & 1, edge, vdd) for bit in range(8)]
