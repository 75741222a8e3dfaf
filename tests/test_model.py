import math

import numpy as np
import pytest
from scipy import special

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
    # Unequal 16-unit legs show which one a code turns on.
    driver = make_driver(g_pre=[UNIT, 2.1 * UNIT, 4.3 * UNIT],
                         g_post=[UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT, 15 * UNIT, 17 * UNIT])
    assert model.tap_weights(0, 16, driver)[2] == pytest.approx(-15 / 80)
    assert model.tap_weights(0, 31, driver)[2] == pytest.approx(-30 / 80)
    assert model.tap_weights(0, 32, driver)[2] == pytest.approx(-32 / 80)
    assert model.tap_weights(0, 33, driver)[2] == pytest.approx(-33 / 80)
    assert model.tap_weights(5, 0, driver)[0] == pytest.approx(-5.3 / 80)
    assert model.tap_weights(6, 0, driver)[0] == pytest.approx(-6.4 / 80)


def test_pre_code_7_is_the_callers_to_clamp():
    driver = make_driver()
    with pytest.raises(ValueError):
        model.tap_weights(7, 0, driver)
    assert model.tap_weights(min(7, model.PRE_MAX), 0, driver) == model.tap_weights(6, 0, driver)


@pytest.mark.parametrize("pre, post", [(-1, 0), (0, 48), (0, 2.5), (1.5, 0), (True, 0)])
def test_codes_out_of_range_are_refused(pre, post):
    with pytest.raises(ValueError):
        model.tap_weights(pre, post, make_driver())


# LMS

def test_lms_keeps_the_ffe_off_on_an_ideal_channel():
    _, p = model.pulse_response(make_driver(), ideal)
    chosen = model.lms_codes(p, make_driver(), UI)
    assert (chosen["pre"], chosen["post"]) == (0, 0)
    assert chosen["trace"].shape == (20000, 3)
    assert np.allclose(chosen["trace"].sum(axis=1) - 2 * chosen["trace"][:, [0, 2]].sum(axis=1), 1.0)


def test_lms_cancels_a_quarter_post_cursor():
    # Zero forcing needs w_post = -w_main / 4, so w_post = -0.2, 16 of the 80 units.
    p = clean_pulse() + 0.25 * shifted(clean_pulse(), 1)
    chosen = model.lms_codes(p, make_driver(), UI)
    assert chosen["pre"] == 0
    assert chosen["post"] == 16
    assert chosen["w_post"] == pytest.approx(-0.2, abs=0.005)


def test_lms_cancels_a_pre_cursor():
    # The mirror image: w_pre = -0.05 w_main, so -0.0476, 3.8 units.
    p = clean_pulse() + 0.05 * shifted(clean_pulse(), -1)
    chosen = model.lms_codes(p, make_driver(), UI)
    assert (chosen["pre"], chosen["post"]) == (4, 0)


def test_lms_with_both_cursors_matches_zero_forcing():
    pre_cursor, post_cursor = 0.06, 0.3
    p = clean_pulse() + pre_cursor * shifted(clean_pulse(), -1) + post_cursor * shifted(clean_pulse(), 1)
    # w_pre + w_main pre_cursor = 0 and w_main post_cursor + w_post = 0, w_main = 1 + w_pre + w_post
    matrix = np.array([[1 + pre_cursor, pre_cursor], [post_cursor, 1 + post_cursor]])
    w_pre, w_post = np.linalg.solve(matrix, [-pre_cursor, -post_cursor])
    chosen = model.lms_codes(p, make_driver(), UI, seed=5)
    assert chosen["w_pre"] == pytest.approx(w_pre, abs=0.004)
    assert chosen["w_post"] == pytest.approx(w_post, abs=0.004)
    assert chosen["pre"] == round(-w_pre * 80)
    assert chosen["post"] == round(-w_post * 80)


def test_lms_clamps_a_pre_cursor_beyond_the_pre_legs():
    p = clean_pulse() + 0.3 * shifted(clean_pulse(), -1)
    chosen = model.lms_codes(p, make_driver(), UI)
    assert chosen["pre"] == 6
    assert chosen["w_pre"] == pytest.approx(-7 / 80)


