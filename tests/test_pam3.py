"""PAM3 mapping tests"""

import numpy as np
import pytest

from meas.pam3 import (MAPPING, bits_to_symbols, decisions_to_symbols,
                       driver_inputs, steady_block, symbols_to_bits)
from meas.prbs import PERIOD, SEEDS, prbs15


def bits(text):
    return np.array([int(c) for c in text.replace(" ", "")], dtype=np.uint8)


def test_table_order():
    assert list(MAPPING.items()) == [
        ((0, 0, 0), (-1, -1)), ((0, 0, 1), (-1, 0)), ((0, 1, 0), (-1, 1)),
        ((0, 1, 1), (0, -1)), ((1, 0, 0), (0, 1)), ((1, 0, 1), (1, -1)),
        ((1, 1, 0), (1, 0)), ((1, 1, 1), (1, 1))]


def test_bits_to_symbols_typed_vector():
    symbols = bits_to_symbols(bits("000 001 010 011 100 101 110 111 1"))
    expected = [-1, -1, -1, 0, -1, 1, 0, -1, 0, 1, 1, -1, 1, 0, 1, 1]
    assert symbols.dtype == np.int8
    assert symbols.tolist() == expected


def test_first_symbols_of_a_seed():
    # 110 101 101 011 101 011 110 111 100 111, from the hand-worked PRBS bits
    expected = [1, 0, 1, -1, 1, -1, 0, -1, 1, -1, 0, -1, 1, 0, 1, 1, 0, 1, 1, 1]
    assert bits_to_symbols(prbs15(0x6B5D, 30)).tolist() == expected


def test_start_seeds():
    assert bits_to_symbols(prbs15(SEEDS["start_plus"], 3))[0] == 1
    assert bits_to_symbols(prbs15(SEEDS["start_minus"], 3))[0] == -1


def test_round_trip():
    sent = prbs15(SEEDS["victim"], 3000)
    decoded, invalid = symbols_to_bits(bits_to_symbols(sent))
    assert invalid == 0
    assert np.array_equal(decoded, sent)


def test_invalid_pair_is_counted():
    decoded, invalid = symbols_to_bits([0, 0, 1, 1, -1, 0])
    assert invalid == 1
    assert decoded.tolist() == [0, 0, 0, 1, 1, 1, 0, 0, 1]


@pytest.mark.parametrize("symbols", [[1, 0, 1], [1, 2], [1, 0.5], [np.nan, 1]])
def test_bad_symbols_raise(symbols):
    with pytest.raises(ValueError):
        symbols_to_bits(symbols)


def test_bad_bits_raise():
    with pytest.raises(ValueError):
        bits_to_symbols([0, 1, 2])


def test_symbol_statistics_over_three_periods():
    # three periods hold every start phase once, so each 3-bit code comes
    # 4096 times except 000, which comes 4095 times
    symbols = bits_to_symbols(prbs15(SEEDS["victim"], 3 * PERIOD))
    counts = {level: int(np.count_nonzero(symbols == level)) for level in (-1, 0, 1)}
    assert counts == {-1: 24574, 0: 16384, 1: 24576}
    assert counts[1] / len(symbols) == pytest.approx(6 / 16, abs=1e-4)
    assert counts[0] / len(symbols) == pytest.approx(4 / 16, abs=1e-4)
    assert counts[-1] / len(symbols) == pytest.approx(6 / 16, abs=1e-4)


def test_driver_inputs():
    a, b = driver_inputs([1, 0, -1, 1])
    assert a.tolist() == [1, 1, 0, 1]
    assert b.tolist() == [1, 0, 0, 1]


def test_decisions_to_symbols():
    symbols, bubbles = decisions_to_symbols([1, 0, 0, 1], [1, 1, 0, 0])
    assert symbols.tolist() == [1, 0, -1, 0]
    assert bubbles.tolist() == [False, False, False, True]


def test_decisions_reject_bad_input():
    with pytest.raises(ValueError):
        decisions_to_symbols([1, 0], [1])
    with pytest.raises(ValueError):
        decisions_to_symbols([1, 2], [1, 1])


def test_steady_block():
    assert steady_block().tolist() == [1] * 8 + [0] * 8 + [-1] * 8
    assert steady_block(2).tolist() == [1, 1, 0, 0, -1, -1]
