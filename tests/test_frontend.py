"""In-situ front-end bench measurements"""

import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import frontend as fe  # noqa: E402
import lanelib as ll  # noqa: E402

VDD = 0.7
STEP = 0.1e-12


def say(text):
    print(f"test_frontend: {text}", flush=True)


def bump(t, centre, height, width=1.5e-12):
    return height * np.exp(-0.5 * ((t - centre) / width) ** 2)


def data_wave(t):
    """A data-like amp_out that the kick sits on."""
    return 0.35 + 0.1 * np.sin(2 * np.pi * t / 250e-12)


# Kick

def kick_case(bumps, edges, stop=1.2e-9):
    t = np.arange(0, stop, STEP)
    held = data_wave(t)
    clocked = held.copy()
    for centre, height in bumps:
        clocked += bump(t, centre, height)
    return (t, clocked), (t, held), np.asarray(edges)


def test_kick_known_answer():
    say("a -4 mV bump 3 ps after one edge among +2 mV bumps is the kick, with its sign, time and edge")
    edges = [200e-12, 262.5e-12, 325e-12, 387.5e-12]
    bumps = [(e + 3e-12, 0.002) for e in edges]
    bumps[2] = (edges[2] + 3e-12, -0.004)
    clocked, held, edges = kick_case(bumps, edges)
    value, at, edge = fe.kick(clocked, held, edges)
    assert value == pytest.approx(-0.004, abs=0.05e-3)
    assert at == pytest.approx(3e-12, abs=0.15e-12)
    assert edge == edges[2]


@pytest.mark.parametrize("order", ["big first", "big last"])
def test_kick_takes_the_worst_edge_in_either_order(order):
    say(f"the larger kick wins whichever edge carries it ({order})")
    edges = [200e-12, 262.5e-12, 325e-12]
    heights = [0.006, 0.002, 0.002] if order == "big first" else [0.002, 0.002, 0.006]
    clocked, held, edges = kick_case([(e + 2e-12, h) for e, h in zip(edges, heights)], edges)
    value, _, edge = fe.kick(clocked, held, edges)
    assert value == pytest.approx(0.006, abs=0.05e-3)
    assert edge == (edges[0] if order == "big first" else edges[-1])


def test_kick_window_is_5_ps_before_to_10_ps_after():
    say("bumps 8 ps after and 4 ps before count; 8 ps before and 14 ps after do not")
    edge = 300e-12
    inside = [(edge + 8e-12, 0.003), (edge - 4e-12, -0.002)]
    outside = [(edge - 8e-12, 0.010), (edge + 14e-12, -0.010)]
    clocked, held, edges = kick_case(inside + outside, [edge])
    value, at, _ = fe.kick(clocked, held, edges, step=0.05e-12)
    assert value == pytest.approx(0.003, abs=0.3e-3)
    assert at == pytest.approx(8e-12, abs=0.3e-12)


def test_kick_of_half_or_double_height_is_told_apart():
    say("a 2 mV and a 4 mV kick read as 2 and 4 mV")
    for height in (0.002, 0.004):
        clocked, held, edges = kick_case([(300e-12 + 1e-12, height)], [300e-12])
        assert fe.kick(clocked, held, edges)[0] == pytest.approx(height, rel=0.02)


@pytest.mark.parametrize("fault", ["nan", "short", "no edges", "edge outside", "backwards"])
def test_kick_refuses_bad_input(fault):
    say(f"the kick refuses a {fault} input")
    clocked, held, edges = kick_case([(300e-12, 0.002)], [300e-12])
    t, v = clocked
    if fault == "nan":
        v = v.copy()
        v[100] = np.nan
        clocked = (t, v)
    elif fault == "short":
        clocked = (t[:-1], v)
    elif fault == "no edges":
        edges = np.array([])
    elif fault == "edge outside":
        edges = np.array([t[-1] - 2e-12])
    else:
        clocked = (t[::-1], v)
    with pytest.raises(ValueError):
        fe.kick(clocked, held, edges)


@pytest.mark.parametrize("values", [[(0.003, 1e-12, 0.0), (-0.005, 2e-12, 1.0)],
                                    [(-0.005, 2e-12, 1.0), (0.003, 1e-12, 0.0)]])
