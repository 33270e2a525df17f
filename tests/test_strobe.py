"""Strobe bench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
strobe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(strobe)

VDD = 0.7
RAMP = 10e-12
STEP = 1e-12


def clock(t, rises, falls, low=0.0, high=VDD):
    """Trapezoid clock whose edges cross mid-swing at the given times."""
    v = np.full_like(t, low)
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    level = low
    last = 0.0
    for time, kind in edges:
        v[(t >= last)] = level
        start = time - RAMP / 2
        ramp = (t >= start) & (t < start + RAMP)
        frac = (t[ramp] - start) / RAMP
        v[ramp] = low + (high - low) * (frac if kind else 1 - frac)
        level = high if kind else low
        last = start + RAMP
        v[t >= last] = level
    return v


def source_edges(stop, high=strobe.PERIOD / 2, marker=strobe.MARKER_PERIOD, stretch=(strobe.MARKER_STRETCH, 0.0)):
    """Rising and falling mid-swing times of a 8 GHz clock with the bench's stretched marker phase."""
    rises, falls = [], []
    shift = 0.0
    k = 0
    start = strobe.PERIOD / 2
    while start < stop:
        high_stretch, low_stretch = stretch if k == marker else (0.0, 0.0)
        rises.append(start)
        falls.append(start + high + high_stretch)
        shift += high_stretch + low_stretch
        k += 1
        start = strobe.PERIOD / 2 + k * strobe.PERIOD + shift
    return np.array(rises), np.array(falls)


def sweep(rise_delays, fall_delays, rx_high=strobe.PERIOD / 2, hold=0.6e-9, settle=1.5e-9,
          marker=strobe.MARKER_PERIOD, stretch=(strobe.MARKER_STRETCH, 0.0)):
    """Waveforms of a code sweep whose delay line adds the given delay to each edge of each code."""
    windows = strobe.code_windows(settle, np.full(len(rise_delays), hold))
    stop = windows[-1][1] + 0.1e-9
    t = np.arange(0.0, stop, STEP)
    rises, falls = source_edges(stop + 1e-9, rx_high, marker, stretch)
    starts = np.array([w[0] for w in windows])

    def delayed(edges, delays):
        # an edge keeps the delay of the code that held when it entered; code 0 before the sweep
        code = np.clip(np.searchsorted(starts, edges, side="right") - 1, 0, None)
        return edges + np.asarray(delays)[code]

    pad = clock(t, rises - 10e-12, falls - 10e-12, 0.525 - 0.077, 0.525 + 0.077)
    table = {
        "v(pad)": (t, pad),
        "v(rxo)": (t, clock(t, rises, falls)),
        "v(dlo)": (t, clock(t, delayed(rises, rise_delays), delayed(falls, fall_delays))),
        "i(vrx)": (t, np.full_like(t, -100e-6)),
        "i(vdl)": (t, np.full_like(t, -300e-6)),
    }
    return table, windows


def test_crossings_known_times_and_direction():
    t = np.arange(0, 1e-9, STEP)
    v = clock(t, [200e-12, 600e-12], [400e-12, 800e-12])
    rise, fall = strobe.crossings(t, v, VDD / 2)
    assert rise == pytest.approx([200e-12, 600e-12], abs=0.05e-12)
    assert fall == pytest.approx([400e-12, 800e-12], abs=0.05e-12)


def test_crossings_rejects_garbled_waveform():
    t = np.arange(0, 1e-10, STEP)
    with pytest.raises(strobe.BenchError):
        strobe.crossings(t, np.full_like(t, np.nan), VDD / 2)
    with pytest.raises(strobe.BenchError):
        strobe.crossings(t[::-1], np.zeros_like(t), VDD / 2)


def test_marker_found_and_missing():
    rises, falls = source_edges(3e-9)
    index = strobe.find_marker(rises, falls, after=0.0)
    assert index == strobe.MARKER_PERIOD
    plain_rises = np.arange(10) * strobe.PERIOD
    with pytest.raises(strobe.BenchError):
        strobe.find_marker(plain_rises, plain_rises + strobe.PERIOD / 2, after=0.0)


def test_two_markers_fail():
    rises = np.arange(10) * strobe.PERIOD
    falls = rises + strobe.PERIOD / 2
    falls[[3, 5]] += strobe.MARKER_STRETCH
    with pytest.raises(strobe.BenchError):
        strobe.find_marker(rises, falls, after=0.0)


