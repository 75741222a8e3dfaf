import math

import numpy as np
import pytest
from scipy import optimize, special

from txmodel import channel, model

UI = 62.5e-12
DT = 0.5e-12
STEPS = 125

# 64 FFE units and 16 of trim, 50 ohm a side
UNIT = 0.02 / 80


def make_driver(**changes):
    driver = {
        "z_high": 50.0, "z_low": 50.0, "v_high": 0.525, "v_low": 0.175, "rise_ps": 12.0,
        "g_pre": [UNIT, 2 * UNIT, 4 * UNIT],
        "g_post": [UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT, 16 * UNIT, 16 * UNIT],
        "g_total": 80 * UNIT, "zq_pu": 64, "zq_pd": 64, "corner": "tt",
        "cursor_delay_ps": {"pre": 0.0, "main": 0.0, "post": 0.0},
    }
    driver.update(changes)
    return driver


def ideal(f):
    return np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))


def ramp_pulse(edge, amplitude=1.0, length_ui=24):
    """A one-UI pulse whose edges are linear ramps of edge (s), starting at 5 UI."""
    t = DT * np.arange(length_ui * STEPS)
    step = amplitude * np.clip((t - 5 * UI) / edge, 0, 1)
    return step - np.interp(t - UI, t, step, left=0.0)


def clean_pulse(amplitude=0.3):
    """A pulse with Gaussian edges well inside the UI, so no ISI at the UI samples."""
    t = DT * np.arange(24 * STEPS) - 5 * UI
    sigma = 5e-12
    return 0.5 * amplitude * (special.erf(t / (sigma * math.sqrt(2)))
                              - special.erf((t - UI) / (sigma * math.sqrt(2))))


def shifted(p, ui_count):
    return np.roll(p, ui_count * STEPS)


def pad_rise_ps(z_sum):
    """Just above the 20-80% time of the driver bench's pad alone, so the driver's own edge is sharp."""
    return 1.001 * math.log(4) * z_sum * 100 / (z_sum + 100) * 75e-15 * 1e12


def rise_10_90(t, v, top):
    first = np.interp(0.1 * top, v[:np.argmax(v)], t[:np.argmax(v)])
    second = np.interp(0.9 * top, v[:np.argmax(v)], t[:np.argmax(v)])
    return second - first


# Pulse response

def test_ideal_channel_gives_the_driver_level_and_pad_time_constant():
    # A fast edge leaves the two pads (2 x 75 fF differential) against
    # 100 ohm source and 100 ohm load, tau = 50 ohm x 150 fF = 7.5 ps.
    t, p = model.pulse_response(make_driver(rise_ps=pad_rise_ps(100)), ideal)
    assert p.max() == pytest.approx(0.35, rel=2e-3)
    assert p[(np.argmax(p) % STEPS)::STEPS].sum() == pytest.approx(0.35, rel=1e-3)
    assert rise_10_90(t, p, 0.35) == pytest.approx(2.197 * 7.5e-12, rel=0.05)


def test_source_resistance_is_both_sides_in_series():
    # 80 + 120 ohm against 100 ohm gives 66.7 ohm across 150 fF, tau = 10 ps.
    t, p = model.pulse_response(make_driver(rise_ps=pad_rise_ps(200), z_high=80.0, z_low=120.0), ideal)
    assert p[(np.argmax(p) % STEPS)::STEPS].sum() == pytest.approx(0.35, rel=1e-3)
    assert rise_10_90(t, p, 0.35) == pytest.approx(2.197 * 10e-12, rel=0.05)


@pytest.mark.parametrize("sigma", [2e-12, 6e-12])
def test_edge_sigma_takes_the_bench_pad_out(sigma):
    # A Gaussian edge through the bench's 50 ohm x 75 fF, by brute convolution
    tau = 3.75e-12
    t = np.arange(-200e-12, 200e-12, 0.01e-12)
    edge = special.ndtr(t / sigma)
    kernel = np.exp(-np.arange(0, 60e-12, 0.01e-12) / tau)
    step = np.convolve(edge, kernel / kernel.sum())[:t.size]
    rise = np.interp(0.8, step, t) - np.interp(0.2, step, t)
    assert model.edge_sigma(make_driver(rise_ps=rise * 1e12)) == pytest.approx(sigma, rel=0.01)


