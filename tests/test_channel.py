import shutil
import subprocess

import numpy as np
import pytest

from txmodel import channel


def total_rdc_ohm():
    return sum(s.rdc_ohm_per_mm * s.length_mm for s in channel.SECTIONS)


def triangle(time, centre, half_width):
    return np.clip(1 - np.abs(time - centre) / half_width, 0, None)


# Loss and network

def test_loss_at_8ghz_in_range():
    loss = -channel.sdd21_db([8e9])[0]
    assert 15.0 <= loss <= 15.3


def test_loss_grows_with_frequency():
    loss = -channel.sdd21_db(np.linspace(0.1e9, 20e9, 50))
    assert np.all(np.diff(loss) > 0)


def test_dc_abcd_is_series_resistance_of_both_lines():
    abcd = channel.diff_abcd([0.0])[0]
    assert abcd[0, 0] == pytest.approx(1)
    assert abcd[1, 1] == pytest.approx(1)
    assert abcd[0, 1].real == pytest.approx(2 * total_rdc_ohm(), rel=1e-9)
    assert abs(abcd[1, 0]) < 1e-12


def test_network_is_passive_and_reciprocal():
    f = np.linspace(0, 40e9, 81)
    s = channel.network(f).s
    assert s.shape == (len(f), 4, 4)
    assert np.allclose(s, s.transpose(0, 2, 1), atol=1e-12)
    assert np.max(np.linalg.svd(s, compute_uv=False)) <= 1 + 1e-9


def test_network_mixed_mode_matches_sdd21():
    f = np.array([1e9, 8e9, 16e9])
    mixed = channel.network(f)
    mixed.se2gmm(p=2)
    assert np.allclose(20 * np.log10(np.abs(mixed.s[:, 1, 0])), channel.sdd21_db(f), atol=1e-9)
    assert np.allclose(mixed.s[:, 2, 0], 0, atol=1e-12)


def test_ladder_follows_model_to_8ghz():
    f = np.array([1e9, 4e9, 8e9])
    ladder = 20 * np.log10(np.abs(channel.s_from_abcd(channel.ladder_diff_abcd(f), 100)[:, 1, 0]))
    assert np.allclose(ladder, channel.sdd21_db(f), atol=0.15)


def test_flight_time_in_planned_window():
    assert 0.3e-9 < channel.flight_time_s() < 0.6e-9


# Fits against their targets

# A ripple of 2% in the skin resistance moves the conductor loss (about 12.5 dB
# of the 15 dB at 8 GHz) by 0.25 dB, and 4% in the loss tangent moves the
# dielectric loss (about 2.6 dB) by 0.1 dB.
SKIN_TOLERANCE = 0.02
LOSS_TANGENT_TOLERANCE = 0.04


@pytest.mark.parametrize("section", channel.SECTIONS, ids=lambda section: section.name)
def test_skin_resistance_fit_meets_its_target(section):
    f = np.geomspace(10e6, 40e9, 400)
    fitted, target = channel.skin_resistance(section, f)
    assert np.abs(fitted / target - 1).max() <= SKIN_TOLERANCE


@pytest.mark.parametrize("section", channel.SECTIONS, ids=lambda section: section.name)
def test_loss_tangent_fit_meets_its_target(section):
    f = np.geomspace(100e6, 40e9, 400)
    assert np.abs(channel.loss_tangent(section, f) / section.tan_delta - 1).max() <= LOSS_TANGENT_TOLERANCE
    assert channel.permittivity_scale(section, [1e9])[0] == pytest.approx(1.0, abs=1e-6)


def test_skin_resistance_at_dc_is_rdc():
    section = channel.SECTIONS[0]
    fitted, _ = channel.skin_resistance(section, [0.0])
    assert fitted[0] == pytest.approx(section.rdc_ohm_per_mm * 1e3, rel=1e-12)


# SPICE writer

def test_spice_header_and_size(tmp_path):
    path = channel.write_spice(tmp_path / "channel.sp")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*") and "generated" in lines[0]
    assert ".subckt channel inp inn outp outn" in lines
    assert lines[-1].startswith(".ends")
    text = path.read_text()
    for corner_name in ("rfactor", "cfactor", "{"):
        assert corner_name not in text
    assert channel.element_count() < 3000


def ngspice_ac(tmp_path, frequencies, mode):
    channel.write_spice(tmp_path / "channel.sp")
    sign = -1 if mode == "odd" else 1
    lines = [
        "* channel ac check",
        ".include channel.sp",
        "Vp sp 0 dc 0 ac 0.5",
        f"Vn sn 0 dc 0 ac {0.5 * sign}",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "X1 inp inn outp outn channel",
        "Rlp outp 0 50",
        "Rln outn 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}",
        "wrdata ac.txt real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn))",
        ".endc",
        ".end",
    ]
    (tmp_path / "ac.cir").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "ac.cir"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "ac.txt", skiprows=1)
    outp = data[:, 1] + 1j * data[:, 2]
    outn = data[:, 3] + 1j * data[:, 4]
    return data[:, 0], outp, outn


def test_spice_ladder_matches_its_abcd_in_both_modes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    frequencies = np.array([1e9, 5e9, 9e9, 13e9])

    f, outp, outn = ngspice_ac(tmp_path, frequencies, "odd")
    expected = channel.far_end_transfer(f, pads_farad=0, abcd=channel.ladder_diff_abcd)
    assert np.allclose(outp - outn, expected, rtol=1e-4)

    f, outp, outn = ngspice_ac(tmp_path, frequencies, "even")
    common = channel._to_common(channel._ladder(f, "even"))
    a, b, c, d = common[:, 0, 0], common[:, 0, 1], common[:, 1, 0], common[:, 1, 1]
    expected = 0.5 * 25 / (a * 25 + b + c * 25 * 25 + d * 25)
    assert np.allclose((outp + outn) / 2, expected, rtol=1e-4)


