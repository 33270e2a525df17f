"""Logic bench case tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
from meas.prbs import prbs15  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_ideal.txt"
STEP = logic.CORE_PERIOD_PS / logic.PHASES


def phase_bench(per_phase):
    """A bench whose model gives each core shift's figures from per_phase, in shift order."""
    bench = logic.Bench(PARAMS, jobs=1)

    def model(params, options, limit_us=None, expect_stop=False):
        shift = next(float(option.split("=")[1]) for option in options if option.startswith("+core_shift_ps="))
        return dict(per_phase[round(shift / STEP)]), [], 0, 0.0

    bench.model = model
    return bench


def clean(words, phase, checked=logic.PHASE_WORDS):
    return {"measure_words": words, "measure_errors": 0, "measure_lost": 0, "status": logic.DONE,
            "random_words_checked": checked, "random_words_misaligned": 0, "random_words_unmatched": 0,
            "lane_core_phase_ps": phase}


def spread(words=10000):
    return [clean(words, 9 + k * STEP) for k in range(logic.PHASES)]


def core_phase(per_phase):
    bench = phase_bench(per_phase)
    bench.phase_cases("codes.txt")
    return bench.results["core_phase_dr3"]


def test_every_phase_with_enough_words_passes():
    passed, detail = core_phase(spread())
    assert passed
    assert "each phase at least 10000 words counted and 1000 checked" in detail
    assert "9, 259, 509" in detail


@pytest.mark.parametrize("short", [0, 3, logic.PHASES - 1])
def test_one_phase_without_words_fails_wherever_it_falls(short):
    per_phase = spread()
    per_phase[short]["measure_words"] = 0
    passed, detail = core_phase(per_phase)
    assert not passed
    assert "at least 0 words" in detail


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_words_decide_in_either_order(order):
    per_phase = spread(12000)
    per_phase[0 if order == 1 else -1]["measure_words"] = 9999
    passed, detail = core_phase(per_phase)
    assert not passed
    assert "at least 9999 words" in detail


def test_phase_without_a_word_count_fails():
    per_phase = spread()
    del per_phase[5]["measure_words"]
    passed, _ = core_phase(per_phase)
    assert not passed


@pytest.mark.parametrize("figure", ["measure_errors", "measure_lost", "random_words_misaligned",
                                    "random_words_unmatched"])
def test_an_error_a_lost_result_or_a_wrong_word_fails(figure):
    per_phase = spread()
    per_phase[2][figure] = 1
    passed, _ = core_phase(per_phase)
    assert not passed


def test_a_phase_that_did_not_align_fails():
    per_phase = spread()
    per_phase[4]["status"] = 0x86
    passed, _ = core_phase(per_phase)
    assert not passed


def test_a_phase_with_too_few_checked_words_fails():
    per_phase = spread()
    per_phase[6]["random_words_checked"] = logic.PHASE_WORDS - 1
    passed, _ = core_phase(per_phase)
    assert not passed


@pytest.mark.parametrize("second", [1, logic.PHASES - 1])
def test_two_runs_at_one_phase_fail(second):
    per_phase = spread()
    per_phase[second]["lane_core_phase_ps"] = per_phase[0]["lane_core_phase_ps"] + 40
    passed, _ = core_phase(per_phase)
    assert not passed


def test_a_missing_phase_fails():
    per_phase = spread()
    del per_phase[3]["lane_core_phase_ps"]
    passed, _ = core_phase(per_phase)
    assert not passed


def test_separation_counts_across_the_period_end():
    assert logic.separated([10.0, 1000.0])
    assert not logic.separated([10.0, 1990.0])
    assert not logic.separated([1990.0, 10.0])
    assert logic.separated([10.0, 1890.0])


def test_separation_rejects_an_unknown_phase():
    assert not logic.separated([10.0, math.nan, 500.0])


def test_separation_rejects_a_garbled_phase():
    per_phase = spread()
    per_phase[1]["lane_core_phase_ps"] = math.nan
    passed, _ = core_phase(per_phase)
    assert not passed


