"""Edge times and setup and hold margins from ngspice waveform tables."""

from pathlib import Path

import numpy as np


def read_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the requested vectors. Raises ValueError
    when the file is missing, empty, lacks a vector or holds a row that is not numeric.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} holds a row that is not numeric") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} has rows of unequal length")

    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has a time axis out of order or values that are not finite")
    return time, {name: data[:, header.index(name.lower())] for name in names}


def crossings(time, wave, level, edge="both"):
    """Times at which wave crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(wave, dtype=float) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def cause(times, rising, falling):
    """Label each time with the clock edge that precedes it most closely.

    Returns "rise" or "fall" for each time, or None when no edge precedes it.
    """
    edges = sorted([(t, "rise") for t in rising] + [(t, "fall") for t in falling])
    edge_times = np.array([t for t, _ in edges])
    labels = []
    for t in times:
        k = np.searchsorted(edge_times, t) - 1
        labels.append(edges[k][1] if k >= 0 else None)
    return labels


def capture_margins(edges, changes, setup=0.0, hold=0.0):
    """Setup and hold margin of every capturing edge against data changes.

    Setup is the edge less the last change before it, less the setup time; hold is
    the first change after the edge, less the edge and the hold time. Returns two
    lists of (margin, index of the change) for the edges that have a change on that
    side, so that a caller can tell which change set each margin. The changes
    must be in time order.
    """
    changes = np.asarray(changes, dtype=float)
    if np.any(np.diff(changes) < 0):
        raise ValueError("data changes must be in time order")
    setups, holds = [], []
    for edge in edges:
        k = np.searchsorted(changes, edge)
        if k > 0:
            setups.append((edge - changes[k - 1] - setup, k - 1))
        if k < len(changes):
            holds.append((changes[k] - edge - hold, k))
    return setups, holds


def worst(values):
    """Smallest of values; raises ValueError when there are none."""
    values = list(values)
    if not values:
        raise ValueError("no margin was found")
    return min(values)


def logic_at(time, wave, instants, level):
    """Logic level of wave at each instant, 1 above level and 0 below."""
    return (np.interp(instants, time, wave) > level).astype(int)


def _checked_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be flat arrays of the same length, at least 2")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(wave)):
        raise ValueError("time must not go backwards and the wave must be finite")
    return time, wave


def switch_phases(time, clocks, gates, level, ui):
    """Delay, modulo one UI, from the latest clock rising edge to each switching of each gate.

    Every UI has a rising edge of one of the four phases, so a delay longer than a
    UI can only be told modulo the UI. Each gate's delays are averaged on the
    circle of one UI (a circular mean). Returns {name: phase in [0, ui)}.
    """
    edges = np.sort(np.concatenate([crossings(*_checked_wave(time, clock), level, "rise") for clock in clocks]))
    if edges.size < 2:
        raise ValueError("the clocks hold fewer than two rising edges")
    found = {}
    for name, wave in gates.items():
        switched = crossings(*_checked_wave(time, wave), level, "both")
        switched = switched[switched > edges[0]]
        if switched.size == 0:
            raise ValueError(f"the gate {name} never switched after the first clock edge")
        latest = edges[np.searchsorted(edges, switched, side="right") - 1]
        angle = 2 * np.pi * ((switched - latest) % ui) / ui
        mean = np.angle(np.mean(np.exp(1j * angle)))
        found[name] = float((mean % (2 * np.pi)) / (2 * np.pi) * ui)
    return found


def circular_spread(phases, ui):
    """Largest difference between two phases on the circle of one UI."""
    values = list(phases)
    if len(values) < 2:
        raise ValueError("need two phases or more for a spread")
    spread = 0.0
    for first in values:
        for second in values:
            difference = (first - second) % ui
            spread = max(spread, min(difference, ui - difference))
    return spread


def glitches(time, wave, low, high, min_width, start, stop):
    """Glitches of a logic wave within [start, stop].

    A glitch is a runt, which leaves one band (below low or above high) and
    comes back to it without reaching the other, or a full pulse narrower than
    min_width.
    """
    time, wave = _checked_wave(time, wave)
    if not low < high or not stop > start:
        raise ValueError("need low below high and stop after start")
    inside = (time >= start) & (time <= stop)
    time, wave = time[inside], wave[inside]
    state, since, count = None, None, 0
    for instant, value in zip(time, wave):
        if value <= low:
            level = 0
        elif value >= high:
            level = 1
        else:
            continue
        if state is not None and level != state:
            if since is not None and instant - since < min_width:
                count += 1
            since = instant
        state = level

    # runts: a stay in the middle band that leaves on the side it entered from
    middle = (wave > low) & (wave < high)
    changes = np.nonzero(middle[1:] != middle[:-1])[0]
    enters, leaves = changes[~middle[changes]], changes[middle[changes]]
    for enter in enters:
        later = leaves[leaves > enter]
        if later.size and (wave[enter] <= low) == (wave[later[0] + 1] <= low):
            count += 1
    return count
