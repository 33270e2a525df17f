"""Lane figure tests: energy per bit and the slicers' instant eyes"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from meas import compare, eye, supply  # noqa: E402
from meas.pam3 import bits_to_symbols  # noqa: E402
from meas.prbs import SEEDS, prbs15  # noqa: E402

VDD = 0.7
UI = lane.UI
CORNER = SimpleNamespace(vdd=VDD)


# energy per bit

def test_constant_current_at_24_gbps():
    # 10 mA from 0.7 V is 7 mW, so 0.2917 pJ a bit at 24 Gb/s
    t = np.linspace(0, 10e-9, 101)
    data = {"i(vtx)": (t, np.full_like(t, -10e-3))}
    assert lane.energy(CORNER, data, "i(vtx)", 1e-9, 5e-9) == pytest.approx(0.7 * 10e-3 / 24e9 * 1e12, rel=1e-9)


def test_current_into_the_supply_gives_negative_energy():
    t = np.linspace(0, 10e-9, 101)
    data = {"i(vrx)": (t, np.full_like(t, 4e-3))}
    assert lane.energy(CORNER, data, "i(vrx)", 1e-9, 5e-9) == pytest.approx(-0.7 * 4e-3 / 24e9 * 1e12, rel=1e-9)


def test_window_ends_between_time_points():
    # a current of -(2 mA + 4 mA/ns t) has a mean of 12 mA over 1.3..3.7 ns
    t = np.array([0, 0.5, 1.1, 2.0, 3.1, 4.0, 5.0]) * 1e-9
    i = -(2e-3 + 4e-3 * t / 1e-9)
    assert supply.energy_per_bit(t, i, VDD, 1.3e-9, 3.7e-9, 24e9) == pytest.approx(0.7 * 12e-3 / 24e9, rel=1e-9)


def test_only_the_window_counts():
    # 20 mA outside the window, 5 mA inside it
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t >= 2e-9) & (t <= 6e-9), -5e-3, -20e-3)
    result = supply.energy_per_bit(t, i, VDD, 2e-9, 6e-9, 24e9)
    assert result == pytest.approx(0.7 * 5e-3 / 24e9, rel=0.01)


@pytest.mark.parametrize("window", [(5e-9, 1e-9), (2e-9, 2e-9), (-1e-9, 5e-9), (1e-9, 11e-9)])
def test_empty_or_outside_window_fails(window):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="window"):
        supply.energy_per_bit(t, np.full_like(t, -1e-3), VDD, *window, 24e9)


def test_garbled_current_fails():
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -1e-3)
    i[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        supply.energy_per_bit(t, i, VDD, 1e-9, 5e-9, 24e9)
    with pytest.raises(ValueError, match="equal"):
        supply.energy_per_bit(t, i[:-1], VDD, 1e-9, 5e-9, 24e9)
    with pytest.raises(ValueError, match="not increasing"):
        supply.energy_per_bit(t[::-1], np.full_like(t, -1e-3), VDD, 1e-9, 5e-9, 24e9)
    with pytest.raises(ValueError, match="positive"):
        supply.energy_per_bit(t, np.full_like(t, -1e-3), 0.0, 1e-9, 5e-9, 24e9)


def test_missing_supply_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(KeyError):
        lane.energy(CORNER, {"i(vtx)": (t, -np.ones_like(t))}, "i(vterm)", 1e-9, 5e-9)


# instant eyes: even symbols on ck, odd ones on ckb

APERTURE = 7e-12
T0 = 41.3e-12
STEP = 0.25e-12
EVEN_LEVELS = {1: 0.70, 0: 0.50, -1: 0.35}
ODD_SHIFT = 0.020
# DAC outputs and offsets: each trip point is centred in its own phase's eye, so the other
# phase's symbols would leave it 20 mV off centre
DAC = {"ue": 0.59, "le": 0.430, "uo": 0.62, "lo": 0.440}
OFFSETS = {"ue": 0.010, "le": -0.005, "uo": 0.0, "lo": 0.005}
HEIGHT = {"ue": 200.0, "le": 150.0, "uo": 200.0, "lo": 150.0}
MARGIN = {"ue": 100.0, "le": 75.0, "uo": 100.0, "lo": 75.0}


def symbols(count=400):
    return bits_to_symbols(prbs15(SEEDS["victim"], 3 * count // 2))[:count]


def amp_out(window):
    """Half-cosine moves between symbol centres; odd symbols sit 20 mV above even ones."""
    levels = np.array([EVEN_LEVELS[s] + (ODD_SHIFT if k % 2 else 0.0) for k, s in enumerate(window)])
    centres = T0 + (np.arange(len(window)) + 0.5) * UI
    t = np.arange(0.0, T0 + (len(window) + 1) * UI, STEP)
    index = np.clip(np.searchsorted(centres, t, side="right") - 1, 0, len(window) - 2)
    x = np.clip((t - centres[index]) / UI, 0.0, 1.0)
    x[t < centres[0]] = 0.0
    weight = (1 - np.cos(np.pi * x)) / 2
    return t, levels[index] + (levels[index + 1] - levels[index]) * weight


def clock(t, first_rise, edge=10e-12):
    """Clock of period 2 UI that rises through vdd/2 at first_rise + 2k UI."""
    phase = np.mod(t - first_rise + edge / 2, 2 * UI)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - UI) / edge, 0, 1)
    return VDD * (rising - falling)


def lane_data(window):
    t, v = amp_out(window)
    data = {"v(xrx.amp_out)": (t, v),
            "v(xrx.ck)": (t, clock(t, T0 + 0.5 * UI - APERTURE)),
            "v(xrx.ckb)": (t, clock(t, T0 + 1.5 * UI - APERTURE))}
    for slicer, level in DAC.items():
        data[f"v(xrx.thr_{slicer})"] = (t, np.full_like(t, level))
    return data


def trips(offsets):
    """Trip tables that hold each slicer's offset flat over every threshold."""
    return {slicer: ([0.0, 1.0], [offset, offset]) for slicer, offset in offsets.items()}


