"""Clock and demux bench measurements"""

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

# find the project root from here or from tests/
ROOT = next(p for p in Path(__file__).resolve().parents if (p / "benches" / "clocks.py").is_file())
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import clocks  # noqa: E402

PS = 1e-12


def square(period, high, delay, edge, stop, step=0.5 * PS):
    """A trapezoid clock of 1 V: rises at delay + k period, stays high for `high` between mid-edges."""
    t = np.arange(0.0, stop, step)
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return t, rise - fall


# crossings

def test_crossings_find_mid_edges():
    t, v = square(100 * PS, 40 * PS, 10 * PS, 10 * PS, 400 * PS)
    rise = clocks.crossings(t, v, 0.5, "rise")
    fall = clocks.crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx([10 * PS, 110 * PS, 210 * PS, 310 * PS], abs=0.01 * PS)
    assert fall == pytest.approx([50 * PS, 150 * PS, 250 * PS, 350 * PS], abs=0.01 * PS)
    both = clocks.crossings(t, v, 0.5, "both")
    assert len(both) == 8 and np.all(np.diff(both) > 0)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        clocks.crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        clocks.crossings([0, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(ValueError):
        clocks.crossings([0, 1], [0, 1], 0.5, "up")


# skew, delay and edge pairing

def test_pair_offsets_sign_and_nearest():
    first = np.array([10.0, 20.0, 30.0])
    second = np.array([12.0, 19.0, 33.0])
    assert clocks.pair_offsets(first, second) == pytest.approx([2.0, -1.0, 3.0])
    with pytest.raises(ValueError):
        clocks.pair_offsets(first, [])


def test_worst_abs_keeps_sign_in_both_orders():
    assert clocks.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert clocks.worst_abs([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        clocks.worst_abs([])


def test_edge_after_and_missing_edge():
    assert clocks.edge_after([1.0, 5.0, 9.0], [0.5, 5.0, 6.0]) == pytest.approx([1.0, 5.0, 9.0])
    with pytest.raises(ValueError):
        clocks.edge_after([1.0, 5.0], [6.0])


def test_clock_figures_on_known_clocks():
    # ck lags in by 50 ps and is high for 65 ps; ckb is its complement 1 ps late
    class Corner:
        vdd = 1.0
    stop = 3000 * PS
    waves = {}
    waves["v(in)"] = square(125 * PS, 62.5 * PS, 100 * PS, 10 * PS, stop)
    waves["v(ck)"] = square(125 * PS, 65 * PS, 150 * PS, 10 * PS, stop)
    t, v = square(125 * PS, 60 * PS, 216 * PS, 10 * PS, stop)
    waves["v(ckb)"] = (t, v)
    waves["v(ck4)"] = square(250 * PS, 125 * PS, 154 * PS, 10 * PS, stop)
    waves["v(ck4b)"] = square(250 * PS, 125 * PS, 279 * PS, 10 * PS, stop)
    # the quadrature pair follows ckb (rising at 216) by 30 ps, ck4qb 2 ps later than its complement
    waves["v(ck4q)"] = square(250 * PS, 125 * PS, 246 * PS, 10 * PS, stop)
    waves["v(ck4qb)"] = square(250 * PS, 125 * PS, 373 * PS, 10 * PS, stop)
    waves["v(ck2)"] = square(500 * PS, 250 * PS, 340 * PS, 10 * PS, stop)
    waves["v(ck2b)"] = square(500 * PS, 250 * PS, 590 * PS, 10 * PS, stop)
    figures, rising = clocks.clock_figures(Corner(), waves, 500 * PS)
    assert figures["in_to_ck_ps"] == pytest.approx(50, abs=0.05)
    assert figures["ck_high_ps"] == pytest.approx(65, abs=0.05)
    # ck rises at 150, ckb falls at 216 + 60 - 125 = 151; ck falls at 215, ckb rises at 216
    assert figures["ck_skew_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["ck_to_ck4_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["ck_to_ck2_ps"] == pytest.approx(65.0, abs=0.05)
    assert figures["ck_period_ps"] == pytest.approx(125.0, abs=0.05)
    assert figures["ckb_to_ck4q_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["ckb_to_ck4qb_ps"] == pytest.approx(32.0, abs=0.05)
    assert figures["ck4q_skew_ps"] == pytest.approx(2.0, abs=0.05)
    assert set(rising) == {"ck", "ckb", "ck4", "ck4b", "ck4q", "ck4qb", "ck2", "ck2b"}


# setup and hold

def test_window_from_sweep_known_window():
    offsets = np.arange(-20, 7, 2) * PS
    passed = (offsets <= -14 * PS) | (offsets >= 2 * PS)
    setup, hold = clocks.window_from_sweep(offsets, passed)
    assert setup == pytest.approx(14 * PS)
    assert hold == pytest.approx(2 * PS)
    # the same sweep in reverse order gives the same window
    setup, hold = clocks.window_from_sweep(offsets[::-1], passed[::-1])
    assert (setup, hold) == pytest.approx((14 * PS, 2 * PS))


def test_window_from_sweep_refuses_undecided_sweeps():
    offsets = np.arange(-10, 5) * PS
    with pytest.raises(ValueError):
        clocks.window_from_sweep(offsets, np.ones(len(offsets), dtype=bool))
    with pytest.raises(ValueError):
        clocks.window_from_sweep(offsets, offsets > -5 * PS)
    holes = (offsets <= -8 * PS) | (offsets >= 3 * PS) | (offsets == -2 * PS)
    with pytest.raises(ValueError):
        clocks.window_from_sweep(offsets, holes)
    with pytest.raises(ValueError):
        clocks.window_from_sweep([], [])


def capture(offset, rising, moves, excursion=0.0, q_end=None):
    expected = rising if offset < 0 else not rising
    old = not rising
    return dict(offset=offset, rising=rising, expected=expected, q_before=old,
                q_end=expected if q_end is None else q_end, moves=np.array(moves), excursion=excursion)


def test_judge_captures_push_out_and_worst_edge():
    rows = []
    for k in range(-30, 6, 2):
        offset = k * PS
        for rising, setup_needed in ((True, 12 * PS), (False, 8 * PS)):
            if offset <= -setup_needed:
                rows.append(capture(offset, rising, [20 * PS]))
            elif offset < -setup_needed + 3 * PS:
                rows.append(capture(offset, rising, [30 * PS]))   # captured but 50% late
            elif offset < 1 * PS:
                rows.append(capture(offset, rising, [], q_end=not rising if offset < 0 else rising))
            else:
                rows.append(capture(offset, rising, []))
    found = clocks.judge_captures(1.0, rows)
    # the rising edge needs 12 ps; its two late captures fail, so -12 passes and -10 is the first fail
    assert found["setup"] == pytest.approx(12 * PS)
    assert found["hold"] == pytest.approx(2 * PS)
    assert found["clock_to_q"] == pytest.approx(20 * PS)


def sweep_rows(delays, setups, late=1.5):
    """Capture rows of both data edges; each edge has its own clock-to-q and setup need, and captures
    within 3 ps of its need come `late` times its clock-to-q."""
    rows = []
    for k in range(-30, 6, 2):
        offset = k * PS
        for rising in (True, False):
            delay, setup_needed = delays[rising], setups[rising]
            if offset <= -setup_needed:
                rows.append(capture(offset, rising, [delay]))
            elif offset < -setup_needed + 3 * PS:
                rows.append(capture(offset, rising, [late * delay]))
            elif offset < 1 * PS:
                rows.append(capture(offset, rising, [], q_end=not rising if offset < 0 else rising))
            else:
                rows.append(capture(offset, rising, []))
    return rows


@pytest.mark.parametrize("slow", [True, False])
def test_judge_captures_each_data_edge_against_its_own_clock_to_q(slow):
    print("a data edge whose clock-to-q is 29% longer still passes far from the clock edge, in both orders")
    delays = {slow: 18 * PS, not slow: 14 * PS}
    setups = {slow: 8 * PS, not slow: 12 * PS}
    found = clocks.judge_captures(1.0, sweep_rows(delays, setups))
    assert found["setup"] == pytest.approx(12 * PS)
    assert found["hold"] == pytest.approx(2 * PS)
    assert found["clock_to_q"] == pytest.approx(18 * PS)

    # the slow edge needing more setup sets the flop's window
    setups = {slow: 16 * PS, not slow: 12 * PS}
    found = clocks.judge_captures(1.0, sweep_rows(delays, setups))
    assert found["setup"] == pytest.approx(16 * PS)


def test_judge_captures_catches_a_push_out_of_its_own_edge():
    print("a 15% push-out against the edge's own clock-to-q fails, a 5% one passes")
    delays = {True: 14 * PS, False: 18 * PS}
    setups = {True: 12 * PS, False: 14 * PS}
    assert clocks.judge_captures(1.0, sweep_rows(delays, setups, late=1.15))["setup"] == pytest.approx(14 * PS)
    assert clocks.judge_captures(1.0, sweep_rows(delays, setups, late=1.05))["setup"] == pytest.approx(12 * PS)


def test_judge_captures_needs_far_captures_of_both_edges():
    rows = [r for r in sweep_rows({True: 14 * PS, False: 18 * PS}, {True: 12 * PS, False: 8 * PS})
            if r["rising"] or r["offset"] > -26 * PS]
    with pytest.raises(RuntimeError):
        clocks.judge_captures(1.0, rows)


def test_judge_captures_refuses_unsettled_q():
    rows = [capture(k * PS, True, [20 * PS]) for k in range(-30, -20, 2)]
    rows[2]["q_before"] = rows[2]["expected"]
    with pytest.raises(RuntimeError):
        clocks.judge_captures(1.0, rows)


def test_slacks_setup_and_hold():
    clock = np.array([100.0, 200.0, 300.0]) * PS
    data = np.array([80.0, 215.0, 260.0]) * PS
    setup, hold = clocks.slacks(clock, data, 10 * PS, 2 * PS, 50 * PS, 300 * PS, 400 * PS)
    # setup: edge 300 after data at 260 -> 40 - 10; edge 100 after 80 -> 20 - 10 = 10
    assert setup == pytest.approx(10 * PS)
    # hold: edge 200 then data at 215 -> 15 - 2 = 13
    assert hold == pytest.approx(13 * PS)
    with pytest.raises(ValueError):
        clocks.slacks(clock, data, 10 * PS, 2 * PS, 500 * PS, 600 * PS, 700 * PS)
    with pytest.raises(ValueError):
        clocks.slacks(clock, data, 10 * PS, 2 * PS, 50 * PS, 300 * PS, 200 * PS)


# words

def test_align_words_order_and_offset():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 80)
    words = np.array([bits[5 + 4 * w: 9 + 4 * w] for w in range(15)])
    assert clocks.align_words(words, bits, 8) == (5, 0)
    # q3..q0 reversed does not line up anywhere
    offset, errors = clocks.align_words(words[:, ::-1], bits, 8)
    assert errors > 10
    with pytest.raises(ValueError):
        clocks.align_words(np.zeros((3, 3)), bits, 8)
    with pytest.raises(ValueError):
        clocks.align_words(words, bits[:20], 2)


def test_toggle_points_ramps():
    points = clocks.toggle_points(1.0, 1.0, [100 * PS, 300 * PS])
    assert points[0] == (0.0, 1.0)
    assert points[1] == pytest.approx((94 * PS, 1.0))
    assert points[2] == pytest.approx((106 * PS, 0.0))
    assert points[-1] == pytest.approx((306 * PS, 1.0))


# slicer stimulus and clock to q

def test_step_points_move_only_on_changes():
    points = clocks.step_points([1, 1, 0, 1], 5e-3, np.array([100, 225, 350, 475]) * PS)
    assert points[0] == (0.0, 5e-3)
    expected = [(345 * PS, 5e-3), (355 * PS, -5e-3), (470 * PS, -5e-3), (480 * PS, 5e-3)]
    assert np.ravel(points[1:]) == pytest.approx(np.ravel(expected))
    with pytest.raises(ValueError):
        clocks.step_points([1, 0], 5e-3, [100 * PS])
    with pytest.raises(ValueError):
        clocks.step_points([], 5e-3, [])


def test_input_times_keep_the_phases_half_a_period_apart():
    ck = clocks.input_times("ck", 4)
    ckb = clocks.input_times("ckb", 4)
    assert np.diff(ck) == pytest.approx([125 * PS] * 3)
    assert ckb - ck == pytest.approx([62.5 * PS] * 4)


def test_clock_to_q_known_delays():
    clock = 100 * PS + 125 * PS * np.arange(12)
    times = clock[:10] - 60 * PS
    # d moves 30 ps after some edges and 45 ps after others
    d_edges = np.r_[clock[2] + 30 * PS, clock[3] + 45 * PS, clock[6] + 30 * PS]
    launch, delay = clocks.clock_to_q(clock, times, d_edges, 0.0)
    assert launch == pytest.approx(clock[:10])
    assert sorted(delay) == pytest.approx([30 * PS, 30 * PS, 45 * PS])
    # edges before t_from are left out
    _, delay = clocks.clock_to_q(clock, times, d_edges, clock[3])
    assert sorted(delay) == pytest.approx([30 * PS, 45 * PS])


def test_clock_to_q_refuses_a_bad_stimulus():
    clock = 100 * PS + 125 * PS * np.arange(12)
    d_edges = np.r_[clock[2] + 30 * PS, clock[3] + 45 * PS]
    # input settling 10 ps before the edge
    with pytest.raises(RuntimeError):
        clocks.clock_to_q(clock, clock[:10] - 10 * PS, d_edges, 0.0)
    # input moving 40 ps after the edge, ahead of a 45 ps decision
    with pytest.raises(RuntimeError):
        clocks.clock_to_q(clock, clock[:10] - 85 * PS, d_edges, 0.0)
    # no decision at all
    with pytest.raises(RuntimeError):
        clocks.clock_to_q(clock, clock[:10] - 60 * PS, [], 0.0)
    # a bit with no clock edge after it
    with pytest.raises(ValueError):
        clocks.clock_to_q(clock[:5], clock[:10] - 60 * PS, d_edges, 0.0)


# demux clocks and slack per phase

def test_demux_first_rank_clock_follows_the_slicer_phase():
    for index, (phase, _, _) in enumerate(clocks.SLICER_CASES):
        line = clocks.demux_block(index)[0].split()
        expected = ["ck4q", "ck4qb"] if phase == "ck" else ["ck4", "ck4b"]
        assert line[1] == f"d{index}" and line[2:4] == expected and line[4:6] == ["ck2", "ck2b"]


def test_phase_slacks_least_of_each_phase_in_both_orders():
    report = [("ck_5mv", "e1", "ck4q", 30 * PS, 50 * PS), ("ck_fast", "e1", "ck4q", 45 * PS, 20 * PS),
              ("ckb_5mv", "o1", "ck4b", 25 * PS, 60 * PS), ("ckb_fast", "o1", "ck4b", 40 * PS, 35 * PS)]
    for rows in (report, report[::-1]):
        found = clocks.phase_slacks(rows)
        assert found["setup_slack_ck_ps"] == pytest.approx(30)
        assert found["hold_slack_ck_ps"] == pytest.approx(20)
        assert found["setup_slack_ckb_ps"] == pytest.approx(25)
        assert found["hold_slack_ckb_ps"] == pytest.approx(35)
    with pytest.raises(ValueError):
        clocks.phase_slacks(report[:2])


# runs and time step

STOP_LOG = """doAnalyses: TRAN:  Timestep too small; time = 6.3e-11, timestep = 1.25e-23: trouble with node "in"
tran simulation(s) aborted
"""


def fake_ngspice(monkeypatch, log, table=None):
    """ngspice stand-in that writes `log`, and the deck's waveform file when a table is given, and exits 0."""
    calls = []

    def fake(command, cwd, stdout, stderr):
        calls.append(command)
        stdout.write(log)
        if table is not None:
            (Path(cwd) / Path(command[-1]).with_suffix(".txt").name).write_text(table)
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(clocks.subprocess, "run", fake)
    return calls


def test_a_stop_on_the_time_step_fails_once_naming_deck_corner_and_step(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, STOP_LOG, "time v(ck)\n0 0\n1e-12 0.7\n")
    corner = SimpleNamespace(folder=tmp_path, name="ff_cold")
    deck = "\n".join(["* flops"] + clocks.control(corner, "flops", 2e-9, ["v(ck)"]))
    with pytest.raises(RuntimeError) as failure:
        clocks.run(corner, "flops", deck, ["v(ck)"])
    text = str(failure.value)
    step = clocks.lanelib.max_step("ff_cold")
    assert "flops" in text and "ff_cold" in text and f"{step * 1e12:.3g} ps" in text and "time step" in text
    assert len(calls) == 1
    assert "gear" not in (tmp_path / "flops.sp").read_text().lower()


def test_a_clean_log_passes(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, "Total analysis time (seconds) = 2.5\n", "time v(ck)\n0 0\n1e-12 0.7\n")
    corner = SimpleNamespace(folder=tmp_path, name="tt")
    data = clocks.run(corner, "calibration", "\n".join(clocks.control(corner, "calibration", 2e-9, ["v(ck)"])),
                      ["v(ck)"])
    assert list(data["v(ck)"][1]) == [0.0, 0.7]
    assert len(calls) == 1


def test_a_stale_waveform_is_never_read(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Total analysis time (seconds) = 2.5\n")
    corner = SimpleNamespace(folder=tmp_path, name="tt")
    deck = "\n".join(clocks.control(corner, "system", 2e-9, ["v(ck)"]))
    (tmp_path / "system.sp").write_text(deck)
    (tmp_path / "system.txt").write_text("time v(ck)\n0 0\n1e-12 0.7\n")
    with pytest.raises(FileNotFoundError):
        clocks.run(corner, "system", deck, ["v(ck)"])


def test_every_deck_takes_the_corner_step():
    for name in ("tt", "ff_cold", "ff_hot"):
        lines = clocks.control(SimpleNamespace(name=name), "flops", 2e-9, ["v(ck)"])
        tran = next(line for line in lines if line.startswith("tran "))
        assert clocks.lanelib.deck_step(tran) == pytest.approx(clocks.lanelib.max_step(name))
    with pytest.raises(RuntimeError):
        clocks.control(SimpleNamespace(name="nokit_corner"), "flops", 2e-9, ["v(ck)"])