def test_worst_kick_in_either_order(values):
    say("the worst of two kicks is the larger magnitude, negative here, in either order")
    assert fe.worst_kick(values)[0] == -0.005


def test_worst_kick_of_nothing_fails():
    say("no kick measured is an error, never a zero")
    with pytest.raises(ValueError):
        fe.worst_kick([])


# Decisions and trips

def test_decisions_read_the_rails_and_refuse_mid_rail():
    say("q at the rails reads as decisions; q at mid-rail is an error")
    t = np.array([0, 90e-12, 110e-12, 200e-12, 280e-12, 300e-12])
    q = np.array([0.0, 0.0, 0.7, 0.7, 0.7, 0.36])
    assert fe.decisions(t, q, [50e-12, 150e-12], VDD).tolist() == [False, True]
    with pytest.raises(ValueError, match="between the rails"):
        fe.decisions(t, q, [299e-12], VDD)


def test_trip_point_known_answer_in_any_order():
    say("a trip at 5.5 mV is found between 5 and 6 mV, however the levels were applied")
    levels = np.arange(1, 11) * 1e-3
    ones = levels > 5.5e-3
    for order in (np.arange(10), np.arange(10)[::-1], np.array([5, 0, 9, 2, 7, 4, 1, 8, 3, 6])):
        trip, low, high = fe.trip_point(levels[order], ones[order])
        assert (trip, low, high) == pytest.approx((5.5e-3, 5e-3, 6e-3))


def test_trip_point_of_twice_the_level_differs():
    say("trips at 3.5 and 7.5 mV read as 3.5 and 7.5 mV")
    levels = np.arange(1, 11) * 1e-3
    assert fe.trip_point(levels, levels > 3.5e-3)[0] == pytest.approx(3.5e-3)
    assert fe.trip_point(levels, levels > 7.5e-3)[0] == pytest.approx(7.5e-3)


def test_trip_point_with_a_flipped_decision_near_the_turn():
    say("one decision flipped 1.7 mV above the turn widens the bracket to cover it")
    levels = np.arange(1, 11) * 1e-3
    ones = levels > 4.5e-3
    ones[6] = False
    trip, low, high = fe.trip_point(levels, ones)
    assert (low, high) == pytest.approx((4e-3, 7e-3))
    assert trip == pytest.approx(5.5e-3)


@pytest.mark.parametrize("case", ["all ones", "all zeros", "inverted", "far flip", "nan", "short"])
def test_trip_point_refuses(case):
    say(f"no trip from {case} decisions")
    levels = np.arange(1, 11) * 1e-3
    ones = levels > 5.5e-3
    if case == "all ones":
        ones[:] = True
    elif case == "all zeros":
        ones[:] = False
    elif case == "inverted":
        ones = ~ones
    elif case == "far flip":
        ones[0] = True
    elif case == "nan":
        levels[3] = np.nan
    else:
        levels, ones = levels[:3], ones[:3]
    with pytest.raises(ValueError):
        fe.trip_point(levels, ones)


def test_decision_delay_known_answer_both_edges():
    say("a slicer that decides 2.3 ps after its clock, on rising and on falling steps")
    offsets = np.arange(-5, 11) * 1e-12
    rising = fe.decision_delay(offsets, offsets < 2.3e-12, rising=True)
    falling = fe.decision_delay(offsets, offsets > 2.3e-12, rising=False)
    for delay, low, high in (rising, falling):
        assert (low, high) == pytest.approx((2e-12, 3e-12))
        assert delay == pytest.approx(2.5e-12)


def test_decision_delay_with_the_edge_swapped_fails():
    say("rising-step decisions read as falling ones do not turn once")
    offsets = np.arange(-5, 11) * 1e-12
    with pytest.raises(ValueError):
        fe.decision_delay(offsets, offsets < 2.3e-12, rising=False)


def test_decision_delay_allows_no_stray_decision():
    say("a step seen after a later one was missed is an error")
    offsets = np.arange(-5, 11) * 1e-12
    ones = offsets < 2.3e-12
    ones[9] = True
    with pytest.raises(ValueError):
        fe.decision_delay(offsets, ones)


# Samples from waveforms, with an ideal slicer that decides at a known instant