def delays(delay):
    return {slicer: delay for slicer in DAC}


def one_run(data, window):
    return [{"data": data, "window": window, "t_from": T0}]


def test_instant_eyes_known_answer():
    window = symbols()
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(OFFSETS), delays(APERTURE))
    assert list(found) == ["ue", "le", "uo", "lo"]
    for slicer in found:
        assert found[slicer]["height_mv"] == pytest.approx(HEIGHT[slicer], abs=0.5), slicer
        assert found[slicer]["margin_mv"] == pytest.approx(MARGIN[slicer], abs=0.5), slicer


def test_instant_eyes_over_two_decks_match_one():
    window = symbols()
    data = lane_data(window)
    whole = lane.instant_eyes(CORNER, one_run(data, window), trips(OFFSETS), delays(APERTURE))
    half = len(window) // 2
    runs = [{"data": data, "window": window[:half], "t_from": T0},
            {"data": data, "window": window[half:], "t_from": T0 + half * UI}]
    split = lane.instant_eyes(CORNER, runs, trips(OFFSETS), delays(APERTURE))
    for slicer in whole:
        assert split[slicer] == pytest.approx(whole[slicer]), slicer


def test_swapped_clocks_move_every_margin():
    window = symbols()
    data = lane_data(window)
    data["v(xrx.ck)"], data["v(xrx.ckb)"] = data["v(xrx.ckb)"], data["v(xrx.ck)"]
    found = lane.instant_eyes(CORNER, one_run(data, window), trips(OFFSETS), delays(APERTURE))
    for slicer in found:
        assert found[slicer]["margin_mv"] == pytest.approx(MARGIN[slicer] - 20.0, abs=0.5), slicer


def test_falling_clock_edges_are_not_instants():
    # an inverted ck rises where ck falls, which is where ckb rises
    window = symbols()
    data = lane_data(window)
    t, ck = data["v(xrx.ck)"]
    data["v(xrx.ck)"] = (t, VDD - ck)
    found = lane.instant_eyes(CORNER, one_run(data, window), trips(OFFSETS), delays(APERTURE))
    assert found["ue"]["margin_mv"] == pytest.approx(MARGIN["ue"] - 20.0, abs=0.5)
    assert found["uo"]["margin_mv"] == pytest.approx(MARGIN["uo"], abs=0.5)


@pytest.mark.parametrize("aperture", [0.0, -APERTURE, 2 * APERTURE])
def test_instants_follow_the_aperture(aperture):
    # the clocks are built for a 7 ps aperture, so any other one samples off the symbol centres
    window = symbols()
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(OFFSETS), delays(aperture))
    assert found["ue"]["margin_mv"] < MARGIN["ue"] - 2.0


def test_offsets_add_to_the_dac_output():
    window = symbols()
    swapped = {slicer: -offset for slicer, offset in OFFSETS.items()}
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(swapped), delays(APERTURE))
    assert found["ue"]["margin_mv"] == pytest.approx(MARGIN["ue"] - 20.0, abs=0.5)
    assert found["le"]["margin_mv"] == pytest.approx(MARGIN["le"] - 10.0, abs=0.5)
    assert found["lo"]["margin_mv"] == pytest.approx(MARGIN["lo"] - 10.0, abs=0.5)


@pytest.mark.parametrize("offset", [0.020, 0.000])
def test_margin_takes_the_nearer_side_in_either_order(offset):
    # ue's trip point 10 mV above or below the centre of its eye
    window = symbols()
    offsets = dict(OFFSETS, ue=offset)
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(offsets), delays(APERTURE))
    assert found["ue"]["margin_mv"] == pytest.approx(90.0, abs=0.5)
    assert found["ue"]["height_mv"] == pytest.approx(200.0, abs=0.5)


