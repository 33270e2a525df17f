"""Symbol comparison tests"""

import numpy as np
import pytest

from meas.compare import align_and_count, model_error_pct
from meas.pam3 import bits_to_symbols
from meas.prbs import SEEDS, prbs15


def symbols(count, seed="victim"):
    return bits_to_symbols(prbs15(SEEDS[seed], 3 * (count + 1) // 2 + 3))[:count]


def delayed(sent, latency, filler=0):
    return np.concatenate((np.full(latency, filler, dtype=np.int8), sent))[:len(sent)]


def corrupt(stream, positions):
    # move each chosen symbol to another level
    stream = stream.copy()
    stream[positions] = (stream[positions] + 2) % 3 - 1
    return stream


def test_clean_stream_with_latency():
    sent = symbols(600)
    result = align_and_count(sent, delayed(sent, 7), 0, 20)
    assert result == {"latency": 7, "errors": 0, "compared": 593}


def test_planted_errors():
    sent = symbols(600)
    received = corrupt(delayed(sent, 7), [20, 100, 333])
    assert align_and_count(sent, received, 0, 20) == {"latency": 7, "errors": 3, "compared": 593}


def test_bubbles_count_as_errors():
    sent = symbols(600)
    received = corrupt(delayed(sent, 7), [20, 100, 333])
    bubbles = np.zeros(600, dtype=bool)
    bubbles[[50, 100, 3]] = True    # 100 is already wrong, 3 is never compared
    result = align_and_count(sent, received, 0, 20, bubbles=bubbles)
    assert result == {"latency": 7, "errors": 4, "compared": 593}


def test_negative_latency():
    sent = symbols(300)
    result = align_and_count(sent, sent[3:], -5, 5)
    assert result == {"latency": -3, "errors": 0, "compared": 297}


def test_inverted_stream_reads_as_failure():
    sent = symbols(600)
    result = align_and_count(sent, -delayed(sent, 7), 0, 20)
    assert result["errors"] > result["compared"] / 2


def test_all_mismatched():
    result = align_and_count(np.ones(50), -np.ones(50), 0, 5)
    assert result["errors"] == result["compared"] >= 45


def test_tie_goes_to_smaller_latency():
    sent = np.tile([1, 0, -1], 40)
    received = delayed(sent, 1, filler=-1)
    assert align_and_count(sent, received, 0, 6) == {"latency": 1, "errors": 0, "compared": 119}


@pytest.mark.parametrize("split, latency, other", [(300, 2, 5), (100, 5, 2)])
def test_unequal_errors_in_both_orders(split, latency, other):
    # the first part of the stream arrives 2 late and the rest 5 late
    sent = symbols(400)
    received = np.concatenate((delayed(sent, 2)[:split], delayed(sent, 5)[split:]))

    def errors_at(shift):
        return int(np.count_nonzero(received[shift:] != sent[:len(sent) - shift]))

    assert errors_at(latency) < errors_at(other)
    result = align_and_count(sent, received, 0, 10)
    assert result == {"latency": latency, "errors": errors_at(latency),
                      "compared": 400 - latency}


def test_too_few_compared_raises():
    sent = symbols(10)
    with pytest.raises(ValueError):
        align_and_count(sent, sent, 0, 3, min_compared=20)
    with pytest.raises(ValueError):
        align_and_count(sent, sent, 12, 15)


@pytest.mark.parametrize("sent, received", [
    ([], [1, 0]),
    ([1, 0], []),
    ([1, 0, 2], [1, 0, 1]),
    ([1, 0, 1], [1, 0.5, 1]),
    ([1, 0, 1], [1, np.nan, 1]),
    ([1, 0, 1], ["1", "0", "1"]),
])
def test_garbled_input_raises(sent, received):
    with pytest.raises(ValueError):
        align_and_count(sent, received, 0, 2)


def test_bad_arguments_raise():
    sent = symbols(20)
    with pytest.raises(ValueError):
        align_and_count(sent, sent, 3, 2)
    with pytest.raises(ValueError):
        align_and_count(sent, sent, 0, 2, bubbles=np.zeros(19, dtype=bool))


def test_model_error_of_equal_figures_is_zero():
    same = {"ue": (80.0, 30.0), "lo": (60.0, 25.0)}
    assert model_error_pct(same, same)["error_pct"] == 0.0


def test_model_error_height_and_margin_scales():
    # a model height of half the transistor's is 50%, a margin 10 mV off on a 40 mV eye is 50%
    found = model_error_pct({"ue": (40.0, 20.0)}, {"ue": (80.0, 20.0)})
    assert found["error_pct"] == pytest.approx(50.0)
    assert found["figure"] == "height"
    found = model_error_pct({"ue": (40.0, 10.0)}, {"ue": (40.0, 20.0)})
    assert found["error_pct"] == pytest.approx(50.0)
    assert found["figure"] == "margin"
    assert found["height_pct"] == 0.0


def test_model_error_of_a_wrong_sign_margin():
    found = model_error_pct({"le": (50.0, -5.0)}, {"le": (50.0, 5.0)})
    assert found["margin_pct"] == pytest.approx(40.0)


@pytest.mark.parametrize("order", [("ue", "uo"), ("uo", "ue")])
def test_model_error_picks_the_worst_slicer_in_either_order(order):
    model = {order[0]: (90.0, 30.0), order[1]: (60.0, 30.0)}
    transistor = {order[0]: (100.0, 30.0), order[1]: (100.0, 30.0)}
    found = model_error_pct(model, transistor)
    assert found["slicer"] == order[1]
    assert found["error_pct"] == pytest.approx(40.0)


@pytest.mark.parametrize("model, transistor", [
    ({"ue": (80.0, 30.0)}, {"le": (80.0, 30.0)}),
    ({}, {}),
    ({"ue": (80.0,)}, {"ue": (80.0, 30.0)}),
    ({"ue": (80.0, float("nan"))}, {"ue": (80.0, 30.0)}),
    ({"ue": (80.0, 30.0)}, {"ue": (0.0, -3.0)}),
])
def test_model_error_refuses_bad_figures(model, transistor):
    with pytest.raises(ValueError):
        model_error_pct(model, transistor)
