"""Reset test with its planted fault"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "lane_count_reset.patch"
SCRIPT = ROOT / "scripts" / "reset_test.sh"


def test_the_patch_says_it_is_a_deliberate_test_bug():
    first = FAULT.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("patch") is None,
                    reason="needs iverilog and patch; make reset-test fails without them")
def test_the_reset_test_sees_the_planted_flop(tmp_path):
    print("test_reset_fault: running the reset test on a copy with the planted fault")
    done = subprocess.run(["sh", str(SCRIPT), "--planted"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "RTL_BUILD": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    counts = [line for line in done.stdout.splitlines() if line.startswith("planted reset_x = ")]
    assert len(counts) == 1
    assert int(counts[0].split("=")[1]) > 0
    # the product's own sources stay as they were
    source = (ROOT / "rtl" / "lane_rx.sv").read_text()
    assert "ack      <= 1'b0;" in source
    assert "            count_word    <= '0;\n            decision_word <= '0;\n" in source


@pytest.mark.skipif(shutil.which("patch") is None, reason="needs patch; make reset-test fails without it")
def test_a_patch_that_does_not_apply_fails(tmp_path):
    copy = tmp_path / "project"
    (copy / "scripts").mkdir(parents=True)
    (copy / "tests" / "faults").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "scripts")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb", copy / "tb")
    # a fault written against other sources than these
    text = FAULT.read_text()
    assert "-        if (!rstw_n) begin" in text
    (copy / "tests" / "faults" / FAULT.name).write_text(
        text.replace("-        if (!rstw_n) begin", "-        if (!rst2g_n) begin"))
    done = subprocess.run(["sh", str(copy / "scripts" / SCRIPT.name), "--planted"], cwd=copy,
                          capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "RTL_BUILD": str(tmp_path / "out")})
    assert done.returncode != 0
    assert "did not apply" in done.stderr
