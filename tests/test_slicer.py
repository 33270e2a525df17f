"""Slicer bench trip search"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import slicer  # noqa: E402


def bench_with_trips(trips):
    """A bench whose instances decide 1 above a known trip point."""
    bench = object.__new__(slicer.Bench)
    bench.samples = [("s", "d")] * len(trips)
    bench.decide = lambda codes, inputs, title: [x > t for x, t in zip(inputs, trips)]
    return bench


def test_trip_found_inside_window():
    print("slicer: trip points at 0.3 and 0.5 of the window")
    bench = bench_with_trips([0.3030, 0.3050])
    trips, width = bench.trip([10, 20], [0.300, 0.300], [0.310, 0.310])
    assert trips[0] == pytest.approx(0.3030, abs=0.4e-3)
    assert trips[1] == pytest.approx(0.3050, abs=0.4e-3)
    assert max(width) == pytest.approx(0.010 / 2 ** slicer.RESIDUAL_STEPS)


def test_trip_in_last_interval_of_window():
    print("slicer: a trip point in the top bisection interval is inside the window")
    bench = bench_with_trips([0.3099, 0.3001])
    trips, _ = bench.trip([10, 20], [0.300, 0.300], [0.310, 0.310])
    assert trips[0] == pytest.approx(0.3099, abs=0.4e-3)
    assert trips[1] == pytest.approx(0.3001, abs=0.4e-3)


@pytest.mark.parametrize("trips", [[0.3110, 0.3050], [0.3050, 0.2990]])
def test_trip_outside_window_fails(trips):
    print(f"slicer: trip points {trips} against a 0.300..0.310 V window")
    bench = bench_with_trips(trips)
    with pytest.raises(RuntimeError, match="outside"):
        bench.trip([10, 20], [0.300, 0.300], [0.310, 0.310])


def test_trip_with_inverted_decision_fails():
    print("slicer: an instance that decides 1 below its trip point")
    bench = object.__new__(slicer.Bench)
    bench.samples = [("s", "d")]
    bench.decide = lambda codes, inputs, title: [x < 0.305 for x in inputs]
    with pytest.raises(RuntimeError, match="outside"):
        bench.trip([10], [0.300], [0.310])
