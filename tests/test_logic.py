"""Logic bench case tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_ideal.txt"
STEP = logic.CORE_PERIOD_PS / logic.PHASES


def phase_bench(per_phase):
    """A bench whose model gives each core shift's figures from per_phase, in shift order."""
    bench = logic.Bench(PARAMS, jobs=1)

    def model(params, options, limit_us=None, expect_stop=False):
        shift = next(float(option.split("=")[1]) for option in options if option.startswith("+core_shift_ps="))
        return dict(per_phase[round(shift / STEP)]), [], 0, 0.0

    bench.model = model
    return bench


def clean(words, phase, checked=logic.PHASE_WORDS):
    return {"measure_words": words, "measure_errors": 0, "measure_lost": 0, "status": logic.DONE,
            "random_words_checked": checked, "random_words_misaligned": 0, "random_words_unmatched": 0,
            "lane_core_phase_ps": phase}


def spread(words=10000):
    return [clean(words, 9 + k * STEP) for k in range(logic.PHASES)]


def core_phase(per_phase):
    bench = phase_bench(per_phase)
    bench.phase_cases("codes.txt")
    return bench.results["core_phase_dr3"]


def test_every_phase_with_enough_words_passes():
    passed, detail = core_phase(spread())
    assert passed
    assert "each phase at least 10000 words counted and 1000 checked" in detail
    assert "9, 259, 509" in detail


@pytest.mark.parametrize("short", [0, 3, logic.PHASES - 1])
def test_one_phase_without_words_fails_wherever_it_falls(short):
    per_phase = spread()
    per_phase[short]["measure_words"] = 0
    passed, detail = core_phase(per_phase)
    assert not passed
    assert "at least 0 words" in detail


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_words_decide_in_either_order(order):
    per_phase = spread(12000)
    per_phase[0 if order == 1 else -1]["measure_words"] = 9999
    passed, detail = core_phase(per_phase)
    assert not passed
    assert "at least 9999 words" in detail


def test_phase_without_a_word_count_fails():
    per_phase = spread()
    del per_phase[5]["measure_words"]
    passed, _ = core_phase(per_phase)
    assert not passed


@pytest.mark.parametrize("figure", ["measure_errors", "measure_lost", "random_words_misaligned",
                                    "random_words_unmatched"])
def test_an_error_a_lost_result_or_a_wrong_word_fails(figure):
    per_phase = spread()
    per_phase[2][figure] = 1
    passed, _ = core_phase(per_phase)
    assert not passed


def test_a_phase_that_did_not_align_fails():
    per_phase = spread()
    per_phase[4]["status"] = 0x86
    passed, _ = core_phase(per_phase)
    assert not passed


def test_a_phase_with_too_few_checked_words_fails():
    per_phase = spread()
    per_phase[6]["random_words_checked"] = logic.PHASE_WORDS - 1
    passed, _ = core_phase(per_phase)
    assert not passed


@pytest.mark.parametrize("second", [1, logic.PHASES - 1])
def test_two_runs_at_one_phase_fail(second):
    per_phase = spread()
    per_phase[second]["lane_core_phase_ps"] = per_phase[0]["lane_core_phase_ps"] + 40
    passed, _ = core_phase(per_phase)
    assert not passed


def test_a_missing_phase_fails():
    per_phase = spread()
    del per_phase[3]["lane_core_phase_ps"]
    passed, _ = core_phase(per_phase)
    assert not passed


def test_separation_counts_across_the_period_end():
    assert logic.separated([10.0, 1000.0])
    assert not logic.separated([10.0, 1990.0])
    assert not logic.separated([1990.0, 10.0])
    assert logic.separated([10.0, 1890.0])


def test_separation_rejects_an_unknown_phase():
    assert not logic.separated([10.0, math.nan, 500.0])


def test_separation_rejects_a_garbled_phase():
    per_phase = spread()
    per_phase[1]["lane_core_phase_ps"] = math.nan
    passed, _ = core_phase(per_phase)
    assert not passed


# Density control: lane 0's trace lines, one status line and the first coarse count of each code
def trace(spans):
    lines = ["bench:   3.100 us status 0x03 lane 0 delay 32 boost 0 thresholds 60 60 60 60"]
    time = 4.0
    for boost, span in spans.items():
        lines.append(f"bench: {time:7.3f} us counts op 7 lane 0 0 0 0 0 delay 2 boost {boost} thresholds 90 30 90 30")
        time += 0.1
        upper = 60 + span // 4
        lower = upper - span // 2
        lines.append(f"bench: {time:7.3f} us counts op 1 lane 0 0 0 0 0 delay 2 boost {boost} "
                     f"thresholds {upper} {lower} {upper} {lower}")
        time += 0.1
        lines.append(f"bench: {time:7.3f} us counts op 1 lane 0 1 1 1 1 delay 6 boost {boost} thresholds 1 1 1 1")
        time += 0.1
    lines.append(f"bench: {time:7.3f} us status 0x04 lane 0 delay 30 boost 3 thresholds 80 40 80 40")
    lines.append(f"bench: {time + 0.1:7.3f} us counts op 1 lane 0 0 0 0 0 delay 30 boost 7 thresholds 120 0 120 0")
    return lines


@pytest.mark.parametrize("top", [7, 0, 4])
def test_density_choice_is_the_widest_code_wherever_it_lies(top):
    spans = {boost: 40 + 4 * boost for boost in range(8)}
    spans[top] = 200
    choice, found = logic.density_choice(logic.density_picks(trace(spans)))
    assert choice == top
    assert found[top] == 200


def test_density_choice_ignores_the_edge_search():
    spans = {boost: 40 for boost in range(8)}
    spans[2] = 80
    choice, _ = logic.density_choice(logic.density_picks(trace(spans)))
    assert choice == 2


def test_density_picks_need_every_code():
    lines = [line for line in trace({boost: 40 for boost in range(8)}) if "boost 5 " not in line]
    with pytest.raises(ValueError):
        logic.density_picks(lines)


def test_density_picks_need_the_edge_search_to_start():
    lines = [line for line in trace({boost: 40 for boost in range(8)}) if "status 0x04" not in line]
    with pytest.raises(ValueError):
        logic.density_picks(lines)


def test_density_picks_of_an_empty_trace_fail():
    with pytest.raises(ValueError):
        logic.density_picks([])