def test_ideal_channel_has_no_isi():
    _, p = model.pulse_response(make_driver(), ideal)
    h, cursor, _ = model.cursors(p)
    others = np.delete(h, cursor)
    assert np.abs(others).max() < 0.01 * h[cursor]


def test_lossy_channel_delays_and_spreads_the_pulse():
    # The line's series resistance at DC divides the level with 200 ohm of
    # source and load. Its skin-effect tail is long, so the span is too.
    t, p = model.pulse_response(make_driver(), channel.diff_abcd, span_ui=300)
    resistance = channel.diff_abcd(np.array([1e6]))[0, 0, 1].real
    h, cursor, _ = model.cursors(p)
    assert h.sum() == pytest.approx(0.35 * 200 / (200 + resistance), rel=0.015)
    t_ideal, p_ideal = model.pulse_response(make_driver(), ideal)
    assert t[np.argmax(p)] - t_ideal[np.argmax(p_ideal)] > 0.3e-9
    assert h[cursor] < 0.8 * 0.35
    assert h[cursor + 1] > 0.1 * h[cursor]


def test_overflowing_abcd_is_refused_where_the_link_has_gain():
    def broken(f):
        out = ideal(f)
        out[f > 50e9] = np.nan
        return out

    with pytest.raises(ValueError, match="not finite"):
        model.pulse_response(make_driver(), broken)


def test_abcd_of_the_wrong_shape_is_refused():
    with pytest.raises(ValueError, match="shape"):
        model.pulse_response(make_driver(), lambda f: np.ones((len(f), 2)))


# Tap weights

def test_tap_weights_of_codes():
    driver = make_driver()
    assert model.tap_weights(0, 0, driver) == pytest.approx((0.0, 1.0, 0.0))
    assert model.tap_weights(0, 16, driver) == pytest.approx((0.0, 1 - 16 / 80, -16 / 80))
    assert model.tap_weights(0, 32, driver) == pytest.approx((0.0, 1 - 32 / 80, -32 / 80))
    assert model.tap_weights(0, 47, driver) == pytest.approx((0.0, 1 - 47 / 80, -47 / 80))
    assert model.tap_weights(6, 0, driver) == pytest.approx((-6 / 80, 1 - 6 / 80, 0.0))
    assert model.tap_weights(6, 47, driver) == pytest.approx((-6 / 80, 1 - 53 / 80, -47 / 80))


def test_tap_weights_use_the_right_legs():
    # Unequal legs show which one a code turns on.
    driver = make_driver(g_pre=[UNIT, 2.1 * UNIT, 4.3 * UNIT],
                         g_post=[UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT, 15 * UNIT, 17 * UNIT])
    assert model.tap_weights(0, 16, driver)[2] == pytest.approx(-15 / 80)
    assert model.tap_weights(0, 31, driver)[2] == pytest.approx(-30 / 80)
    assert model.tap_weights(0, 32, driver)[2] == pytest.approx(-32 / 80)
    assert model.tap_weights(0, 33, driver)[2] == pytest.approx(-33 / 80)
    assert model.tap_weights(5, 0, driver)[0] == pytest.approx(-5.3 / 80)
    assert model.tap_weights(6, 0, driver)[0] == pytest.approx(-6.4 / 80)


def test_pre_code_7_is_the_callers_to_clamp():
    with pytest.raises(ValueError):
        model.tap_weights(7, 0, make_driver())
    assert model.PRE_MAX == 6


@pytest.mark.parametrize("pre, post", [(-1, 0), (0, 48), (0, 2.5), (1.5, 0), (True, 0)])
def test_codes_out_of_range_are_refused(pre, post):
    with pytest.raises(ValueError):
        model.tap_weights(pre, post, make_driver())


# Cursor delays

def test_cursor_delays_are_read_in_order_and_in_seconds():
    driver = make_driver(cursor_delay_ps={"pre": 3.0, "main": 0.0, "post": -4.5})
    assert model.cursor_delays(driver) == pytest.approx((3e-12, 0.0, -4.5e-12), abs=1e-18)