def ideal_slicer(t, amp, edges, delay, trip, rising_edge=True):
    """q of a slicer that samples amp delay after each edge and holds the decision till the next."""
    q = np.zeros_like(t)
    for k, edge in enumerate(edges):
        decided = np.interp(edge + delay, t, amp) > trip
        after = t >= edge + 20e-12
        if k + 1 < len(edges):
            after &= t < edges[k + 1] + 20e-12
        q[after] = VDD if decided else 0.0
    return q


def square_steps(t, ck, ckb, sweep, trip, swing=0.05, edge=8e-12):
    """amp_out rising through trip sweep[m] after each ck crossing and falling sweep[m] after the next ckb one."""
    times, levels = [], [trip - swing]
    for m, offset in enumerate(sweep):
        times += [ck[m] + offset, ckb[m] + offset]
        levels += [trip + swing, trip - swing]
    v = np.full_like(t, levels[0])
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        v = np.where(t >= time - edge / 2, np.where(t >= time + edge / 2, after,
                                                    before + (after - before) * (t - time + edge / 2) / edge), v)
    return v


def clock_wave(t, first, vdd=VDD, edge=5e-12):
    """A clock whose rising mid-rail crossings fall at first + k * PERIOD, high for half the period."""
    phase = (t - first + edge / 2) % fe.PERIOD
    high = np.where(phase < fe.PERIOD / 2, phase / edge, 1 - (phase - fe.PERIOD / 2) / edge)
    return np.clip(high, 0, 1) * vdd * (t > first - fe.PERIOD / 2)


def test_sweep_samples_recover_a_known_delay_on_each_phase():
    say("ideal slicers deciding 3 ps after ck and 1 ps after ckb give those delays back")
    t = np.arange(0, 2.2e-9, 0.25e-12)
    ck_wave, ckb_wave = clock_wave(t, 200e-12), clock_wave(t, 262.5e-12)
    ck, ckb = fe.crossings(t, ck_wave, VDD / 2), fe.crossings(t, ckb_wave, VDD / 2)
    trip = 0.35
    sweep = np.arange(-6, 10, 1.5) * 1e-12
    amp = square_steps(t, ck, ckb, sweep, trip)
    data = {"v(amp_out)": (t, amp), "v(ck)": (t, ck_wave), "v(ckb)": (t, ckb_wave),
            "v(d_ue)": (t, ideal_slicer(t, amp, ck, 3e-12, trip)),
            "v(d_uo)": (t, ideal_slicer(t, amp, ckb, 1e-12, trip))}
    edges = {"ck": ck[:len(sweep)], "ckb": ckb[:len(sweep)]}
    found = {}
    for name in ("ue", "uo"):
        offsets, ones, rising = fe.sweep_samples(data, VDD, name, edges, trip)
        assert rising == (name == "ue")
        found[name] = fe.decision_delay(offsets, ones, rising)[0]
    assert found["ue"] == pytest.approx(3e-12, abs=0.8e-12)
    assert found["uo"] == pytest.approx(1e-12, abs=0.8e-12)


def test_staircase_samples_read_each_slicer_at_its_own_instants():
    say("a ramp read at the ck instants of ue and the ckb instants of uo gives each its own trip")
    t = np.arange(0, 1.6e-9, 0.25e-12)
    ck_wave, ckb_wave = clock_wave(t, 200e-12), clock_wave(t, 262.5e-12)
    ck, ckb = fe.crossings(t, ck_wave, VDD / 2), fe.crossings(t, ckb_wave, VDD / 2)
    amp = 0.340 + 0.020 * t / t[-1]
    data = {"v(amp_out)": (t, amp), "v(ck)": (t, ck_wave), "v(ckb)": (t, ckb_wave),
            "v(d_ue)": (t, ideal_slicer(t, amp, ck, 2e-12, 0.3465)),
            "v(d_uo)": (t, ideal_slicer(t, amp, ckb, 2e-12, 0.3535)),
            "v(thr_ue)": (t, np.full_like(t, 0.346)), "v(thr_uo)": (t, np.full_like(t, 0.354))}
    edges = {"ck": ck[(ck > 0.25e-9) & (ck < 1.4e-9)], "ckb": ckb[(ckb > 0.25e-9) & (ckb < 1.4e-9)]}
    for name, trip in (("ue", 0.3465), ("uo", 0.3535)):
        levels, ones, thresholds = fe.staircase_samples(data, VDD, name, edges, 2e-12)
        found, low, high = fe.trip_point(levels, ones)
        assert low <= trip <= high and high - low < 0.002
        assert thresholds.mean() == pytest.approx(0.346 if name == "ue" else 0.354)