def test_pairing_known_delay_and_lost_edge():
    edges_in = np.arange(20) * strobe.PERIOD
    t_in, t_out = strobe.pair_edges(edges_in, edges_in + 300e-12, 0, 0)
    assert (t_out - t_in) == pytest.approx(np.full(20, 300e-12))
    lost = np.delete(edges_in + 300e-12, 7)
    with pytest.raises(strobe.BenchError):
        strobe.pair_edges(edges_in, lost, 0, 0)
    with pytest.raises(strobe.BenchError):
        strobe.pair_edges(edges_in, edges_in - 10e-12, 0, 0)


def test_sweep_figures_pick_the_worse_edge_in_either_order():
    rise = np.array([100.0, 102.0, 104.0, 106.0]) * 1e-12
    fall = np.array([100.0, 103.0, 106.0, 109.0]) * 1e-12
    for a, b in ((rise, fall), (fall, rise)):
        figures = strobe.sweep_figures(a, b)
        assert figures["range"] == pytest.approx(6e-12)
        assert figures["step_max"] == pytest.approx(3e-12)
        assert figures["monotonic"] == 1


def test_sweep_figures_catch_a_backward_step_and_garbage():
    rise = np.array([100.0, 102.0, 101.5, 106.0]) * 1e-12
    assert strobe.sweep_figures(rise, rise + 1e-12)["monotonic"] == 0
    with pytest.raises(strobe.BenchError):
        strobe.sweep_figures(rise, rise[:3])
    with pytest.raises(strobe.BenchError):
        strobe.sweep_figures(rise, np.full(4, np.nan))


def test_unsettled_code_fails():
    t_in = np.arange(10) * strobe.PERIOD
    delays = np.full(10, 200e-12)
    delays[6] += 1e-12
    with pytest.raises(strobe.BenchError):
        strobe.pure_delays(t_in, t_in + delays, (0.0, 2e-9), decode=0.0)


def test_duty_error_takes_the_worst_window():
    t = np.arange(0, 3e-9, STEP)
    rises = np.arange(0.1e-9, 2.9e-9, strobe.PERIOD)
    windows = [(0.1e-9, 1.4e-9), (1.6e-9, 2.9e-9)]
    for first, second in ((64.5e-12, 59.5e-12), (59.5e-12, 64.5e-12)):
        v = clock(t, rises, rises + np.where(rises < 1.5e-9, first, second))
        error = strobe.duty_error(*strobe.crossings(t, v, VDD / 2), windows)
        assert error == pytest.approx(3e-12, abs=0.05e-12)


