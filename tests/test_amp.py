"""Amplifier bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import amp  # noqa: E402

VDD = 0.7
MIDDLE = 0.75 * VDD
STEP = VDD / 4


def sweep(function, half=0.3, points=1201):
    pad = np.linspace(MIDDLE - half, MIDDLE + half, points)
    return pad, function(pad - MIDDLE)


def one_pole_zero(frequency, zero=None, poles=()):
    s = 2j * np.pi * frequency
    h = np.ones_like(s)
    if zero:
        h = h * (1 + s / (2 * np.pi * zero))
    for pole in poles:
        h = h / (1 + s / (2 * np.pi * pole))
    return 20 * np.log10(np.abs(h))


# levels and compression

def test_linear_transfer_has_no_compression():
    pad, out = sweep(lambda x: 0.33 + 0.7 * x)
    result = amp.levels(pad, out, MIDDLE, STEP)
    assert result["gain"] == pytest.approx(0.7, rel=1e-6)
    assert result["middle"] == pytest.approx(0.33, abs=1e-9)
    assert result["compression_upper"] == pytest.approx(0, abs=1e-6)
    assert result["compression_lower"] == pytest.approx(0, abs=1e-6)
    assert result["upper"] == pytest.approx(0.7 * STEP, rel=1e-6)
    assert result["lower"] == pytest.approx(-0.7 * STEP, rel=1e-6)


def test_cubic_compression_is_ten_percent_on_both_levels():
    # out = x - b x^3 compresses both levels by b * step^2
    b = 0.10 / STEP ** 2
    pad, out = sweep(lambda x: 0.33 + x - b * x ** 3)
    result = amp.levels(pad, out, MIDDLE, STEP)
    assert result["compression_upper"] == pytest.approx(0.10, abs=0.002)
    assert result["compression_lower"] == pytest.approx(0.10, abs=0.002)


def test_inverting_transfer_gives_the_same_compression():
    b = 0.10 / STEP ** 2
    pad, out = sweep(lambda x: 0.33 - (x - b * x ** 3))
    result = amp.levels(pad, out, MIDDLE, STEP)
    assert result["gain"] < 0
    assert result["compression_upper"] == pytest.approx(0.10, abs=0.002)
    assert result["compression_lower"] == pytest.approx(0.10, abs=0.002)


def test_square_term_expands_the_upper_level_and_compresses_the_lower():
    # out = x + c x^2: the upper level is 4% long, the lower 4% short
    c = 0.04 / STEP
    pad, out = sweep(lambda x: 0.33 + x + c * x ** 2)
    result = amp.levels(pad, out, MIDDLE, STEP)
    assert result["compression_upper"] == pytest.approx(-0.04, abs=0.001)
    assert result["compression_lower"] == pytest.approx(0.04, abs=0.001)


@pytest.mark.parametrize("upper, lower, worst", [
    (0.03, -0.05, -0.05), (-0.05, 0.03, -0.05), (0.04, 0.02, 0.04), (0.02, 0.04, 0.04)])
def test_worst_compression_takes_the_larger_magnitude_in_either_order(upper, lower, worst):
    assert amp.worst_compression({"compression_upper": upper, "compression_lower": lower}) == worst


def test_sweep_that_misses_an_outer_level_fails():
    pad, out = sweep(lambda x: 0.33 + x, half=0.1)
    with pytest.raises(ValueError, match="does not reach"):
        amp.levels(pad, out, MIDDLE, STEP)


def test_falling_pad_fails():
    pad, out = sweep(lambda x: 0.33 + x)
    with pytest.raises(ValueError, match="does not rise"):
        amp.levels(pad[::-1], out[::-1], MIDDLE, STEP)


def test_nan_in_transfer_fails():
    pad, out = sweep(lambda x: 0.33 + x)
    out[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        amp.levels(pad, out, MIDDLE, STEP)


def test_flat_transfer_fails():
    pad, out = sweep(lambda x: 0.33 + 0 * x)
    with pytest.raises(ValueError, match="zero"):
        amp.levels(pad, out, MIDDLE, STEP)


# ac response

FREQUENCY = np.logspace(6, 11, 301)


def test_one_pole_bandwidth_and_flat_peaking():
    gain = one_pole_zero(FREQUENCY, poles=[10e9]) - 3.0
    result = amp.response(FREQUENCY, gain)
    assert result["dc_db"] == pytest.approx(-3.0, abs=1e-3)
    assert result["bandwidth_hz"] == pytest.approx(9.976e9, rel=0.01)
    assert result["peaking_db"] == pytest.approx(-10 * np.log10(1 + 0.64), abs=0.02)
    assert result["peak_hz"] == FREQUENCY[0]


def test_zero_below_two_poles_peaks_at_eight_gigahertz():
    # zero at 2 GHz, poles at 12, 14 and 20 GHz: about 8.8 dB at 8 GHz
    poles = [12e9, 14e9, 20e9]
    gain = one_pole_zero(FREQUENCY, zero=2e9, poles=poles)
    exact = one_pole_zero(np.array([8e9]), zero=2e9, poles=poles)[0]
    result = amp.response(FREQUENCY, gain)
    assert exact == pytest.approx(8.8, abs=0.2)
    assert result["peaking_db"] == pytest.approx(exact, abs=0.05)
    assert 5e9 < result["peak_hz"] < 12e9
    assert 25e9 < result["bandwidth_hz"] < 100e9


@pytest.mark.parametrize("dc", [-2.6, -0.4, 1.5])
def test_dc_gain_comes_from_the_low_end_with_its_sign(dc):
    # the amp_dc_gain row reads dc_db; a 9 dB peak near 8 GHz must not move it
    gain = one_pole_zero(FREQUENCY, zero=2e9, poles=[12e9, 14e9, 20e9]) + dc
    result = amp.response(FREQUENCY, gain)
    assert result["dc_db"] == pytest.approx(dc, abs=0.01)
    assert result["peak_db"] > 8


def test_response_that_never_rolls_off_fails():
    gain = one_pole_zero(FREQUENCY, zero=2e9, poles=[1e12])
    with pytest.raises(ValueError, match="never falls"):
        amp.response(FREQUENCY, gain)


def test_sweep_below_eight_gigahertz_fails():
    frequency = np.logspace(6, 9.5, 100)
    with pytest.raises(ValueError, match="outside"):
        amp.response(frequency, one_pole_zero(frequency, poles=[1e9]))


def test_sweep_without_a_low_frequency_start_fails():
    frequency = np.logspace(9, 11, 100)
    with pytest.raises(ValueError, match="DC value"):
        amp.response(frequency, one_pole_zero(frequency, poles=[10e9]))


def test_response_with_nan_fails():
    gain = one_pole_zero(FREQUENCY, poles=[10e9])
    gain[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        amp.response(FREQUENCY, gain)


# data files and cells

def test_read_good_table():
    scale, columns = amp.read_table(CASES / "amp_dc_good.txt", ["v(pad)", "V(OUT)", "supply"])
    assert scale.tolist() == [0.0, 1e-3, 2e-3]
    assert columns["v(pad)"].tolist() == [0.4, 0.4005, 0.401]
    assert columns["V(OUT)"].tolist() == [0.25, 0.252, 0.254]


@pytest.mark.parametrize("name, message", [
    ("amp_dc_empty.txt", "empty"), ("amp_dc_garbled.txt", "non-numeric"),
    ("amp_dc_truncated.txt", "columns"), ("amp_dc_nan.txt", "NaN"), ("amp_dc_missing.txt", "no data file")])
def test_bad_tables_fail(name, message):
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        amp.read_table(CASES / name, ["v(pad)", "v(out)"])


def test_missing_column_fails():
    with pytest.raises(ValueError, match="no column"):
        amp.read_table(CASES / "amp_dc_good.txt", ["v(pad)", "v(nosuch)"])


def test_only_transistor_cells_count():
    assert amp.transistor_cells(CASES / "amp_cells.spice") == {"eq_amp"}


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        amp.Corner()


# deck cells

class DeckCorner:
    def __init__(self, folder, cells):
        self.header = folder / "header.sp"
        self.netlist = folder / "netlist.sp"
        self.folder = folder
        self.name = "tt"
        self.vdd = VDD
        self.cells = set(cells)


def test_deck_with_every_cell_uses_them_all(tmp_path):
    text, _ = amp.deck(DeckCorner(tmp_path, amp.CELLS), 3, 0.35, "ac", evaluate=True)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    used = [words[-1] for words in lines if words[0].lower().startswith("x")]
    assert used.count("rx_term") == 1
    assert used.count("eq_amp") == 1
    assert used.count("slicer") == 4
    assert used.count("trim_dac") == 4
    assert not any(words[0].lower() in ("rterm", "cslicers") or words[0].lower().startswith("vthr")
                   for words in lines)


@pytest.mark.parametrize("missing", ["rx_term", "trim_dac", "slicer", "eq_amp"])
def test_deck_without_a_cell_names_it(tmp_path, missing):
    cells = [name for name in amp.CELLS if name != missing]
    with pytest.raises(ValueError, match=rf"no transistor {missing};"):
        amp.deck(DeckCorner(tmp_path, cells), 3, 0.35, "dc")


def test_deck_without_three_cells_names_them_all(tmp_path):
    # the case netlist holds one transistor cell, eq_amp
    cells = amp.transistor_cells(CASES / "amp_cells.spice")
    with pytest.raises(ValueError, match="no transistor rx_term, trim_dac, slicer;"):
        amp.deck(DeckCorner(tmp_path, cells), 0, 0.35, "ac")