def test_each_tap_is_placed_at_its_own_delay():
    # Sharp ramps make a shift of a few ps show at the cursor samples.
    p = ramp_pulse(20e-12, amplitude=0.3)
    bits = np.zeros(40, dtype=np.uint8)
    bits[20] = 1
    taps = (-0.1, 0.7, -0.2)
    delays = (8e-12, 0.0, -5e-12)
    lift = (model.waveform(p, taps, bits, delays=delays)
            - model.waveform(p, taps, np.zeros(40, dtype=np.uint8), delays=delays))

    # Bit 20 is the pre cursor of bit 19 and the post cursor of bit 21.
    t = DT * np.arange(lift.size)
    expected = 2 * sum(weight * np.interp(t - slot * UI - delay, DT * np.arange(p.size), p, left=0.0, right=0.0)
                       for weight, slot, delay in zip(taps, (19, 20, 21), delays))
    assert np.abs(lift - expected).max() < 1e-9
    assert np.abs(lift - 2 * sum(weight * np.interp(t - slot * UI, DT * np.arange(p.size), p, left=0.0, right=0.0)
                                 for weight, slot in zip(taps, (19, 20, 21)))).max() > 0.01


# LMS

def mmse_weights(main, pre=None, post=None, pre_limit=-6 / 80, post_limit=-47 / 80):
    """Weights of least E[(g y - a)^2] over one PRBS7 period, by direct search on the cursors.

    Each dict maps a UI offset from the main cursor (negative before) to that
    tap's own pulse sample. pre and post default to main.
    """
    a = 2.0 * model.prbs.prbs7(127) - 1
    own = {-1: main if pre is None else pre, 0: main, 1: main if post is None else post}

    def cost(weights):
        w_pre, w_post = weights
        taps = {-1: w_pre, 0: 1 + w_pre + w_post, 1: w_post}
        y = sum(value * taps[shift] * np.roll(a, offset + shift)
                for shift in taps for offset, value in own[shift].items())
        return 1 - (y @ a) ** 2 / ((y @ y) * (a @ a))

    found = optimize.minimize(cost, [pre_limit / 2, post_limit / 4], method="L-BFGS-B",
                              bounds=[(pre_limit, 0.0), (post_limit, 0.0)], options={"ftol": 1e-14, "gtol": 1e-10})
    return found.x


def pulse_with(cursor_values):
    return sum(value * shifted(clean_pulse(), offset) for offset, value in cursor_values.items())


def test_lms_keeps_the_ffe_off_on_an_ideal_channel():
    _, p = model.pulse_response(make_driver(), ideal)
    chosen = model.lms_codes(p, make_driver(), UI)
    assert (chosen["pre"], chosen["post"]) == (0, 0)
    assert chosen["trace"].shape == (20000, 3)
    assert np.abs(chosen["trace"][:, [0, 2]]).max() < 0.5 / 80
    assert chosen["gain"] == pytest.approx(1 / p.max(), rel=0.01)


def test_lms_trace_ends_at_the_returned_weights():
    chosen = model.lms_codes(pulse_with({0: 1.0, 1: 0.3}), make_driver(), UI)
    settled = chosen["trace"][-5000:].mean(axis=0)
    assert settled[[0, 2]] == pytest.approx([chosen["w_pre"], chosen["w_post"]], abs=1e-12)
    assert chosen["trace"][0, 2] > -0.01
    assert chosen["trace"][-1, 2] < -0.2


def test_lms_with_one_post_cursor_is_not_zero_forcing():
    # With w_main + w_post = 1 and a post-cursor of a quarter, zero forcing
    # would take w_post = -0.2 (code 16). Least squares weighs the second
    # post-cursor that the tap itself makes, 0.25 w_post: -x / (1 + x) with
    # x = 0.25 / 1.0625, so w_post = -0.1905 and code 15.
    chosen = model.lms_codes(pulse_with({0: 1.0, 1: 0.25}), make_driver(), UI)
    assert chosen["w_post"] == pytest.approx(-0.19048, abs=0.003)
    assert chosen["w_post"] == pytest.approx(mmse_weights({0: 1.0, 1: 0.25})[1], abs=0.003)
    assert (chosen["pre"], chosen["post"]) == (0, 15)


def test_lms_sees_the_whole_pulse():
    # Two post-cursors and a pre-cursor: the first-cursor update would
    # ignore the second post-cursor and land elsewhere.
    cursor_values = {-1: 0.04, 0: 1.0, 1: 0.3, 2: 0.15}
    w_pre, w_post = mmse_weights(cursor_values)
    chosen = model.lms_codes(pulse_with(cursor_values), make_driver(), UI, seed=5)
    assert chosen["w_pre"] == pytest.approx(w_pre, abs=0.003)
    assert chosen["w_post"] == pytest.approx(w_post, abs=0.003)
    assert chosen["post"] == round(-w_post * 80)


