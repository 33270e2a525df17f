"""PRBS-15 source"""

import numpy as np

PERIOD = 2**15 - 1

# Fixed seeds, about PERIOD/6 bits apart along the sequence so that no two
# streams overlap within a run. start_plus begins with bits 101 and
# start_minus with 000, so their first symbols are +1 and -1.
SEEDS = {
    "victim": 0x7FFF,
    "aggressor_a": 0x4FD5,
    "aggressor_b": 0x5133,
    "start_minus": 0x007F,
    "start_plus": 0x505D,
    "boost_sweep": 0x48C0,
}


def prbs15(seed: int, nbits: int) -> np.ndarray:
    """Return nbits of the x^15 + x^14 + 1 sequence as uint8 0/1.

    The register is loaded with seed and shifted out from its most
    significant bit, so the first 15 bits are the seed itself and every
    later bit is b[n] = b[n-14] xor b[n-15]. This is the uninverted
    sequence (its longest run is 15 ones).
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed <= PERIOD:
        raise ValueError(f"seed must be in 1..{PERIOD}, got {seed}")
    if nbits < 0:
        raise ValueError(f"nbits must not be negative, got {nbits}")

    bits = np.empty(max(nbits, 15), dtype=np.uint8)
    bits[:15] = [(int(seed) >> (14 - i)) & 1 for i in range(15)]

    # extend in blocks of 14, the largest step the recurrence allows
    n = 15
    while n < nbits:
        step = min(14, nbits - n)
        bits[n:n + step] = bits[n - 14:n - 14 + step] ^ bits[n - 15:n - 15 + step]
        n += step
    return bits[:nbits].copy()