# Density control: lane 0's trace lines, one status line and the first coarse count of each code
def trace(spans):
    lines = ["bench:   3.100 us status 0x03 lane 0 delay 32 boost 0 thresholds 60 60 60 60"]
    time = 4.0
    for boost, span in spans.items():
        lines.append(f"bench: {time:7.3f} us counts op 7 lane 0 0 0 0 0 delay 2 boost {boost} thresholds 90 30 90 30")
        time += 0.1
        upper = 60 + span // 4
        lower = upper - span // 2
        lines.append(f"bench: {time:7.3f} us counts op 1 lane 0 0 0 0 0 delay 2 boost {boost} "
                     f"thresholds {upper} {lower} {upper} {lower}")
        time += 0.1
        lines.append(f"bench: {time:7.3f} us counts op 1 lane 0 1 1 1 1 delay 6 boost {boost} thresholds 1 1 1 1")
        time += 0.1
    lines.append(f"bench: {time:7.3f} us status 0x04 lane 0 delay 30 boost 3 thresholds 80 40 80 40")
    lines.append(f"bench: {time + 0.1:7.3f} us counts op 1 lane 0 0 0 0 0 delay 30 boost 7 thresholds 120 0 120 0")
    return lines


@pytest.mark.parametrize("top", [7, 0, 4])
def test_density_choice_is_the_widest_code_wherever_it_lies(top):
    spans = {boost: 40 + 4 * boost for boost in range(8)}
    spans[top] = 200
    choice, found = logic.density_choice(logic.density_picks(trace(spans)))
    assert choice == top
    assert found[top] == 200


def test_density_choice_ignores_the_edge_search():
    spans = {boost: 40 for boost in range(8)}
    spans[2] = 80
    choice, _ = logic.density_choice(logic.density_picks(trace(spans)))
    assert choice == 2


def test_density_picks_need_every_code():
    lines = [line for line in trace({boost: 40 for boost in range(8)}) if "boost 5 " not in line]
    with pytest.raises(ValueError):
        logic.density_picks(lines)


def test_density_picks_need_the_edge_search_to_start():
    lines = [line for line in trace({boost: 40 for boost in range(8)}) if "status 0x04" not in line]
    with pytest.raises(ValueError):
        logic.density_picks(lines)


def test_density_picks_of_an_empty_trace_fail():
    with pytest.raises(ValueError):
        logic.density_picks([])


# Transmit words: the logic in Icarus with TX_MODE 1 written after reset
TX_WORDS = 12
TX_BENCH = """`timescale 1ps/1ps
module tx_bench;
    logic clk = 0, rst_n = 0, reg_we = 0;
    logic [7:0] reg_addr = 0;
    logic [31:0] reg_wdata = 0;
    logic [15:0] rx_clk2g = 0;
    logic [1023:0] tx_word;

    dq_logic u_logic (
        .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(), .rx_clk2g(rx_clk2g), .rx_bits(256'd0), .delay_code(), .boost_code(),
        .thr_code(), .zq_cmp(1'b0), .zq_clk(), .zq_null(), .zq_sel_pu(), .zq_trim(), .zp_code(),
        .zn_code(), .tx_word(tx_word), .rx_word(), .rx_valid(), .status()
    );

    always #1000 clk = ~clk;
    always #250 rx_clk2g = ~rx_clk2g;

    initial begin
        repeat (10) @(posedge clk);
        rst_n = 1;
        repeat (4) @(negedge clk);
        $display("word %h", tx_word);
        reg_addr = 8'h00;
        reg_wdata = 32'h10;
        reg_we = 1;
        @(negedge clk);
        reg_we = 0;
        repeat (WORDS) begin
            @(negedge clk);
            $display("word %h", tx_word);
        end
        $finish;
    end
endmodule
"""
MIDDLE = int("01" * 32, 2)


def tx_words(tmp_path, words=TX_WORDS):
    """Every printed tx_word, split into the 16 lanes' 64-bit words."""
    print(f"test_logic: running the logic in Icarus for {words} transmit words")
    bench = tmp_path / "tx_bench.sv"
    bench.write_text(TX_BENCH.replace("WORDS", str(words)))
    image = tmp_path / "tx_bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = [int(line.split()[1], 16) for line in done.stdout.splitlines() if line.startswith("word ")]
    assert len(lines) == words + 1
    return [[(value >> (64 * lane)) & (2**64 - 1) for lane in range(16)] for value in lines]


