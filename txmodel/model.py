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
               "g_total", "zq_pu", "zq_pd", "corner")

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


def lms_codes(p, driver, ui=UI, seed=1, iterations=20000, mu=5e-4, dt=STEP):
    """Choose the FFE codes by sign-data LMS on the pulse's cursor samples.

    Each iteration sends one PRBS7 symbol a_k (+1 or -1) and takes the
    equalised sample at the cursor, y_k. The error e_k = y_k - level * a_k
    against an adapted target level moves the taps as
    w_pre -= mu * e_k / level * a_(k+1) and w_post -= mu * e_k / level * a_(k-1),
    which drives the first pre- and post-cursor of the equalised pulse to
    zero. The main tap is whatever the two leave, 1 + w_pre + w_post. Both
    taps stay between zero and their group's full weight. The weights
    averaged over the last quarter of the run go to the nearest codes.

    Returns pre, post, w_pre and w_post (the adapted weights), taps (the
    weights of the codes) and trace (iterations x 3 of w_pre, w_main, w_post).
    """
    check_driver(driver)
    h, cursor, _ = cursors(p, ui, dt)
    iterations = int(iterations)
    if iterations < 100:
        raise ValueError(f"need at least 100 iterations, got {iterations}")
    if not 0 < mu < 0.1:
        raise ValueError(f"mu must lie between 0 and 0.1, got {mu}")

    # Unequalised cursor samples s_k, so y_k = w_pre s_(k+1) + w_main s_k + w_post s_(k-1).
    pad = h.size + 2
    symbols = 2.0 * prbs.prbs7(iterations + 2 * pad, seed).astype(float) - 1.0
    sampled = np.convolve(symbols, h)[cursor:cursor + symbols.size]

    pre_limit = -float(np.sum(driver["g_pre"])) / driver["g_total"]
    post_limit = -float(np.sum(driver["g_post"])) / driver["g_total"]
    w_pre = w_post = 0.0
    level = float(h[cursor])
    trace = np.empty((iterations, 3))
    for index in range(iterations):
        k = pad + index
        w_main = 1.0 + w_pre + w_post
        error = w_pre * sampled[k + 1] + w_main * sampled[k] + w_post * sampled[k - 1] - level * symbols[k]
        step = mu * error / level
        w_pre = min(0.0, max(pre_limit, w_pre - step * symbols[k + 1]))
        w_post = min(0.0, max(post_limit, w_post - step * symbols[k - 1]))
        level += mu * error * symbols[k]
        trace[index] = (w_pre, 1.0 + w_pre + w_post, w_post)

    settled = trace[-(iterations // 4):].mean(axis=0)
    pre = nearest_code(settled[0], [tap_weights(code, 0, driver)[0] for code in range(PRE_MAX + 1)])
    post = nearest_code(settled[2], [tap_weights(0, code, driver)[2] for code in range(POST_MAX + 1)])
    return {
        "pre": pre,
        "post": post,
        "w_pre": float(settled[0]),
        "w_post": float(settled[2]),
        "taps": tap_weights(pre, post, driver),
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


def waveform(p, taps, bits, ui=UI, dt=STEP, phase_error=None):
    """Far-end differential waveform for bits (0 or 1), as a sum of FFE-weighted pulses.

    Sample i of the result lies at the time of p[i] for a pulse launched at
    the start of bit 0, and bit k starts k UI later. The bits are taken as
    periodic, so the pre-cursor of the last bit is the first bit. With
    phase_error (four values, s), UI slot k runs from its own quarter-rate
    edge k UI + e[k mod 4] to the next one, e[(k + 1) mod 4], so one phase's
    error lengthens one UI and shortens its neighbour.
    """
    p = _check_pulse(p, dt, ui)
    w_pre, w_main, w_post = _check_taps(taps)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a flat array of at least two 0s and 1s")
    errors = np.zeros(PHASES) if phase_error is None else np.asarray(phase_error, dtype=float)
    if errors.shape != (PHASES,) or not np.all(np.isfinite(errors)) or np.any(np.abs(errors) >= ui / 4):
        raise ValueError(f"phase_error must be {PHASES} finite values under UI/4, got {phase_error!r}")
    steps = samples_per_ui(ui, dt)

    symbols = 2.0 * bits - 1.0
    levels = w_pre * np.roll(symbols, -1) + w_main * symbols + w_post * np.roll(symbols, 1)

    length = bits.size * steps + p.size + steps
    result = np.zeros(length)
    if not np.any(errors):
        train = np.zeros(bits.size * steps)
        train[::steps] = levels
        result[:train.size + p.size - 1] = signal.fftconvolve(train, p)
        return result

    # One pulse shape for each of the four slot widths, placed at its own
    # shifted starts. Linear interpolation splits a start between two samples.
    s = _step_response(p, steps, p.size + 2 * steps)
    grid = np.arange(p.size + steps)
    for phase in range(PHASES):
        width = (ui + errors[(phase + 1) % PHASES] - errors[phase]) / dt
        shaped = s[grid] - np.interp(grid - width, np.arange(s.size), s, left=0.0)
        train = np.zeros((bits.size + 1) * steps + 2)
        for k in range(phase, bits.size, PHASES):
            position = (k + 1) * steps + errors[phase] / dt
            low = int(math.floor(position))
            fraction = position - low
            train[low] += levels[k] * (1 - fraction)
            train[low + 1] += levels[k] * fraction
        # The train starts a UI early so that a negative error fits.
        full = signal.fftconvolve(train, shaped)[steps:]
        result += full[:length] if full.size >= length else np.pad(full, (0, length - full.size))
    return result


def model_eye(p, taps, ui=UI, dt=STEP, periods=4, seed=0x7F, phase_error=None):
    """Far-end eye of PRBS7 with the taps, by measure.eye over periods x 127 bits.

    One period of lead-in and one of run-out keep the window in steady
    state, and periods = 4 puts every bit in every quarter-rate slot.
    Returns measure.eye's dict with bits, the count of bits in the window.
    """
    p = _check_pulse(p, dt, ui)
    periods = int(periods)
    if periods < 1:
        raise ValueError(f"need at least one period, got {periods}")
    pattern = prbs.prbs7(127, seed)
    bits = np.tile(pattern, periods + 2)
    v = waveform(p, taps, bits, ui, dt, phase_error)
    t = dt * np.arange(v.size)

    _, _, peak = cursors(p, ui, dt)
    t_start = (peak + 127 * samples_per_ui(ui, dt)) * dt - ui / 2
    window = periods * 127
    result = measure.eye(t, v, ui, t_start, t_start + window * ui, bits=bits[127:127 + window])
    result["bits"] = window
    return result


def skew_corners(skew=3e-12):
    """Every corner of the box of quarter-rate phase errors of +-skew (s)."""
    return [np.array(signs) * skew for signs in itertools.product((-1.0, 1.0), repeat=PHASES)]


def skew_eye_loss(p, taps, ui=UI, dt=STEP, skew=3e-12, corners=None):
    """Eye height lost (V) at the worst corner of quarter-rate phase errors up to +-skew."""
    corners = skew_corners(skew) if corners is None else list(corners)
    if not corners:
        raise ValueError("no phase-error corners given")
    clean = model_eye(p, taps, ui, dt)["eye_height"]
    worst = min(model_eye(p, taps, ui, dt, phase_error=corner)["eye_height"] for corner in corners)
    return clean - worst


def bathtub(p, taps, ui=UI, dt=STEP, noise_v=1e-3, rj_s=0.3e-12, dj_s=0.0, seed=0x7F):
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
    v = waveform(p, taps, np.tile(pattern, 3), ui, dt)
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


def bathtub_width(p, taps, ber=1e-12, noise_v=1e-3, rj_s=0.3e-12, dj_s=0.0, ui=UI, dt=STEP):
    """Eye width (UI) at an estimated error rate of ber, from bathtub().

    The defaults assume 1 mV rms of noise and 0.3 ps rms of random jitter
    at the far-end pad, and no deterministic jitter beyond the pattern's
    own. The width is the run of phases around the lowest rate where the
    rate stays at or below ber, its ends interpolated on log(rate).
    """
    if not 0 < ber < 0.5:
        raise ValueError(f"ber must lie between 0 and 0.5, got {ber}")
    phases, rate = bathtub(p, taps, ui, dt, noise_v, rj_s, dj_s)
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
