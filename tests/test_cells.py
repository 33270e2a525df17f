"""ASAP7 cell count table"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "rtl_check.sh"
CASES = ROOT / "tests" / "cases"


def table(name, tmp_path):
    print(f"test_cells: counting {name}")
    return subprocess.run(["sh", str(SCRIPT), "--table", str(CASES / name)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "RTL_BUILD": str(tmp_path)})


def figures(text):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_counts_sum_the_instances_of_every_module(tmp_path):
    done = table("cells_stat_good.txt", tmp_path)
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()[1:] if " = " not in line}
    assert rows["dq_ctrl"] == ["1", "100", "40", "0"]
    assert rows["lane_rx"] == ["2", "81", "50", "2"]
    assert figures(done.stdout) == {"cells": 181, "flip_flops": 90, "latches": 2}


def test_the_hierarchy_totals_are_not_counted_twice(tmp_path):
    done = table("cells_stat_good.txt", tmp_path)
    assert figures(done.stdout)["cells"] != 362


def test_unmapped_cells_fail(tmp_path):
    done = table("cells_stat_unmapped.txt", tmp_path)
    assert done.returncode != 0
    assert "unmapped" in done.stderr


def test_a_report_without_modules_fails(tmp_path):
    done = table("cells_stat_empty.txt", tmp_path)
    assert done.returncode != 0


def test_a_missing_report_fails(tmp_path):
    done = table("no_such_report.txt", tmp_path)
    assert done.returncode != 0