def word_bits(word):
    """The 48 bits that one 64-bit word of 32 symbols carries, first in time first."""
    bits = []
    for pair in range(16):
        levels = []
        for symbol in (2 * pair, 2 * pair + 1):
            code = (word >> (2 * symbol)) & 3
            assert code != 2, f"bubble in symbol {symbol}"
            levels.append({0: 0, 1: 1, 3: 2}[code])
        value = 3 * levels[0] + levels[1]
        value = value - 1 if value > 4 else value
        bits += [(value >> 2) & 1, (value >> 1) & 1, value & 1]
    return bits


def leads(words):
    """Each lane's bit stream from the first PRBS word on, and its lead over the seed's stream."""
    first = next(index for index, lanes in enumerate(words) if any(word != MIDDLE for word in lanes))
    streams = [sum((word_bits(lanes[lane]) for lanes in words[first:]), []) for lane in range(16)]
    length = len(streams[0])
    reference = list(prbs15(0x7FFF, length + 400))
    found = []
    for stream in streams:
        matches = [lead for lead in range(400) if reference[lead:lead + length] == stream]
        found.append(matches[0] if len(matches) == 1 else None)
    return first, streams, found


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog; make reset-test fails without it")
def test_transmit_words_are_the_prbs_at_one_lead_a_lane(tmp_path):
    words = tx_words(tmp_path)
    first, streams, found = leads(words)
    assert words[0] == [MIDDLE] * 16
    assert first == 1
    assert found[0] == 0
    assert None not in found
    assert len(set(found)) == 16
    # neighbours and the lanes two away must not send the same symbols within 24 symbols
    for lane in range(15):
        assert abs(found[lane] - found[lane + 1]) >= 36
    for lane in range(14):
        assert abs(found[lane] - found[lane + 2]) >= 36


def test_lead_search_rejects_a_wrong_stream():
    words = [[MIDDLE] * 16]
    seed_word = 0
    reference = list(prbs15(0x7FFF, 96))
    for pair in range(16):
        a, b, c = reference[3 * pair:3 * pair + 3]
        value = 4 * a + 2 * b + c
        value = value + 1 if value > 3 else value
        first, second = divmod(value, 3)
        seed_word |= ({0: 0, 1: 1, 2: 3}[first] << (4 * pair)) | ({0: 0, 1: 1, 2: 3}[second] << (4 * pair + 2))
    words.append([seed_word] * 16)
    _, _, found = leads(words)
    assert found == [0] * 16
    # one symbol of lane 5 moved from -1 to 0
    words[1][5] ^= 1 << 2 * next(symbol for symbol in range(32) if (seed_word >> 2 * symbol) & 3 == 0)
    _, _, found = leads(words)
    assert found[5] is None
    assert found[4] == 0


# New cases' judgements, on a model that answers with given figures
def figure_bench(figures):
    bench = logic.Bench(PARAMS, jobs=1)
    calls = []

    def model(params, options, limit_us=None, expect_stop=False):
        calls.append(options)
        return dict(figures), [], 0, 0.0

    bench.model = model
    return bench, calls


def slip(**changes):
    figures = {"status": logic.DONE, "slip_before": 0, "slip_lanes": 1 << logic.SLIP_LANE,
               "slip_lanes_later": 1 << logic.SLIP_LANE, "slip_drift_ps": 1436.5}
    figures.update(changes)
    bench, _ = figure_bench(figures)
    bench.buffer_slip_case()
    return bench.results["buffer_slip_dr41"]


def test_the_slipping_lane_alone_passes_and_its_drift_is_printed():
    passed, detail = slip()
    assert passed
    assert "0x0008 after 1436 ps of drift on lane 3 at 4 ps a word" in detail


@pytest.mark.parametrize("changes", [{"slip_lanes": (1 << logic.SLIP_LANE) | 1},
                                     {"slip_lanes": 1 << (logic.SLIP_LANE + 1)},
                                     {"slip_lanes": 0},
                                     {"slip_before": 1 << logic.SLIP_LANE},
                                     {"slip_lanes_later": (1 << logic.SLIP_LANE) | 0x8000},
                                     {"slip_lanes_later": 0},
                                     {"status": 0x86}])
