"""Waveform measurements for the benches: eye, bit decisions, alignment and energy."""

import math
from pathlib import Path

import numpy as np


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be flat arrays of the same length, at least 2")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not go backwards")
    return t, v


def read_wrdata(path, count):
    """Read an ngspice wrdata file of count vectors (t v1 t v2 ..., no header).

    Returns the time array and a list of count value arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    count = int(count)
    if count < 1:
        raise ValueError(f"vector count must be at least 1, got {count}")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: value is not finite")
            rows.append(row)

    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs from column 1")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards at row {int(np.argmax(np.diff(time) < 0)) + 2}")
    return time, [data[:, column + 1] for column in range(0, 2 * count, 2)]


def resample(t, v, dt):
    """Linear interpolation of v(t) onto t[0], t[0] + dt, ... up to t[-1]."""
    t, v = _trace(t, v)
    if not dt > 0:
        raise ValueError(f"step must be positive, got {dt}")
    if t[-1] <= t[0]:
        raise ValueError("time span is empty")

    # The small margin keeps the last point when the span is a whole number of steps.
    steps = int(math.floor((t[-1] - t[0]) / dt * (1 + 1e-12))) + 1
    grid = t[0] + dt * np.arange(steps)
    grid[-1] = min(grid[-1], t[-1])
    return grid, np.interp(grid, t, v)


def align_bits(sent, decided, max_latency, count=None):
    """Find the latency of decided against sent with the fewest bit errors.

    Every latency from 0 to max_latency compares sent[k] with
    decided[k + latency] for k below count (all of sent by default), and the
    lowest latency of those with the fewest errors wins. Returns
    (latency, errors, compared).
    """
    sent = np.asarray(sent).astype(np.int8)
    decided = np.asarray(decided).astype(np.int8)
    max_latency = int(max_latency)
    count = sent.size if count is None else int(count)
    if max_latency < 0:
        raise ValueError(f"max_latency must not be negative, got {max_latency}")
    if count < 1 or count > sent.size:
        raise ValueError(f"cannot compare {count} bits of {sent.size} sent")
    if decided.size < count + max_latency:
        raise ValueError(
            f"{decided.size} decided bits, need {count + max_latency} "
            f"to compare {count} at every latency up to {max_latency}")

    errors = [int(np.count_nonzero(sent[:count] != decided[latency:latency + count]))
              for latency in range(max_latency + 1)]
    latency = int(np.argmin(errors))
    return latency, errors[latency], count


def _window_samples(t, v, times):
    t, v = _trace(t, v)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(
            f"sampling from {times.min():.4e} to {times.max():.4e} s is outside "
            f"the data, {t[0]:.4e} to {t[-1]:.4e} s")
    return np.interp(times, t, v)


def decide(t, v, ui, t_start, phase, count, threshold=0.0):
    """Bits sampled at t_start + phase + k * ui for k below count, 1 above threshold."""
    count = int(count)
    if count < 1 or not ui > 0:
        raise ValueError(f"need a positive count and UI, got {count} and {ui}")
    times = t_start + phase + ui * np.arange(count)
    return (_window_samples(t, v, times) > threshold).astype(np.uint8)


def _runs(mask):
    """(first, last) index pairs of the runs of True in mask."""
    edges = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def _open_width(phases, opening):
    """Widest run of phases with opening > 0, its ends interpolated to the zero crossings."""
    widest = 0.0
    for first, last in _runs(opening > 0):
        left = phases[first]
        if first > 0:
            fraction = opening[first] / (opening[first] - opening[first - 1])
            left = phases[first] - fraction * (phases[first] - phases[first - 1])
        right = phases[last]
        if last < opening.size - 1:
            fraction = opening[last] / (opening[last] - opening[last + 1])
            right = phases[last] + fraction * (phases[last + 1] - phases[last])
        widest = max(widest, right - left)
    return widest


def eye(t, v, ui, t_start, t_stop, bits=None, threshold=0.0, steps=128):
    """Inner eye of v folded at the UI from t_start, over the whole UIs before t_stop.

    Each UI is classed as a one or a zero by bits (bits[0] in the first UI
    after t_start) or, without bits, by its sign against threshold at the
    best phase. The opening at each of steps + 1 phases across the UI is
    min(ones) - max(zeros). Returns eye_height (V, the opening at
    best_phase), eye_width (UI, the widest span of phases with a positive
    opening), best_phase (s from the start of the UI), phases (s) and
    opening (V).

    The phase axis does not wrap, so t_start should put the crossings near
    the ends of the UI.
    """
    if not ui > 0 or not t_stop > t_start:
        raise ValueError(f"need a positive UI and t_stop after t_start, got {ui}, {t_start}, {t_stop}")
    count = int(math.floor((t_stop - t_start) / ui * (1 + 1e-12)))
    if bits is not None:
        bits = np.asarray(bits)
        if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
            raise ValueError("bits must be a flat array of 0 and 1")
        count = min(count, bits.size)
    if count < 2:
        raise ValueError(f"window holds {count} UI, need at least 2")

    t, v = _trace(t, v)
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.4e} to {t_stop:.4e} s is outside the data")

    phases = ui * np.arange(steps + 1) / steps
    times = t_start + ui * np.arange(count)[:, None] + phases[None, :]
    samples = _window_samples(t, v, times.ravel()).reshape(times.shape)

    def opening_for(ones):
        if ones.all() or not ones.any():
            raise ValueError("the window holds only ones or only zeros")
        return samples[ones].min(axis=0) - samples[~ones].max(axis=0)

    if bits is not None:
        opening = opening_for(bits[:count] == 1)
    else:
        # Start from the phase with the largest mean distance from threshold,
        # then class by the sign at the best phase until the classes settle.
        column = int(np.argmax(np.abs(samples - threshold).mean(axis=0)))
        ones = samples[:, column] > threshold
        for _ in range(8):
            opening = opening_for(ones)
            column = int(np.argmax(opening))
            settled = samples[:, column] > threshold
            if np.array_equal(settled, ones):
                break
            ones = settled

    # Take the middle of the longest flat top so an ideal eye is sampled at its centre.
    height = float(opening.max())
    tolerance = 1e-9 * max(float(np.ptp(samples)), 1e-30)
    first, last = max(_runs(opening >= height - tolerance), key=lambda run: run[1] - run[0])
    best_phase = 0.5 * (phases[first] + phases[last])

    return {
        "eye_height": height,
        "eye_width": _open_width(phases, opening) / ui,
        "best_phase": float(best_phase),
        "phases": phases,
        "opening": opening,
    }


def centred_eye(t, v, ui, t_first, reference, passes=4):
    """Eye of the reference bits, its fold moved until their own best phase sits mid-UI.

    A fold a fraction of a UI off cuts the eye at its crossing. Returns the
    start of the fold and the eye.
    """
    count = len(reference)
    for _ in range(passes):
        aligned = eye(t, v, ui, t_first, t_first + count * ui, bits=reference)
        shift = aligned["best_phase"] - ui / 2
        if abs(shift) < ui / 64:
            break
        t_first += shift
    return t_first, eye(t, v, ui, t_first, t_first + count * ui, bits=reference)


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits):
    """Supply energy per bit over [t_start, t_stop] (J).

    i_supply is ngspice's current into the source's positive terminal, which
    is negative while the source delivers power, so the power is -vdd * i.
    bits is the number of bits sent in the window, or an array of them.
    """
    t, current = _trace(t, i_supply)
    if not t_stop > t_start:
        raise ValueError(f"t_stop {t_stop} must be after t_start {t_start}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.4e} to {t_stop:.4e} s is outside the data, "
            f"{t[0]:.4e} to {t[-1]:.4e} s")
    if np.ndim(bits) == 1:
        bits = len(bits)
    if np.ndim(bits) != 0 or int(bits) != bits or bits < 1:
        raise ValueError(f"bit count must be a positive integer, got {bits}")

    inside = (t > t_start) & (t < t_stop)
    window_t = np.concatenate(([t_start], t[inside], [t_stop]))
    window_i = np.concatenate(([np.interp(t_start, t, current)], current[inside],
                               [np.interp(t_stop, t, current)]))
    power = -vdd * window_i
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window_t)))
    if energy < 0:
        raise ValueError(f"supply absorbs {-energy:.4e} J over the window. Check the sign of the current.")
    return energy / bits


def report(figures):
    """A bench's output lines, name = value, refused when any figure is not a finite number."""
    lines = []
    for name, value in figures:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figure {name} is {value!r}, not a finite number")
        lines.append(f"{name} = {value:.6g}")
    return lines
