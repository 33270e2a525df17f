"""Margin scan plot: noise crossing and the noise items"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_margin_scan as scan  # noqa: E402


def test_crossing_chance_known_answers():
    print("one and two sigma of 1 mV noise leave 15.9% and 2.28%", file=sys.stderr)
    assert scan.crossing_chance(1.0, 1e-3) == pytest.approx(0.158655, rel=1e-4)
    assert scan.crossing_chance(2.0, 1e-3) == pytest.approx(0.0227501, rel=1e-4)
    assert scan.crossing_chance(2.0, 2e-3) == pytest.approx(0.158655, rel=1e-4)
    assert scan.crossing_chance(0.0, 1e-3) == 1.0
    assert scan.crossing_chance(-3.0, 1e-3) == 1.0
    assert scan.crossing_chance(40.0, 1e-3) == scan.FLOOR


def test_noise_items_are_read_and_must_be_there(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# title\nvdd 0.7\nnoise_rms 0.001\njitter_rms 3e-13\n")
    assert scan.noise_of(good) == (0.001, 3e-13)
    for text in ("vdd 0.7\nnoise_rms 0.001\n", "noise_rms 0\njitter_rms 3e-13\n", "noise_rms x\njitter_rms 1\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises((SystemExit, ValueError)):
            scan.noise_of(bad)