def test_step_delay_known_answer():
    say("amp_out that follows the pad's square wave 21 ps late gives 21 ps")
    t = np.arange(0, fe.STEP_START + fe.STEP_CYCLES * fe.PERIOD, 0.25e-12)
    edges = fe.STEP_START + ll.DATA_EDGE / 2 + fe.PERIOD * np.arange(fe.STEP_CYCLES)
    v = np.full_like(t, 0.30)
    for edge in edges:
        v += 0.05 * (np.clip((t - edge - 21e-12) / 10e-12 + 0.5, 0, 1)
                     - np.clip((t - edge - fe.UI - 21e-12) / 10e-12 + 0.5, 0, 1))
    assert fe.step_delay(t, v) == pytest.approx(21e-12, abs=0.3e-12)


def test_step_delay_refuses_a_flat_output():
    say("an amp_out that does not follow the square wave is an error")
    t = np.arange(0, fe.STEP_START + fe.STEP_CYCLES * fe.PERIOD, 0.25e-12)
    with pytest.raises(fe.FrontEndError):
        fe.step_delay(t, np.full_like(t, 0.3) + 1e-4 * np.sin(t / 1e-11))


# Results

def result_with(trips, delays=None):
    return {"vbias": 0.35, "kick": (-0.0031, 2.1e-12, 1e-9), "kick_edges": 17,
            "delays": delays or {n: (2e-12, 1.5e-12, 2.5e-12) for n in ll.SLICERS},
            "trips": {n: [{"code": c, "threshold": th, "trip": tr, "low": tr, "high": tr}
                          for c, th, tr in trips] for n in ll.SLICERS}}


def test_model_items_sort_by_threshold_and_keep_the_offset_sign():
    say("thresholds rise in the model items, and an offset is the trip less the threshold")
    result = result_with([(96, 0.45, 0.452), (32, 0.25, 0.247), (64, 0.35, 0.356)])
    items = fe.model_items(result)
    assert items["slicer_threshold_ue"] == [0.25, 0.35, 0.45]
    assert items["slicer_offset_ue"] == pytest.approx([-0.003, 0.006, 0.002])
    assert items["slicer_delay_lo"] == [2e-12]


def test_model_items_refuse_repeated_thresholds():
    say("two characterised thresholds at one level are an error")
    with pytest.raises(fe.FrontEndError):
        fe.model_items(result_with([(64, 0.35, 0.356), (65, 0.35, 0.357)]))


def test_figures_in_millivolts_and_picoseconds():
    say("the printed figures are the kick's magnitude and each slicer's trips about vbias")
    figures = fe.figures(result_with([(32, 0.25, 0.247)]))
    assert figures["kick_mv"] == pytest.approx(3.1)
    assert figures["kick_signed_mv"] == pytest.approx(-3.1)
    assert figures["trip_ue_1_mv"] == pytest.approx(-103.0)
    assert figures["offset_ue_1_mv"] == pytest.approx(-3.0)
    assert figures["delay_lo_ps"] == pytest.approx(2.0)


# Decks and runs that cannot run

