"""PAM3 mapping"""

import numpy as np

# bits, first bit most significant, to symbol pairs (the pair 0 0 is unused)
MAPPING = {
    (0, 0, 0): (-1, -1),
    (0, 0, 1): (-1, 0),
    (0, 1, 0): (-1, +1),
    (0, 1, 1): (0, -1),
    (1, 0, 0): (0, +1),
    (1, 0, 1): (+1, -1),
    (1, 1, 0): (+1, 0),
    (1, 1, 1): (+1, +1),
}

_PAIR_TO_BITS = {pair: bits for bits, pair in MAPPING.items()}
_CODE_TO_PAIR = np.array([MAPPING[tuple((code >> s) & 1 for s in (2, 1, 0))]
                          for code in range(8)], dtype=np.int8)


def _as_binary(values, name):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size and not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _as_symbols(values, name="symbols"):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size and not np.isin(array, (-1, 0, 1)).all():
        raise ValueError(f"{name} holds values other than -1, 0 and +1")
    return array.astype(np.int8)


def bits_to_symbols(bits) -> np.ndarray:
    """Map each whole group of three bits to two symbols; a tail is dropped."""
    bits = _as_binary(bits, "bits")
    groups = bits[:len(bits) // 3 * 3].reshape(-1, 3)
    codes = groups[:, 0] * 4 + groups[:, 1] * 2 + groups[:, 2]
    return _CODE_TO_PAIR[codes].reshape(-1)


def symbols_to_bits(symbols):
    """Return (bits, invalid_pairs); a (0, 0) pair decodes as 000 and is counted."""
    symbols = _as_symbols(symbols)
    if len(symbols) % 2:
        raise ValueError("symbols must come in pairs")
    bits = []
    invalid_pairs = 0
    for pair in zip(symbols[0::2].tolist(), symbols[1::2].tolist()):
        if pair == (0, 0):
            invalid_pairs += 1
            bits.extend((0, 0, 0))
        else:
            bits.extend(_PAIR_TO_BITS[pair])
    return np.array(bits, dtype=np.uint8), invalid_pairs


def driver_inputs(symbols):
    """Return the driver's (a, b) for each symbol: +1 -> 11, 0 -> 10, -1 -> 00."""
    symbols = _as_symbols(symbols)
    a = (symbols >= 0).astype(np.uint8)
    b = (symbols > 0).astype(np.uint8)
    return a, b


def decisions_to_symbols(upper, lower):
    """Return (symbols, bubbles) from the upper and lower slicer decisions.

    A bubble (upper 1, lower 0) decodes as 0 and is flagged so that the
    comparison counts it as an error.
    """
    upper = _as_binary(upper, "upper")
    lower = _as_binary(lower, "lower")
    if len(upper) != len(lower):
        raise ValueError("upper and lower differ in length")
    bubbles = (upper == 1) & (lower == 0)
    symbols = np.where(upper == 1, 1, np.where(lower == 1, 0, -1)).astype(np.int8)
    symbols[bubbles] = 0
    return symbols, bubbles


def steady_block(n_each=8) -> np.ndarray:
    """Return n_each symbols of +1, then of 0, then of -1."""
    if n_each < 1:
        raise ValueError(f"n_each must be positive, got {n_each}")
    return np.repeat(np.array([1, 0, -1], dtype=np.int8), n_each)
