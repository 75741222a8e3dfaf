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
