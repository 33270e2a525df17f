"""Eye measurement tests"""

import numpy as np
import pytest

from meas.eye import (decided_parity, eye_openings, eye_openings_over, find_t0, instant_eye, instant_eye_over,
                      level_means, rlm, worst)
from meas.pam3 import bits_to_symbols
from meas.prbs import SEEDS, prbs15

UI = 62.5e-12
LEVELS = {1: 0.70, 0: 0.50, -1: 0.35}


def pam3_wave(symbols, t0, step=0.5e-12):
    """Return a waveform that moves between symbol centres along a half cosine.

    At each centre it sits on the symbol's level. With these levels the upper
    eye opening at offset d UI from the centre is 0.55 w - 0.35 V and the
    lower one 0.50 w - 0.35 V, where w = (1 + cos(pi d)) / 2.
    """
    levels = np.array([LEVELS[s] for s in symbols])
    centres = t0 + (np.arange(len(symbols)) + 0.5) * UI
    t = np.arange(0.0, t0 + (len(symbols) + 1) * UI, step)
    index = np.clip(np.searchsorted(centres, t, side="right") - 1, 0, len(symbols) - 2)
    x = np.clip((t - centres[index]) / UI, 0.0, 1.0)
    x[t < centres[0]] = 0.0
    weight = (1 - np.cos(np.pi * x)) / 2
    return t, levels[index] + (levels[index + 1] - levels[index]) * weight