def test_lms_cancels_a_pre_cursor():
    w_pre, _ = mmse_weights({-1: 0.05, 0: 1.0})
    chosen = model.lms_codes(pulse_with({-1: 0.05, 0: 1.0}), make_driver(), UI)
    assert chosen["w_pre"] == pytest.approx(w_pre, abs=0.002)
    assert (chosen["pre"], chosen["post"]) == (round(-w_pre * 80), 0)


def test_lms_clamps_a_pre_cursor_at_code_6():
    # The pre legs add to 7 units, but leg_dec applies at most 6.
    chosen = model.lms_codes(pulse_with({-1: 0.3, 0: 1.0}), make_driver(), UI)
    assert chosen["pre"] == 6
    assert chosen["w_pre"] == pytest.approx(-6 / 80, abs=1e-4)


def test_lms_clamp_uses_the_weight_of_code_6():
    # Unequal pre legs: code 6 is the 2.1 and 4.3 unit legs, 6.4 units.
    driver = make_driver(g_pre=[0.5 * UNIT, 2.1 * UNIT, 4.3 * UNIT])
    chosen = model.lms_codes(pulse_with({-1: 0.3, 0: 1.0}), driver, UI)
    assert chosen["w_pre"] == pytest.approx(-6.4 / 80, abs=1e-4)


def test_lms_samples_where_the_error_is_least():
    # A narrow post-cursor bump 4 ps after the next UI's peak is gone 4 ps
    # before the peak, where the flat top still holds the cursor.
    t = DT * np.arange(24 * STEPS) - 5 * UI
    bump = np.clip(1 - np.abs(t - UI / 2 - UI - 4e-12) / 8e-12, 0, None)
    p = clean_pulse() + 0.3 * 0.3 * bump
    at_peak = model.lms_codes(p, make_driver(), UI, phases=[0.0])
    searched = model.lms_codes(p, make_driver(), UI)
    assert at_peak["post"] >= 4
    assert searched["post"] == 0
    assert searched["phase"] <= -4e-12


def test_regressors_of_a_triangle_pulse():
    # A triangle of 2 UI base is A (1 - |t| / UI) around its peak, so a
    # group 10 ps late samples 0.84 and 0.16 of A, and 10 ps early the mirror.
    p = ramp_pulse(UI, amplitude=0.3)
    a = 2.0 * model.prbs.prbs7(300) - 1
    rows = model.cursor_regressors(p, a, (-10e-12, 0.0, 10e-12))
    inside = slice(20, 280)
    assert rows[1, inside] == pytest.approx(0.3 * a[inside], abs=1e-12)
    assert rows[0, inside] == pytest.approx(0.3 * (0.84 * np.roll(a, -1) + 0.16 * np.roll(a, -2))[inside], abs=1e-12)
    assert rows[2, inside] == pytest.approx(0.3 * (0.84 * np.roll(a, 1) + 0.16 * np.roll(a, 2))[inside], abs=1e-12)


def test_lms_follows_the_post_delay():
    # The post group 20 ps early on the triangle sees the post-cursor 0.3
    # through its own samples 0.32, 0.68 + 0.3 x 0.32 and 0.3 x 0.68.
    p = ramp_pulse(UI) + 0.3 * shifted(ramp_pulse(UI), 1)
    early = make_driver(cursor_delay_ps={"pre": 0.0, "main": 0.0, "post": -20.0})
    chosen = model.lms_codes(p, early, UI, phases=[0.0])
    _, w_post = mmse_weights({0: 1.0, 1: 0.3}, post={-1: 0.32, 0: 0.776, 1: 0.204})
    _, aligned = mmse_weights({0: 1.0, 1: 0.3})
    assert chosen["w_post"] == pytest.approx(w_post, abs=0.003)
    assert abs(w_post - aligned) > 0.03


def test_nearest_code_in_both_orders():
    assert model.nearest_code(0.26, [0.0, 0.1, 0.2, 0.3]) == 3
    assert model.nearest_code(0.26, [0.3, 0.2, 0.1, 0.0]) == 0
    assert model.nearest_code(0.24, [0.0, 0.1, 0.2, 0.3]) == 2
    assert model.nearest_code(0.24, [0.3, 0.2, 0.1, 0.0]) == 1


# Waveform and eye

