"""Flow bench report reading"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = next(p for p in Path(__file__).resolve().parents if (p / "benches" / "flow.py").is_file())
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    print(f"test_flow: reading {name}")
    return (CASES / name).read_text()


# timing reports

@pytest.mark.parametrize("name", ["flow_timing_worst_last.rpt", "flow_timing_worst_first.rpt"])
def test_worst_slack_in_either_order(name):
    setup, hold = flow.parse_timing(case(name), "lane_rx", "slow")
    assert setup == pytest.approx(-0.042, abs=1e-9)
    assert hold == pytest.approx(0.008, abs=1e-9)


def test_the_time_unit_scales_the_slack():
    setup, hold = flow.parse_timing(case("flow_timing_ns.rpt"), "lane_rx", "slow")
    assert setup == pytest.approx(-42.0)
    assert hold == pytest.approx(8.0)


def test_a_report_of_the_other_corner_fails():
    flow.parse_timing(case("flow_timing_fast.rpt"), "lane_rx", "fast")
    with pytest.raises(flow.ReportError, match="corner"):
        flow.parse_timing(case("flow_timing_fast.rpt"), "lane_rx", "slow")


def test_a_report_of_the_other_block_fails():
    with pytest.raises(flow.ReportError, match="block"):
        flow.parse_timing(case("flow_timing_worst_last.rpt"), "dq_ctrl", "slow")


@pytest.mark.parametrize("name, says", [
    ("flow_timing_sign_garbled.rpt", "marked MET"),
    ("flow_timing_line_garbled.rpt", "unparsed line"),
    ("flow_timing_truncated.rpt", "sections"),
    ("flow_timing_no_hold.rpt", "no hold paths"),
    ("flow_timing_swapped.rpt", "a max path in the hold section"),
])
def test_a_garbled_timing_report_fails(name, says):
    with pytest.raises(flow.ReportError, match=says):
        flow.parse_timing(case(name), "lane_rx", "slow")


def test_a_missing_report_fails():
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_report(CASES / "flow_timing_missing.rpt")


# router and layout reports

def test_router_markers_are_counted():
    assert flow.parse_router_drc(case("flow_drc_two.rpt"), case("flow_route_two.log")) == 2
    assert flow.parse_router_drc(case("flow_drc_empty.rpt"), case("flow_route_zero.log")) == 0


def test_a_report_that_disagrees_with_the_route_log_fails():
    with pytest.raises(flow.ReportError, match="ends on 0"):
        flow.parse_router_drc(case("flow_drc_two.rpt"), case("flow_route_zero.log"))
    with pytest.raises(flow.ReportError, match="ends on 2"):
        flow.parse_router_drc(case("flow_drc_empty.rpt"), case("flow_route_two.log"))


def test_a_garbled_router_report_or_log_fails():
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.parse_router_drc(case("flow_drc_garbled.rpt"), case("flow_route_two.log"))
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.parse_router_drc(case("flow_drc_empty.rpt"), case("flow_route_no_count.log"))


def test_layout_figures():
    figures = flow.parse_layout(case("flow_layout_good.rpt"))
    assert figures["antenna_nets"] == 1
    assert figures["unrouted_nets"] == 2
    assert figures["cells"] == 2250
    assert figures["fill_cells"] + figures["decap_cells"] + figures["tap_cells"] == 3283


@pytest.mark.parametrize("name, says", [
    ("flow_layout_garbled.rpt", "unparsed"),
    ("flow_layout_no_unrouted.rpt", "lacks unrouted_nets"),
])
def test_a_garbled_layout_report_fails(name, says):
    with pytest.raises(flow.ReportError, match=says):
        flow.parse_layout(case(name))


# the bench on a run folder

def run_folder(tmp_path):
    reports = tmp_path / "lane_rx" / "reports" / "asap7" / "lane_rx" / "base"
    logs = tmp_path / "lane_rx" / "logs" / "asap7" / "lane_rx" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_two.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_layout_good.rpt", reports / "layout_check.rpt")
    shutil.copy(CASES / "flow_timing_worst_last.rpt", reports / "final_timing_slow.rpt")
    shutil.copy(CASES / "flow_timing_fast.rpt", reports / "final_timing_fast.rpt")
    return reports


def bench(tmp_path):
    print("test_flow: running benches/flow.py lane_rx --reports-only")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "lane_rx", "--reports-only"],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_the_bench_prints_the_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    done = bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures == {"violations": "5", "cells": "2250",
                       "setup_slack_slow_ns": "-0.0420", "setup_slack_fast_ns": "-0.0420",
                       "hold_slack_slow_ns": "0.0080", "hold_slack_fast_ns": "0.0080"}


def test_the_bench_fails_without_a_report_and_prints_nothing(tmp_path):
    reports = run_folder(tmp_path)
    (reports / "final_timing_fast.rpt").unlink()
    done = bench(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


def test_a_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("exit 3\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(flow.ReportError, match="exited 3"):
        flow.run_flow("lane_rx", tmp_path / "work", 1)
