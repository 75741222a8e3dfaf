"""Bit-level link model: SST driver, pads, channel and FFE as one linear pulse response."""

import itertools
import math

import numpy as np
from scipy import optimize, signal, special

from txmodel import measure, prbs

UI = 62.5e-12
STEP = 0.5e-12
LOAD_OHM = 100.0
PAD_FARAD = 150e-15
PRE_MAX = 6
POST_MAX = 47
PHASES = 4

DRIVER_KEYS = ("z_high", "z_low", "v_high", "v_low", "rise_ps", "g_pre", "g_post",
               "g_total", "zq_pu", "zq_pd", "corner", "cursor_delay_ps")
CURSORS = ("pre", "main", "post")

# A Gaussian edge has no spectrum to speak of above the frequency where it
# falls below this, so the channel is evaluated only up to there.
EDGE_FLOOR = 1e-12
GAIN_FLOOR = 1e-10


def check_driver(driver):
    """Raise ValueError (KeyError for a missing key) unless driver is a usable driver dict."""
    if not isinstance(driver, dict):
        raise ValueError(f"driver must be a dict, got {type(driver).__name__}")
    missing = [key for key in DRIVER_KEYS if key not in driver]
    if missing:
        raise KeyError(f"driver dict lacks {', '.join(missing)}")

    for key in ("z_high", "z_low", "v_high", "v_low", "rise_ps", "g_total"):
        value = driver[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ValueError(f"driver {key} must be a number, got {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"driver {key} is not finite")
    for key in ("z_high", "z_low", "rise_ps", "g_total"):
        if not driver[key] > 0:
            raise ValueError(f"driver {key} must be positive, got {driver[key]}")
    if not driver["v_high"] > driver["v_low"]:
        raise ValueError(f"driver v_high {driver['v_high']} must exceed v_low {driver['v_low']}")

    for key, count in (("g_pre", 3), ("g_post", 6)):
        legs = np.asarray(driver[key], dtype=float)
        if legs.shape != (count,) or not np.all(np.isfinite(legs)) or np.any(legs <= 0):
            raise ValueError(f"driver {key} must hold {count} positive conductances, got {driver[key]!r}")
    legs = float(np.sum(driver["g_pre"]) + np.sum(driver["g_post"]))
    if driver["g_total"] <= legs:
        raise ValueError(f"driver g_total {driver['g_total']} must exceed the FFE legs' {legs}")

    # A group a whole UI late would be another cursor, so that is taken as a garbled figure.
    delays = driver["cursor_delay_ps"]
    if not isinstance(delays, dict) or set(delays) != set(CURSORS):
        raise ValueError(f"driver cursor_delay_ps must map pre, main and post to ps, got {delays!r}")
    for name in CURSORS:
        value = delays[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ValueError(f"driver cursor_delay_ps {name} must be a number, got {value!r}")
        if not math.isfinite(value) or abs(value) >= round(UI * 1e12, 9):
            raise ValueError(f"driver cursor_delay_ps {name} must be finite and under a UI, got {value}")
    if delays["main"] != 0:
        raise ValueError(f"driver cursor_delay_ps main must be 0, the reference, got {delays['main']}")


def cursor_delays(driver):
    """Switching delay (s) of the pre, main and post groups, relative to main."""
    check_driver(driver)
    return tuple(driver["cursor_delay_ps"][name] * 1e-12 for name in CURSORS)


def thevenin(driver):
    """Open-circuit differential level of a one (V) and the differential source resistance (ohm).

    A one drives txp high and txn low, so the loaded differential level is
    v_high - v_low and the differential source is z_high + z_low in series
    with the 100 ohm load.
    """
    check_driver(driver)
    resistance = driver["z_high"] + driver["z_low"]
    loaded = driver["v_high"] - driver["v_low"]
    return loaded * (LOAD_OHM + resistance) / LOAD_OHM, resistance


def link_gain(f, driver, abcd):
    """Far-end differential voltage over the open-circuit source voltage at frequencies f."""
    _, resistance = thevenin(driver)
    f = np.asarray(f, dtype=float)
    with np.errstate(all="ignore"):
        channel = np.asarray(abcd(f))
    if channel.shape != (f.size, 2, 2):
        raise ValueError(f"abcd(f) must have shape ({f.size}, 2, 2), got {channel.shape}")
    finite = np.all(np.isfinite(channel), axis=(1, 2))
    if not finite[0]:
        raise ValueError("abcd(f) is not finite at the lowest frequency")

    # Differential terms: Vd = vp - vn and Id = (ip - in) / 2, so 150 fF on
    # each line is 75 fF of shunt and the load is 100 ohm.
    count = f.size
    series = np.tile(np.eye(2, dtype=complex), (count, 1, 1))
    series[:, 0, 1] = resistance
    pad = np.tile(np.eye(2, dtype=complex), (count, 1, 1))
    pad[:, 1, 0] = 1j * 2 * np.pi * f * PAD_FARAD / 2
    gain = np.zeros(count, dtype=complex)
    chain = series[finite] @ pad[finite] @ channel[finite] @ pad[finite]
    gain[finite] = 1.0 / (chain[:, 0, 0] + chain[:, 0, 1] / LOAD_OHM)

    # A long lossy line's ABCD overflows at high frequency. That is accepted,
    # and the gain taken as zero, only where the gain below is already negligible.
    if not np.all(finite):
        first = int(np.argmin(finite))
        if abs(gain[first - 1]) > GAIN_FLOOR * abs(gain[0]):
            raise ValueError(f"abcd(f) is not finite at {f[first]:.4g} Hz, where the link still has gain")
        gain[first:] = 0.0
    return gain


def _pad_step(t, sigma, tau):
    """Step response of a Gaussian edge of sigma through a single pole of tau."""
    lagged = np.exp(-t / tau + sigma**2 / (2 * tau**2) + special.log_ndtr(t / sigma - sigma / tau))
    return special.ndtr(t / sigma) - lagged


def _rise_20_80(sigma, tau):
    span = 10 * sigma + 20 * tau
    low, high = (optimize.brentq(lambda t: _pad_step(t, sigma, tau) - level, -span, span, xtol=1e-18)
                 for level in (0.2, 0.8))
    return high - low


def edge_sigma(driver):
    """Sigma (s) of the Gaussian edge of the driver's own open-circuit output.

    rise_ps is the 20-80% time at the pad of the driver bench, which loads
    the driver with 100 ohm and the two 150 fF pads. The pad's own time
    constant there, (z_high + z_low) || 100 ohm with 75 fF, is taken out,
    because pulse_response puts the pads back in.
    """
    check_driver(driver)
    rise = driver["rise_ps"] * 1e-12
    resistance = driver["z_high"] + driver["z_low"]
    tau = resistance * LOAD_OHM / (resistance + LOAD_OHM) * PAD_FARAD / 2
    floor = 1e-3 * rise
    if rise <= _rise_20_80(floor, tau):
        raise ValueError(f"driver rise_ps {driver['rise_ps']} is below its pad's own "
                         f"{math.log(4) * tau * 1e12:.2f} ps")
    return optimize.brentq(lambda sigma: _rise_20_80(sigma, tau) - rise, floor, rise, xtol=1e-18)


def samples_per_ui(ui, dt):
    steps = ui / dt
    if not dt > 0 or not ui > 0 or abs(steps - round(steps)) > 1e-6 or round(steps) < 4:
        raise ValueError(f"UI {ui} must be a whole number (at least 4) of steps {dt}")
    return int(round(steps))


def pulse_response(driver, abcd, ui=UI, dt=STEP, span_ui=40):
    """Far-end differential response (t, p) to a one-UI pulse of a one's level from 0 V, FFE off.

    The source is the driver's Thevenin step with the Gaussian edge of
    edge_sigma, through z_high + z_low, 75 fF differential pad, the channel,
    75 fF pad and 100 ohm. p is the part of the pulse from 5 UI before its
    peak, span_ui long, on a grid of dt; t is counted from the source
    pulse's first 50% crossing, so it includes the channel's delay. A
    sequence of ones and zeros is then a sum of +p and -p, one a UI.
    """
    check_driver(driver)
    steps = samples_per_ui(ui, dt)
    span_ui = int(span_ui)
    if span_ui < 8:
        raise ValueError(f"span must be at least 8 UI, got {span_ui}")
    amplitude, _ = thevenin(driver)
    sigma = edge_sigma(driver)

    # Long record so the channel's tail never wraps into the window.
    lead = 4 * steps
    count = 2 ** int(math.ceil(math.log2(16 * span_ui * steps)))
    t = (np.arange(count) - lead) * dt
    source = 0.5 * amplitude * (special.erf(t / (sigma * math.sqrt(2)))
                                - special.erf((t - ui) / (sigma * math.sqrt(2))))
    f = np.fft.rfftfreq(count, dt)
    band = np.exp(-2 * (np.pi * sigma * f) ** 2) > EDGE_FLOOR
    band[0] = True

    # The channel is looked at just above DC, where skin terms are singular.
    probe = f[band].copy()
    probe[0] = f[1] * 1e-3
    gain = np.zeros(f.size, dtype=complex)
    gain[band] = link_gain(probe, driver, abcd)
    gain[0] = gain[0].real
    far = np.fft.irfft(np.fft.rfft(source) * gain, count)

    peak = int(np.argmax(far))
    start = max(0, peak - 5 * steps)
    stop = start + span_ui * steps
    if stop > count - lead:
        raise ValueError("the pulse peak lies too late in the record; lengthen span_ui")
    return t[start:stop], far[start:stop]


def tap_weights(pre, post, driver):
    """(w_pre, w_main, w_post) of the FFE codes, ratios of the legs' conductances.

    pre 0 to 6 sets the legs 1, 2, 4 of g_pre by its bits. post 0 to 15 sets
    the legs 1, 2, 4, 8 of g_post, and every 16 above that turns on one more
    16-unit leg (g_post[4], then g_post[5]). Legs not on a tap follow main.
    """
    check_driver(driver)
    for name, code, top in (("pre", pre, PRE_MAX), ("post", post, POST_MAX)):
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= top:
            raise ValueError(f"{name} code must be an integer 0 to {top}, got {code!r}")
    pre = int(pre)
    post = int(post)

    g_pre = sum(driver["g_pre"][bit] for bit in range(3) if pre >> bit & 1)
    g_post = sum(driver["g_post"][bit] for bit in range(4) if post >> bit & 1)
    g_post += sum(driver["g_post"][4:4 + (post >> 4)])
    total = driver["g_total"]
    return -g_pre / total, 1 - (g_pre + g_post) / total, -g_post / total


def _check_pulse(p, dt, ui):
    p = np.asarray(p, dtype=float)
    if p.ndim != 1 or p.size < 4 * samples_per_ui(ui, dt):
        raise ValueError(f"pulse must be a flat array of at least 4 UI, got shape {p.shape}")
    if not np.all(np.isfinite(p)):
        raise ValueError("pulse holds NaN or infinite values")
    if not p.max() > 0:
        raise ValueError("pulse has no positive peak")
    return p


def _check_taps(taps):
    taps = tuple(float(value) for value in taps)
    if len(taps) != 3 or not all(math.isfinite(value) for value in taps):
        raise ValueError(f"taps must be three finite weights (pre, main, post), got {taps}")
    return taps


def cursors(p, ui=UI, dt=STEP):
    """Pulse samples a UI apart around its peak: (h, index of the peak in h, peak sample in p)."""
    p = _check_pulse(p, dt, ui)
    steps = samples_per_ui(ui, dt)
    peak = int(np.argmax(p))
    first = peak % steps
    h = p[first::steps]
    return h, (peak - first) // steps, peak


def _check_delays(delays, ui):
    if delays is None:
        return (0.0, 0.0, 0.0)
    delays = tuple(float(value) for value in delays)
    if len(delays) != 3 or not all(math.isfinite(value) and abs(value) < ui for value in delays):
        raise ValueError(f"delays must be three finite values (pre, main, post) under a UI, got {delays}")
    return delays


def _sample(p, positions):
    return np.interp(positions, np.arange(p.size), p, left=0.0, right=0.0)


def cursor_regressors(p, symbols, delays=None, ui=UI, dt=STEP, phase=0.0):
    """Far-end samples of each cursor's own symbol stream, shape (3, len(symbols)).

    Row 0 is the pre tap's stream (symbol k + 1 in UI k), row 1 main and
    row 2 post (symbol k - 1), each through the pulse at its group's delay
    and sampled phase (s) after the unequalised pulse's peak. The equalised
    sample of UI k is then taps @ rows[:, k]. The symbols are taken as
    periodic, so the ends hold wrapped samples.
    """
    p = _check_pulse(p, dt, ui)
    delays = _check_delays(delays, ui)
    if not math.isfinite(phase) or abs(phase) > ui / 2:
        raise ValueError(f"phase must be finite and within half a UI, got {phase}")
    steps = samples_per_ui(ui, dt)
    symbols = np.asarray(symbols, dtype=float)
    peak = int(np.argmax(p))
    before = peak // steps + 2
    offsets = np.arange(-before, (p.size - peak) // steps + 3)

    streams = (np.roll(symbols, -1), symbols, np.roll(symbols, 1))
    rows = np.empty((3, symbols.size))
    for row, (stream, delay) in enumerate(zip(streams, delays)):
        cursor_samples = _sample(p, peak + offsets * steps + round((phase - delay) / dt, 9))
        rows[row] = np.convolve(stream, cursor_samples)[before:before + symbols.size]
    return rows


def lms_phases(ui=UI):
    """Sampling phases (s from the unequalised peak) at which LMS runs: 1 ps apart within a quarter UI."""
    count = int(math.floor(ui / 4 / 1e-12))
    return np.arange(-count, count + 1) * 1e-12


def lms_codes(p, driver, ui=UI, seed=1, iterations=20000, mu=2e-3, dt=STEP, phases=None):
    """Choose the FFE codes by LMS on the mean-square error of the equalised samples.

    Each iteration sends one PRBS7 symbol a_k (+1 or -1). The equalised
    sample y_k = w_pre r_pre + w_main r_main + w_post r_post sums the
    channel's output for each cursor's own symbols (cursor_regressors), with
    w_main = 1 + w_pre + w_post. The cost is E[(g y_k - a_k)^2], where g is
    a receiver gain adapted alongside, so the cost is the ratio of the
    residual ISI to the cursor and a smaller swing earns nothing. The
    gradient for w_pre is e_k g (r_pre + r_main) and likewise for w_post,
    which takes in every cursor of the pulse. w_pre stays within the weight
    of pre code 6 and w_post within that of post code 47.

    The least error depends on where the far end samples, so one LMS runs
    at each of phases (lms_phases by default), all on the same symbols, and
    the run with the least mean-square error over its last quarter is kept.
    Its weights averaged over that quarter go to the nearest codes.

    Returns pre, post, w_pre and w_post (the adapted weights), taps (the
    weights of the codes), phase (s), mse, gain and trace (iterations x 3
    of w_pre, w_main, w_post of the kept run).
    """
    check_driver(driver)
    p = _check_pulse(p, dt, ui)
    iterations = int(iterations)
    if iterations < 100:
        raise ValueError(f"need at least 100 iterations, got {iterations}")
    if not 0 < mu < 0.1:
        raise ValueError(f"mu must lie between 0 and 0.1, got {mu}")
    phases = lms_phases(ui) if phases is None else np.atleast_1d(np.asarray(phases, dtype=float))
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("need at least one sampling phase")

    pad = p.size // samples_per_ui(ui, dt) + 4
    symbols = 2.0 * prbs.prbs7(iterations + 2 * pad, seed).astype(float) - 1.0
    delays = cursor_delays(driver)
    rows = np.stack([cursor_regressors(p, symbols, delays, ui, dt, phase) for phase in phases], axis=2)
    r_pre, r_main, r_post = rows[:, pad:pad + iterations]

    # Every phase adapts at once, one element of each array a phase.
    pre_limit = tap_weights(PRE_MAX, 0, driver)[0]
    post_limit = tap_weights(0, POST_MAX, driver)[2]
    w_pre = np.zeros(phases.size)
    w_post = np.zeros(phases.size)
    gain = np.full(phases.size, 1.0 / float(p.max()))
    weights = np.empty((iterations, 2, phases.size))
    squared = np.zeros(phases.size)
    settle = iterations - iterations // 4
    for k in range(iterations):
        a = symbols[pad + k]
        equalised = w_pre * r_pre[k] + (1.0 + w_pre + w_post) * r_main[k] + w_post * r_post[k]
        error = gain * equalised - a
        step = mu * error * gain
        w_pre = np.clip(w_pre - step * (r_pre[k] + r_main[k]), pre_limit, 0.0)
        w_post = np.clip(w_post - step * (r_post[k] + r_main[k]), post_limit, 0.0)
        gain -= mu * error * equalised * gain**2
        weights[k] = (w_pre, w_post)
        if k >= settle:
            squared += error**2

    mse = squared / (iterations - settle)
    kept = int(np.argmin(mse))
    w_pre, w_post = weights[settle:, :, kept].mean(axis=0)
    trace = np.column_stack((weights[:, 0, kept], 1.0 + weights[:, :, kept].sum(axis=1), weights[:, 1, kept]))
    pre = nearest_code(w_pre, [tap_weights(code, 0, driver)[0] for code in range(PRE_MAX + 1)])
    post = nearest_code(w_post, [tap_weights(0, code, driver)[2] for code in range(POST_MAX + 1)])
    return {
        "pre": pre,
        "post": post,
        "w_pre": float(w_pre),
        "w_post": float(w_post),
        "taps": tap_weights(pre, post, driver),
        "phase": float(phases[kept]),
        "mse": float(mse[kept]),
        "gain": float(gain[kept]),
        "trace": trace,
    }


def nearest_code(weight, table):
    """Index of the entry of table nearest to weight, the lower code on a tie."""
    table = np.asarray(table, dtype=float)
    distance = np.abs(table - weight)
    return int(np.flatnonzero(distance <= distance.min() + 1e-15)[0])


def _step_response(p, steps, length):
    """s(t) = sum of p(t - m UI) for m >= 0, the response to a step of one level."""
    s = np.zeros(length)
    for shift in range(0, length, steps):
        span = min(p.size, length - shift)
        s[shift:shift + span] += p[:span]
    return s


def mux_windows(phase_error, ui=UI):
    """Drive of each UI slot of the 4:1 muxes as (weight, start, end) pieces, from the slot's nominal start.

    Window j is CK4G[j] AND CK4G[j-1], open from CK4G[j] rising (j UI +
    e[j]) to CK4G[j-1] falling ((j + 1) UI + e[j-1]). Where the next window
    opens late there is a gap with no window open, both polarities' outputs
    are low and the differential drive is 0. Where two windows overlap each
    polarity is the OR of two lanes, so the drive is the mean of the two
    symbols and each slot's piece there carries half weight.
    """
    errors = np.zeros(PHASES) if phase_error is None else np.asarray(phase_error, dtype=float)
    if errors.shape != (PHASES,) or not np.all(np.isfinite(errors)) or np.any(np.abs(errors) >= ui / 4):
        raise ValueError(f"phase_error must be {PHASES} finite values under UI/4, got {phase_error!r}")

    windows = []
    for j in range(PHASES):
        start = errors[j]
        end = ui + errors[(j - 1) % PHASES]
        alone_from = max(start, errors[(j - 2) % PHASES])
        alone_to = min(end, ui + errors[(j + 1) % PHASES])
        pieces = [(1.0, alone_from, alone_to)]
        if alone_from > start:
            pieces.append((0.5, start, alone_from))
        if alone_to < end:
            pieces.append((0.5, alone_to, end))
        windows.append(pieces)
    return windows


def cursor_waveforms(p, bits, ui=UI, dt=STEP, phase_error=None, delays=None):
    """Far-end waveform of each cursor's symbols at full weight, shape (3, samples).

    Sample i lies at the time of p[i] for a pulse launched at the start of
    bit 0, and bit k starts k UI later. The bits are taken as periodic, so
    the pre-cursor of the last bit is the first bit. Every slot is driven
    through its mux window (mux_windows), and each cursor group is delayed
    by its own delay. The waveform of taps is taps @ cursor_waveforms(...).
    """
    p = _check_pulse(p, dt, ui)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a flat array of at least two 0s and 1s")
    windows = mux_windows(phase_error, ui)
    delays = _check_delays(delays, ui)
    steps = samples_per_ui(ui, dt)

    symbols = 2.0 * bits - 1.0
    streams = (np.roll(symbols, -1), symbols, np.roll(symbols, 1))
    length = bits.size * steps + p.size + steps

    # Each slot's shape is made from the step response, so a window edge or
    # a delay can fall between samples. The shape starts two UI early so
    # that an early edge fits. Edge positions are rounded to 1e-9 of a step
    # because 62.5 ps / 0.5 ps is not exactly 125 in floating point.
    lead = 2 * steps
    step = _step_response(p, steps, p.size + 4 * steps)
    grid = np.arange(p.size + lead + 2 * steps) - lead

    def step_at(time):
        return np.interp(grid - round(time / dt, 9), np.arange(step.size), step, left=0.0)

    result = np.zeros((3, length))
    for row, (stream, delay) in enumerate(zip(streams, delays)):
        for phase, pieces in enumerate(windows):
            shape = np.zeros(grid.size)
            for weight, start, end in pieces:
                shape += weight * (step_at(start + delay) - step_at(end + delay))
            train = np.zeros(bits.size * steps)
            train[phase * steps::PHASES * steps] = stream[phase::PHASES]
            full = signal.fftconvolve(train, shape)[lead:lead + length]
            result[row, :full.size] += full
    return result


def waveform(p, taps, bits, ui=UI, dt=STEP, phase_error=None, delays=None):
    """Far-end differential waveform for bits (0 or 1) with the FFE taps, as cursor_waveforms."""
    taps = np.array(_check_taps(taps))
    return taps @ cursor_waveforms(p, bits, ui, dt, phase_error, delays)


def _eye_setup(p, ui, dt, periods, seed):
    """PRBS7 bits for periods x 127 bits in steady state, and the eye window's start and length."""
    p = _check_pulse(p, dt, ui)
    periods = int(periods)
    if periods < 1:
        raise ValueError(f"need at least one period, got {periods}")
    pattern = prbs.prbs7(127, seed)
    bits = np.tile(pattern, periods + 2)
    _, _, peak = cursors(p, ui, dt)
    t_start = (peak + 127 * samples_per_ui(ui, dt)) * dt - ui / 2
    return p, bits, t_start, periods * 127


def _eye_of(v, bits, t_start, window, ui, dt):
    t = dt * np.arange(v.size)
    result = measure.eye(t, v, ui, t_start, t_start + window * ui, bits=bits[127:127 + window])
    result["bits"] = window
    return result


def model_eye(p, taps, ui=UI, dt=STEP, periods=4, seed=0x7F, phase_error=None, delays=None):
    """Far-end eye of PRBS7 with the taps, by measure.eye over periods x 127 bits.

    One period of lead-in and one of run-out keep the window in steady
    state, and periods = 4 puts every bit in every quarter-rate slot.
    Returns measure.eye's dict with bits, the count of bits in the window.
    """
    p, bits, t_start, window = _eye_setup(p, ui, dt, periods, seed)
    v = waveform(p, taps, bits, ui, dt, phase_error, delays)
    return _eye_of(v, bits, t_start, window, ui, dt)


def best_codes(p, driver, ui=UI, dt=STEP, periods=4, seed=0x7F):
    """The code pair of the highest model eye over every allowed pair (pre 0 to 6, post 0 to 47).

    Eyes are those of model_eye with the driver's cursor delays and clean
    clocks. A tie goes to the wider eye, then to the lower codes. Returns
    pre, post, taps and the eye's dict as eye.
    """
    check_driver(driver)
    p, bits, t_start, window = _eye_setup(p, ui, dt, periods, seed)
    parts = cursor_waveforms(p, bits, ui, dt, delays=cursor_delays(driver))
    best = None
    for pre in range(PRE_MAX + 1):
        for post in range(POST_MAX + 1):
            taps = tap_weights(pre, post, driver)
            eye = _eye_of(np.array(taps) @ parts, bits, t_start, window, ui, dt)
            score = (eye["eye_height"], eye["eye_width"])
            if best is None or score > best[0]:
                best = (score, {"pre": pre, "post": post, "taps": taps, "eye": eye})
    return best[1]


def skew_corners(skew=3e-12):
    """Every corner of the box of quarter-rate phase errors of +-skew (s)."""
    return [np.array(signs) * skew for signs in itertools.product((-1.0, 1.0), repeat=PHASES)]


def skew_eye_loss(p, taps, ui=UI, dt=STEP, skew=3e-12, corners=None, delays=None):
    """Eye height lost (V) at the worst corner of quarter-rate phase errors up to +-skew."""
    corners = skew_corners(skew) if corners is None else list(corners)
    if not corners:
        raise ValueError("no phase-error corners given")
    clean = model_eye(p, taps, ui, dt, delays=delays)["eye_height"]
    worst = min(model_eye(p, taps, ui, dt, phase_error=corner, delays=delays)["eye_height"] for corner in corners)
    return clean - worst


def bathtub(p, taps, ui=UI, dt=STEP, noise_v=1e-3, rj_s=0.3e-12, dj_s=0.0, seed=0x7F, delays=None):
    """Estimated error rate against sampling phase, (phases in s from the cursor, rate).

    Each bit of one PRBS7 period in steady state is sampled at the phase
    plus a timing error, with Gaussian voltage noise of noise_v rms added.
    The timing error is Gaussian random jitter of rj_s rms, convolved with
    a dual-Dirac deterministic part of dj_s peak to peak. The rate at a
    phase is the mean over the bits of the probability of the wrong side of
    zero. This is an estimate from the model's pulse and these assumptions.
    """
    p = _check_pulse(p, dt, ui)
    for name, value in (("noise_v", noise_v), ("rj_s", rj_s), ("dj_s", dj_s)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and not negative, got {value}")
    if not noise_v > 0:
        raise ValueError("noise_v must be positive")
    steps = samples_per_ui(ui, dt)
    pattern = prbs.prbs7(127, seed)
    v = waveform(p, taps, np.tile(pattern, 3), ui, dt, delays=delays)
    _, _, peak = cursors(p, ui, dt)

    if rj_s > 0:
        offsets = np.linspace(-7 * rj_s, 7 * rj_s, 57)
        weights = np.exp(-0.5 * (offsets / rj_s) ** 2)
    else:
        offsets = np.zeros(1)
        weights = np.ones(1)
    offsets = np.concatenate((offsets - dj_s / 2, offsets + dj_s / 2))
    weights = np.concatenate((weights, weights))
    weights /= weights.sum()

    phases = dt * np.arange(-steps, steps + 1)
    starts = peak + (127 + np.arange(127)) * steps
    times = starts[:, None, None] * dt + phases[None, :, None] + offsets[None, None, :]
    samples = np.interp(times, dt * np.arange(v.size), v)
    margin = samples * (2.0 * pattern - 1.0)[:, None, None]
    wrong = 0.5 * special.erfc(margin / (noise_v * math.sqrt(2)))
    return phases, (wrong * weights[None, None, :]).sum(axis=2).mean(axis=0)


def bathtub_width(p, taps, ber=1e-12, noise_v=1e-3, rj_s=0.3e-12, dj_s=0.0, ui=UI, dt=STEP, delays=None):
    """Eye width (UI) at an estimated error rate of ber, from bathtub().

    The defaults assume 1 mV rms of noise and 0.3 ps rms of random jitter
    at the far-end pad, and no deterministic jitter beyond the pattern's
    own. The width is the run of phases around the lowest rate where the
    rate stays at or below ber, its ends interpolated on log(rate).
    """
    if not 0 < ber < 0.5:
        raise ValueError(f"ber must lie between 0 and 0.5, got {ber}")
    phases, rate = bathtub(p, taps, ui, dt, noise_v, rj_s, dj_s, delays=delays)
    logs = np.log10(np.maximum(rate, 1e-300))
    target = math.log10(ber)
    best = int(np.argmin(logs))
    if logs[best] > target:
        return 0.0

    left = best
    while left > 0 and logs[left - 1] <= target:
        left -= 1
    right = best
    while right < logs.size - 1 and logs[right + 1] <= target:
        right += 1

    def crossing(inside, outside):
        fraction = (target - logs[inside]) / (logs[outside] - logs[inside])
        return phases[inside] + fraction * (phases[outside] - phases[inside])

    low = crossing(left, left - 1) if left > 0 else phases[0]
    high = crossing(right, right + 1) if right < logs.size - 1 else phases[-1]
    return (high - low) / ui