# Pulse reference

def test_reference_settles_to_dc_divider():
    # the 20 MHz skin rung settles in tens of ns
    time = np.arange(0, 200e-9, 2e-12)
    source = np.interp(time, [0, 0.1e-9, 0.2e-9, 150e-9, 150.1e-9], [0, 0, 1, 1, 0])
    far = channel.reference_pulse(time, source)
    divider = 100 / (100 + 100 + 2 * total_rdc_ohm())
    assert far[np.searchsorted(time, 140e-9)] == pytest.approx(divider, rel=0.002)


def test_reference_arrives_after_the_flight_time():
    time = np.arange(0, 4e-9, 0.25e-12)
    source = triangle(time, 0.2e-9, 30e-12)
    far = channel.reference_pulse(time, source)
    delay = channel.peak_time(time, far) - 0.2e-9
    assert channel.flight_time_s() < delay < 1.3 * channel.flight_time_s()


def test_reference_rejects_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.reference_pulse([], [])
    with pytest.raises(ValueError):
        channel.reference_pulse(time, np.ones(len(time) - 1))
    with pytest.raises(ValueError):
        channel.reference_pulse(time[::-1], np.ones(len(time)))
    with pytest.raises(ValueError):
        channel.reference_pulse(np.r_[time[:10], time[11:]], np.ones(len(time) - 1))
    with pytest.raises(ValueError):
        channel.reference_pulse(time, np.where(time > 0.5e-9, np.nan, 0))


# Pulse comparison

def test_scaled_pulse_error_is_relative_to_reference_peak():
    time = np.arange(0, 1e-9, 0.5e-12)
    pulse = triangle(time, 0.4e-9, 50e-12)
    assert channel.pulse_error_pct(time, 1.05 * pulse, time, pulse) == pytest.approx(5.0, abs=1e-9)
    assert channel.pulse_error_pct(time, pulse, time, 1.05 * pulse) == pytest.approx(100 * 0.05 / 1.05, abs=1e-9)


def test_shifted_pulse_error_both_orders():
    time = np.arange(0, 1e-9, 0.5e-12)
    early = triangle(time, 0.40e-9, 50e-12)
    late = triangle(time, 0.41e-9, 50e-12)
    assert channel.pulse_error_pct(time, late, time, early) == pytest.approx(20.0, abs=1e-6)
    assert channel.pulse_error_pct(time, early, time, late) == pytest.approx(20.0, abs=1e-6)


def test_pulse_on_another_grid_is_interpolated():
    fine = np.arange(0, 1e-9, 0.25e-12)
    coarse = np.arange(0, 1e-9 - 0.5e-12, 1e-12)
    assert channel.pulse_error_pct(fine, triangle(fine, 0.4e-9, 50e-12),
                                   coarse, triangle(coarse, 0.4e-9, 50e-12)) < 1e-9


def test_comparison_rejects_bad_input():
    time = np.arange(0, 1e-9, 0.5e-12)
    pulse = triangle(time, 0.4e-9, 50e-12)
    with pytest.raises(ValueError):
        channel.pulse_error_pct([], [], time, pulse)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, pulse, [], [])
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, pulse[:-1], time, pulse)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.where(time > 0.5e-9, np.nan, pulse), time, pulse)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time[::-1], pulse, time, pulse)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time[: len(time) // 2], pulse[: len(time) // 2], time, pulse)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, pulse, time, np.zeros(len(time)))


def test_peak_time_of_triangle_and_flat_top():
    time = np.arange(0, 1e-9, 0.5e-12)
    assert channel.peak_time(time, triangle(time, 0.3e-9, 40e-12)) == pytest.approx(0.3e-9, abs=1e-15)
    flat = np.interp(time, [0, 0.1e-9, 0.11e-9, 0.16e-9, 0.17e-9], [0, 0, 1, 1, 0])
    assert channel.peak_time(time, flat) == pytest.approx(0.135e-9, abs=1e-15)


def flat_top(time, centre, half_width, ramp=10e-12):
    return np.clip((half_width + ramp - np.abs(time - centre)) / ramp, 0, 1)


def test_peak_time_shift_between_unequal_pulses_in_both_orders():
    time = np.arange(0, 1e-9, 0.5e-12)
    sharp_early = channel.peak_time(time, triangle(time, 0.30e-9, 40e-12))
    flat_late = channel.peak_time(time, 0.4 * flat_top(time, 0.35e-9, 30e-12))
    assert flat_late - sharp_early == pytest.approx(50e-12, abs=1e-15)
    flat_early = channel.peak_time(time, 0.4 * flat_top(time, 0.30e-9, 30e-12))
    sharp_late = channel.peak_time(time, triangle(time, 0.37e-9, 40e-12))
    assert sharp_late - flat_early == pytest.approx(70e-12, abs=1e-15)


def test_peak_time_rejects_bad_input():
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(ValueError):
        channel.peak_time([], [])
    with pytest.raises(ValueError):
        channel.peak_time(time, -triangle(time, 0.3e-9, 40e-12))
    with pytest.raises(ValueError):
        channel.peak_time(time, np.full(len(time), np.nan))