def test_analyse_known_sweep():
    rise = 150e-12 + 2.5e-12 * np.arange(4)
    fall = 151e-12 + 3.0e-12 * np.arange(4)
    table, windows = sweep(rise, fall, rx_high=64e-12)
    result = strobe.analyse(table, windows, VDD)
    assert result["range_ps"] == pytest.approx(7.5, abs=0.05)
    assert result["step_max_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["monotonic"] == 1
    assert result["duty_error_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["delay_code0_ps"] == pytest.approx(150.5, abs=0.05)
    assert result["pad_delay_top_ps"] == pytest.approx((rise[-1] + fall[-1]) / 2 * 1e12 + 10, abs=0.05)
    assert result["power_dl_top_uw"] == pytest.approx(210, abs=0.5)
    # the last code holds the widest high phase, 64 + 151 + 9 - 150 - 7.5 ps, so its low phase is the least
    assert result["min_half_period_ps"] == pytest.approx(125 - 66.5, abs=0.1)


def test_analyse_rejects_a_short_run():
    rise = 150e-12 + 2.5e-12 * np.arange(4)
    table, windows = sweep(rise, rise)
    t, v = table["v(dlo)"]
    cut = t < windows[-1][1] - 0.3e-9
    short = {name: (tt[cut], vv[cut]) for name, (tt, vv) in table.items()}
    with pytest.raises(strobe.BenchError):
        strobe.analyse(short, windows, VDD)


@pytest.mark.parametrize("name", ["strobe_garbled.txt", "strobe_truncated.txt", "strobe_missing.txt"])
def test_bad_sweep_file_fails(name):
    with pytest.raises((ValueError, OSError)):
        read_wrdata(CASES / name, strobe.VECTORS)


def test_end_positions_and_their_gray_words():
    assert strobe.ENDS == (0, 63)
    assert [strobe.gray(position) for position in strobe.ENDS] == [0b000000, 0b100000]
    assert [k for k in range(strobe.CODES) if strobe.gray(k) == 0b111111] == [42]


def test_code_sources_hold_an_end_position_from_the_start():
    pins = strobe.code_sources(VDD, [(1.5e-9, 2.2e-9)], [63])
    assert pins == [[(0.0, 0.0)]] * 5 + [[(0.0, VDD)]]
    with pytest.raises(strobe.BenchError):
        strobe.code_sources(VDD, [(1.5e-9, 2.2e-9)], [64])
    with pytest.raises(strobe.BenchError):
        strobe.code_sources(VDD, [(1.5e-9, 2.2e-9)], [0, 63])


def test_code_sources_sweep_moves_one_pin_a_step():
    windows = strobe.code_windows(1.5e-9, strobe.hold_times(range(strobe.CODES)))
    pins = strobe.code_sources(VDD, windows, list(range(strobe.CODES)))
    moves = sorted(t for points in pins for t, _ in points[1::2])
    assert moves == pytest.approx([begin for begin, _ in windows[1:]])
    finals = [points[-1][1] for points in pins]
    assert finals == [0.0] * 5 + [VDD]


def test_span_of_two_positions_takes_the_lesser_edge_in_either_order():
    rise = np.array([150.0, 290.0]) * 1e-12
    fall = np.array([151.0, 281.0]) * 1e-12
    assert strobe.span(rise, fall) == pytest.approx(130e-12)
    assert strobe.span(fall, rise) == pytest.approx(130e-12)
    assert strobe.span(rise[::-1], fall[::-1]) == pytest.approx(-140e-12)


def test_span_rejects_garbled_and_missing_positions():
    rise = np.array([150.0, 290.0]) * 1e-12
    for bad_rise, bad_fall in ((rise, rise[:1]), (rise[:1], rise[:1]), ([], []),
                               (rise, np.array([150e-12, np.nan])), (rise, np.array([np.inf, 290e-12]))):
        with pytest.raises(strobe.BenchError):
            strobe.span(bad_rise, bad_fall)


def end_run(rise, fall, duty=1e-12, dl_duty=2e-12, half=55e-12, pad_pp=0.155, power_rx=100e-6):
    return {"rise": np.array([rise]), "fall": np.array([fall]),
            "pad_rise": np.array([rise + 10e-12]), "pad_fall": np.array([fall + 10e-12]),
            "duty_error": duty, "dl_duty_error": dl_duty, "min_half_period": half,
            "pad_pp": pad_pp, "pad_mean": 0.5, "power_rx": power_rx, "power_dl": np.array([200e-6])}


def test_ends_result_known_answer():
    result = strobe.ends_result(end_run(150e-12, 152e-12), end_run(290e-12, 300e-12))
    assert result["range_ps"] == pytest.approx(140.0)
    assert result["delay_code0_ps"] == pytest.approx(151.0)
    assert result["delay_top_ps"] == pytest.approx(295.0)
    assert result["pad_delay_top_ps"] == pytest.approx(305.0)
    assert result["codes"] == 2
    assert "step_max_ps" not in result and "monotonic" not in result


@pytest.mark.parametrize("worse", ["first", "last"])
def test_ends_result_picks_the_worse_run(worse):
    bad = dict(duty=3e-12, dl_duty=5e-12, half=50e-12, pad_pp=0.151, power_rx=130e-6)
    runs = {"first": end_run(150e-12, 152e-12), "last": end_run(290e-12, 300e-12)}
    runs[worse] = end_run(*(runs[worse][name][0] for name in ("rise", "fall")), **bad)
    result = strobe.ends_result(runs["first"], runs["last"])
    assert result["duty_error_ps"] == pytest.approx(3.0)
    assert result["dl_duty_error_ps"] == pytest.approx(5.0)
    assert result["min_half_period_ps"] == pytest.approx(50.0)
    assert result["pad_pp_mv"] == pytest.approx(151.0)
    assert result["power_rx_uw"] == pytest.approx(130.0)


def test_ends_result_rejects_garbled_runs():
    first = end_run(150e-12, 152e-12)
    with pytest.raises(strobe.BenchError):
        strobe.ends_result(first, end_run(np.nan, 300e-12))
    two = end_run(290e-12, 300e-12)
    two["rise"] = np.array([290e-12, 291e-12])
    with pytest.raises(strobe.BenchError):
        strobe.ends_result(first, two)
    short = {key: value for key, value in end_run(290e-12, 300e-12).items() if key != "duty_error"}
    with pytest.raises(KeyError):
        strobe.ends_result(first, short)


def test_end_runs_from_waveforms():
    print("strobe: end runs with their late marker, 150 and 290 ps lines")
    runs = []
    for rise, fall, high in ((150e-12, 151e-12, 64e-12), (290e-12, 282e-12, 60.5e-12)):
        table, windows = sweep([rise], [fall], rx_high=high, hold=0.7e-9, settle=strobe.END_START,
                               marker=strobe.END_MARKER_PERIOD, stretch=strobe.END_MARKER)
        runs.append(strobe.run_figures(table, windows, VDD, decode=0.0, marker=strobe.END_MARKER_PERIOD,
                                       high_stretch=strobe.END_MARKER[0]))
    result = strobe.ends_result(*runs)
    assert result["range_ps"] == pytest.approx(131.0, abs=0.05)
    assert result["delay_top_ps"] == pytest.approx(286.0, abs=0.05)
    assert result["duty_error_ps"] == pytest.approx(2.0, abs=0.05)


def test_end_marker_after_settling_and_before_the_window():
    marker = strobe.PERIOD / 2 + strobe.END_MARKER_PERIOD * strobe.PERIOD
    assert strobe.SETTLE < marker < strobe.END_START - 3 * strobe.PERIOD


def test_sweep_failures_step_and_monotonic():
    assert strobe.sweep_failures({"step_max_ps": 4.9, "monotonic": 1}) == []
    assert len(strobe.sweep_failures({"step_max_ps": 5.2, "monotonic": 1})) == 1
    assert len(strobe.sweep_failures({"step_max_ps": 3.0, "monotonic": 0})) == 1


def test_codes_needs_sweep():
    with pytest.raises(SystemExit):
        strobe.main(["--codes", "4"])


STUBS = {
    "strobe_rx": ".subckt strobe_rx in out vdd vss\n.ends strobe_rx\n",
    "delay_line": ".subckt delay_line in out g0 g1 g2 g3 g4 g5 vdd vss\n.ends delay_line\n",
    "rx_term": ".subckt rx_term pad en vdd vss\n.ends rx_term\n",
    "clk_div": ".subckt clk_div_inv a y vdd vss\n.ends clk_div_inv\n"
               ".subckt clk_div in rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd vss\n.ends clk_div\n",
}


def stub_setting(folder, cells):
    netlist = folder / "cells.sp"
    netlist.write_text("".join(STUBS[cell] for cell in cells))
    header = folder / "header.sp"
    header.write_text("* header\n")
    return strobe.Setting("tt", VDD, folder, header, netlist)


def end_deck(setting):
    windows = strobe.code_windows(strobe.END_START, strobe.hold_times([63], strobe.END_PERIODS, decode=0.0))
    return strobe.sweep_deck(setting, 0.2, windows, [63], windows[-1][1], marker=strobe.END_MARKER_PERIOD,
                             stretch=strobe.END_MARKER)[0]


def test_deck_holds_every_cell_and_no_stand_in(tmp_path):
    deck = end_deck(stub_setting(tmp_path, strobe.CELLS))
    for instance in ("Xrx pad rxo", "Xdl rxo dlo", "Xterm pad en", "Xdiv dlo rstn"):
        assert instance in deck
    assert "standin" not in deck and "Rterm" not in deck
    assert "rx_term" in strobe.pad_deck(stub_setting(tmp_path, strobe.CELLS))


@pytest.mark.parametrize("missing", strobe.CELLS)
def test_deck_without_a_cell_names_it(tmp_path, missing):
    setting = stub_setting(tmp_path, [cell for cell in strobe.CELLS if cell != missing])
    with pytest.raises(strobe.BenchError, match=rf"defines no {missing}$"):
        end_deck(setting)
    with pytest.raises(strobe.BenchError, match=missing):
        strobe.measure(setting, list(strobe.ENDS), sweep=False)
    if missing == "rx_term":
        with pytest.raises(strobe.BenchError, match="rx_term"):
            strobe.pad_deck(setting)
