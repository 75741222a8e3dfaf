import numpy as np
import pytest

from txmodel.prbs import prbs7, prbs31


def longest_run(bits, value):
    # Two periods back to back, so a run across the wrap is counted whole.
    doubled = np.concatenate((bits, bits))
    best = run = 0
    for bit in doubled:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return min(best, bits.size)


def reference(count, seed, length, tap):
    register = seed
    bits = []
    for _ in range(count):
        new = ((register >> (length - 1)) ^ (register >> (tap - 1))) & 1
        register = ((register << 1) | new) & ((1 << length) - 1)
        bits.append(new)
    return np.array(bits, dtype=np.uint8)


def test_prbs7_first_bits_from_the_recurrence():
    # b[n] = b[n-7] ^ b[n-6] with b[-7..-1] all ones from the seed 0x7F:
    # b[0..5] = 1 ^ 1 = 0, b[6] = b[0] ^ b[-1] = 1, b[7..11] = 0,
    # b[12] = b[6] ^ b[5] = 1, b[13] = b[7] ^ b[6] = 1, b[14] = b[15] = 0.
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16).tolist() == expected


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127 + 5)
    period = bits[:127]
    assert np.array_equal(bits[127:254], period)
    assert np.array_equal(bits[254:381], period)
    assert int(period.sum()) == 64
    assert not any(np.array_equal(np.roll(period, shift), period) for shift in range(1, 127))


def test_prbs7_runs():
    period = prbs7(127)
    assert longest_run(period, 1) == 7
    assert longest_run(period, 0) == 6


def test_prbs7_seed_moves_the_phase_only():
    period = prbs7(127)
    other = prbs7(127, seed=0x15)
    shifts = [k for k in range(127) if np.array_equal(np.roll(period, -k), other)]
    assert len(shifts) == 1 and shifts[0] != 0


def test_prbs31_first_bits_from_the_recurrence():
    # b[n] = b[n-31] ^ b[n-28] with an all-ones seed: 28 zeros, then
    # b[28..30] = 0 ^ 1 = 1, then b[31] = b[0] ^ b[3] = 0.
    bits = prbs31(32)
    assert bits[:28].sum() == 0
    assert bits[28:31].tolist() == [1, 1, 1]
    assert bits[31] == 0


@pytest.mark.parametrize("seed", [0x7FFFFFFF, 0x1, 0x40000000, 0x2545F491])
def test_prbs31_matches_bitwise_register(seed):
    assert np.array_equal(prbs31(20000, seed=seed), reference(20000, seed, 31, 28))


def test_prbs7_matches_bitwise_register():
    for seed in (0x7F, 0x01, 0x40, 0x55):
        assert np.array_equal(prbs7(500, seed=seed), reference(500, seed, 7, 6))


def test_prbs31_long_stream_keeps_the_recurrence():
    bits = prbs31(1_000_000).astype(np.int8)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert abs(bits.mean() - 0.5) < 0.005


@pytest.mark.parametrize("make, seed", [(prbs7, 0), (prbs7, 0x80), (prbs31, 0), (prbs31, 1 << 31)])
def test_bad_seed_raises(make, seed):
    with pytest.raises(ValueError):
        make(10, seed=seed)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)
