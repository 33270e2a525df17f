"""Logic bench case tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_ideal.txt"


def phase_bench(per_phase):
    """A bench whose model gives each core phase's figures from per_phase, in phase order."""
    bench = logic.Bench(PARAMS, jobs=1)

    def model(params, options, limit_us=None, expect_stop=False):
        phase = next(float(option.split("=")[1]) for option in options if option.startswith("+core_phase_ps="))
        return dict(per_phase[round(phase * logic.PHASES / 2000)]), [], 0, 0.0

    bench.model = model
    return bench


def clean(words):
    return {"measure_words": words, "measure_errors": 0, "measure_lost": 0}


def core_phase(per_phase):
    bench = phase_bench(per_phase)
    bench.phase_cases("codes.txt")
    return bench.results["core_phase_dr3"]


def test_every_phase_with_enough_words_passes():
    passed, detail = core_phase([clean(10000 + 10 * k) for k in range(logic.PHASES)])
    assert passed
    assert "8 phases of at least 10000 words" in detail


@pytest.mark.parametrize("short", [0, 3, logic.PHASES - 1])
def test_one_phase_without_words_fails_wherever_it_falls(short):
    per_phase = [clean(10000) for _ in range(logic.PHASES)]
    per_phase[short] = clean(0)
    passed, detail = core_phase(per_phase)
    assert not passed
    assert "at least 0 words" in detail


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_words_decide_in_either_order(order):
    counts = [9999] + [12000] * (logic.PHASES - 1)
    passed, detail = core_phase([clean(words) for words in counts[::order]])
    assert not passed
    assert "at least 9999 words" in detail


def test_phase_without_a_word_count_fails():
    per_phase = [clean(10000) for _ in range(logic.PHASES)]
    del per_phase[5]["measure_words"]
    passed, _ = core_phase(per_phase)
    assert not passed


@pytest.mark.parametrize("figure", ["measure_errors", "measure_lost"])
def test_an_error_or_a_lost_result_fails(figure):
    per_phase = [clean(10000) for _ in range(logic.PHASES)]
    per_phase[2][figure] = 1
    passed, _ = core_phase(per_phase)
    assert not passed