def prbs_symbols(count=300):
    return bits_to_symbols(prbs15(SEEDS["victim"], 3 * count // 2))[:count]


def expected_width(height, spread=0.35):
    # open where w > spread / (height + spread)
    threshold = spread / (height + spread)
    return 2 * np.arccos(2 * threshold - 1) / np.pi


def test_known_eye():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = eye_openings(t, v, symbols, UI, t0)

    assert eye["upper_mv"] == pytest.approx(200.0, abs=0.5)
    assert eye["lower_mv"] == pytest.approx(150.0, abs=0.5)
    assert eye["upper_phase"] == pytest.approx(0.5)
    assert eye["lower_phase"] == pytest.approx(0.5)
    assert eye["upper_ui"] == pytest.approx(53 / 64)
    assert eye["lower_ui"] == pytest.approx(47 / 64)
    assert eye["upper_ui"] == pytest.approx(expected_width(0.20), abs=1 / 64)
    assert eye["lower_ui"] == pytest.approx(expected_width(0.15), abs=1 / 64)


def test_wrong_start_moves_the_best_phase():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = eye_openings(t, v, symbols, UI, t0 - UI / 4)
    assert eye["upper_phase"] == pytest.approx(0.75)
    assert eye["upper_mv"] == pytest.approx(200.0, abs=0.5)


def test_inverted_symbols_give_closed_eyes():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = eye_openings(t, v, -symbols, UI, t0)
    assert eye["upper_mv"] == pytest.approx(-350.0, abs=0.5)
    assert eye["lower_mv"] == pytest.approx(-350.0, abs=0.5)
    assert eye["upper_ui"] == 0.0 and eye["lower_ui"] == 0.0


def test_eye_needs_all_levels():
    symbols = np.array([1, 0] * 50)
    t, v = pam3_wave(symbols, 10e-12)
    with pytest.raises(ValueError):
        eye_openings(t, v, symbols, UI, 10e-12)


def test_eye_rejects_nan():
    symbols = prbs_symbols(100)
    t, v = pam3_wave(symbols, 10e-12)
    v[500] = np.nan
    with pytest.raises(ValueError):
        eye_openings(t, v, symbols, UI, 10e-12)


def test_find_t0():
    symbols = prbs_symbols()
    t0 = 100.3e-12
    t, v = pam3_wave(symbols, t0)
    found = find_t0(t, v, symbols, UI, 0.0, 3 * UI)
    assert abs(found - t0) <= UI / 32


def test_find_t0_on_a_scaled_waveform():
    # a smaller, offset copy as after the amplifier
    symbols = prbs_symbols()
    t0 = 80.0e-12
    t, v = pam3_wave(symbols, t0)
    found = find_t0(t, 0.3 * v - 0.1, symbols, UI, 20e-12, 150e-12)
    assert abs(found - t0) <= UI / 32


def steady_wave(t_start, slope, n_each=8, step=0.25e-12):
    """Return a waveform of three blocks, each a ramp from its level, with a spike at each start."""
    t = np.arange(0.0, t_start + (3 * n_each + 2) * UI, step)
    v = np.full_like(t, 0.50)
    for block, level in enumerate((0.70, 0.50, 0.35)):
        begin = t_start + block * n_each * UI
        inside = (t >= begin) & (t < begin + n_each * UI)
        v[inside] = level + slope * (t[inside] - begin)
        spike = inside & (t < begin + 2 * UI)
        v[spike] += 0.3
    return t, v


def test_level_means():
    t_start = 200e-12
    t, v = steady_wave(t_start, slope=1e8)
    means = level_means(t, v, t_start, UI)
    # mean of the ramp over symbols 4 to 8 is slope * 6 UI = 37.5 mV
    assert means == pytest.approx((0.7375, 0.5375, 0.3875), abs=1e-4)


def test_level_means_settle():
    t_start = 200e-12
    t, v = steady_wave(t_start, slope=0.0)
    assert level_means(t, v, t_start, UI, settle=2) == pytest.approx((0.70, 0.50, 0.35), abs=1e-4)
    assert level_means(t, v, t_start, UI, settle=1)[0] == pytest.approx(0.70 + 0.3 / 7, abs=1e-4)


def test_level_means_outside_waveform_raises():
    t, v = steady_wave(200e-12, slope=0.0)
    with pytest.raises(ValueError):
        level_means(t, v, 600e-12, UI)
    with pytest.raises(ValueError):
        level_means(t, v, 200e-12, UI, settle=8)


def test_rlm_known_answers():
    assert rlm(0.70, 0.525, 0.35) == pytest.approx(1.0)
    assert rlm(0.70, 0.50, 0.35) == pytest.approx(0.15 / 0.175)
    assert rlm(0.70, 0.55, 0.35) == pytest.approx(0.15 / 0.175)
    assert rlm(0.70, 0.75, 0.35) == pytest.approx(-0.05 / 0.175)


def test_rlm_swapped_levels_raise():
    with pytest.raises(ValueError):
        rlm(0.35, 0.525, 0.70)
    with pytest.raises(ValueError):
        rlm(0.5, 0.5, 0.5)
    with pytest.raises(ValueError):
        rlm(0.70, np.nan, 0.35)


@pytest.mark.parametrize("values, key, expected", [
    ([0.2, 0.5], "min", (0, 0.2)),
    ([0.5, 0.2], "min", (1, 0.2)),
    ([0.2, 0.5], "max", (1, 0.5)),
    ([0.5, 0.2], "max", (0, 0.5)),
    ([3.0, -1.0, 2.0], "min", (1, -1.0)),
])
def test_worst(values, key, expected):
    assert worst(values, key) == expected


@pytest.mark.parametrize("values, key", [([], "min"), ([1.0, np.nan], "min"), ([1.0], "mean")])
def test_worst_bad_input_raises(values, key):
    with pytest.raises(ValueError):
        worst(values, key)


def flat(t, volts):
    return t, np.full_like(t, volts)


def centres(symbols, t0, shift=0.0):
    return t0 + (np.arange(len(symbols)) + 0.5 + shift) * UI


def test_instant_eye_known_answer():
    # the upper eye against 0.60 V opens where 0.35 + 0.35 w > 0.60 and 0.70 - 0.20 w < 0.60
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = instant_eye(t, v, symbols, UI, t0, centres(symbols, t0)[::2], flat(t, 0.60), "upper")
    assert eye["height_mv"] == pytest.approx(200.0, abs=0.5)
    assert eye["margin_mv"] == pytest.approx(100.0, abs=0.5)
    w = 0.25 / 0.35
    assert eye["width_ui"] == pytest.approx(2 * np.arccos(2 * w - 1) / np.pi, abs=2 / 64)


def test_instant_eye_margin_follows_the_threshold():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    instants = centres(symbols, t0)[1::2]
    high = instant_eye(t, v, symbols, UI, t0, instants, flat(t, 0.62), "upper")
    low = instant_eye(t, v, symbols, UI, t0, instants, flat(t, 0.58), "upper")
    assert high["margin_mv"] == pytest.approx(80.0, abs=0.5)
    assert low["margin_mv"] == pytest.approx(80.0, abs=0.5)
    assert high["height_mv"] == pytest.approx(low["height_mv"])


def test_instant_eye_lower():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = instant_eye(t, v, symbols, UI, t0, centres(symbols, t0), flat(t, 0.40), "lower")
    assert eye["height_mv"] == pytest.approx(150.0, abs=0.5)
    assert eye["margin_mv"] == pytest.approx(50.0, abs=0.5)


def test_instant_eye_late_instants_close_it():
    # half a UI late every instant sits on a transition
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = instant_eye(t, v, symbols, UI, t0, centres(symbols, t0, 0.49), flat(t, 0.60), "upper")
    assert eye["margin_mv"] < 0
    assert eye["width_ui"] == 0.0


def test_instant_eye_threshold_outside_the_eye():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    eye = instant_eye(t, v, symbols, UI, t0, centres(symbols, t0), flat(t, 0.75), "upper")
    assert eye["margin_mv"] == pytest.approx(-50.0, abs=0.5)
    assert eye["width_ui"] == 0.0


def test_instant_eye_rejects_bad_input():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    with pytest.raises(ValueError):
        instant_eye(t, v, symbols, UI, t0, centres(symbols, t0), flat(t, 0.6), "middle")
    with pytest.raises(ValueError):
        instant_eye(t, v, symbols, UI, t0, centres(symbols, t0) + 1e-6, flat(t, 0.6), "upper")


def squeezed(t, v, factor):
    """The waveform with its swing about the middle level scaled by factor."""
    return t, LEVELS[0] + (v - LEVELS[0]) * factor


def test_eye_over_segments_takes_the_worse_one_in_either_order():
    symbols = prbs_symbols()
    first, second = symbols[:150], symbols[150:]
    t0 = 37.3e-12
    wide = pam3_wave(first, t0)
    narrow = squeezed(*pam3_wave(second, t0), 0.5)
    alone = eye_openings(*narrow, second, UI, t0)
    for pair in ((wide, first), (narrow, second)), ((narrow, second), (wide, first)):
        eye = eye_openings_over([(*wave, part, t0) for wave, part in pair], UI)
        assert eye["upper_mv"] == pytest.approx(alone["upper_mv"], abs=0.5)
        assert eye["lower_mv"] == pytest.approx(alone["lower_mv"], abs=0.5)
    # half the swing gives half of the 200 and 150 mV eyes
    assert alone["upper_mv"] == pytest.approx(100.0, abs=0.5)
    assert alone["lower_mv"] == pytest.approx(75.0, abs=0.5)


def test_eye_over_segments_matches_one_waveform():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    whole = eye_openings(t, v, symbols, UI, t0)
    split = eye_openings_over([(t, v, symbols[:150], t0), (t, v, symbols[150:], t0 + 150 * UI)], UI)
    assert split == pytest.approx(whole)


def test_eye_over_segments_rejects_bad_input():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    with pytest.raises(ValueError):
        eye_openings_over([], UI)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        eye_openings_over([(t, v, symbols, t0), (t, bad, symbols, t0)], UI)


def test_instant_eye_over_segments_takes_the_worse_margin_in_either_order():
    symbols = prbs_symbols()
    t0 = 37.3e-12
    t, v = pam3_wave(symbols, t0)
    instants = centres(symbols, t0)[::2]
    near = (t, v, symbols, t0, instants, flat(t, 0.66))
    far = (t, v, symbols, t0, instants, flat(t, 0.60))
    for pair in ([near, far], [far, near]):
        eye = instant_eye_over(pair, UI, "upper")
        assert eye["margin_mv"] == pytest.approx(40.0, abs=0.5)
        assert eye["height_mv"] == pytest.approx(200.0, abs=0.5)
    with pytest.raises(ValueError):
        instant_eye_over([], UI, "upper")


def test_decided_parity_known_answer():
    # a half-rate clock 10 ps into every odd symbol of a run that starts on symbol 6
    t0 = 3e-12
    instants = t0 + (np.arange(1, 40, 2) * UI) + 10e-12
    assert decided_parity([(instants, t0, 6, 40)], UI) == 1
    assert decided_parity([(instants - UI, t0, 6, 40)], UI) == 0
    # a second run that starts on an odd symbol moves the parity of its own indices
    assert decided_parity([(instants, t0, 7, 40)], UI) == 0


def test_decided_parity_over_runs_and_bad_input():
    t0 = 0.0
    odd = (np.arange(1, 20, 2) + 0.3) * UI
    even = (np.arange(0, 20, 2) + 0.3) * UI
    assert decided_parity([(odd, t0, 0, 20), (even, t0, 1, 20)], UI) == 1
    for segments in ([(odd, t0, 0, 20), (odd, t0, 1, 20)], [(odd, t0, 1, 20), (odd, t0, 0, 20)]):
        with pytest.raises(ValueError):
            decided_parity(segments, UI)
    # instants outside the run, a full-rate clock, garbled numbers
    with pytest.raises(ValueError):
        decided_parity([(odd + 100 * UI, t0, 0, 20)], UI)
    with pytest.raises(ValueError):
        decided_parity([((np.arange(20) + 0.3) * UI, t0, 0, 20)], UI)
    with pytest.raises(ValueError):
        decided_parity([(np.array([np.nan, 1e-12]), t0, 0, 20)], UI)
    with pytest.raises(ValueError):
        decided_parity([(odd, t0, 0, 20)], 0.0)
