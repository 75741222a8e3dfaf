"""PRBS7 and PRBS31 bit streams, the same sequences as the logic's prbs_gen."""

import numpy as np


def _fibonacci(count, seed, length, tap):
    """Bits of b[n] = b[n - length] xor b[n - tap], with tap < length.

    The seed is the register before the first output bit, bit 0 holding
    b[-1] and bit length-1 holding b[-length]. Each output bit is the new
    bit shifted into the register.
    """
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    seed = int(seed)
    if seed <= 0 or seed >= 1 << length:
        raise ValueError(f"seed must be a nonzero {length}-bit value, got {seed:#x}")

    bits = np.empty(length + count, dtype=np.uint8)
    bits[:length] = [(seed >> (length - 1 - k)) & 1 for k in range(length)]

    # Squaring the polynomial gives b[n] = b[n - 2L] xor b[n - 2T], and so on,
    # so the lags are doubled as the history grows and each numpy step fills
    # a block of tap * scale bits instead of one bit.
    index = length
    while index < length + count:
        scale = 1
        while length * scale * 2 <= index and scale < 4096:
            scale *= 2
        stop = min(index + tap * scale, length + count)
        far = index - length * scale
        near = index - tap * scale
        bits[index:stop] = bits[far:far + stop - index] ^ bits[near:near + stop - index]
        index = stop
    return bits[length:]


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), period 127, as a uint8 array of bits."""
    return _fibonacci(count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1), period 2^31 - 1, as a uint8 array of bits."""
    return _fibonacci(count, seed, 31, 28)