def test_waveform_is_the_sum_of_shifted_pulses():
    _, p = model.pulse_response(make_driver(), channel.diff_abcd)
    bits = np.tile(model.prbs.prbs7(127), 2)
    taps = (-0.05, 0.75, -0.2)
    v = model.waveform(p, taps, bits)
    symbols = 2.0 * bits - 1
    levels = taps[0] * np.roll(symbols, -1) + taps[1] * symbols + taps[2] * np.roll(symbols, 1)
    expected = np.zeros(v.size)
    for k, level in enumerate(levels):
        expected[k * STEPS:k * STEPS + p.size] += level * p
    assert np.abs(v - expected).max() < 1e-12


def test_waveform_places_pre_and_post_taps_on_either_side():
    p = clean_pulse()
    h, cursor, peak = model.cursors(p)
    bits = np.zeros(40, dtype=np.uint8)
    bits[20] = 1
    taps = (-0.1, 0.7, -0.2)
    v = model.waveform(p, taps, bits)
    base = model.waveform(p, taps, np.zeros(40, dtype=np.uint8))
    lift = v - base
    at = peak + 20 * STEPS
    assert lift[at] == pytest.approx(2 * 0.7 * 0.3, rel=1e-3)
    assert lift[at - STEPS] == pytest.approx(2 * -0.1 * 0.3, rel=1e-3)
    assert lift[at + STEPS] == pytest.approx(2 * -0.2 * 0.3, rel=1e-3)


def test_ideal_eye_is_twice_the_level():
    _, p = model.pulse_response(make_driver(), ideal)
    eye = model.model_eye(p, (0.0, 1.0, 0.0))
    assert eye["eye_height"] == pytest.approx(0.70, rel=0.02)
    assert eye["bits"] == 4 * 127


def test_lms_taps_open_the_lossy_eye():
    driver = make_driver()
    _, p = model.pulse_response(driver, channel.diff_abcd)
    chosen = model.lms_codes(p, driver, UI)
    off = model.model_eye(p, (0.0, 1.0, 0.0))
    on = model.model_eye(p, chosen["taps"])
    assert chosen["post"] > 8
    assert on["eye_height"] > 1.5 * off["eye_height"]


# Exhaustive search

def test_best_codes_beat_every_other_pair():
    driver = make_driver()
    _, p = model.pulse_response(driver, channel.diff_abcd)
    best = model.best_codes(p, driver)
    height = best["eye"]["eye_height"]
    assert best["taps"] == model.tap_weights(best["pre"], best["post"], driver)
    assert height == pytest.approx(model.model_eye(p, best["taps"])["eye_height"], abs=1e-12)
    for pre, post in ((0, 0), (0, best["post"] + 1), (0, best["post"] - 1), (6, best["post"]), (3, 47)):
        assert model.model_eye(p, model.tap_weights(pre, post, driver))["eye_height"] <= height


def decaying_tail(pulse, ratio=0.25):
    return sum(ratio**m * shifted(pulse, m) for m in range(12))


def test_best_codes_cancel_a_decaying_tail():
    # Post-cursors r, r^2, ... vanish together at w_post = -r / (1 + r), so
    # r = 0.25 wants 16 of the 80 units and leaves an eye of 2 x 0.8 of the
    # level. Code 15 or 17 leaves ISI of 1/60 and 1/30 of the level.
    best = model.best_codes(decaying_tail(clean_pulse()), make_driver())
    assert (best["pre"], best["post"]) == (0, 16)
    assert best["eye"]["eye_height"] == pytest.approx(2 * 0.8 * 0.3, rel=1e-3)


def test_best_codes_use_the_cursor_delays():
    # On the triangle the post group 20 ps late no longer cancels the tail.
    p = decaying_tail(ramp_pulse(UI))
    aligned = model.best_codes(p, make_driver())
    late = model.best_codes(p, make_driver(cursor_delay_ps={"pre": 0.0, "main": 0.0, "post": 20.0}))
    assert aligned["eye"]["eye_height"] == pytest.approx(2 * 0.8, rel=1e-3)
    assert late["eye"]["eye_height"] < aligned["eye"]["eye_height"] - 0.05


# Mux windows and skew

