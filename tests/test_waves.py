"""Waveform and log reading tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.waves import cpu_seconds, log_errors, read_wrdata, sample

CASES = Path(__file__).parent / "cases"

CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: lane model error deck

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
v(model_error_pct)                           0

No. of Data Rows : 338
Note: Simulation executed from .control section
"""

TIMESTEP_LOG = """
Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 1.23456e-09, timestep = 1.25e-21: trouble with node "xrx.xamp.n3"

tran simulation(s) aborted
No. of Data Rows : 1205
"""

VECTOR_LOG = """
No. of Data Rows : 338
Error: no such vector nosuch
  in term: v(nosuch)
Note: Simulation executed from .control section
"""


def test_read_good_file():
    waves = read_wrdata(CASES / "waves_good.txt", ["v(out)", "V(IN)"])
    t, v = waves["v(out)"]
    assert t.tolist() == [0.0, 1e-12, 3e-12, 4e-12, 6e-12]
    assert v.tolist() == [0.35, 0.40, 0.60, 0.70, 0.525]
    assert waves["V(IN)"][1].tolist() == [0.70, 0.70, 0.35, 0.35, 0.525]


def test_sample_interpolates():
    t, v = read_wrdata(CASES / "waves_good.txt", ["v(out)"])["v(out)"]
    assert sample(t, v, [0.5e-12, 2e-12, 5e-12]) == pytest.approx([0.375, 0.50, 0.6125])
    assert sample(t, v, [0.0, 6e-12]) == pytest.approx([0.35, 0.525])


def test_sample_outside_range_raises():
    t, v = read_wrdata(CASES / "waves_good.txt", ["v(out)"])["v(out)"]
    with pytest.raises(ValueError):
        sample(t, v, [7e-12])
    with pytest.raises(ValueError):
        sample(t, v, [-1e-13, 1e-12])
    with pytest.raises(ValueError):
        sample(t, v, [np.nan])


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "waves_absent.txt", ["v(out)"])


def test_missing_column_raises():
    with pytest.raises(ValueError, match="no column"):
        read_wrdata(CASES / "waves_good.txt", ["v(out)", "v(ck)"])


@pytest.mark.parametrize("name", [
    "waves_garbled.txt", "waves_truncated.txt", "waves_one_row.txt", "waves_nan.txt",
    "waves_backwards.txt", "waves_no_header.txt", "waves_empty.txt"])
def test_bad_file_raises(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["v(out)"])


def test_clean_log_has_no_errors():
    assert log_errors(CLEAN_LOG) == []


def test_timestep_abort_is_found():
    found = log_errors(TIMESTEP_LOG)
    assert len(found) == 2
    assert found[0].startswith("doAnalyses: TRAN:  Timestep too small")
    assert found[1] == "tran simulation(s) aborted"


def test_error_line_is_found():
    assert log_errors(VECTOR_LOG) == ["Error: no such vector nosuch"]


@pytest.mark.parametrize("line", [
    "ERROR: circuit not parsed", "measure tdelay: error: out of interval",
    "simulation interrupted", "timestep too small; time = 1e-9"])
def test_other_failure_lines(line):
    assert log_errors("Note: ok\n" + line + "\n") == [line]


SPIN = """
import resource
sum(i * i for i in range(6_000_000))
own = resource.getrusage(resource.RUSAGE_SELF)
print(own.ru_utime + own.ru_stime)
"""


def test_cpu_counts_a_finished_child_once():
    # the child reports its own CPU; the total must grow by that, not by twice it
    before = cpu_seconds()
    done = subprocess.run([sys.executable, "-c", SPIN], check=True, capture_output=True, text=True)
    grown = cpu_seconds() - before
    child = float(done.stdout)
    assert child > 0.1
    assert 0.9 * child <= grown <= 1.4 * child + 0.05


def test_cpu_never_falls():
    first = cpu_seconds()
    sum(i for i in range(100_000))
    assert cpu_seconds() >= first >= 0