def corner_with(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return SimpleNamespace(name="tt", vdd=VDD, netlist=netlist, header=header, folder=tmp_path,
                           preamble=lambda title: f"* {title}\n")


def test_run_refuses_a_netlist_without_a_cell(tmp_path):
    say("a netlist without a slicer stops the bench before any deck")
    cells = "".join(f".subckt {name} a b\nN1 a b b b nmos_lvt l=20n nfin=1\n.ends\n"
                    for name in ("rx_term", "eq_amp", "trim_dac", "strobe_rx", "delay_line", "clk_div"))
    with pytest.raises(fe.FrontEndError, match="slicer"):
        fe.run_decks(corner_with(tmp_path, cells), runner=None)


def test_analyse_refuses_a_missing_waveform(tmp_path):
    say("analysis without its waveform files is an error")
    plan = {"vbias": 0.35, "amp_delay": 2e-11, "codes": [{n: 64 for n in ll.SLICERS}],
            "ramps": [{"name": "trips0", "level": 0, "start": 3e-10, "end": 1.4e-9}]}
    with pytest.raises(FileNotFoundError):
        fe.analyse(tmp_path, plan, VDD)


def test_analyse_refuses_a_garbled_waveform(tmp_path):
    say("a garbled waveform file stops the analysis")
    (tmp_path / "trips0.txt").write_text((ROOT / "tests" / "cases" / "waves_garbled.txt").read_text())
    plan = {"codes": [{n: 64 for n in ll.SLICERS}], "ramps": [{"name": "trips0", "level": 0, "start": 0, "end": 1e-9}]}
    with pytest.raises(ValueError):
        fe.analyse(tmp_path, plan, VDD)


def rx_slice_connections():
    """Instance name -> nodes and cell of rx_slice's blocks."""
    text = (ROOT / "spice" / "rx_slice.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            found[fields[0].lower()] = [f.lower() for f in fields[1:]]
    return found


def test_front_end_is_connected_as_in_rx_slice(tmp_path):
    say("the bench's blocks take the same nets as in rx_slice, the supplies aside")
    corner = corner_with(tmp_path, (ROOT / "spice" / "clk_div.sp").read_text())
    reference = rx_slice_connections()
    supplies = {"vdd", "vss", "vdd_fe", "vdd_rx", "0"}
    lines = fe.front_end(corner, clocked=True)
    seen = set()
    for line in lines:
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name in reference and name != "xdiv":
            ours = [f.lower() for f in fields[1:]]
            assert [f for f in ours if f not in supplies] == [f for f in reference[name] if f not in supplies], name
            seen.add(name)
    expected = {n for n in reference if not n.startswith(("xdm_", "xdiv"))}
    assert seen == expected


def test_held_deck_holds_the_clocks_and_drops_the_strobe_path(tmp_path):
    say("with the clocks held, ck is tied low, ckb high, and the strobe path is gone")
    corner = corner_with(tmp_path, (ROOT / "spice" / "clk_div.sp").read_text())
    lines = fe.front_end(corner, clocked=False)
    names = {line.split()[0].lower() for line in lines if line and line[0] not in "*"}
    assert {"xsrx", "xdl", "xdiv", "xterms"}.isdisjoint(names)
    assert "Vck_hold ck 0 0" in lines
    assert any(line.startswith("Vckb_hold ckb 0 pwl(") for line in lines)


def test_plan_round_trips_through_json(tmp_path):
    say("a plan written as JSON reads back with the same codes and windows")
    plan = {"codes": [{"ue": 33, "le": 33, "uo": 32, "lo": 37}], "ramps": [{"name": "trips0", "level": 0,
                                                                             "start": 3e-10, "end": 1.4e-9}]}
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    assert json.loads(path.read_text()) == plan


# Stimulus

def test_source_for_inverts_the_transfer_and_skips_its_flat_ends():
    say("source volts for an amp_out level come from the rising part of the DC transfer")
    source = np.linspace(-0.35, 1.05, 141)
    out = 0.35 + 0.12 * np.tanh((source - 0.35) / 0.3)
    out[:10] = out[10]
    found = fe.source_for((source, out), [0.30, 0.35, 0.40])
    assert np.interp(found, source, out) == pytest.approx([0.30, 0.35, 0.40], abs=1e-4)
    assert found[1] == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("target", [0.20, 0.50])
def test_source_for_refuses_a_level_beyond_the_amplifier(target):
    say(f"amp_out at {target} V is beyond the transfer's reach")
    source = np.linspace(-0.35, 1.05, 141)
    out = 0.35 + 0.12 * np.tanh((source - 0.35) / 0.3)
    with pytest.raises(fe.FrontEndError, match="reaches"):
        fe.source_for((source, out), [0.35, target])


def test_level_points_hold_and_move_on_their_edges():
    say("a level holds until its change, then moves linearly over the edge")
    points = fe.level_points([100e-12, 200e-12], [0.1, 0.3, 0.2], edge=10e-12)
    t, v = zip(*points)
    assert np.interp(95e-12, t, v) == pytest.approx(0.1)
    assert np.interp(100e-12, t, v) == pytest.approx(0.2)
    assert np.interp(150e-12, t, v) == pytest.approx(0.3)
    assert np.interp(300e-12, t, v) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        fe.level_points([100e-12, 105e-12], [0.1, 0.3, 0.2], edge=10e-12)