def test_one_late_phase_opens_a_gap_and_an_overlap():
    # CK4G[1] 5 ps late opens window 1 late, leaving a gap after window 0,
    # and closes window 2 late, which then overlaps window 3.
    windows = model.mux_windows([0.0, 5e-12, 0.0, 0.0])
    assert windows[0] == [(1.0, 0.0, UI)]
    assert windows[1] == [(1.0, 5e-12, UI)]
    assert sorted(windows[2]) == sorted([(1.0, 0.0, UI), (0.5, UI, UI + 5e-12)])
    assert sorted(windows[3]) == sorted([(1.0, 5e-12, UI), (0.5, 0.0, 5e-12)])


def test_late_phase_gap_and_overlap_in_the_waveform():
    # Sharp edges let the drive show: nothing in the gap, the mean of the
    # two symbols in the overlap.
    p = ramp_pulse(0.5e-12, amplitude=0.3)
    bits = np.tile([1, 1, 1, 0, 1, 1, 1, 1], 4).astype(np.uint8)
    v = model.waveform(p, (0, 1, 0), bits, phase_error=[0.0, 6e-12, 0.0, 0.0])
    start = 5 * STEPS

    def at(slot, time):
        return v[start + slot * STEPS + int(round(time / DT))]

    assert at(9, 3e-12) == pytest.approx(0.0, abs=1e-9)        # gap before window 1
    assert at(9, 30e-12) == pytest.approx(0.3, abs=1e-9)
    assert at(11, 3e-12) == pytest.approx(0.0, abs=1e-9)       # 1 and 0 overlap
    assert at(11, 30e-12) == pytest.approx(-0.3, abs=1e-9)
    assert at(15, 3e-12) == pytest.approx(0.3, abs=1e-9)       # 1 and 1 overlap
    assert at(12, 3e-12) == pytest.approx(0.3, abs=1e-9)


def test_skew_loss_of_one_late_phase():
    # On the triangle the far end is the mean drive over the last UI. A
    # 3 ps gap, and a 3 ps overlap of opposite bits, each take 3 ps of the
    # level from the top and the bottom of the eye.
    p = ramp_pulse(UI, amplitude=0.3)
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[[0, 3e-12, 0, 0]]) == pytest.approx(
        0.3 * 2 * 3 / 62.5, rel=0.02)


def test_skew_loss_of_alternating_phases():
    # Even windows open 3 ps late and close 3 ps early with no gap or
    # overlap, so an isolated bit peaks at -1 + 2 W / UI with W = UI - 6 ps.
    p = ramp_pulse(UI, amplitude=0.3)
    alternating = [3e-12, -3e-12, 3e-12, -3e-12]
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[alternating]) == pytest.approx(
        0.3 * 4 * 6 / 62.5, rel=0.02)


def test_skew_worst_corner_in_both_orders():
    p = ramp_pulse(UI, amplitude=0.3)
    one_late = [0, 3e-12, 0, 0]
    alternating = [3e-12, -3e-12, 3e-12, -3e-12]
    worst = 0.3 * 4 * 6 / 62.5
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[one_late, alternating]) == pytest.approx(worst, rel=0.02)
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[alternating, one_late]) == pytest.approx(worst, rel=0.02)


def test_skew_costs_nothing_with_a_flat_top():
    p = ramp_pulse(40e-12, amplitude=0.3)
    alternating = [3e-12, -3e-12, 3e-12, -3e-12]
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[alternating]) == pytest.approx(0.0, abs=1e-6)
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[[0, 3e-12, 0, 0]]) == pytest.approx(0.0, abs=1e-6)


def test_skew_corners_cover_the_box():
    corners = model.skew_corners(3e-12)
    assert len(corners) == 16
    assert {tuple(np.sign(corner)) for corner in corners} == set(
        (a, b, c, d) for a in (-1, 1) for b in (-1, 1) for c in (-1, 1) for d in (-1, 1))


# Bathtub

def q_inverse(rate):
    return math.sqrt(2) * special.erfcinv(2 * rate)


def test_bathtub_rate_of_a_clean_cursor():
    # No ISI and no jitter: every bit is 4 mV from zero at the peak.
    p = clean_pulse(amplitude=4e-3)
    phases, rate = model.bathtub(p, (0, 1, 0), noise_v=1e-3, rj_s=0.0)
    at_peak = rate[np.argmin(np.abs(phases))]
    assert at_peak == pytest.approx(0.5 * special.erfc(4e-3 / (1e-3 * math.sqrt(2))), rel=1e-6)