def test_a_flag_on_another_lane_before_the_drift_or_lost_fails(changes):
    assert not slip(**changes)[0]


@pytest.mark.parametrize("missing", ["slip_before", "slip_lanes", "slip_lanes_later", "status"])
def test_a_slip_run_without_a_figure_fails(missing):
    figures = {"status": logic.DONE, "slip_before": 0, "slip_lanes": 1 << logic.SLIP_LANE,
               "slip_lanes_later": 1 << logic.SLIP_LANE}
    del figures[missing]
    bench, _ = figure_bench(figures)
    bench.buffer_slip_case()
    assert not bench.results["buffer_slip_dr41"][0]


def marker(case, **changes):
    figures = {"status": logic.DONE, "markers_corrupted": 1, "lanes_trained": 16, "train_us": 38.36,
               "random_words_checked": logic.PHASE_WORDS, "random_words_misaligned": 0,
               "random_words_unmatched": 0, "status_lanes": 0}
    figures.update(changes)
    bench, calls = figure_bench(figures)
    getattr(bench, f"{case}_case")()
    return bench.results[f"{case}_dr42"], calls


def test_one_corrupted_marker_ends_done_with_the_words_aligned():
    (passed, _), calls = marker("marker_once")
    assert passed
    assert f"+marker_fault_lane={logic.MARKER_LANE}" in calls[0] and "+marker_faults=1" in calls[0]


@pytest.mark.parametrize("changes", [{"markers_corrupted": 0}, {"markers_corrupted": 2}, {"status": 0x86},
                                     {"lanes_trained": 15}, {"train_us": 50.5}, {"random_words_checked": 0},
                                     {"random_words_misaligned": 1}, {"random_words_unmatched": 1}])
def test_one_corrupted_marker_fails_without_its_figures(changes):
    assert not marker("marker_once", **changes)[0][0]


def test_two_corrupted_markers_name_the_lane():
    (passed, detail), calls = marker("marker_twice", status=logic.NO_MARKER, markers_corrupted=2,
                                     status_lanes=1 << logic.MARKER_LANE)
    assert passed
    assert "lanes 0x0040" in detail
    assert "+marker_faults=2" in calls[0]


@pytest.mark.parametrize("changes", [{"status": logic.DONE}, {"status_lanes": 0},
                                     {"status_lanes": (1 << logic.MARKER_LANE) | 1},
                                     {"status_lanes": 1 << (logic.MARKER_LANE - 1)}, {"markers_corrupted": 1}])
def test_two_corrupted_markers_fail_on_another_status_or_lane(changes):
    figures = {"status": logic.NO_MARKER, "markers_corrupted": 2, "status_lanes": 1 << logic.MARKER_LANE}
    figures.update(changes)
    assert not marker("marker_twice", **figures)[0][0]


def test_a_single_case_runs_alone():
    bench, calls = figure_bench({"status": logic.NO_MARKER, "markers_corrupted": 2,
                                 "status_lanes": 1 << logic.MARKER_LANE})
    bench.run_all(["marker_twice_dr42"])
    assert list(bench.results) == ["marker_twice_dr42"]
    assert len(calls) == 1


def test_a_case_that_needs_the_nominal_training_runs_it_first():
    bench, calls = figure_bench({"status": logic.DONE})
    bench.run_all(["eye_edge_beyond_dac_dr5"])
    assert "+bench_runs=2048" in calls[0]
    assert list(bench.results)[:3] == ["nominal_training", "aligned_words_dr10", "long_runs_dr1"]
    assert "eye_edge_beyond_dac_dr5" in bench.results


def test_every_case_has_a_name_to_run_it_by():
    names = logic.Bench(PARAMS, jobs=1).case_names()
    assert len(names) == len(set(names)) == 23
    for name in ("buffer_slip_dr41", "marker_once_dr42", "marker_twice_dr42", "core_phase_dr3", "state_timeout"):
        assert name in names


def test_an_unknown_case_is_refused():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--params", str(PARAMS),
                           "--case", "no_such_case"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "no case no_such_case" in done.stderr
