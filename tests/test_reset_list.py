"""Reset list check"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "reset_list.py"
FAULT = ROOT / "tests" / "faults" / "start_held_reset.patch"
sys.path.insert(0, str(ROOT / "scripts"))

import reset_list  # noqa: E402


def netlist():
    return json.loads((CASES / "reset_list_netlist.json").read_text())


def listed(*lines):
    entries = {}
    for line in lines:
        block, register = line.split()
        entries[(block, register)] = "reason"
    return entries


GOOD = ("lane_rx chunk", "lane_rx g_entry[0].stored", "lane_rx entries", "lane_rx target", "lane_rx ring")


def test_a_full_list_leaves_nothing_over():
    found = reset_list.flops(netlist(), "lane_rx")
    assert len(found) == 9
    assert sum(1 for _, has_reset in found if has_reset) == 2
    assert reset_list.compare(found, reset_list.read_list(CASES / "reset_list_good.txt"), "lane_rx") == ([], [], 7)


def test_a_register_missing_from_the_list_is_named():
    found = reset_list.flops(netlist(), "lane_rx")
    lines = [line for line in GOOD if not line.endswith(" target")]
    assert reset_list.compare(found, listed(*lines), "lane_rx") == (["target"], [], 7)


def test_array_elements_are_one_register():
    found = reset_list.flops(netlist(), "lane_rx")
    lines = [line for line in GOOD if not line.endswith(" ring")]
    assert reset_list.compare(found, listed(*lines), "lane_rx") == (["ring"], [], 7)


def test_a_listed_register_with_a_reset_or_none_at_all_is_stale():
    found = reset_list.flops(netlist(), "lane_rx")
    unlisted, stale, _ = reset_list.compare(found, listed(*GOOD, "lane_rx state", "lane_rx gone"), "lane_rx")
    assert unlisted == []
    assert stale == ["gone", "state"]


def test_a_register_of_the_other_block_does_not_cover():
    found = reset_list.flops(netlist(), "lane_rx")
    lines = [line for line in GOOD if not line.endswith(" chunk")] + ["dq_ctrl chunk"]
    unlisted, stale, _ = reset_list.compare(found, listed(*lines), "lane_rx")
    assert unlisted == ["chunk"]
    assert stale == []


def test_the_deepest_name_of_an_unlisted_register_is_reported():
    design = netlist()
    nets = design["modules"]["lane_rx"]["netnames"]
    nets["u_core.chunk"] = {"hide_name": 0, "bits": [4, 5]}
    found = reset_list.flops(design, "lane_rx")
    lines = [line for line in GOOD if not line.endswith(" chunk")]
    assert reset_list.compare(found, listed(*lines), "lane_rx")[0] == ["u_core.chunk"]
    # either alias covers it
    assert reset_list.compare(found, listed(*lines, "lane_rx chunk"), "lane_rx")[:2] == ([], [])
    assert reset_list.compare(found, listed(*lines, "lane_rx u_core.chunk"), "lane_rx")[:2] == ([], [])


@pytest.mark.parametrize("kind", ["$adff", "$dff", "$_ALDFF_PP_", "$mem_v2"])
def test_storage_of_an_unknown_type_fails(kind):
    design = netlist()
    design["modules"]["lane_rx"]["cells"]["$chunk_0"]["type"] = kind
    with pytest.raises(reset_list.ResetListError, match="unknown type"):
        reset_list.flops(design, "lane_rx")


def test_a_flop_on_a_hidden_net_only_fails():
    design = netlist()
    del design["modules"]["lane_rx"]["netnames"]["chunk"]
    with pytest.raises(reset_list.ResetListError, match="no named net"):
        reset_list.flops(design, "lane_rx")


def test_a_missing_block_or_a_block_without_flops_fails():
    with pytest.raises(reset_list.ResetListError, match="no module dq_ctrl"):
        reset_list.flops(netlist(), "dq_ctrl")
    design = netlist()
    cells = design["modules"]["lane_rx"]["cells"]
    design["modules"]["lane_rx"]["cells"] = {name: cell for name, cell in cells.items() if "DFF" not in cell["type"]}
    with pytest.raises(reset_list.ResetListError, match="no flip-flop"):
        reset_list.flops(design, "lane_rx")


@pytest.mark.parametrize("case, message", [("reset_list_no_reason.txt", "want BLOCK REGISTER REASON"),
                                           ("reset_list_twice.txt", "listed twice"),
                                           ("reset_list_other_block.txt", "unknown block dq_logic"),
                                           ("reset_list_absent.txt", "missing")])
def test_a_garbled_or_missing_list_fails(case, message):
    with pytest.raises(reset_list.ResetListError, match=message):
        reset_list.read_list(CASES / case)


def test_an_empty_list_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# no registers\n")
    with pytest.raises(reset_list.ResetListError, match="lists no register"):
        reset_list.read_list(empty)


def test_without_yosys_the_check_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], capture_output=True, text=True,
                          env={"PATH": str(tmp_path)})
    assert done.returncode == 1
    assert "yosys not found" in done.stderr


def run_check(rtl, out):
    if shutil.which("yosys") is None:
        pytest.fail("the reset list check needs yosys")
    print(f"test_reset_list: checking the reset list of {rtl}")
    return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--out", str(out)], capture_output=True,
                          text=True, env={"PATH": os.environ["PATH"]})


def test_the_committed_list_matches_the_sources(tmp_path):
    done = run_check(ROOT / "rtl", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "reset_list_mismatches = 0" in done.stdout


def test_the_planted_start_held_without_reset_is_caught(tmp_path):
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the planted fault needs patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (tmp_path / "rtl" / "read_train.sv").read_text() != (ROOT / "rtl" / "read_train.sv").read_text()
    done = run_check(tmp_path / "rtl", tmp_path / "out")
    assert done.returncode == 1
    assert "dq_ctrl u_train.start_held has no reset and is not in reset_free.txt" in done.stderr
    assert "reset_list_mismatches = 1" in done.stdout
