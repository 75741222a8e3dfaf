import json
import os
import re
import struct
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import lane_bench, lane_make, step_study
from txmodel import measure
from txmodel.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
ENV = {"header": "/h/header.spice", "netlist": "/h/cells.spice", "dir": "/h", "corner": "tt", "vdd": "0.7"}
CODES = {"pre": 5, "post": 27, "zq_pu": 56, "zq_pd": 59, "level": -3, "mode": 2}


def far_end(bits, latency, extra=40):
    """Far-end decisions of a perfect lane: sent bit k lands in slot k + latency."""
    decided = np.zeros(latency + bits.size + extra, dtype=np.uint8)
    decided[latency:latency + bits.size] = bits
    return decided


def rotate_words(bits, size):
    """Every bit one slot late within its group of size bits, the last wrapping to the front."""
    return np.roll(bits.reshape(-1, size), 1, axis=1).ravel()


# Bit stream and its compared part

def test_prbs7_stream_compares_127_bits_after_the_lead_in():
    bits, search, compared = lane_bench.sent_bits("prbs7")
    assert bits.size == 8 * (lane_bench.LEAD_WORDS + lane_bench.PRBS_WORDS)
    assert compared == (8 * lane_bench.LEAD_WORDS, 127)
    assert search == compared
    assert np.array_equal(bits, prbs7(bits.size))
    first, count = compared
    assert first + count < bits.size


def test_prbs7_stream_of_a_short_trial_compares_all_but_its_last_bit():
    bits, _, compared = lane_bench.sent_bits("prbs7", words=4)
    assert bits.size == 8 * (lane_bench.LEAD_WORDS + 4)
    assert compared == (8 * lane_bench.LEAD_WORDS, 31)


def test_a_longer_lead_in_moves_the_compared_bits_later():
    bits, search, compared = lane_bench.sent_bits("prbs7", lead=3)
    assert bits.size == 8 * (3 + lane_bench.PRBS_WORDS)
    assert compared == search == (24, 127)
    assert np.array_equal(bits, prbs7(bits.size))


def test_run_stops_a_flight_after_the_last_compared_bit():
    _, _, compared = lane_bench.sent_bits("prbs7")
    ck2g_rise, tstop = lane_bench.timeline(sum(compared))
    assert ck2g_rise == pytest.approx(lane_bench.T_CLOCK + 3 * UI - 20e-12)
    assert tstop - ck2g_rise == pytest.approx((sum(compared) + lane_bench.FLIGHT_UI) * UI)
    assert lane_bench.FLIGHT_UI >= 8 + 15 + 3


def test_single_stream_is_a_preamble_then_ones_in_bit_0():
    bits, search, compared = lane_bench.sent_bits("single")
    preamble = 8 * lane_bench.PREAMBLE_WORDS
    assert np.array_equal(bits[:preamble], prbs7(preamble))
    words = bits[preamble:].reshape(-1, 8)
    assert words.shape[0] == lane_bench.SINGLE_WORDS
    assert (words[:, 0] == 1).all() and (words[:, 1:] == 0).all()
    assert search == (8, preamble - 8)
    assert compared == (8, bits.size - 8)
    assert compared[1] - search[1] >= 64


def test_unknown_pattern_and_too_few_words_fail():
    with pytest.raises(lane_bench.BenchError):
        lane_bench.sent_bits("prbs9")
    with pytest.raises(lane_bench.BenchError):
        lane_bench.sent_bits("prbs7", words=1)
    with pytest.raises(lane_bench.BenchError):
        lane_bench.sent_bits("prbs7", lead=0)


# Code bits

def test_code_bits_are_lsb_first():
    assert lane_bench.code_bits(5, 3) == [1, 0, 1]
    assert lane_bench.code_bits(56, 7) == [0, 0, 0, 1, 1, 1, 0]


