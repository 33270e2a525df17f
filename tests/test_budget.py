"""Channel budget tests"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402
from pam3_eye import (EyeError, StatisticalEye, gaussian_quantile, opening,  # noqa: E402
                      peak_distortion, worst, worst_skews, worst_skews_by_turns)
from spectrum import (ctle_stand_in, mismatch, response_from_transfer,  # noqa: E402
                      trapezoid, trapezoid_spectrum)
from spice_run import SimulationError, check_log, read_table, run, write_spiceinit  # noqa: E402

SPU = 64
MAIN = 5 * SPU + 20


def pulse(cursors, length=16 * SPU):
    """Response with the given cursors (offset in UI: value) around MAIN, zero elsewhere."""
    response = np.zeros(length)
    for offset, value in cursors.items():
        response[MAIN + offset * SPU] = value
    return response


# Peak distortion

def test_peak_distortion_counts_isi_on_both_sides():
    print("peak distortion of a pulse with one pre-cursor and two post-cursors", file=sys.stderr)
    victim = pulse({0: 0.100, -1: -0.010, 1: 0.020, 2: -0.005})
    heights = peak_distortion(victim, [], [], SPU, [MAIN])
    # 100 mV less twice the 35 mV of ISI: once counted gives 65, signed sums give 90
    assert heights[:, 0] == pytest.approx([0.030, 0.030], abs=1e-12)


def test_peak_distortion_adds_crosstalk_at_its_skew():
    victim = pulse({0: 0.100, 1: 0.020})
    aggressor = np.zeros_like(victim)
    aggressor[MAIN + 7] = 0.004
    aggressor[MAIN + 7 + SPU] = -0.003
    # Launched 7 samples earlier, the aggressor's cursors land on the victim's sampling phase
    aligned = peak_distortion(victim, [aggressor], [-7], SPU, [MAIN])
    assert aligned[:, 0] == pytest.approx([0.100 - 0.040 - 0.014] * 2, abs=1e-12)
    missed = peak_distortion(victim, [aggressor], [0], SPU, [MAIN])
    assert missed[:, 0] == pytest.approx([0.060, 0.060], abs=1e-12)


def test_peak_distortion_rejects_phase_outside_response():
    with pytest.raises(EyeError):
        peak_distortion(np.ones(10), [], [], SPU, [10])


def test_opening_measures_height_and_width_of_best_lobe():
    heights = np.array([-1, 1, 3, 2, -1, 5, 4, 4, 1, -2], dtype=float)
    height, width = opening(heights, 8)
    assert height == 5
    assert width == pytest.approx(4 / 8)
    assert opening(-np.ones(4), 8) == (-1.0, 0.0)
    with pytest.raises(EyeError):
        opening(np.array([1.0, np.nan]), 8)


# Worst picks

def test_worst_picks_least_in_both_orders():
    scores = {"a": 3.0, "b": -2.0, "c": 1.0}
    assert worst(["a", "b", "c"], scores.get) == ("b", -2.0)
    assert worst(["c", "b", "a"], scores.get) == ("b", -2.0)
    with pytest.raises(EyeError):
        worst([], scores.get)
    with pytest.raises(EyeError):
        worst(["a"], lambda _: float("nan"))


@pytest.mark.parametrize("first, second", [(0.006, 0.002), (0.002, 0.006)])
def test_worst_skews_align_each_aggressor_with_sampling(first, second):
    print(f"worst skews with crosstalk spikes of {first} and {second} V", file=sys.stderr)
    victim = pulse({0: 0.100})
    spike_a = np.zeros_like(victim)
    spike_a[MAIN + 12] = first
    spike_b = np.zeros_like(victim)
    spike_b[MAIN - 20] = second
    steps = range(-8, 9)

    def score(skews):
        heights = peak_distortion(victim, [spike_a, spike_b], [4 * s for s in skews], SPU, [MAIN])
        return heights.min()

    skews, least = worst_skews(score, steps, 2)
    assert skews == (-3, 5)
    assert least == pytest.approx(0.100 - 2 * (first + second), abs=1e-12)
    turns, least_turns = worst_skews_by_turns(score, steps, (0, 0))
    assert turns == (-3, 5)
    assert least_turns == pytest.approx(least, abs=1e-12)


# Statistical eye

def test_statistical_eye_noise_only():
    victim = pulse({0: 0.100})
    eye = StatisticalEye(victim, [], SPU, 1e-3, 0.0, step=0.1e-3)
    heights = eye.heights([MAIN], [])
    expected = 0.100 - 2 * gaussian_quantile(1e-12) * 1e-3
    assert gaussian_quantile(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert heights[:, 0] == pytest.approx([expected, expected], abs=0.1e-3)


def test_statistical_eye_weights_isi_by_symbol_shares():
    victim = pulse({0: 0.100, 1: 0.020})
    eye = StatisticalEye(victim, [], SPU, 1e-3, 0.0, step=0.1e-3)
    height = eye.heights([MAIN], [])[1, 0]

    # Top of the upper eye: mixture of the +1 level with the post-cursor at -1, 0 and +1
    def below(v):
        return sum(share * norm.cdf((v - mean) / 1e-3)
                   for share, mean in ((6 / 16, 0.080), (4 / 16, 0.100), (6 / 16, 0.120))) - 1e-12
    top = brentq(below, 0.05, 0.1, xtol=1e-9)
    bottom = 0.020 + (0.080 - top)
    assert height == pytest.approx(top - bottom, abs=0.1e-3)
    assert height < 0.060 - 2 * 6.5e-3


def test_statistical_eye_jitter_closes_a_sloped_eye():
    victim = np.zeros(16 * SPU)
    ramp = np.arange(-SPU, SPU)
    victim[MAIN + ramp] = 0.100 * (1 - np.abs(ramp) / SPU)
    still = StatisticalEye(victim, [], SPU, 1e-3, 0.0).heights([MAIN + 16], [])[1, 0]
    shaken = StatisticalEye(victim, [], SPU, 1e-3, 2 / SPU).heights([MAIN + 16], [])[1, 0]
    assert shaken < still - 1e-3


# Spectrum against transient

def rc_pulse(time, tau, width, edge, start):
    """Exact response of a one-pole RC to the trapezoid pulse."""
    def ramp(t):
        t = np.clip(t, 0, None)
        return t - tau * (1 - np.exp(-t / tau))
    return (ramp(time - start) - ramp(time - start - edge) - ramp(time - start - width)
            + ramp(time - start - width - edge)) / edge


def rc_channel(planted=None):
    tau = 30e-12
    freq = budget.frequency_bins()
    transfer = 1 / (1 + 2j * np.pi * freq * tau)
    time = np.arange(budget.POINTS) * budget.STEP
    exact = rc_pulse(time, tau, budget.UI, budget.EDGE, budget.START)
    if planted is not None:
        exact = planted(exact)
    return {"victim": transfer, "pulse": exact, "fext": [0.02 * transfer, 0.02 * transfer],
            "xtalk": [0.02 * exact, 0.02 * exact]}


def test_fft_check_passes_exact_response():
    errors = budget.check_fft(rc_channel())
    assert max(errors.values()) < budget.FFT_BOUND / 5


@pytest.mark.parametrize("planted", [
    lambda p: 1.02 * p,
    lambda p: np.roll(p, 2),
    lambda p: p + 0.01 * p.max() * (np.arange(len(p)) == np.argmax(p) + 200),
])
def test_fft_check_catches_planted_error(planted):
    errors = budget.check_fft(rc_channel(planted))
    assert errors["victim"] > budget.FFT_BOUND


def test_trapezoid_spectrum_matches_its_pulse():
    time = np.arange(4096) * 1e-12
    pulse_time = trapezoid(time, 0.5, 62.5e-12, 25e-12, 100e-12)
    rebuilt = response_from_transfer(np.ones(2049), 1e-12, 4096,
                                     lambda f: trapezoid_spectrum(f, 0.5, 62.5e-12, 25e-12,
                                                                  100e-12))
    assert mismatch(pulse_time, rebuilt) < 0.01


def test_step_from_pulse_and_fext():
    step = np.clip((np.arange(640) - 100) / 30, 0, 1)
    one_ui = step - np.concatenate((np.zeros(SPU), step[:-SPU]))
    assert budget.step_from_pulse(one_ui, SPU) == pytest.approx(step, abs=1e-12)
    crosstalk = -0.0225 * np.exp(-((np.arange(640) - 150) / 10.0) ** 2)
    crosstalk_pulse = crosstalk - np.concatenate((np.zeros(SPU), crosstalk[:-SPU]))
    assert budget.fext_percent(crosstalk_pulse, 0.5 * one_ui) == pytest.approx(4.5, rel=1e-9)


def test_stand_in_peaking_per_code():
    freq = np.array([0.0, 8e9])
    for code in range(8):
        response = ctle_stand_in(freq, code)
        assert 20 * np.log10(abs(response[0])) == pytest.approx(-1.5)
        assert 20 * np.log10(abs(response[1] / response[0])) == pytest.approx(code)


# ngspice output files

def test_read_table_good():
    data = read_table(CASES / "budget_good.txt", 3)
    assert data.shape == (3, 3)
    assert data[2, 2] == pytest.approx(3.0e-3)


@pytest.mark.parametrize("name", ["budget_short_row.txt", "budget_garbled.txt",
                                  "budget_no_header.txt", "budget_nan.txt",
                                  "budget_empty.txt", "budget_missing.txt"])
def test_read_table_rejects_bad_file(name):
    with pytest.raises(SimulationError):
        read_table(CASES / name, 3)


def test_read_table_rejects_too_few_rows():
    with pytest.raises(SimulationError):
        read_table(CASES / "budget_good.txt", 3, min_rows=4)


def test_log_with_abort_fails():
    with pytest.raises(SimulationError):
        check_log((CASES / "budget_abort.log").read_text())
    check_log((CASES / "budget_clean.log").read_text())


def test_failing_deck_raises(tmp_path, monkeypatch):
    print("running ngspice on a deck with an unknown subcircuit", file=sys.stderr)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(write_spiceinit(tmp_path / "init")))
    deck = tmp_path / "broken.cir"
    deck.write_text("* broken\nX1 a 0 nosuchcell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run(deck)


# Slow-corner verdict

def verdict_tables(codes_mv):
    def eyes(mv):
        return {"pd": [(mv / 1e3, 0.5), ((mv + 1) / 1e3, 0.5)]}
    return {corner: {2.5: [(code, 0.0, eyes(mv)) for code, mv in enumerate(values)]}
            for corner, values in codes_mv.items()}


@pytest.mark.parametrize("hot, cold, answer", [
    ([12.0, 31.0, 25.0], [25.0, 33.0, 12.0], "yes"),
    ([25.0, 12.0, 31.0], [29.0, 12.0, 25.0], "no"),
    ([31.0, 12.0, 25.0], [12.0, 25.0, 29.5], "no"),
])
def test_slow_corner_verdict_takes_best_code_at_each_corner(hot, cold, answer):
    labels = {"ss_hot": "real", "ss_cold": "real"}
    line = budget.slow_corner_verdict(verdict_tables({"ss_hot": hot, "ss_cold": cold}), labels)
    assert f"crosstalk: {answer} " in line
    assert f"ss_hot {max(hot):.1f} mV" in line
    assert f"ss_cold {max(cold):.1f} mV" in line


def test_slow_corner_verdict_undecided_without_both_corners():
    line = budget.slow_corner_verdict(verdict_tables({"ss_hot": [40.0]}), {"ss_hot": "real"})
    assert "undecided" in line and "ss_cold not run" in line
