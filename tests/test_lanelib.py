"""Lane source tests"""

import re
import sys
from pathlib import Path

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


def test_halve_step():
    assert "tran 0.5p 1.0e-09 0 1.000e-12 uic" in ll.halve_step("x\ntran 0.5p 1.0e-09 0 2p uic\n")
    assert "tran 0.5p 2.26875e-09 0 1.000e-12\n" in ll.halve_step("tran 0.5p 2.26875e-09 0 2.0e-12\n")
    with pytest.raises(RuntimeError):
        ll.halve_step("op\n")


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
