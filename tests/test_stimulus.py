import numpy as np
import pytest

from txmodel.stimulus import d8_pwl, d8_words, pwl_text


def near(expected, rel=1e-9):
    # pytest.approx alone allows 1e-12 absolute, more than a whole picosecond
    # or femtojoule figure, so the tolerance here is relative only.
    return pytest.approx(expected, rel=rel, abs=0)

UI = 62.5e-12
WORD = 8 * UI
VDD = 0.7


def parse(text):
    values = np.array([float(field) for field in text.split()])
    return values[0::2], values[1::2]


def crossings(text, level):
    """Times where the PWL crosses level, and the direction (+1 rising)."""
    times, values = parse(text)
    found = []
    for k in range(times.size - 1):
        low, high = values[k] - level, values[k + 1] - level
        if low * high < 0:
            fraction = low / (low - high)
            found.append((times[k] + fraction * (times[k + 1] - times[k]), 1 if high > 0 else -1))
    return found


def assert_edges(found, expected):
    assert [direction for _, direction in found] == [direction for _, direction in expected]
    assert [time for time, _ in found] == pytest.approx([time for time, _ in expected], abs=1e-16)


def test_d8_words_bit0_is_the_earliest():
    bits = [1, 0, 0, 0, 0, 0, 0, 0,
            0, 0, 0, 0, 0, 0, 0, 1,
            1, 1, 0, 1, 0, 0, 0, 0]
    assert d8_words(bits).tolist() == [0x01, 0x80, 0x0B]


@pytest.mark.parametrize("bits", [[1, 0, 1], [0, 1, 2, 0, 0, 0, 0, 0], [[0] * 8]])
def test_d8_words_rejects_bad_streams(bits):
    with pytest.raises(ValueError):
        d8_words(bits)


def test_pwl_edges_cross_half_vdd_at_the_given_times():
    edge = 20e-12
    text = pwl_text([100e-12, 300e-12, 400e-12, 700e-12], [0, 1, 1, 0], edge, VDD)
    times, values = parse(text)
    assert times[0] == 0 and values[0] == 0
    assert np.all(np.diff(times) > 0)
    assert_edges(crossings(text, VDD / 2), [(300e-12, 1), (700e-12, -1)])

    # 0-100% edge, so 10% and 90% sit 0.4 edge either side of the middle.
    rise10 = crossings(text, 0.1 * VDD)[0][0]
    rise90 = crossings(text, 0.9 * VDD)[0][0]
    assert rise90 - rise10 == near(0.8 * edge)
    assert rise10 == near(300e-12 - 0.4 * edge)
    fall90 = crossings(text, 0.9 * VDD)[1][0]
    assert fall90 == near(700e-12 - 0.4 * edge)


def test_pwl_starts_high_and_joins_back_to_back_edges():
    text = pwl_text([0.0, 1e-10, 2e-10], [1, 0, 1], 1e-10, VDD)
    times, values = parse(text)
    assert times.tolist() == near([0, 0.5e-10, 1.5e-10, 2.5e-10])
    assert values.tolist() == near([VDD, VDD, 0, VDD])


@pytest.mark.parametrize("times, levels, edge", [
    ([0, 1e-10, 1.5e-10], [0, 1, 0], 1e-10),  # edges overlap
    ([0, 1e-11], [0, 1], 1e-10),  # ramp starts before time 0
    ([0, 2e-10, 1e-10], [0, 1, 0], 1e-11),  # time goes backwards
    ([0, 1e-10], [0, 1, 0], 1e-11),  # lengths differ
    ([0, 1e-10], [0, 0.5], 1e-11),  # not a bit
    ([0, 1e-10], [0, 1], 0.0),  # no edge
])
def test_pwl_rejects_bad_input(times, levels, edge):
    with pytest.raises(ValueError):
        pwl_text(times, levels, edge, VDD)


def test_d8_pwl_launches_each_bit_on_its_word():
    launch = 1e-9
    edge = 15e-12
    words = [0x01, 0x80, 0xFF, 0x00]
    texts = d8_pwl(words, launch, WORD, edge, VDD)
    assert len(texts) == 8

    # d8[0]: 1, 0, 1, 0 so it falls with word 1, rises with 2, falls with 3.
    assert_edges(crossings(texts[0], VDD / 2),
                 [(launch + WORD, -1), (launch + 2 * WORD, 1), (launch + 3 * WORD, -1)])
    # d8[7]: 0, 1, 1, 0.
    assert_edges(crossings(texts[7], VDD / 2),
                 [(launch + WORD, 1), (launch + 3 * WORD, -1)])
    # d8[3]: 0, 0, 1, 0.
    assert_edges(crossings(texts[3], VDD / 2),
                 [(launch + 2 * WORD, 1), (launch + 3 * WORD, -1)])
    assert parse(texts[0])[1][0] == VDD
    assert parse(texts[3])[1][0] == 0


def test_d8_pwl_round_trip_from_bits():
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 0] * 2 + [0, 1, 1, 0, 0, 0, 0, 1])
    texts = d8_pwl(d8_words(bits), 2e-9, WORD, 10e-12, VDD)
    for bit, text in enumerate(texts):
        times, values = parse(text)
        sampled = np.interp(2e-9 + WORD * (np.arange(3) + 0.5), times, values) > VDD / 2
        assert sampled.astype(int).tolist() == bits[bit::8].tolist()


def test_d8_pwl_rejects_bad_words():
    with pytest.raises(ValueError):
        d8_pwl([0x100], 0.0, WORD, 10e-12, VDD)
    with pytest.raises(ValueError):
        d8_pwl([1, 2], 0.0, 10e-12, 10e-12, VDD)