def test_bathtub_width_from_noise():
    # 40 ps ramps cross at 0.03 V / 20 ps, so 1 mV of noise closes q mV / 1.5 mV/ps
    # at each side, where only the 64 of 127 bits with a transition can fail.
    p = ramp_pulse(40e-12, amplitude=0.03)
    reach = 20e-12 * 1e-3 * q_inverse(1e-12 * 127 / 64) / 0.03
    width = model.bathtub_width(p, (0, 1, 0), noise_v=1e-3, rj_s=0.0)
    assert width == pytest.approx((UI - 2 * reach) / UI, abs=0.003)


def test_bathtub_width_from_random_jitter():
    # Sharp ramps cross zero at their middles, a UI apart. At the edge of
    # the width only the bits with a transition there (64 of 127) can fail.
    p = ramp_pulse(40e-12, amplitude=0.3)
    sigma = 1e-12
    reach = sigma * q_inverse(1e-12 * 127 / 64)
    width = model.bathtub_width(p, (0, 1, 0), noise_v=1e-6, rj_s=sigma)
    assert width == pytest.approx((UI - 2 * reach) / UI, abs=0.01)


def test_bathtub_width_with_dual_dirac_jitter():
    p = ramp_pulse(40e-12, amplitude=0.3)
    sigma = 1e-12
    reach = sigma * q_inverse(2 * 1e-12 * 127 / 64) + 2e-12
    width = model.bathtub_width(p, (0, 1, 0), noise_v=1e-6, rj_s=sigma, dj_s=4e-12)
    assert width == pytest.approx((UI - 2 * reach) / UI, abs=0.01)


def test_bathtub_closes_under_heavy_noise():
    p = ramp_pulse(40e-12, amplitude=0.01)
    assert model.bathtub_width(p, (0, 1, 0), noise_v=5e-3) == 0.0


# Garbled inputs

@pytest.mark.parametrize("key", ["z_high", "z_low", "v_high", "v_low", "rise_ps", "g_pre", "g_post", "g_total",
                                 "zq_pu", "zq_pd", "corner", "cursor_delay_ps"])
def test_missing_driver_key_is_refused(key):
    driver = make_driver()
    del driver[key]
    with pytest.raises(KeyError, match=key):
        model.pulse_response(driver, ideal)
    with pytest.raises(KeyError, match=key):
        model.tap_weights(0, 0, driver)


@pytest.mark.parametrize("changes", [
    {"z_high": float("nan")}, {"v_high": 0.1}, {"rise_ps": 0.0}, {"rise_ps": 5.0}, {"rise_ps": None},
    {"g_post": [UNIT] * 5},
    {"g_total": 10 * UNIT}, {"z_low": "50"},
    {"cursor_delay_ps": 0.0},
    {"cursor_delay_ps": {"pre": 0.0, "main": 0.0}},
    {"cursor_delay_ps": {"pre": 0.0, "main": 0.0, "post": float("nan")}},
    {"cursor_delay_ps": {"pre": "3", "main": 0.0, "post": 0.0}},
    {"cursor_delay_ps": {"pre": 0.0, "main": 2.0, "post": 0.0}},
    {"cursor_delay_ps": {"pre": 0.0, "main": 0.0, "post": 62.5}},
    {"cursor_delay_ps": {"pre": -70.0, "main": 0.0, "post": 0.0}},
])
def test_garbled_driver_is_refused(changes):
    with pytest.raises(ValueError):
        model.pulse_response(make_driver(**changes), ideal)


def test_nan_pulse_is_refused():
    p = clean_pulse()
    p[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model.lms_codes(p, make_driver(), UI)
    with pytest.raises(ValueError, match="NaN"):
        model.model_eye(p, (0, 1, 0))
    with pytest.raises(ValueError, match="NaN"):
        model.bathtub_width(p, (0, 1, 0))
    with pytest.raises(ValueError, match="NaN"):
        model.best_codes(p, make_driver())


def test_bad_taps_bits_grid_and_delays_are_refused():
    p = clean_pulse()
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1), [0, 1, 0])
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 2, 1])
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 1, 0], phase_error=[0, 0, 0])
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 1, 0], phase_error=[0, 16e-12, 0, 0])
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 1, 0], delays=(0, 0))
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 1, 0], delays=(float("nan"), 0, 0))
    with pytest.raises(ValueError):
        model.model_eye(p, (0, 1, 0), dt=0.7e-12)
    with pytest.raises(ValueError):
        model.lms_codes(p, make_driver(), UI, phases=[])
