"""Slicer offset bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import slicer  # noqa: E402

CASES = ROOT / "tests" / "cases"


def slicers_tripping_at(toggles):
    """decide() of slicers that decide ones at every code up to their toggle code."""
    seen = []

    def decide(codes):
        seen.append(list(codes))
        return [code <= toggle for code, toggle in zip(codes, toggles)]
    return decide, seen


# zero trim

def test_zero_trim_finds_toggle_codes():
    print("slicer: zero trim on slicers with known toggle codes")
    toggles = [37, 90, 64, 63, 1, 126, 100, 17]
    decide, seen = slicers_tripping_at(toggles)
    assert slicer.zero_trim(decide, len(toggles)) == toggles
    assert len(seen) == slicer.BITS
    assert seen[0] == [64] * len(toggles)


def test_zero_trim_order_of_slicers_does_not_matter():
    print("slicer: zero trim with the slicers in reverse order")
    toggles = [126, 2, 45, 81]
    decide, _ = slicers_tripping_at(toggles[::-1])
    assert slicer.zero_trim(decide, len(toggles)) == toggles[::-1]


def test_zero_trim_runs_to_the_ends():
    print("slicer: a slicer that always decides 1 ends at 127, one that never does at 0")
    assert slicer.zero_trim(lambda codes: [True, False], 2) == [127, 0]


def test_zero_trim_follows_the_logic_steps():
    print("slicer: the trial codes of the logic's bisection toward toggle 37")
    decide, seen = slicers_tripping_at([37])
    slicer.zero_trim(decide, 1)
    assert [row[0] for row in seen] == [64, 32, 48, 40, 36, 38, 37]


def test_zero_trim_wrong_count_fails():
    print("slicer: decide() returning too few decisions")
    with pytest.raises(slicer.SlicerError, match="decisions"):
        slicer.zero_trim(lambda codes: [True], 2)


# decisions

def test_majority_counts_undecided_as_no_one():
    print("slicer: majority of three with undecided reads")
    rows = [[True, True, False], [True, None, False], [None, None, True], [False, False, False], [True, True, None]]
    assert slicer.majority(rows) == [True, False, False, False, True]


@pytest.mark.parametrize("rows", [[[True, False]], [[True, False, True], [True]], [[1.0, True, False]], []])
def test_majority_bad_rows_fail(rows):
    print(f"slicer: majority of {rows}")
    with pytest.raises(slicer.SlicerError):
        slicer.majority(rows)


def test_read_decisions_from_a_known_wave():
    print("slicer: reads of q at 0, 0.7 V and between the rails")
    t = np.linspace(0, 300e-12, 301)
    q = np.where(t < 100e-12, 0.0, np.where(t < 200e-12, 0.7, 0.35))
    assert slicer.read_decisions(t, q, [50e-12, 150e-12, 250e-12], 0.7) == [False, True, None]


def test_read_decisions_outside_wave_fails():
    print("slicer: a read after the end of the wave")
    t = np.linspace(0, 100e-12, 11)
    with pytest.raises(ValueError):
        slicer.read_decisions(t, np.zeros_like(t), [150e-12], 0.7)


# trip points

def ramp_item(trip, undecided=()):
    levels = np.linspace(0.310, 0.330, 20)
    ones = [bool(x > trip) for x in levels]
    for index in undecided:
        ones[index] = None
    return {"level": levels, "ones": ones, "threshold": np.full(20, 0.300)}


def test_trips_from_ramps():
    print("slicer: trips at 317.3 and 322.1 mV on a 20-step ramp")
    result = slicer.trips({0: ramp_item(0.3173), 3: ramp_item(0.3221)}, 0.010, 20)
    assert result[0][0] == pytest.approx(0.3173, abs=0.6e-3)
    assert result[3][0] == pytest.approx(0.3221, abs=0.6e-3)
    assert result[0][2] == pytest.approx(0.300)
    assert result[0][1] < 1.1e-3


def test_trips_leave_out_an_undecided_read():
    print("slicer: one read at the trip undecided")
    result = slicer.trips({0: ramp_item(0.3173, undecided=[7])}, 0.010, 20)
    assert result[0][0] == pytest.approx(0.3173, abs=1.1e-3)


def test_trips_with_many_undecided_fail():
    print("slicer: three undecided reads")
    with pytest.raises(slicer.SlicerError, match="undecided"):
        slicer.trips({0: ramp_item(0.3173, undecided=[6, 7, 8])}, 0.010, 20)


def test_trips_outside_ramp_fail():
    print("slicer: a trip above the ramp")
    with pytest.raises(slicer.SlicerError, match="every decision"):
        slicer.trips({0: ramp_item(0.340)}, 0.010, 20)


def test_trips_inverted_decisions_fail():
    print("slicer: a slicer that decides 1 below its trip")
    item = ramp_item(0.320)
    item["ones"] = [not x for x in item["ones"]]
    with pytest.raises(slicer.SlicerError):
        slicer.trips({0: item}, 0.010, 20)


# figures

def test_dac_table_known_line():
    print("slicer: DAC of 3.2 mV steps from 130 mV")
    step, low, high = slicer.dac_table([0.130, 0.130 + 64 * 3.2e-3, 0.130 + 127 * 3.2e-3])
    assert step == pytest.approx(3.2e-3)
    assert (low, high) == pytest.approx((0.130, 0.130 + 127 * 3.2e-3))


@pytest.mark.parametrize("outputs", [[0.5, 0.33, 0.13], [0.13, 0.36, 0.53], [0.13, float("nan"), 0.53], [0.13, 0.33]])
def test_dac_table_bad_fails(outputs):
    print(f"slicer: DAC outputs {outputs}")
    with pytest.raises(slicer.SlicerError):
        slicer.dac_table(outputs)


def test_outer_levels_worst_over_codes():
    print("slicer: outer edges from two boost codes, in both orders")
    first = {0: (0.170, 0.320, 0.480), 1: (0.160, 0.321, 0.470)}
    second = {1: first[1], 0: first[0]}
    for levels in (first, second):
        upper, lower, middle = slicer.outer_levels(levels)
        assert upper == pytest.approx(0.160)
        assert lower == pytest.approx(0.161)
        assert middle == pytest.approx(0.3205)


def test_outer_levels_swapped_fail():
    print("slicer: levels that do not rise")
    with pytest.raises(slicer.SlicerError, match="rise"):
        slicer.outer_levels({0: (0.480, 0.320, 0.170)})


def test_reach_margin_known():
    print("slicer: reach 200 and 195 mV against a 158 mV edge and 3 x 10 mV")
    for reach in ([0.200, 0.195], [0.195, 0.200]):
        assert slicer.reach_margin(reach, 0.158, 0.010) == pytest.approx(0.007)


@pytest.mark.parametrize("reach, edge, sigma", [([], 0.15, 0.01), ([0.2], -0.15, 0.01), ([0.2], 0.15, float("nan")),
                                                ([float("nan")], 0.15, 0.01)])
def test_reach_margin_bad_fails(reach, edge, sigma):
    print(f"slicer: reach {reach}, edge {edge}, sigma {sigma}")
    with pytest.raises(slicer.SlicerError):
        slicer.reach_margin(reach, edge, sigma)


def test_offsets_summary_known():
    print("slicer: worst residual and raw offsets of either sign, in both orders")
    residual = [-0.0031, 0.0004, -0.0012]
    raw = [0.010, -0.030, 0.020]
    summary = slicer.offsets_summary(residual, raw)
    assert summary["offset_trim"] == pytest.approx(0.0031)
    assert summary["offset_trim_signed"] == pytest.approx(-0.0031)
    assert summary["raw_worst"] == pytest.approx(-0.030)
    assert summary["raw_sigma"] == pytest.approx(np.std(raw, ddof=1))
    reverse = slicer.offsets_summary(residual[::-1], raw[::-1])
    assert reverse["offset_trim"] == pytest.approx(0.0031)
    assert reverse["raw_worst"] == pytest.approx(-0.030)


def test_offsets_summary_sigma_of_two():
    print("slicer: raw offsets of +-10 mV have a sample sigma of 14.1 mV")
    assert slicer.offsets_summary([0.0, 0.0], [0.010, -0.010])["raw_sigma"] == pytest.approx(0.01 * np.sqrt(2))


@pytest.mark.parametrize("residual, raw", [([0.001], [0.01]), ([0.001, float("nan")], [0.01, 0.02]),
                                           ([0.001, 0.002], [0.01, 0.02, 0.03])])
def test_offsets_summary_bad_fails(residual, raw):
    print(f"slicer: offsets {residual} and {raw}")
    with pytest.raises(slicer.SlicerError):
        slicer.offsets_summary(residual, raw)


# logs

def test_parse_tables_good():
    print("slicer: DAC tables of two draws")
    outputs, vbias = slicer.parse_tables((CASES / "slicer_tables_good.log").read_text(), 2)
    assert outputs[1] == pytest.approx([0.1352, 0.3371, 0.5375])
    assert vbias == pytest.approx(0.335)


@pytest.mark.parametrize("name, count", [("slicer_tables_garbled.log", 2), ("slicer_tables_missing.log", 2),
                                         ("slicer_tables_good.log", 3)])
def test_parse_tables_bad_fails(name, count):
    print(f"slicer: DAC tables from {name} for {count} draws")
    with pytest.raises(slicer.SlicerError):
        slicer.parse_tables((CASES / name).read_text(), count)


def test_parse_tables_twice_fails():
    print("slicer: a table code printed twice")
    text = (CASES / "slicer_tables_good.log").read_text()
    with pytest.raises(slicer.SlicerError, match="twice"):
        slicer.parse_tables(text + "table 0 0.1 0.1 0.3\n", 2)


def test_parse_levels_good():
    print("slicer: amplifier levels at eight boost codes")
    levels = slicer.parse_levels((CASES / "slicer_levels_good.log").read_text())
    assert levels[7] == pytest.approx((0.163, 0.320, 0.484))
    upper, lower, _ = slicer.outer_levels(levels)
    assert (upper, lower) == pytest.approx((0.164, 0.157))


def test_parse_levels_missing_fails():
    print("slicer: a level missing at boost code 5")
    with pytest.raises(slicer.SlicerError, match="every boost code"):
        slicer.parse_levels((CASES / "slicer_levels_missing.log").read_text())


# decks

def test_clock_edge_unknown_corner_fails():
    print("slicer: no clock edge at corner no_corner")
    with pytest.raises(slicer.SlicerError, match="no_corner"):
        slicer.clock_edge("no_corner")


def test_deck_sets_cover_every_draw_once():
    print("slicer: deck sets of the sixteen draws")
    sets = slicer.deck_sets()
    assert sorted(k for draws in sets for k in draws) == list(range(len(slicer.SEEDS)))
    assert all(len(draws) <= slicer.GROUP * slicer.GROUPS_PER_DECK for draws in sets)


def test_seeds_are_named_and_enough():
    print("slicer: at least 16 distinct seed names")
    assert len(set(slicer.SEEDS)) == len(slicer.SEEDS) >= 16
    assert slicer.SIGMA_ONE_FIN == pytest.approx(0.025)


def test_drawn_cells_carry_every_device(tmp_path):
    print("slicer: drawn slicer and DAC copies of a minimal netlist")
    netlist = "\n".join([
        ".subckt rx_term dq en vdd vss", "R1 dq vdd 40", ".ends rx_term",
        ".subckt eq_amp in out vbias b0 b1 b2 vdd vss", "Nx out in vss vss nmos_lvt l=20n nfin=4", ".ends eq_amp",
        ".subckt trim_dac d0 d1 d2 d3 d4 d5 d6 ref out vdd vss", "Na out ref vss vss nmos_lvt l=20n nfin=4",
        ".ends trim_dac",
        ".subckt slicer inp inn clk q qb vdd vss", "Nb q inp vss vss nmos_lvt l=20n nfin=1",
        "Nc qb inn vss vss nmos_lvt l=20n nfin=16", ".ends slicer"])
    text = slicer.drawn_cells(netlist, seeds=["slicer_sample_00", "slicer_sample_01"])
    assert text.count("delvtrand=") == 2 * 3
    assert ".subckt slicer_slicer_sample_01 " in text and ".subckt trim_dac_slicer_sample_00 " in text
    with pytest.raises(slicer.SlicerError, match="eq_amp"):
        slicer.drawn_cells(netlist.replace("eq_amp", "other_amp"), seeds=["slicer_sample_00"])


# ramps

def transfer_with_flat_ends():
    source = np.linspace(0.0, 1.0, 101)
    return source, np.clip(0.1 + 0.9 * (source - 0.5) + 0.3, 0.105, 0.569)


def test_output_range_of_a_clipped_transfer():
    print("slicer: rising run of a transfer clipped at 105 and 569 mV")
    lowest, highest = slicer.output_range(transfer_with_flat_ends())
    assert (lowest, highest) == pytest.approx((0.105, 0.569), abs=1e-3)


def test_output_range_falling_fails():
    print("slicer: a falling transfer")
    source, out = transfer_with_flat_ends()
    with pytest.raises(slicer.SlicerError, match="rise"):
        slicer.output_range((source, out[::-1]))


def test_ramp_stops_at_the_range():
    print("slicer: a ramp about 173 mV +- 75 mV stops 2 mV above 105 mV")
    transfer = transfer_with_flat_ends()
    points = slicer.ramp_points(transfer, 0.173, 0.075, 30)
    low, high = np.interp([points[1][1], points[2][1]], *transfer)
    assert low == pytest.approx(0.107, abs=1e-4)
    assert high == pytest.approx(0.248, abs=1e-4)
    assert points[2][0] - points[1][0] == pytest.approx(30 * slicer.PERIOD)


def test_ramp_mostly_outside_range_fails():
    print("slicer: a ramp about 100 mV +- 20 mV")
    with pytest.raises(slicer.SlicerError, match="too little"):
        slicer.ramp_points(transfer_with_flat_ends(), 0.100, 0.020, 20)


def test_outer_levels_against_a_reference():
    print("slicer: outer edges against vbias 335 mV instead of the middle")
    levels = {0: (0.170, 0.320, 0.480), 1: (0.160, 0.321, 0.470)}
    upper, lower, _ = slicer.outer_levels(levels, 0.335)
    assert (upper, lower) == pytest.approx((0.145, 0.175))


def test_outer_offset_known():
    print("slicer: level 480 mV against a 500 mV threshold with 3.2 mV steps")
    found = {"level": [0.4801, 0.4799], "threshold": [0.5002, 0.4998]}
    assert slicer.outer_offset(found, 3.2e-3) == pytest.approx(-0.0216)
    found = {"level": [0.5002, 0.4998], "threshold": [0.4801, 0.4799]}
    assert slicer.outer_offset(found, 3.2e-3) == pytest.approx(0.0184)


@pytest.mark.parametrize("found, step", [({"level": [], "threshold": []}, 3e-3),
                                         ({"level": [0.48], "threshold": [0.5, 0.5]}, 3e-3),
                                         ({"level": [float("nan")], "threshold": [0.5]}, 3e-3),
                                         ({"level": [0.48], "threshold": [0.5]}, -3e-3)])
def test_outer_offset_bad_fails(found, step):
    print(f"slicer: outer offset from {found} and step {step}")
    with pytest.raises(slicer.SlicerError):
        slicer.outer_offset(found, step)


def test_read_decisions_garbled_wave_fails():
    print("slicer: q with a value that is not a number")
    t = np.linspace(0, 100e-12, 11)
    q = np.zeros_like(t)
    q[4] = np.nan
    with pytest.raises(slicer.SlicerError, match="finite"):
        slicer.read_decisions(t, q, [50e-12], 0.7)
