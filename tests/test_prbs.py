"""PRBS-15 tests"""

import numpy as np
import pytest

from meas.prbs import PERIOD, SEEDS, prbs15


def bits(text):
    return np.array([int(c) for c in text.replace(" ", "")], dtype=np.uint8)


def window_values(sequence):
    """Return the 15-bit register value at every start position of one period."""
    values = np.zeros(PERIOD, dtype=np.int64)
    for j in range(15):
        values = (values << 1) | sequence[j:j + PERIOD].astype(np.int64)
    return values


def test_first_bits_all_ones_seed():
    expected = bits("111111111111111 00000000000000 1 0000000000000 11 000000000000 1010")
    assert np.array_equal(prbs15(0x7FFF, 61), expected)


def test_first_bits_seed_one():
    expected = bits("00000000000000 1 0000000000000 11 000000000000 1010")
    assert np.array_equal(prbs15(0x0001, 46), expected)


def test_first_bits_mixed_seed():
    expected = bits("110101101011101 0111101111001111")
    assert np.array_equal(prbs15(0x6B5D, 31), expected)


def test_output_type_and_length():
    sequence = prbs15(SEEDS["victim"], 10)
    assert sequence.dtype == np.uint8 and len(sequence) == 10
    assert len(prbs15(SEEDS["victim"], 0)) == 0


def test_period_is_maximal():
    sequence = prbs15(0x0001, 2 * PERIOD + 14)
    assert np.array_equal(sequence[PERIOD:2 * PERIOD], sequence[:PERIOD])

    # check that every non-zero register state appears once a period
    states = window_values(sequence)
    assert len(np.unique(states)) == PERIOD and states.min() == 1
    assert np.count_nonzero(sequence[:PERIOD]) == 16384


def test_run_lengths():
    period = prbs15(0x0001, PERIOD)

    # rotate so that the period starts on a run boundary
    start = int(np.flatnonzero(period != period[-1])[0])
    period = np.roll(period, -start)
    edges = np.flatnonzero(np.diff(period)) + 1
    starts = np.concatenate(([0], edges))
    lengths = np.diff(np.concatenate((starts, [PERIOD])))
    values = period[starts]

    assert np.count_nonzero((values == 1) & (lengths == 15)) == 1
    assert np.count_nonzero((values == 0) & (lengths == 14)) == 1
    assert lengths.max() == 15
    assert np.count_nonzero(lengths == 1) == 2**13


@pytest.mark.parametrize("seed", [0, -1, PERIOD + 1, 1 << 15])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs15(seed, 8)


def test_non_integer_seed_raises():
    with pytest.raises(TypeError):
        prbs15(1.5, 8)


def test_seed_table():
    assert set(SEEDS) == {"victim", "aggressor_a", "aggressor_b",
                          "start_plus", "start_minus", "boost_sweep"}
    assert all(0 < seed <= PERIOD for seed in SEEDS.values())
    assert len(set(SEEDS.values())) == len(SEEDS)


def test_seeds_lie_far_apart():
    states = window_values(prbs15(0x0001, PERIOD + 14))
    positions = sorted(int(np.flatnonzero(states == seed)[0]) for seed in SEEDS.values())
    gaps = np.diff(positions + [positions[0] + PERIOD])
    assert gaps.min() >= 4096