def test_nearest_code_in_both_orders():
    assert model.nearest_code(0.26, [0.0, 0.1, 0.2, 0.3]) == 3
    assert model.nearest_code(0.26, [0.3, 0.2, 0.1, 0.0]) == 0
    assert model.nearest_code(0.24, [0.0, 0.1, 0.2, 0.3]) == 2
    assert model.nearest_code(0.24, [0.3, 0.2, 0.1, 0.0]) == 1


# Waveform and eye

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


def test_phase_error_moves_its_own_edge():
    # Boundary 1 (the start of UI 1) is late by 3 ps, so UI 0 is longer and UI 1 shorter.
    p = ramp_pulse(20e-12)
    bits = np.tile([1, 0], 8).astype(np.uint8)
    plain = model.waveform(p, (0, 1, 0), bits)
    skewed = model.waveform(p, (0, 1, 0), bits, phase_error=[0, 3e-12, 0, 0])
    crossing = 5 * STEPS + 4 * STEPS + STEPS + 20   # the 1-to-0 edge into bit 5
    assert np.interp(0.0, -plain[crossing - 40:crossing + 40], np.arange(80)) == pytest.approx(40, abs=0.1)
    moved = np.interp(0.0, -skewed[crossing - 40:crossing + 40], np.arange(80))
    assert moved == pytest.approx(40 + 6, abs=0.1)
    # An edge at another phase stays put.
    other = crossing + STEPS
    assert np.allclose(skewed[other - 30:other + 30], plain[other - 30:other + 30], atol=1e-9)


def test_zero_phase_error_paths_agree():
    _, p = model.pulse_response(make_driver(), channel.diff_abcd)
    bits = np.tile(model.prbs.prbs7(127), 2)
    plain = model.waveform(p, (-0.05, 0.75, -0.2), bits)
    tiny = model.waveform(p, (-0.05, 0.75, -0.2), bits, phase_error=[1e-18, 0, 0, 0])
    assert np.abs(plain - tiny).max() < 1e-6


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


# Skew

def test_skew_loss_of_a_full_ui_ramp():
    # An isolated bit peaks at -1 + 2 W / R, so a UI shortened by 6 ps costs 2 x 2 x 6 / 62.5 of the level.
    p = ramp_pulse(UI, amplitude=0.3)
    assert model.skew_eye_loss(p, (0, 1, 0)) == pytest.approx(0.3 * 4 * 6 / 62.5, rel=0.02)
    assert model.skew_eye_loss(p, (0, 1, 0), skew=1.5e-12) == pytest.approx(0.3 * 4 * 3 / 62.5, rel=0.02)


def test_skew_costs_nothing_with_a_flat_top():
    p = ramp_pulse(40e-12, amplitude=0.3)
    assert model.skew_eye_loss(p, (0, 1, 0)) == pytest.approx(0.0, abs=1e-6)


def test_skew_worst_corner_in_both_orders():
    p = ramp_pulse(UI, amplitude=0.3)
    mild = [0.5e-12, 0, 0, 0]
    bad = [3e-12, -3e-12, 0, 0]
    forward = model.skew_eye_loss(p, (0, 1, 0), corners=[mild, bad])
    backward = model.skew_eye_loss(p, (0, 1, 0), corners=[bad, mild])
    assert forward == backward == pytest.approx(0.3 * 4 * 6 / 62.5, rel=0.02)
    assert model.skew_eye_loss(p, (0, 1, 0), corners=[mild]) < 0.3 * 4 * 1 / 62.5


def test_skew_corners_cover_the_box():
    corners = model.skew_corners(3e-12)
    assert len(corners) == 16
    assert {tuple(np.sign(corner)) for corner in corners} == set(
        (a, b, c, d) for a in (-1, 1) for b in (-1, 1) for c in (-1, 1) for d in (-1, 1))


# Bathtub

def q_inverse(rate):
    return math.sqrt(2) * special.erfcinv(2 * rate)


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

@pytest.mark.parametrize("key", model.DRIVER_KEYS)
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


def test_bad_taps_bits_and_grid_are_refused():
    p = clean_pulse()
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1), [0, 1, 0])
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 2, 1])
    with pytest.raises(ValueError):
        model.waveform(p, (0, 1, 0), [0, 1, 0], phase_error=[0, 0, 0])
    with pytest.raises(ValueError):
        model.model_eye(p, (0, 1, 0), dt=0.7e-12)