def test_signed_bits_are_twos_complement():
    assert lane_bench.signed_bits(-1, 6) == [1] * 6
    assert lane_bench.signed_bits(-31, 6) == [1, 0, 0, 0, 0, 1]
    assert lane_bench.signed_bits(31, 6) == [1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("value, width", [(8, 3), (-1, 3), (128, 7)])
def test_code_that_does_not_fit_fails(value, width):
    with pytest.raises(lane_bench.BenchError):
        lane_bench.code_bits(value, width)


@pytest.mark.parametrize("value", [32, -33])
def test_signed_code_that_does_not_fit_fails(value):
    with pytest.raises(lane_bench.BenchError):
        lane_bench.signed_bits(value, 6)


def test_code_pins_carry_each_code():
    pins = lane_bench.code_pins(CODES)
    assert [pins[f"pre{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [pins[f"post{bit}"] for bit in range(6)] == [1, 1, 0, 1, 1, 0]
    assert [pins[f"zqpu{bit}"] for bit in range(7)] == [0, 0, 0, 1, 1, 1, 0]
    assert [pins[f"zqpd{bit}"] for bit in range(7)] == [1, 1, 0, 1, 1, 1, 0]
    assert [pins[f"lvl{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 1]
    assert [pins[f"mode{bit}"] for bit in range(2)] == [0, 1]


def test_comparator_pins_hold_the_data_mode_and_the_applied_trim():
    pins = lane_bench.code_pins(dict(CODES, cmp_trim=37))
    assert (pins["cmp_clk"], pins["cmp_sel0"], pins["cmp_sel1"], pins["cmp_swap"]) == (0, 0, 0, 0)
    assert [pins[f"cmp_trim{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    untrimmed = lane_bench.code_pins(CODES)
    assert [untrimmed[f"cmp_trim{bit}"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]
    with pytest.raises(lane_bench.BenchError):
        lane_bench.code_pins(dict(CODES, cmp_trim=64))


def test_trial_codes_skip_the_driver_and_model():
    codes, model_eye, calibration, branches = lane_bench.choose_codes(ENV, Path("/nowhere"), "on", "4,22,20,27")
    assert codes == {"pre": 4, "post": 22, "zq_pu": 20, "zq_pd": 27, "level": 0, "mode": 0}
    assert model_eye is None and calibration is None and branches is None


class FakeLogic:
    """Stands in for the corner's calibration model, characterise, the link model and the bring-ups."""

    def __init__(self, monkeypatch, tmp_path, second=None, applied_ffe=None):
        from txmodel import bringup, calibration
        self.calls = []
        self.first = {"zq_pu": 57, "zq_pd": 61, "level": -2, "cmp_trim": 30, "status": 1, "timeout": 0}
        self.second = second
        self.applied_ffe = applied_ffe
        monkeypatch.setenv("SIGNOFF_RREF_FACTOR", "0.99")
        self.corner_model = SimpleNamespace(branches="branches")
        monkeypatch.setattr(calibration, "measure", lambda *args: self.corner_model)
        monkeypatch.setattr(bringup, "run_bringup", self.bringup)
        monkeypatch.setattr(lane_bench.driver, "characterise", self.characterise)
        monkeypatch.setattr(lane_bench.model, "pulse_response", lambda *args, **kw: (None, "pulse"))
        monkeypatch.setattr(lane_bench.model, "lms_codes", self.lms)
        monkeypatch.setattr(lane_bench.model, "tap_weights", lambda pre, post, found: (pre, post))
        monkeypatch.setattr(lane_bench.model, "cursor_delays", lambda found: "delays")
        monkeypatch.setattr(lane_bench.model, "model_eye", lambda *args, **kw: {"eye_height": 0.1})
        monkeypatch.setattr(lane_bench.leg_skew, "measure_codes", self.skew)

    def lms(self, pulse, found, ui):
        self.calls.append(("lms", found["cursor_delay_ps"]))
        return {"pre": 3, "post": 29}

    def skew(self, header, netlist, folder, pre, post, zq_pu, zq_pd, level):
        self.calls.append(("skew", pre, post, zq_pu, zq_pd, level))
        return {"skew_ps": 1.25, "worst": "gn_post3_p", "cursor_delay_ps": {"pre": -0.5, "main": 0.0, "post": 0.25}}

    def bringup(self, corner_model, params, pre=0, post=0, comparator=None, folder=None):
        assert corner_model is self.corner_model
        self.calls.append(("bringup", params, pre, post))
        answer = dict(self.first if not self.calls[1:] or self.second is None else self.second)
        answer["pre"], answer["post"] = self.applied_ffe or (pre, post)
        return answer

    def characterise(self, header, netlist, folder, transient=True, ffe=None, branches=None, zq=None, skew=True):
        assert branches == "branches"
        self.calls.append(("characterise", transient, zq, skew))
        return {"zq_pu": zq[0], "zq_pd": zq[1], "cursor_delay_ps": None}


def test_lane_codes_come_from_the_logic_and_lms(monkeypatch, tmp_path):
    logic = FakeLogic(monkeypatch, tmp_path)
    codes, model_eye, calibration, branches = lane_bench.choose_codes(ENV, tmp_path, "on")
    assert codes == {"pre": 3, "post": 29, "zq_pu": 57, "zq_pd": 61, "level": -2, "mode": 0}
    assert logic.calls[0] == ("bringup", {"vdd": 0.7, "rref_factor": 0.99}, 0, 0)
    assert logic.calls[1] == ("characterise", True, (57, 61), False)
    assert logic.calls[2] == ("lms", {"pre": 0.0, "main": 0.0, "post": 0.0})
    assert logic.calls[3] == ("skew", 3, 29, 57, 61, -2)
    assert logic.calls[4] == ("lms", {"pre": -0.5, "main": 0.0, "post": 0.25})
    assert logic.calls[5][2:] == (3, 29)
    assert len(logic.calls) == 6
    assert calibration["cmp_trim"] == 30
    assert calibration["leg_skew_ps"] == 1.25
    written = json.loads((tmp_path / "driver.json").read_text())
    assert written["cursor_delay_ps"] == {"pre": -0.5, "main": 0.0, "post": 0.25}


def test_lane_codes_with_the_ffe_off_take_the_first_bring_up(monkeypatch, tmp_path):
    logic = FakeLogic(monkeypatch, tmp_path)
    codes, _, calibration, branches = lane_bench.choose_codes(ENV, tmp_path, "off")
    assert codes == {"pre": 0, "post": 0, "zq_pu": 57, "zq_pd": 61, "level": -2, "mode": 0}
    assert logic.calls == [("bringup", {"vdd": 0.7, "rref_factor": 0.99}, 0, 0)]
    assert calibration["cmp_trim"] == 30 and "leg_skew_ps" not in calibration


def test_an_ffe_off_lane_that_the_logic_leaves_with_taps_fails(monkeypatch, tmp_path):
    FakeLogic(monkeypatch, tmp_path, applied_ffe=(0, 1))
    with pytest.raises(lane_bench.BenchError):
        lane_bench.choose_codes(ENV, tmp_path, "off")


def test_the_single_one_lane_reports_no_skew(monkeypatch, tmp_path):
    logic = FakeLogic(monkeypatch, tmp_path)
    _, _, calibration, _ = lane_bench.choose_codes(ENV, tmp_path, "on", skew=False)
    assert [call[0] for call in logic.calls] == ["bringup", "characterise", "lms", "skew", "lms", "bringup"]
    assert "leg_skew_ps" not in calibration


def no_eye(codes, delays):
    raise AssertionError("codes that settle need no eye")


def skew_result(pre=None, post=None):
    return {"skew_ps": 1.0, "worst": "gn_main_p", "cursor_delay_ps": {"pre": pre, "main": 0.0, "post": post}}


def test_taps_that_hold_at_their_own_delays_take_one_skew_run():
    runs, seen = [], []

    def lms(delays):
        seen.append(dict(delays))
        return (2, 32)

    def skew_run(pre, post):
        runs.append((pre, post))
        return skew_result(-0.2, 0.1)

    codes, delays, found = lane_bench.settled_taps(lms, skew_run, no_eye)
    assert codes == (2, 32) and runs == [(2, 32)]
    assert seen == [{"pre": 0.0, "main": 0.0, "post": 0.0}, {"pre": -0.2, "main": 0.0, "post": 0.1}]
    assert delays == {"pre": -0.2, "main": 0.0, "post": 0.1}
    assert found["cursor_delay_ps"]["pre"] == -0.2


def test_taps_that_move_with_the_delays_are_measured_again():
    runs = []
    delays_by_codes = {(2, 32): (0.4, -0.3), (3, 30): (0.5, -0.2)}

    def lms(delays):
        return (2, 32) if delays["pre"] == 0.0 else (3, 30)

    def skew_run(pre, post):
        runs.append((pre, post))
        return skew_result(*delays_by_codes[(pre, post)])

    codes, delays, _ = lane_bench.settled_taps(lms, skew_run, no_eye)
    assert codes == (3, 30) and runs == [(2, 32), (3, 30)]
    assert delays == {"pre": 0.5, "main": 0.0, "post": -0.2}


def test_a_cursor_without_legs_keeps_the_delay_that_lms_ran_with():
    def lms(delays):
        return (0, 30)

    codes, delays, _ = lane_bench.settled_taps(lms, lambda pre, post: skew_result(None, 0.3), no_eye)
    assert codes == (0, 30)
    assert delays == {"pre": 0.0, "main": 0.0, "post": 0.3}


def test_taps_that_never_settle_fail():
    calls = {"count": 0}

    def lms(delays):
        calls["count"] += 1
        return (2, 30 + calls["count"])

    runs = []
    with pytest.raises(lane_bench.BenchError):
        lane_bench.settled_taps(lms, lambda pre, post: runs.append((pre, post)) or skew_result(0.1, 0.1), no_eye)
    assert len(runs) == lane_bench.SKEW_ROUNDS


@pytest.mark.parametrize("better", [(2, 37), (3, 36)])
def test_taps_that_swing_between_two_codes_keep_the_better_eye(better):
    delays_by_codes = {(2, 37): (-0.3, 0.2), (3, 36): (-0.1, 0.4)}
    runs, judged = [], []

    def lms(delays):
        return (3, 36) if delays["pre"] in (0.0, -0.3) else (2, 37)

    def skew_run(pre, post):
        runs.append((pre, post))
        return skew_result(*delays_by_codes[(pre, post)])

    def eye(codes, delays):
        judged.append((codes, delays["pre"]))
        return 0.130 if codes == better else 0.125

    codes, delays, found = lane_bench.settled_taps(lms, skew_run, eye)
    assert runs == [(3, 36), (2, 37)]
    assert sorted(judged) == [((2, 37), -0.3), ((3, 36), -0.1)]
    assert codes == better
    assert (delays["pre"], delays["post"]) == delays_by_codes[better]
    assert found["cursor_delay_ps"]["pre"] == delays_by_codes[better][0]


def test_a_skew_run_without_finite_delays_fails():
    with pytest.raises(ValueError):
        lane_bench.settled_taps(lambda delays: (2, 32), lambda pre, post: skew_result(float("nan"), 0.1), no_eye)


def test_a_bring_up_that_finds_other_codes_fails(monkeypatch, tmp_path):
    FakeLogic(monkeypatch, tmp_path, second={"zq_pu": 58, "zq_pd": 61, "level": -2, "cmp_trim": 30,
                                             "status": 1, "timeout": 0})
    with pytest.raises(lane_bench.BenchError):
        lane_bench.choose_codes(ENV, tmp_path, "on")


def test_taps_that_the_logic_does_not_apply_fail(monkeypatch, tmp_path):
    FakeLogic(monkeypatch, tmp_path, applied_ffe=(3, 28))
    with pytest.raises(lane_bench.BenchError):
        lane_bench.choose_codes(ENV, tmp_path, "on")


@pytest.mark.parametrize("text", [None, "", "abc", "0", "-1", "nan"])
def test_a_missing_or_garbled_corner_parameter_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_RREF_FACTOR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RREF_FACTOR", text)
    with pytest.raises(lane_bench.BenchError):
        lane_bench.corner_param("rref_factor")


# Latency decision and error count

def test_latency_is_found_and_a_clean_lane_has_no_errors():
    bits, search, compared = lane_bench.sent_bits("prbs7")
    latency, errors = lane_bench.count_errors(bits, far_end(bits, 23), search, compared, 96)
    assert (latency, errors) == (23, 0)


def test_latency_is_limited_to_the_bits_that_arrived():
    bits, search, compared = lane_bench.sent_bits("prbs7")
    decided = far_end(bits, 23, extra=0)[:compared[0] + compared[1] + 23]
    assert lane_bench.count_errors(bits, decided, search, compared, 96) == (23, 0)
    with pytest.raises(lane_bench.BenchError):
        lane_bench.count_errors(bits, decided[:-24], search, compared, 96)


def test_flipped_bit_counts_once_in_either_part():
    bits, search, compared = lane_bench.sent_bits("single")
    for index in (20, bits.size - 5):
        decided = far_end(bits, 17)
        decided[17 + index] ^= 1
        assert lane_bench.count_errors(bits, decided, search, compared, 40) == (17, 1)


def test_single_one_a_slot_late_in_its_word_gives_errors():
    bits, search, compared = lane_bench.sent_bits("single")
    for size in (4, 8):
        late = rotate_words(bits, size)
        _, errors = lane_bench.count_errors(bits, far_end(late, 17), search, compared, 40)
        assert errors >= 2


def test_single_part_shifted_against_its_preamble_gives_errors():
    bits, search, compared = lane_bench.sent_bits("single")
    preamble = 8 * lane_bench.PREAMBLE_WORDS
    shifted = np.concatenate([bits[:preamble], [0], bits[preamble:-1]]).astype(np.uint8)
    latency, errors = lane_bench.count_errors(bits, far_end(shifted, 17), search, compared, 40)
    assert latency == 17
    assert errors == 16


def test_late_prbs7_lane_gives_errors():
    bits, search, compared = lane_bench.sent_bits("prbs7")
    _, errors = lane_bench.count_errors(bits, far_end(rotate_words(bits, 8), 23), search, compared, 96)
    assert errors > 0


# Deck text

def deck_text(step=2e-12):
    bits, _, _ = lane_bench.sent_bits("prbs7", words=2)
    words = lane_bench.stimulus.d8_words(bits)
    _, tstop = lane_bench.timeline(bits.size)
    gates = lane_bench.probes(CODES["pre"], CODES["post"])
    wire = {"mux": "3e-16", "drv": "1.5e-16", "pre": "3e-16"}
    return lane_bench.deck(ENV, lane_bench.code_pins(CODES), words, wire, tstop, Path("/h/channel.sp"), gates, step), tstop


def joined(text):
    return re.sub(r"\n\+ ?", " ", text)


def test_deck_connects_tx_lane_in_its_port_order():
    text, _ = deck_text()
    ports = joined((ROOT / "spice" / "tx_lane.sp").read_text())
    declared = re.search(r"(?m)^\.subckt tx_lane (.*)$", ports)[1].split()
    declared = [word for word in declared if "=" not in word]
    used = re.search(r"(?m)^xlane (.*) tx_lane ", joined(text))[1].split()
    assert len(used) == len(declared)
    assert used[:13] == ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck2g", "ck4g0", "ck4g1", "ck4g2", "ck4g3"]
    assert used[13:-7] == declared[13:-7]
    assert used[-7:] == ["cmp_out", "cmp_done", "txp", "txn", "zq", "vdd", "0"]
    assert declared[-7:] == ["cmp_out", "cmp_done", "txp", "txn", "zq", "vdd", "vss"]


def test_tx_lane_connects_its_calibration_level_in_its_port_order():
    lane = joined((ROOT / "spice" / "tx_lane.sp").read_text())
    cal = joined((ROOT / "spice" / "tx_cal.sp").read_text())
    declared = [word for word in re.search(r"(?m)^\.subckt tx_cal (.*)$", cal)[1].split() if "=" not in word]
    used = re.search(r"(?m)^xcal (.*) tx_cal ", lane)[1].split()
    assert used == declared


def test_tx_lane_connects_its_driver_in_the_driver_port_order():
    lane = joined((ROOT / "spice" / "tx_lane.sp").read_text())
    driver = joined((ROOT / "spice" / "tx_driver.sp").read_text())
    declared = [word for word in re.search(r"(?m)^\.subckt tx_driver (.*)$", driver)[1].split() if "=" not in word]
    used = re.search(r"(?m)^xdrv (.*) tx_driver ", lane)[1].split()
    assert used == declared


def test_deck_drives_each_code_pin_to_its_level():
    text, _ = deck_text()
    for pin, bit in lane_bench.code_pins(CODES).items():
        source = re.search(rf"(?m)^v{pin} {pin}_src 0 pwl\(0 0 \S+ (\S+)\)$", text)
        assert float(source[1]) == pytest.approx(0.7 * bit)
        assert re.search(rf"(?m)^r{pin} {pin}_src {pin} 1k$", text)


def test_deck_has_pads_channel_and_far_end_load():
    text, _ = deck_text()
    for line in ("cpadp txp 0 {150f*cfactor}", "cpadn txn 0 {150f*cfactor}", "xchannel txp txn farp farn channel",
                 "cfarp farp 0 150f", "cfarn farn 0 150f", "rtermp farp term 50", "rtermn farn term 50"):
        assert re.search(rf"(?m)^{re.escape(line)}$", text)


def test_deck_puts_the_reference_on_zq_and_loads_the_comparator_outputs():
    text, _ = deck_text()
    for line in ("rref zq 0 {400*rref_factor}", "czq zq 0 {150f*cfactor}",
                 "xbout cmp_out vddb 0 cmp_out_load BUFx2_ASAP7_75t_R",
                 "xbdone cmp_done vddb 0 cmp_done_load BUFx2_ASAP7_75t_R"):
        assert re.search(rf"(?m)^{re.escape(line)}$", text)
    assert re.search(r"(?m)^\.include \S+/spice/tx_cal\.sp$", text)


def test_deck_takes_the_lane_options_on_an_option_line_of_its_own():
    bits, _, _ = lane_bench.sent_bits("prbs7", words=2)
    gates = lane_bench.probes(CODES["pre"], CODES["post"])
    wire = {"mux": "1.5e-16", "drv": "1.5e-16", "pre": "1.5e-16"}
    text = lane_bench.deck(ENV, lane_bench.code_pins(CODES), lane_bench.stimulus.d8_words(bits), wire, 1e-9,
                           Path("/h/channel.sp"), gates, 2e-12, options="abstol=1e-9,vntol=1e-5")
    assert re.search(r"(?m)^\.option abstol=1e-9 vntol=1e-5$", text)
    plain = lane_bench.deck(ENV, lane_bench.code_pins(CODES), lane_bench.stimulus.d8_words(bits), wire, 1e-9,
                            Path("/h/channel.sp"), gates, 2e-12, options="")
    assert re.findall(r"(?m)^\.option .*$", plain) == [".option rshunt=1e9"]


def test_deck_runs_to_the_stop_at_the_step_and_saves_what_it_writes():
    text, tstop = deck_text(step=2e-12)
    tran = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+) uic$", text)
    assert float(tran[1]) == float(tran[3]) == 2e-12
    assert float(tran[2]) == pytest.approx(tstop, rel=1e-6)
    saved = re.search(r"(?m)^\.save (.*)$", text)[1].split()
    written = re.search(r"(?m)^wrdata far\.txt (.*)$", text)[1].split()
    assert written[0] == "v(farp)-v(farn)" and {"v(farp)", "v(farn)"} <= set(saved)
    assert set(written[1:]) <= set(saved)
    assert re.search(r"(?m)^run lane\.raw$", text) and re.search(r"(?m)^load lane\.raw$", text)


# Progress from the raw file

def raw_file(path, names, rows, text="Binary:\n"):
    header = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    head = f"Title: * lane\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\nNo. Points: 0       \nVariables:\n{header}{text}"
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(head.encode() + body)
    return path


def test_progress_is_the_time_of_the_last_whole_point(tmp_path):
    rows = [[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4], [2.5e-12, 0.5, 0.6]]
    path = raw_file(tmp_path / "lane.raw", ["time", "v(a)", "v(b)"], rows)
    assert lane_bench.raw_time(path) == 2.5e-12
    with path.open("ab") as handle:
        handle.write(struct.pack("<2d", 3e-12, 0.7))
    assert lane_bench.raw_time(path) == 2.5e-12


def test_progress_before_the_first_point_is_none(tmp_path):
    assert lane_bench.raw_time(tmp_path / "missing.raw") is None
    path = raw_file(tmp_path / "lane.raw", ["time", "v(a)"], [])
    assert lane_bench.raw_time(path) is None
    path.write_bytes(b"Title: * lane\nNo. Variables: 2\n")
    assert lane_bench.raw_time(path) is None


@pytest.mark.parametrize("names, text", [
    (["time", "v(a)"], "Values:\n"),
    (["v(a)", "time"], "Binary:\n"),
])
def test_garbled_raw_file_fails(tmp_path, names, text):
    path = raw_file(tmp_path / "lane.raw", names, [[1e-12, 0.1]], text=text)
    with pytest.raises(ValueError):
        lane_bench.raw_time(path)


def test_raw_file_without_a_variable_count_fails(tmp_path):
    path = tmp_path / "lane.raw"
    path.write_bytes(b"Title: x\nVariables:\n\t0\ttime\ttime\nBinary:\n" + struct.pack("<d", 1e-12))
    with pytest.raises(ValueError):
        lane_bench.raw_time(path)


def test_raw_file_with_a_negative_time_fails(tmp_path):
    path = raw_file(tmp_path / "lane.raw", ["time"], [[-1e-12]])
    with pytest.raises(ValueError):
        lane_bench.raw_time(path)


def test_progress_line_gives_simulated_against_stop_time():
    assert lane_bench.progress_line("tt", 3e-9, 12e-9, 7.2) == "lane tt: transient at 3.00 of 12.00 ns (25%), 7 min into it"
    assert "starting" in lane_bench.progress_line("tt", None, 12e-9, 0)


# make's status from the figures

GOOD = "bit_errors = 0\nbits_compared = 127\neye_height_mv = 116.9\n"


def test_clean_lane_passes():
    assert lane_make.verdict(lane_make.read_figures(GOOD))[0]


@pytest.mark.parametrize("text", [
    GOOD.replace("bit_errors = 0", "bit_errors = 1"),
    GOOD.replace("bits_compared = 127", "bits_compared = 126"),
    GOOD.replace("bit_errors = 0\n", ""),
    GOOD.replace("bits_compared = 127\n", ""),
    GOOD.replace("bit_errors = 0", "bit_errors = nan"),
    GOOD.replace("bit_errors = 0", "bit_errors = zero"),
    GOOD.replace("bits_compared = 127", "bits_compared = 127.5"),
    "",
])
def test_errors_few_bits_or_a_missing_or_garbled_figure_fail(text):
    assert not lane_make.verdict(lane_make.read_figures(text))[0]


def test_open_rows_are_listed_with_their_pending_entry():
    printed = ["lane tt: bit_errors=0\n", "row prbs7, met: 0 bits (at most 0) at tt\n",
               "row ami_eye, not measured: no value\n", "row eye_height, missed: 50 mV (at least 60) at tt\n"]
    pending = "# rows\ntx16:spec:ami_eye the IBIS-AMI model is not built yet\n"
    rows = lane_make.open_rows(printed, pending)
    assert [line.split(",")[0] for line, _ in rows] == ["row ami_eye", "row eye_height"]
    assert rows[0][1].startswith("tx16:spec:ami_eye") and rows[1][1] is None


# Step study record

FIGURES = {"step_ps": 1.0, "bit_errors": 0.0, "bits_compared": 127.0, "eye_height_mv": 100.0, "eye_width_ui": 0.8,
           "main_switch_phase_ps": 30.0, "pre_switch_phase_ps": 62.4, "post_switch_phase_ps": 10.0,
           "time_steps": 9e4, "cpu_s": 1800.0, "bits_simulated": 180.0, "cpu_s_per_bit": 10.0}


def moved_run(**changed):
    return FIGURES | {"step_ps": 2.0, "cpu_s_per_bit": 5.0} | changed


def test_step_within_both_bounds_is_taken():
    moved, within = step_study.changes(FIGURES, moved_run(eye_height_mv=99.5, pre_switch_phase_ps=0.1))
    assert moved["eye_height_mv"] == pytest.approx(0.5)
    assert moved["pre_switch_phase_ps"] == pytest.approx(0.2)
    assert within


@pytest.mark.parametrize("changed", [
    {"eye_height_mv": 101.2}, {"eye_height_mv": 98.8}, {"eye_width_ui": 0.79},
    {"main_switch_phase_ps": 30.35}, {"post_switch_phase_ps": 9.6}, {"bit_errors": 1.0},
])
def test_step_beyond_a_bound_is_refused(changed):
    assert not step_study.changes(FIGURES, moved_run(**changed))[1]
    assert not step_study.changes(moved_run(**changed), FIGURES)[1]


RUN = "commit = abc1234\nwall_s = 1293\ncommand = signoff sim signoff/tx16.toml lane\n"


def write_run(folder, text, run=RUN):
    bench = folder / "spec" / "lane" / "tt"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text(text)
    (bench / "run.txt").write_text(run)
    return folder


def test_record_names_both_steps_commits_and_wall_times(tmp_path):
    text = "".join(f"{name} = {value:g}\n" for name, value in FIGURES.items())
    reference = step_study.figures_of(write_run(tmp_path / "a", text))
    assert reference == FIGURES | {"commit": "abc1234", "wall_s": 1293.0}
    candidate = moved_run(commit="abc1234+changes", wall_s=600.0)
    record, within = step_study.record(reference, candidate)
    assert within
    assert record.startswith(".. Generated by benches/step_study.py")
    assert "1 ps\n(commit abc1234, 21.6 min of wall time)" in record
    assert "2 ps (commit abc1234 with uncommitted changes, 10.0 min of wall time)" in record


def test_record_says_which_figure_broke_its_bound():
    noted = {"commit": "abc1234", "wall_s": 600.0}
    record, within = step_study.record(FIGURES | noted, moved_run(eye_width_ui=0.789, main_switch_phase_ps=30.37) | noted)
    assert not within
    assert "1.38 % (not below 1 %)" in record and "0.37 ps (not below 0.3 ps)" in record
    assert "0.00 % (below 1 %)" in record and "0.00 ps (below 0.3 ps)" in record


@pytest.mark.parametrize("text", ["bit_errors = 0\n", "".join(f"{name} = x\n" for name in FIGURES)])
def test_record_from_a_missing_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(ValueError):
        step_study.figures_of(write_run(tmp_path / "a", text))
    with pytest.raises(ValueError):
        step_study.figures_of(tmp_path / "none")


@pytest.mark.parametrize("run", ["", "commit = abc1234\n", "commit = unknown\nwall_s = 10\n", "commit = abc1234\nwall_s = ten\n"])
def test_record_without_a_commit_or_wall_time_fails(tmp_path, run):
    text = "".join(f"{name} = {value:g}\n" for name, value in FIGURES.items())
    with pytest.raises(ValueError):
        step_study.figures_of(write_run(tmp_path / "a", text, run))


# Eye of the compared bits

@pytest.mark.parametrize("off", [0.35, -0.35])
def test_the_eye_is_refolded_on_its_own_best_phase(off):
    # 40 NRZ bits of +-0.1 V with 10 ps linear edges on the UI boundaries; the fold starts 0.35 UI late or early.
    ui, edge = lane_bench.UI, 10e-12
    bits = lane_bench.prbs.prbs7(40)
    corners = np.ravel([(k * ui + edge / 2, (k + 1) * ui - edge / 2) for k in range(40)])
    t = np.arange(0.0, 40 * ui, 0.25e-12)
    level = np.interp(t, corners, np.repeat(np.where(bits == 1, 0.1, -0.1), 2))
    start = (2 + off) * ui
    late = lane_bench.measure.eye(t, level, ui, start, start + 30 * ui, bits=bits[2:32])
    t_first, found = measure.centred_eye(t, level, lane_bench.UI, start, bits[2:32])
    assert late["eye_width"] < 0.7
    assert found["eye_width"] == pytest.approx(1.0, abs=0.02)
    assert (t_first - start) / ui == pytest.approx(-off, abs=0.02)
    assert found["eye_height"] == pytest.approx(0.2, abs=1e-3)


def half_sine_bits(t, bits, start, ui, amplitude):
    """Each bit a half sine of its sign, peaking mid-UI, from start on; 0 elsewhere."""
    position = (t - start) / ui
    index = np.floor(position).astype(int)
    inside = (index >= 0) & (index < len(bits))
    signs = np.where(np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] == 1, 1.0, -1.0)
    return np.where(inside, amplitude * signs * np.sin(np.pi * (position - index)), 0.0)


def test_the_sampling_phase_is_searched_over_data_not_the_start():
    # Before the first bits arrive (15.3 UI) the far end carries a small signal at another phase;
    # the lane's bits peak at 15.8 UI + k UI.
    ui = lane_bench.UI
    t = np.arange(0.0, 140 * ui, 0.25e-12)
    early = half_sine_bits(t, lane_bench.prbs.prbs7(15), 0.7 * ui, ui, 0.03) * (t < 15.3 * ui)
    level = early + half_sine_bits(t, lane_bench.prbs.prbs7(120), 15.3 * ui, ui, 0.1)
    start, phase = lane_bench.sampling_phase(t, level, 0.0, t[-1])
    off = ((start + phase) / ui - 0.8) % 1.0
    assert min(off, 1.0 - off) < 0.02
    assert phase == pytest.approx(ui / 2, abs=0.02 * ui)
    assert start / ui == pytest.approx(0.3, abs=0.02)


# Wire loads and supply probes

def test_the_doubled_lane_doubles_mux4_and_predrv_alone():
    assert lane_bench.wire_loads(0.15e-15) == {"mux": "1.5e-16", "drv": "1.5e-16", "pre": "1.5e-16"}
    assert lane_bench.wire_loads(0.15e-15, doubled=True) == {"mux": "3e-16", "drv": "1.5e-16", "pre": "3e-16"}
    for wire in (0, -1e-16, 1e-12, float("nan")):
        with pytest.raises(lane_bench.BenchError):
            lane_bench.wire_loads(wire)


def test_deck_passes_each_wire_load_and_writes_every_block_probe():
    text, _ = deck_text()
    assert re.search(r"(?m) tx_lane wmux=3e-16 wdrv=1\.5e-16 wpre=3e-16$", joined(text))
    saved = re.search(r"(?m)^\.save (.*)$", text)[1].split()
    written = re.search(r"(?m)^wrdata far\.txt (.*)$", text)[1].split()
    probes = [f"i(v.xlane.{path})" for path in lane_bench.BLOCKS.values()]
    assert written[-len(probes):] == probes
    assert set(probes) <= set(saved)


def instances(name):
    """(instance, positional nodes, subckt, parameters) of every X line in a hand-written level."""
    found = []
    for line in joined((ROOT / "spice" / f"{name}.sp").read_text()).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nodes[:-1], nodes[-1], [word for word in words if "=" in word]))
    return found


def test_wire_parameters_reach_their_own_cells_alone():
    for instance, _, cell, parameters in instances("tx_serialiser"):
        assert ("wire={wmux}" in parameters) == (cell == "mux4"), instance
    for instance, _, cell, parameters in instances("tx_driver"):
        assert ("wire={wdrv}" in parameters) == (cell == "curbuf"), instance
        assert ("wire={wpre}" in parameters) == (cell == "predrv"), instance
    lane = joined((ROOT / "spice" / "tx_lane.sp").read_text())
    assert re.search(r"(?m)^xser .* tx_serialiser wmux=\{wmux\}$", lane)
    assert re.search(r"(?m)^xdrv .* tx_driver wdrv=\{wdrv\} wpre=\{wpre\}$", lane)
    for level in ("tx_lane", "tx_driver"):
        header = re.search(rf"(?m)^\.subckt {level} .*$", joined((ROOT / "spice" / f"{level}.sp").read_text()))[0]
        assert "wpre=0.15f" in header and "wdrv=0.15f" in header


def test_every_block_takes_its_supply_through_its_probe(tmp_path):
    folder = lane_bench.probed_levels(tmp_path / "spice")
    rails = {}
    for level in ("tx_serialiser", "tx_driver", "tx_cal"):
        text = joined((folder / f"{level}.sp").read_text())
        for source, rail in re.findall(r"(?m)^(v\w+) vdd (vdd_\w+) 0$", text):
            rails[rail] = source
        for line in text.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].startswith("x"):
                assert words[-2] == "vss" and words[-3] in rails, words[0]
        assert not re.search(r"(?m)^r\w+ vdd ", text)
    assert sorted(path.split(".")[1] for path in lane_bench.BLOCKS.values()) == sorted(rails.values())


def test_the_levels_keep_their_supply_pins_on_vdd_and_the_copy_moves_them():
    for level in ("tx_serialiser", "tx_driver", "tx_cal"):
        assert "vdd_" not in (ROOT / "spice" / f"{level}.sp").read_text(), level
    text = (ROOT / "spice" / "tx_driver.sp").read_text()
    probed = lane_bench.supply_rails(text, lane_bench.RAILS["tx_driver"])
    assert re.search(r"(?m)^xsw_zpd0_p vdd gn_zpd0_p txp vdd_leg vss sst_leg ", probed)
    assert re.search(r"(?m)^xpd_zq0_p main_p_leg vss vss vdd zq_en_pu0_p .* vdd_predrv vss predrv ", probed)
    with pytest.raises(lane_bench.BenchError):
        lane_bench.supply_rails(text.replace("gn_main_p vdd vss predrv", "gn_main_p vss vdd predrv"),
                                lane_bench.RAILS["tx_driver"])
    cal = lane_bench.supply_rails((ROOT / "spice" / "tx_cal.sp").read_text(), lane_bench.RAILS["tx_cal"])
    assert re.search(r"(?m)^rmid_top vdd_reference vmid ", cal)
    assert re.search(r"(?m)^rmid_bottom vmid vss ", cal)


def test_a_rail_that_no_instance_takes_fails():
    text = (ROOT / "spice" / "tx_cal.sp").read_text()
    with pytest.raises(lane_bench.BenchError):
        lane_bench.supply_rails(text, lane_bench.RAILS["tx_cal"] + ((r"xspare$", "spare"),))
    with pytest.raises(lane_bench.BenchError):
        lane_bench.supply_rails(text.replace(".subckt tx_cal", "* tx_cal"), lane_bench.RAILS["tx_cal"])


# Energy by block

def test_window_integral_of_a_ramp_and_a_step():
    t = np.linspace(0.0, 10e-12, 11)
    assert lane_bench.window_integral(t, t * 1e9, 2e-12, 6e-12) == pytest.approx(0.5 * 1e9 * (36 - 4) * 1e-24)
    step = np.where(t < 5e-12, 1e-3, 3e-3)
    assert lane_bench.window_integral(t, step, 0.0, 10e-12) == pytest.approx(2e-3 * 10e-12, rel=0.06)


@pytest.mark.parametrize("start, stop", [(-1e-12, 5e-12), (2e-12, 11e-12), (5e-12, 5e-12)])
def test_window_integral_outside_the_data_fails(start, stop):
    t = np.linspace(0.0, 10e-12, 11)
    with pytest.raises(ValueError):
        lane_bench.window_integral(t, np.ones_like(t), start, stop)


def test_window_integral_of_a_garbled_trace_fails():
    t = np.linspace(0.0, 10e-12, 11)
    with pytest.raises(ValueError):
        lane_bench.window_integral(t, np.full_like(t, np.nan), 1e-12, 2e-12)
    with pytest.raises(ValueError):
        lane_bench.window_integral(t, np.ones(5), 1e-12, 2e-12)


def test_block_energies_add_up_to_the_supply():
    t = np.linspace(0.0, 100e-12, 101)
    currents = {"leg": np.full_like(t, 3e-3), "predrv": np.full_like(t, 1e-3)}
    blocks = lane_bench.block_energies(t, currents, 0.7, 10e-12, 90e-12, 4)
    assert blocks["leg"] == pytest.approx(0.7 * 3e-3 * 20e-12)
    assert blocks["predrv"] == pytest.approx(0.7 * 1e-3 * 20e-12)
    total = lane_bench.measure.energy_per_bit(t, np.full_like(t, -4e-3), 0.7, 10e-12, 90e-12, 4)
    assert lane_bench.split_difference_pct(total, blocks) == pytest.approx(0.0, abs=1e-9)
    assert lane_bench.split_difference_pct(total * 0.98, blocks) == pytest.approx(100 * (1 / 0.98 - 1))
    assert lane_bench.split_difference_pct(total * 1.02, blocks) == pytest.approx(100 * (1 / 1.02 - 1))


@pytest.mark.parametrize("total, blocks", [(1e-13, {}), (0.0, {"leg": 1e-13}), (float("nan"), {"leg": 1e-13})])
def test_split_without_blocks_or_supply_fails(total, blocks):
    with pytest.raises(ValueError):
        lane_bench.split_difference_pct(total, blocks)


# A measured lane from a written far.txt

SUPPLY_A = 2e-3
SHARES = {name: (index + 1) for index, name in enumerate(lane_bench.BLOCKS)}


def write_far(path, latency=12, flip=None, probe_sign=1.0, drop=0, garble=False):
    """far.txt of a perfect lane: +-0.1 V NRZ with 10 ps edges, sent bit k in far-end slot k + latency
    after the decisions start, a constant supply current split between the blocks by SHARES, clocks and no gates."""
    bits, search, compared = lane_bench.sent_bits("prbs7", words=2)
    ck2g_rise, tstop = lane_bench.timeline(sum(compared))
    far_bits = bits.copy()
    if flip is not None:
        far_bits[flip] ^= 1
    t = np.arange(0.0, tstop + 0.1e-12, 0.5e-12)
    t[-1] = min(t[-1], tstop)
    first = ck2g_rise + 8 * UI + latency * UI
    edge = 10e-12
    corners = np.ravel([(first + k * UI + edge / 2, first + (k + 1) * UI - edge / 2) for k in range(bits.size)])
    far = np.interp(t, corners, np.repeat(np.where(far_bits == 1, 0.1, -0.1), 2))
    clocks = [np.where(((t - 100e-12 - phase * UI) % (4 * UI)) < 2 * UI, 0.7, 0.0) for phase in range(4)]
    weight = sum(SHARES.values())
    probes = [probe_sign * np.full_like(t, SUPPLY_A * SHARES[name] / weight) for name in lane_bench.BLOCKS]
    columns = [far, np.full_like(t, -SUPPLY_A), *clocks, *probes][:len(probes) + 6 - drop]
    rows = [" ".join(f"{t[i]:.6e} {column[i]:.6e}" for column in columns) for i in range(t.size)]
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    return (bits, search, compared, ck2g_rise, tstop)


def test_a_perfect_lane_has_no_errors_and_splits_its_energy_by_block(tmp_path):
    plan = write_far(tmp_path / "far.txt")
    found = lane_bench.measure_lane(tmp_path, 0.7, plan, {}, "prbs7")
    assert (found["bit_errors"], found["bits_compared"], found["latency"]) == (0, 15, 12)
    assert found["eye_height"] == pytest.approx(0.2, abs=2e-3)
    assert found["energy"] == pytest.approx(0.7 * SUPPLY_A * UI, rel=1e-6)
    weight = sum(SHARES.values())
    for name, share in SHARES.items():
        assert found["blocks"][name] == pytest.approx(0.7 * SUPPLY_A * UI * share / weight, rel=1e-6)
    assert found["split_difference_pct"] == pytest.approx(0.0, abs=1e-6)
    figures = lane_bench.lane_figures(found, 1000, 50.0, STATISTICS, plan[-1])
    assert (figures["newton_iterations"], figures["rejected_steps"]) == ("4100", "35")
    assert (figures["load_share_pct"], figures["factor_solve_share_pct"]) == ("80.0", "5.0")
    assert figures["energy_pj_per_bit"] == f"{0.7 * SUPPLY_A * UI * 1e12:.4f}"
    assert figures["energy_leg_pj_per_bit"] == f"{0.7 * SUPPLY_A * UI * SHARES['leg'] / weight * 1e12:.5f}"


def test_a_flipped_bit_counts_as_an_error(tmp_path):
    _, _, compared = lane_bench.sent_bits("prbs7", words=2)
    plan = write_far(tmp_path / "far.txt", flip=compared[0] + 3)
    assert lane_bench.measure_lane(tmp_path, 0.7, plan, {}, "prbs7")["bit_errors"] == 1


def test_a_probe_of_the_wrong_sign_fails_the_split(tmp_path):
    plan = write_far(tmp_path / "far.txt", probe_sign=-1.0)
    with pytest.raises(lane_bench.BenchError):
        lane_bench.measure_lane(tmp_path, 0.7, plan, {}, "prbs7")


@pytest.mark.parametrize("drop, garble", [(1, False), (0, True)])
def test_a_missing_probe_column_or_a_garbled_far_txt_fails(tmp_path, drop, garble):
    plan = write_far(tmp_path / "far.txt", drop=drop, garble=garble)
    with pytest.raises(ValueError):
        lane_bench.measure_lane(tmp_path, 0.7, plan, {}, "prbs7")


def test_a_missing_far_txt_fails(tmp_path):
    plan = write_far(tmp_path / "elsewhere.txt")
    with pytest.raises(ValueError):
        lane_bench.measure_lane(tmp_path, 0.7, plan, {}, "prbs7")


# Shifts of the doubled-wire lane

def lane_result(height, width, energy, phases, skew=None):
    found = {"eye_height": height, "eye_width": width, "energy": energy, "phases": phases}
    if skew is not None:
        found["switch_skew"] = skew
    return found


def test_shifts_are_doubled_less_reference_in_both_orders():
    slow = lane_result(0.090, 0.85, 0.43e-12, {"main": 20e-12, "post": 61e-12}, skew=3e-12)
    fast = lane_result(0.100, 0.88, 0.41e-12, {"main": 18e-12, "post": 1e-12}, skew=2e-12)
    moved = lane_bench.shifts(fast, slow)
    assert moved["eye_height_shift_mv"] == pytest.approx(-10.0)
    assert moved["eye_width_shift_ui"] == pytest.approx(-0.03)
    assert moved["energy_shift_pj_per_bit"] == pytest.approx(0.02)
    assert moved["main_switch_phase_shift_ps"] == pytest.approx(2.0)
    assert moved["post_switch_phase_shift_ps"] == pytest.approx(-2.5)
    assert moved["switch_skew_shift_ps"] == pytest.approx(1.0)
    back = lane_bench.shifts(slow, fast)
    assert {name: -value for name, value in back.items()} == pytest.approx(moved)


def test_phase_shift_wraps_on_the_ui():
    assert lane_bench.circular_shift(62e-12, 1e-12, UI) == pytest.approx(1.5e-12)
    assert lane_bench.circular_shift(1e-12, 62e-12, UI) == pytest.approx(-1.5e-12)
    assert lane_bench.circular_shift(10e-12, 13e-12, UI) == pytest.approx(3e-12)


def test_lanes_that_probe_other_gates_fail():
    with pytest.raises(lane_bench.BenchError):
        lane_bench.shifts(lane_result(0.1, 0.9, 1e-13, {"main": 1e-12, "pre": 2e-12}),
                          lane_result(0.1, 0.9, 1e-13, {"main": 1e-12}))


# Side-by-side transients

RUSAGE = """Total iterations = 4120
Transient iterations = 4100
Transient timepoints = 1000
Accepted timepoints = 1000
Rejected timepoints = 35
Transient analysis time = 40
Transient load time = 32
Transient sync time = 0
Transient factor time = 1.5
Transient solve time = 0.5
Transient trunc time = 3
"""
STATISTICS = {"newton_iterations": 4100, "rejected_steps": 35, "load_s": 32, "factor_s": 1.5, "solve_s": 0.5,
              "analysis_s": 40}


def test_solver_statistics_are_read_from_rusage():
    assert lane_bench.solver_statistics(RUSAGE) == STATISTICS


@pytest.mark.parametrize("garbled", ["Rejected timepoints = 35\n", "Transient load time = 32\n"])
def test_missing_or_garbled_solver_statistics_fail(garbled):
    with pytest.raises(lane_bench.BenchError):
        lane_bench.solver_statistics(RUSAGE.replace(garbled, ""))
    with pytest.raises(lane_bench.BenchError):
        lane_bench.solver_statistics(RUSAGE.replace(garbled, garbled.replace(" = ", " = x")))

FAKE_NGSPICE = """#!{python}
import re, struct, sys, time
from pathlib import Path
stop = float(re.search(r"tran \\S+ (\\S+)", Path("lane.sp").read_text())[1])
name = Path.cwd().name
if name == "bad":
    print("Error: no such vector")
    sys.exit(1)
if name == "slow":
    time.sleep(60)
reached = stop / 2 if name == "short" else stop
head = "Title: x\\nNo. Variables: 2\\nVariables:\\n\\t0\\ttime\\ttime\\n\\t1\\tv(a)\\tvoltage\\nBinary:\\n"
rows = b"".join(struct.pack("<2d", value, 0.0) for value in (0.0, reached / 2, reached))
Path("lane.raw").write_bytes(head.encode() + rows)
print("Total analysis time (seconds) = 1\\nTransient timepoints = 3\\n{statistics}lane_done")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, statistics=RUSAGE.replace("\n", "\\n")))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(lane_bench, "PROGRESS_SECONDS", 0.05)
    return tmp_path


def transients(folder, *names, stop=1e-9):
    return [lane_bench.Transient(name, folder / name, f".tran 1e-12 {stop}\n", stop) for name in names]


def test_side_by_side_runs_give_each_its_points_and_cpu(fake_ngspice):
    runs = transients(fake_ngspice, "reference", "doubled")
    results = lane_bench.run_transients(runs, fake_ngspice, "tt")
    assert [points for points, _, _ in results] == [3, 3]
    assert all(cpu >= 0 for _, cpu, _ in results)
    assert all(statistics == STATISTICS for _, _, statistics in results)
    assert "finished" in (fake_ngspice / lane_bench.PROGRESS_FILE).read_text()


@pytest.mark.parametrize("failing", ["bad", "short"])
def test_a_failed_or_short_run_stops_the_other_and_fails(fake_ngspice, failing):
    runs = transients(fake_ngspice, failing, "slow")
    started = lane_bench.time.monotonic()
    with pytest.raises(lane_bench.BenchError):
        lane_bench.run_transients(runs, fake_ngspice, "tt")
    assert lane_bench.time.monotonic() - started < 30
    assert runs[1].process.returncode is not None


def test_probed_levels_give_every_block_its_probe_and_change_nothing_else(tmp_path):
    folder = lane_bench.probed_levels(tmp_path / "spice")
    for name in lane_bench.LEVELS:
        original = (ROOT / "spice" / f"{name}.sp").read_text()
        probed = (folder / f"{name}.sp").read_text()
        if name not in lane_bench.RAILS:
            assert probed == original
            continue
        original = re.sub(r"\n\+ ?", " ", original)
        kept = [line for line in probed.splitlines() if not re.match(r"v\w+ vdd vdd_\w+ 0$", line)
                and line != "* supply probes"]
        assert [re.sub(r"\bvdd_\w+", "vdd", line) for line in kept if line] == [
            line for line in original.splitlines() if line], name
    sources = set()
    for name in ("tx_serialiser", "tx_driver", "tx_cal"):
        sources |= set(re.findall(r"(?m)^(v\w+) vdd vdd_\w+ 0$", (folder / f"{name}.sp").read_text()))
    assert sources == {path.split(".")[1] for path in lane_bench.BLOCKS.values()}
    probed_deck = lane_bench.deck(ENV, lane_bench.code_pins(CODES), [0] * 4, {"mux": "1", "drv": "1", "pre": "1"}, 1e-9,
                                  Path("/h/channel.sp"), {}, 2e-12, folder)
    assert f".include {folder}/tx_driver.sp" in probed_deck


def test_levels_with_a_probe_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setitem(lane_bench.BLOCKS, "spare", "xdrv.vspare")
    with pytest.raises(lane_bench.BenchError):
        lane_bench.probed_levels(tmp_path / "spice")


# Simulator options against the 1 ps reference

def lever_run(options, iterations, cpu, **changed):
    return moved_run(step_ps=1.75, time_steps=1000.0, newton_iterations=iterations, rejected_steps=12.0,
                     load_share_pct=81.0, cpu_s_per_bit=cpu, spice_options=options) | changed


def lever_row(text, label):
    return next(line[len(label):].split() for line in text.splitlines() if line.startswith(label + " "))


@pytest.mark.parametrize("worst", ["main_switch_phase_ps", "post_switch_phase_ps"])
def test_lever_table_gives_each_run_its_moves_iterations_and_saving(worst):
    runs = [lever_run("none", 4000.0, 4.0), lever_run("abstol=1e-9", 3000.0, 3.0, **{worst: FIGURES[worst] + 0.2}),
            lever_run("reltol=5e-3,smooth_sources", 2000.0, 2.0, eye_height_mv=98.5)]
    text = step_study.lever_table(FIGURES, runs)
    assert lever_row(text, "none") == ["0.00", "0.00", "0.00", "1000", "4000", "12", "4.000", "+0.0", "+0.0", "held"]
    assert lever_row(text, "abstol=1e-9")[2:] == ["0.20", "1000", "3000", "12", "3.000", "-25.0", "-25.0", "held"]
    assert lever_row(text, "reltol=5e-3, B-source clocks and d8") == [
        "1.50", "0.00", "0.00", "1000", "2000", "12", "2.000", "-50.0", "-50.0", "broken"]


def test_lever_run_without_solver_figures_fails(tmp_path):
    text = "".join(f"{name} = {value:g}\n" for name, value in FIGURES.items())
    step_study.figures_of(write_run(tmp_path / "a", text))
    with pytest.raises(ValueError):
        step_study.figures_of(tmp_path / "a", solver=True)
    solver = "newton_iterations = 4000\nrejected_steps = 3\nload_share_pct = 80\nspice_options = vntol=1e-5\n"
    found = step_study.figures_of(write_run(tmp_path / "b", text + solver), solver=True)
    assert (found["newton_iterations"], found["spice_options"]) == (4000.0, "vntol=1e-5")


# Sources without breakpoints

def test_clock_corners_follow_the_pulse_source_they_replace():
    points = lane_bench.pulse_corners(100e-12, 110e-12, 250e-12, 700e-12, 0.7)
    times = [time for time, _ in points]
    assert points[:5] == [(0.0, 0.0), (100e-12, 0.0), (115e-12, 0.7), (225e-12, 0.7), (240e-12, 0.0)]
    assert times[5] == pytest.approx(350e-12) and times[-4] == pytest.approx(600e-12)
    assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))


def test_a_behavioural_source_lists_its_points_and_holds_a_constant():
    text = lane_bench.behavioural("bck0", "ck0_src", [(0.0, 0.0), (1e-10, 0.7), (2e-10, 0.0)])
    assert text == "bck0 ck0_src 0 v=pwl(time, 0, 0, 1e-10, 0.7, 2e-10, 0, 1, 0)"
    assert lane_bench.behavioural("bd7", "d7_src", [(0.0, 0.7)]) == "bd7 d7_src 0 v=pwl(time, 0, 0.7, 1, 0.7)"
    long = lane_bench.behavioural("bd0", "d0_src", [(k * 1e-11, 0.7 * (k % 2)) for k in range(20)])
    assert long.count("\n+ ") == 2 and long.endswith("1.9e-10, 0.7, 1, 0.7)") and all(line.endswith(",") for line in long.splitlines()[:-1])


def test_deck_with_smooth_sources_keeps_no_pulse_or_pwl_on_clocks_and_data():
    bits, _, _ = lane_bench.sent_bits("prbs7", words=2)
    gates = lane_bench.probes(CODES["pre"], CODES["post"])
    wire = {"mux": "1.5e-16", "drv": "1.5e-16", "pre": "1.5e-16"}
    text = joined(lane_bench.deck(ENV, lane_bench.code_pins(CODES), lane_bench.stimulus.d8_words(bits), wire, 2e-9,
                                  Path("/h/channel.sp"), gates, 2e-12, smooth=True))
    for name in ("ck0", "ck1", "ck2", "ck3", "ck2g", *(f"d{bit}" for bit in range(8))):
        assert re.search(rf"(?m)^b{name} {name}_src 0 v=pwl\(time, ", text)
        assert not re.search(rf"(?m)^v{name} ", text)


def test_default_deck_takes_the_lane_options_and_smooth_sources():
    text, _ = deck_text()
    assert re.search(r"(?m)^\.option abstol=1e-9 vntol=1e-5 reltol=2e-3$", text)
    assert re.search(r"(?m)^bck0 ck0_src 0 v=pwl\(time, ", text) and not re.search(r"(?m)^vck0 ", text)
    assert lane_bench.LEAD_WORDS == 1


def untimed_driver():
    unit = 0.02 / 80
    return {"z_high": 50.0, "z_low": 50.0, "v_high": 0.525, "v_low": 0.175, "rise_ps": 12.0,
            "g_pre": [unit, 2 * unit, 4 * unit], "g_post": [unit, 2 * unit, 4 * unit, 8 * unit, 16 * unit, 16 * unit],
            "g_total": 80 * unit, "zq_pu": 64, "zq_pd": 64, "corner": "tt", "cursor_delay_ps": None}


def test_the_eye_of_codes_is_judged_at_the_delays_given():
    from txmodel import channel, model

    found = untimed_driver()
    _, pulse = model.pulse_response(dict(found, cursor_delay_ps=lane_bench.TOGETHER), channel.diff_abcd,
                                    ui=lane_bench.UI, dt=lane_bench.STEP)
    together = lane_bench.eye_at(pulse, found, (2, 32), dict(lane_bench.TOGETHER))
    timed = dict(found, cursor_delay_ps=dict(lane_bench.TOGETHER))
    direct = model.model_eye(pulse, model.tap_weights(2, 32, timed), lane_bench.UI, lane_bench.STEP,
                             delays=model.cursor_delays(timed))["eye_height"]
    assert together == pytest.approx(direct, rel=1e-12)
    assert 0.05 < together < 0.3

    late_post = lane_bench.eye_at(pulse, found, (2, 32), {"pre": 0.0, "main": 0.0, "post": 15.0})
    assert abs(late_post - together) > 0.002
    assert found["cursor_delay_ps"] is None

    with pytest.raises((ValueError, KeyError, TypeError)):
        lane_bench.eye_at(pulse, found, (2, 32), {"pre": 0.0, "main": 0.0})


def test_a_simple_table_pads_each_column_to_its_widest_cell():
    text = lane_make.simple_table([("seed", "ps"), ("11", "3.112"), ("none", "1")])
    assert text == "====  =====\nseed  ps\n====  =====\n11    3.112\nnone  1\n====  =====\n"
    with pytest.raises(IndexError):
        lane_make.simple_table([])
