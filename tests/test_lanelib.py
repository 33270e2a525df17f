"""Lane source tests"""

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lanelib as ll  # noqa: E402


def points_of(line):
    body = re.search(r"pwl\(time, (.*)\)$", line).group(1)
    values = [float(x) for x in body.split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


def test_source_sits_on_each_level_at_the_symbol_centres():
    levels = [0.0, 0.7, 0.7, 0.35, 0.0, 0.7]
    t, v = points_of(ll.pwl("a", "a", levels, 62.5e-12, 12e-12, start=5e-12)[0])
    assert np.all(np.diff(t) > 0)
    centres = 5e-12 + (np.arange(len(levels)) + 0.5) * 62.5e-12
    assert np.interp(centres, t, v) == pytest.approx(levels)


def test_edges_are_centred_on_the_boundaries():
    t, v = points_of(ll.pwl("a", "a", [0.0, 0.7], 62.5e-12, 12e-12)[0])
    assert np.interp(62.5e-12, t, v) == pytest.approx(0.35)
    assert np.interp(62.5e-12 - 6e-12, t, v) == pytest.approx(0.0)
    assert np.interp(62.5e-12 + 6e-12, t, v) == pytest.approx(0.7)


def test_ends_are_flat():
    # ngspice extends a behavioural pwl with its end slopes
    t, v = points_of(ll.pwl("a", "a", [0.0, 0.7, 0.0], 62.5e-12, 12e-12)[0])
    assert v[0] == v[1] and v[-1] == v[-2]
    t, v = points_of(ll.pwl("a", "a", [0.7, 0.7], 62.5e-12, 12e-12)[0])
    assert list(v) == [0.7, 0.7]


def test_strobe_rises_at_even_boundaries():
    line = ll.strobe_source(0.7, 1e-9)[0]
    t, v = points_of(line)
    period = 125e-12
    assert np.interp(np.arange(1, 7) * period + 31e-12, t, v) == pytest.approx([0.7] * 6)
    assert np.interp(np.arange(1, 7) * period + 94e-12, t, v) == pytest.approx([0.0] * 6)
    assert np.interp(np.arange(1, 7) * period, t, v) == pytest.approx([0.35] * 6)


def test_victim_source_keeps_its_breakpoints():
    line = ll.pwl("a", "a", [0.0, 0.7, 0.7, 0.0], 62.5e-12, 12e-12, rout=50, breakpoints=True)[0]
    assert line.startswith("Va a_src 0 pwl(")
    values = [float(x) for x in re.search(r"pwl\((.*)\)$", line).group(1).split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert t[0] == 0.0 and np.all(np.diff(t) > 0)
    assert np.interp([31e-12, 94e-12, 156e-12, 219e-12], t, v) == pytest.approx([0.0, 0.7, 0.7, 0.0])


# time step

STOP_LOG = """Using KLU as Direct Linear Solver
doAnalyses: TRAN:  Timestep too small; time = 3.21e-08, timestep = 2.5e-24: trouble with node "xrx.xdl.n2"
tran simulation(s) aborted
"""
CLEAN_LOG = """Using KLU as Direct Linear Solver
Total analysis time (seconds) = 2.5
"""


def fake_ngspice(monkeypatch, log, logs=None):
    """ngspice stand-in that writes `log` (or logs[deck file name]) and exits 0, as ngspice does after a stop on the time step."""
    calls = []

    class Fake:
        def __init__(self, command, cwd, stdout, stderr):
            calls.append(command)
            stdout.write((logs or {}).get(Path(command[-1]).name, log))

        def wait(self):
            return 0
    monkeypatch.setattr(ll.subprocess, "Popen", Fake)
    return calls


def test_a_stop_on_the_time_step_fails_once_naming_deck_corner_and_step(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, STOP_LOG)
    corner = SimpleNamespace(folder=tmp_path, name="ff_cold")
    deck = "* lane\n.control\ntran 0.5p 4.3e-08 0 1.500e-12 uic\n.endc\n.end\n"
    with pytest.raises(RuntimeError) as failure:
        ll.run(corner, "lane", deck)
    text = str(failure.value)
    assert "lane" in text and "ff_cold" in text and "1.5 ps" in text and "time step" in text
    assert len(calls) == 1
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["lane.sp"]


def test_a_clean_log_passes(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, CLEAN_LOG)
    corner = SimpleNamespace(folder=tmp_path, name="tt")
    assert "Total analysis time" in ll.run(corner, "lane", "tran 0.5p 1e-9 0 2p uic\n")
    assert len(calls) == 1


def test_decks_run_together_and_one_stop_fails_naming_it(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, CLEAN_LOG, {"lane_1.sp": STOP_LOG})
    corner = SimpleNamespace(folder=tmp_path, name="ss_cold")
    decks = {f"lane_{k}": "tran 0.5p 1e-9 0 2p uic\n" for k in range(2)}
    with pytest.raises(RuntimeError) as failure:
        ll.run_together(corner, decks)
    assert "lane_1" in str(failure.value) and "lane_0" not in str(failure.value)
    assert len(calls) == 2


def test_decks_run_together_return_each_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN_LOG)
    corner = SimpleNamespace(folder=tmp_path, name="tt")
    logs = ll.run_together(corner, {"lane_0": "tran 1p 1e-9\n", "lane_1": "tran 1p 1e-9\n"})
    assert set(logs) == {"lane_0", "lane_1"} and all("Total analysis time" in text for text in logs.values())


def test_other_failures_keep_their_own_message():
    text = ll.deck_failure("dac", "tt", "op\n", 1, ["Error: no such vector thr_ue"])
    assert "exit 1" in text and "no such vector" in text and "time step" not in text


def test_deck_step_reads_the_maximum_step():
    assert ll.deck_step("x\ntran 0.5p 1.0e-09 0 2p uic\n") == pytest.approx(2e-12)
    assert ll.deck_step("tran 1p 2.26875e-09 0 1.500e-12\n") == pytest.approx(1.5e-12)
    assert ll.deck_step(".tran 1e-12 1e-9 0 4e-13\n") == pytest.approx(0.4e-12)
    assert ll.deck_step("tran 1p 1e-9\n.end\n") is None
    assert ll.deck_step("tran 1p 1e-9 0 uic\n") is None
    assert ll.deck_step("op\n") is None


def test_max_step_is_a_third_of_the_fastest_edge_and_never_above_the_cap():
    for name, edge in ll.FASTEST_CLOCK_EDGE.items():
        step = ll.max_step(name)
        assert 0 < step <= ll.STEP_CAP
        assert step == pytest.approx(min(ll.STEP_CAP, edge / 3))
    assert set(ll.FASTEST_CLOCK_EDGE) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    assert ll.max_step("ff_cold") < ll.max_step("tt")
    assert ll.max_step("ss_cold") == ll.STEP_CAP


@pytest.mark.parametrize("name", ["", "nokit_corner", "FF_COLD"])
def test_max_step_refuses_an_unknown_corner(name):
    with pytest.raises(RuntimeError):
        ll.max_step(name)


def test_control_sets_the_maximum_step():
    lines = ll.control("lane", 4.3e-8, ["v(ck2)"], ll.max_step("ff_cold"))
    tran = next(line for line in lines if line.startswith("tran "))
    assert ll.deck_step(tran) == pytest.approx(ll.max_step("ff_cold"))
    assert tran.endswith(" uic")


def test_supply_coupled_nodes_in_either_order():
    import lane
    text = """.subckt trim_dac a out vdd vss
Cone tb vdd 200f
Ctwo vdd hold 10f
Cthree out vss 150f
Rfour tb vdd 1k
.ends trim_dac
"""
    assert lane.supply_coupled_nodes(text) == {"tb", "hold"}


def test_supply_coupled_nodes_needs_the_cell():
    import lane
    with pytest.raises(RuntimeError):
        lane.supply_coupled_nodes(".subckt other a vdd\nC1 a vdd 1f\n.ends other\n")


def test_lane_pattern_holds_every_symbol_and_the_window(tmp_path):
    import lane
    symbols, first = lane.victim_symbols("prbs")
    lines = lane.write_pattern(tmp_path / "pattern.txt", symbols, first).read_text().splitlines()
    assert lines[0] == f"window {first} {first + lane.COMPARED - 1}"
    assert len(lines) == 1 + len(symbols)
    assert [int(line.split()[0]) for line in lines[1:]] == list(symbols)
    assert lines[1].split()[1:] != lines[2].split()[1:] or lines[3].split()[1:] != lines[4].split()[1:]


@pytest.mark.parametrize("start", ["prbs", "plus"])
def test_lane_segments_cover_the_window_once_with_the_stream_before_each(start):
    import lane
    symbols, first = lane.victim_symbols(start)
    spans = lane.segments(first, len(symbols))
    assert len(spans) == lane.SEGMENTS
    windows = [range(start_, stop) for _, _, start_, stop in spans]
    covered = [k for window in windows for k in window]
    assert covered == list(range(first, first + lane.COMPARED))
    for k, (begin, end, start_, stop) in enumerate(spans):
        assert begin % 2 == 0 and end == stop + lane.TAIL and end <= len(symbols)
        assert start_ - begin >= (lane.RUN_IN if k else first)


def test_lane_segments_refuse_a_short_stream():
    import lane
    symbols, first = lane.victim_symbols("prbs")
    with pytest.raises(ValueError):
        lane.segments(first, first + lane.COMPARED)