def test_each_slicer_reads_its_own_threshold():
    window = symbols()
    data = lane_data(window)
    data["v(xrx.thr_ue)"], data["v(xrx.thr_uo)"] = data["v(xrx.thr_uo)"], data["v(xrx.thr_ue)"]
    found = lane.instant_eyes(CORNER, one_run(data, window), trips(OFFSETS), delays(APERTURE))
    # ue trips at 0.62 + 0.010 V and uo at 0.59 V, each 30 mV off its own eye's centre
    assert found["ue"]["margin_mv"] == pytest.approx(MARGIN["ue"] - 30.0, abs=0.5)
    assert found["uo"]["margin_mv"] == pytest.approx(MARGIN["uo"] - 30.0, abs=0.5)


def test_clock_that_never_rises_fails():
    window = symbols()
    data = lane_data(window)
    t, _ = data["v(xrx.ckb)"]
    data["v(xrx.ckb)"] = (t, np.zeros_like(t))
    with pytest.raises(ValueError, match="ckb never rises"):
        lane.instant_eyes(CORNER, one_run(data, window), trips(OFFSETS), delays(APERTURE))


def test_missing_clock_or_offset_fails():
    window = symbols()
    data = lane_data(window)
    clocks = {"ck": data["v(xrx.ck)"]}
    thresholds = {slicer: data[f"v(xrx.thr_{slicer})"] for slicer in DAC}
    with pytest.raises(ValueError, match="uo lacks its clock ckb"):
        eye.slicer_eyes(data["v(xrx.amp_out)"], clocks, thresholds, trips(OFFSETS), window, UI, T0, delays(APERTURE),
                        VDD)
    offsets = {slicer: OFFSETS[slicer] for slicer in ("ue", "le", "uo")}
    with pytest.raises(ValueError, match="lo lacks"):
        lane.instant_eyes(CORNER, one_run(data, window), trips(offsets), delays(APERTURE))


def test_garbled_amplifier_output_fails():
    window = symbols()
    data = lane_data(window)
    t, v = data["v(xrx.amp_out)"]
    v = v.copy()
    v[500] = np.nan
    data["v(xrx.amp_out)"] = (t, v)
    with pytest.raises(ValueError, match="NaN"):
        lane.instant_eyes(CORNER, one_run(data, window), trips(OFFSETS), delays(APERTURE))


def test_each_slicer_decides_at_its_own_delay():
    # half a UI late, ue decides on a transition while le keeps its centre
    window = symbols()
    late = dict(delays(APERTURE), ue=APERTURE + 0.49 * UI)
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(OFFSETS), late)
    assert found["ue"]["margin_mv"] < 0
    assert found["le"]["margin_mv"] == pytest.approx(MARGIN["le"], abs=0.5)


def test_offset_is_interpolated_at_the_threshold():
    # ue's DAC sits at 0.59 V, halfway between two thresholds whose offsets are 0 and 20 mV
    window = symbols()
    table = dict(trips(OFFSETS), ue=([0.55, 0.63], [0.0, 0.020]))
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), table, delays(APERTURE))
    assert found["ue"]["margin_mv"] == pytest.approx(MARGIN["ue"], abs=0.5)
    reverse = dict(trips(OFFSETS), ue=([0.55, 0.63], [0.020, 0.0]))
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), reverse, delays(APERTURE))
    assert found["ue"]["margin_mv"] == pytest.approx(MARGIN["ue"], abs=0.5)
    shifted = dict(trips(OFFSETS), ue=([0.55, 0.63], [0.020, 0.040]))
    found = lane.instant_eyes(CORNER, one_run(lane_data(window), window), shifted, delays(APERTURE))
    assert found["ue"]["margin_mv"] == pytest.approx(MARGIN["ue"] - 20.0, abs=0.5)


def test_trip_table_must_rise():
    window = symbols()
    table = dict(trips(OFFSETS), ue=([0.63, 0.55], [0.0, 0.020]))
    with pytest.raises(ValueError, match="must rise"):
        lane.instant_eyes(CORNER, one_run(lane_data(window), window), table, delays(APERTURE))


def test_a_transistor_trip_point_moved_10_mv_moves_the_model_error():
    window = symbols()
    base = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(OFFSETS), delays(APERTURE))
    moved = lane.instant_eyes(CORNER, one_run(lane_data(window), window), trips(dict(OFFSETS, lo=OFFSETS["lo"] + 0.010)),
                              delays(APERTURE))
    model = {slicer: (found["height_mv"], found["margin_mv"]) for slicer, found in base.items()}
    assert compare.model_error_pct(model, model)["error_pct"] == pytest.approx(0.0)
    found = compare.model_error_pct(model, {slicer: (f["height_mv"], f["margin_mv"]) for slicer, f in moved.items()})
    assert (found["slicer"], found["figure"]) == ("lo", "margin")
    assert found["error_pct"] == pytest.approx(100 * 10.0 / (HEIGHT["lo"] / 2), abs=1.0)
