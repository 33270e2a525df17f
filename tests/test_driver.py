"""Driver bench measurement tests"""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import driver  # noqa: E402

UI = driver.UI


# impedance from two pad points

def test_impedance_of_a_40_ohm_source():
    # 0.7 V behind 40 ohm: 0.72 V while 0.5 mA is pushed in, 0.68 V while 0.5 mA is drawn out
    assert driver.impedance(0.72, 0.68, -0.5e-3, 0.5e-3) == pytest.approx(40.0, rel=1e-9)


def test_impedance_of_a_20_ohm_source():
    assert driver.impedance(0.36, 0.34, -0.5e-3, 0.5e-3) == pytest.approx(20.0, rel=1e-9)


def test_impedance_with_swapped_current_sign_fails():
    with pytest.raises(ValueError, match="not positive"):
        driver.impedance(0.72, 0.68, 0.5e-3, -0.5e-3)


@pytest.mark.parametrize("values", [(0.72, 0.68, 0.5e-3, 0.5e-3), (float("nan"), 0.68, -0.5e-3, 0.5e-3),
                                    (None, 0.68, -0.5e-3, 0.5e-3)])
def test_impedance_rejects_unusable_points(values):
    with pytest.raises(ValueError):
        driver.impedance(*values)


def test_pad_impedances_take_the_current_from_both_supplies():
    # 1 mA more pushed into the pad: the driver takes 0.5 mA less from vdd and returns 0.5 mA more to vss
    values = {"v_x_m": 0.48, "v_x_p": 0.52, "itx_x_m": -2.0e-3, "itx_x_p": -1.5e-3,
              "itxs_x_m": 2.5e-3, "itxs_x_p": 3.0e-3}
    assert driver.pad_impedances(values, ["x"])["x"] == pytest.approx(40.0, rel=1e-9)


# stream waveform

def stream_wave(symbols, rise, fall, delay, levels=(0.35, 0.525, 0.70), step=0.25e-12):
    """Pad waveform with linear 0-100% ramps: 20-80% takes 0.6 of the ramp."""
    t = np.arange(0, len(symbols) * UI, step)
    v = np.full_like(t, levels[symbols[0] + 1])
    for k in range(1, len(symbols)):
        old, new = levels[symbols[k - 1] + 1], levels[symbols[k] + 1]
        if old == new:
            continue
        ramp = (rise if new > old else fall) / 0.6
        start = k * UI + delay - ramp / 2
        fraction = np.clip((t - start) / ramp, 0, 1)
        after = t >= start
        v[after] = old + (new - old) * fraction[after]
    return t, v


SYMBOLS = [1, 1, -1, -1, 1, 0, 0, -1, 1, 1, 0, 1, -1, -1, 0, -1, -1, 1]


def test_edge_times_of_known_ramps():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=20e-12)
    rises, falls = driver.edge_times(t, v, SYMBOLS, 0.35, 0.70)
    assert len(rises) == 3 and len(falls) == 2
    assert rises == pytest.approx([10e-12] * 3, rel=0.02)
    assert falls == pytest.approx([6e-12] * 2, rel=0.02)


def test_edge_times_keep_rise_and_fall_apart():
    t, v = stream_wave(SYMBOLS, rise=6e-12, fall=10e-12, delay=20e-12)
    rises, falls = driver.edge_times(t, v, SYMBOLS, 0.35, 0.70)
    assert max(rises) == pytest.approx(6e-12, rel=0.02)
    assert max(falls) == pytest.approx(10e-12, rel=0.02)


def test_edge_times_skip_the_first_symbols():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=20e-12)
    rises, falls = driver.edge_times(t, v, SYMBOLS, 0.35, 0.70, first=9)
    assert len(rises) + len(falls) == 2


def test_edge_times_fail_on_a_missing_edge():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=20e-12)
    v = np.where((t > 2 * UI) & (t < 3 * UI), 0.70, v)
    with pytest.raises(ValueError):
        driver.edge_times(t, v, SYMBOLS, 0.35, 0.70)


def test_edge_times_fail_on_swapped_levels():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=20e-12)
    with pytest.raises(ValueError):
        driver.edge_times(t, v, SYMBOLS, 0.70, 0.35)


def test_edge_delay_of_known_ramps():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=23e-12)
    delays = driver.edge_delays(t, v, SYMBOLS, 0.35, 0.70)
    assert delays == pytest.approx([23e-12] * 5, abs=0.3e-12)


def test_settled_levels_read_each_symbol_value():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=20e-12, levels=(0.33, 0.51, 0.69))
    levels = driver.settled_levels(t, v, SYMBOLS)
    assert levels == pytest.approx({-1: 0.33, 0: 0.51, 1: 0.69}, abs=1e-6)


def test_settled_levels_fail_without_a_repeated_symbol():
    symbols = [1, 0, 1, -1, 1, -1, 0, -1]
    t, v = stream_wave(symbols, rise=10e-12, fall=6e-12, delay=20e-12)
    with pytest.raises(ValueError, match="repeated"):
        driver.settled_levels(t, v, symbols)


def test_settled_levels_fail_out_of_order():
    t, v = stream_wave(SYMBOLS, rise=10e-12, fall=6e-12, delay=20e-12, levels=(0.525, 0.35, 0.70))
    with pytest.raises(ValueError, match="order"):
        driver.settled_levels(t, v, SYMBOLS)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-9, 11)
    v = 2e-3 * t / 1e-9
    assert driver.window_mean(t, v, 0.25e-9, 0.75e-9) == pytest.approx(1e-3, rel=1e-9)


def test_window_mean_outside_the_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        driver.window_mean(t, t, 0.5e-9, 1.5e-9)


# power

def test_symbol_power_weights_each_state():
    static = {"high": (0.0, 0.0), "mid": (2e-3, 4e-3), "low": (0.0, 8e-3)}
    power = driver.symbol_power(static, 1e-3, 0.7)
    assert power == pytest.approx(0.7 * (4 / 16 * 6e-3 + 6 / 16 * 8e-3 + 1e-3), rel=1e-9)


def test_symbol_power_rejects_weights_that_do_not_add_up():
    static = {"high": (0.0, 0.0), "mid": (2e-3, 4e-3), "low": (0.0, 8e-3)}
    with pytest.raises(ValueError):
        driver.symbol_power(static, 0.0, 0.7, {"high": 0.5, "mid": 0.5, "low": 0.5})


# ngspice measurement logs

# driver_meas_failed.log and driver_meas_window.log are ngspice's output for the decks of the same name;
# driver_meas_good.log is the end of a code-point run of the bench.
GOOD_WINDOWS = {name: (3.8e-10, 4.3e-10) for name in ("v_hi_m", "itx_hi_m", "itxs_hi_m")}


def test_read_meas_from_a_log():
    values = driver.read_meas((CASES / "driver_meas_good.log").read_text(), GOOD_WINDOWS, 10e-12)
    assert values == pytest.approx({"v_hi_m": 0.6899866, "itx_hi_m": -2.512478e-04, "itxs_hi_m": 3.033091e-06})


@pytest.mark.parametrize("case", ["driver_meas_garbled.log", "driver_meas_twice.log", "driver_meas_missing.log"])
def test_read_meas_fails_on_a_bad_log(case):
    with pytest.raises(ValueError):
        driver.read_meas((CASES / case).read_text(), GOOD_WINDOWS, 10e-12)


def test_read_meas_fails_on_a_failed_measurement():
    windows = {"v_hi_m": (1e-10, 1.5e-10), "itx_hi_m": (1e-10, 1.5e-10), "itxs_hi_m": (1e-10, 1.5e-10)}
    with pytest.raises(ValueError, match="itx_hi_m failed"):
        driver.read_meas((CASES / "driver_meas_failed.log").read_text(), windows, 1e-12)


def test_read_meas_fails_on_a_window_past_the_run():
    # ngspice prints 0 for this window, which starts after the run ends, and no error
    windows = {"v_hi_m": (1e-10, 1.5e-10), "itx_hi_m": (1e-10, 1.5e-10), "itxs_hi_m": (2e-9, 3e-9)}
    with pytest.raises(ValueError, match="itxs_hi_m averaged"):
        driver.read_meas((CASES / "driver_meas_window.log").read_text(), windows, 1e-12)


def test_read_meas_fails_on_a_window_that_is_not_the_one_asked_for():
    windows = dict(GOOD_WINDOWS, itx_hi_m=(3.7e-10, 4.3e-10))
    with pytest.raises(ValueError, match="itx_hi_m averaged"):
        driver.read_meas((CASES / "driver_meas_good.log").read_text(), windows, 10e-12)


# termination

def termination_values(resistance, vdd=0.7, rise=0.0):
    """Windows of a termination whose resistance rises by `rise` per volt below vdd."""
    values = {}
    for k, current in enumerate(driver.term_currents(vdd)):
        for sign, step in (("m", -driver.STEP_AMP), ("p", driver.STEP_AMP)):
            drawn = current + step
            r = resistance + rise * resistance * drawn
            values[f"v_{k}{sign}"] = vdd - r * drawn
            values[f"irx_{k}{sign}"] = -drawn
    return values


def test_term_resistances_of_an_ideal_40_ohm():
    large, small = driver.term_resistances(termination_values(40.0), 0.7, driver.term_currents(0.7))
    assert large == pytest.approx([40.0, 40.0], rel=1e-9)
    assert small == pytest.approx([40.0, 40.0, 40.0], rel=1e-9)


def test_term_resistances_follow_the_pad_voltage():
    large, small = driver.term_resistances(termination_values(32.0, rise=20.0), 0.7, driver.term_currents(0.7))
    assert large[0] > large[1] > 32.0
    assert small[0] > small[1] > small[2]
    assert small[0] > large[0]


# ZQ front end: Gray sweeps

def say(text):
    print(f"test_driver: {text}", flush=True)


def test_gray_sequence_turns_one_bit_at_a_time():
    say("neighbouring Gray codes differ in one bit, and 5 maps to 7")
    assert [driver.gray(n) for n in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    for n in range(127):
        change = driver.gray(n) ^ driver.gray(n + 1)
        assert change and change & (change - 1) == 0


def test_code_pins_turn_over_where_the_gray_code_does():
    say("bit 0 turns over 32 times in 64 codes, bit 5 once, at the start of code 32's slot")
    starts, _ = driver.zq_slots()
    for bit, turns in ((0, 32), (5, 1)):
        text = driver.code_pwl(bit, 0.7)
        numbers = [float(x) for x in text[4:-1].split()]
        assert (len(numbers) // 2 - 1) // 2 == turns
    last = [float(x) for x in driver.code_pwl(5, 0.7)[4:-1].split()]
    assert last[-2] == pytest.approx(starts[32]) and last[-1] == pytest.approx(0.7)


def sweep_wave(values, tau, step=1e-12):
    """A node that settles exponentially to values[gray(n)] in slot n."""
    starts, ends = driver.zq_slots(len(values))
    t = np.arange(0, ends[-1] + step / 2, step)
    v = np.full_like(t, values[0])
    level = values[0]
    for n, start in enumerate(starts):
        target = values[driver.gray(n)]
        inside = (t >= start) & (t < ends[n] + step / 2)
        v[inside] = target + (level - target) * np.exp(-(t[inside] - start) / tau)
        level = v[inside][-1]
    return t, v


def test_slot_values_come_back_in_code_order():
    say("a node that settles fast gives each code's value at that code, not at its sweep position")
    values = 0.3 + 0.001 * np.arange(64) + 0.0002 * (np.arange(64) % 3)
    t, v = sweep_wave(values, tau=15e-12)
    assert driver.slot_values(t, v) == pytest.approx(values, abs=2e-6)


def test_slot_values_refuse_a_node_still_settling():
    say("a node with a 150 ps time constant is refused")
    values = 0.3 + 0.002 * np.arange(64)
    t, v = sweep_wave(values, tau=150e-12)
    with pytest.raises(ValueError, match="still moves"):
        driver.slot_values(t, v)


def test_slot_values_refuse_a_short_waveform():
    values = 0.3 + 0.001 * np.arange(64)
    t, v = sweep_wave(values, tau=15e-12)
    keep = t < 10e-9
    with pytest.raises(ValueError):
        driver.slot_values(t[keep], v[keep])


# ZQ front end: pull-up grid

def ideal_legs(vdd=0.7):
    down = 500.0 - 3.0 * np.arange(64)
    up = 520.0 - 3.3 * np.arange(64)
    return vdd, down, up


def test_pullup_grid_of_ideal_legs():
    say("ideal legs: every row is the divider of the two resistances, the measured row exactly")
    vdd, down, up = ideal_legs()
    measured = 20
    node = vdd * down[measured] / (up + down[measured])
    grid = driver.pullup_grid(vdd, down, node, 0.35, measured).reshape(64, 64)
    assert grid[measured] == pytest.approx(node - 0.35, abs=1e-12)
    for zn in (0, 5, 41, 63):
        assert grid[zn] == pytest.approx(vdd * down[zn] / (up + down[zn]) - 0.35, abs=1e-12)
    # equal legs sit on the reference at vdd/2
    assert grid[20, 20] == pytest.approx(vdd * 440 / (454 + 440) - 0.35)


@pytest.mark.parametrize("fault", ["nan", "above", "short", "negative"])
def test_pullup_grid_refuses_unusable_inputs(fault):
    vdd, down, up = ideal_legs()
    node = vdd * down[20] / (up + down[20])
    if fault == "nan":
        node[3] = float("nan")
    elif fault == "above":
        node[3] = vdd + 0.01
    elif fault == "short":
        node = node[:63]
    else:
        down = -down
    with pytest.raises(ValueError):
        driver.pullup_grid(vdd, down, node, 0.35, 20)


# ZQ front end: trim DAC operating points

def test_dac_table_from_a_log():
    say("the DAC case: 3.15 mV steps about the reference, 0.22 mV on the nulled input")
    table, null, error = driver.zq_dac_table((CASES / "zq_dac_good.log").read_text())
    assert table[0] == pytest.approx(0.131206 - 0.333792, abs=1e-9)
    assert table[64] == pytest.approx(0.333371 - 0.333792, abs=1e-9)
    assert table[3] == pytest.approx(0.131206 + (0.134362 - 0.131206) + (0.137533 - 0.131206) - 0.333792, abs=1e-9)
    assert (table[127] - table[0]) / 127 == pytest.approx(3.15e-3, rel=0.02)
    assert null == pytest.approx(0.223e-3, abs=1e-9)
    assert error < 1e-4


@pytest.mark.parametrize("fault", ["missing", "twice", "garbled", "check", "falling"])
def test_dac_table_refuses_a_bad_log(fault):
    lines = (CASES / "zq_dac_good.log").read_text().splitlines()
    if fault == "missing":
        lines = [line for line in lines if not line.startswith("zqdac 8 ")]
    elif fault == "twice":
        lines.append(lines[2])
    elif fault == "garbled":
        lines[4] = lines[4].replace("0.156476", "0.15x476")
    elif fault == "check":
        lines = [line.replace("zqdac 85 0.399702", "zqdac 85 0.401702") for line in lines]
    else:
        lines = [line.replace("zqdac 32 0.232267", "zqdac 32 0.082267") for line in lines]
    with pytest.raises(ValueError):
        driver.zq_dac_table("\n".join(lines))


# ZQ front end: where the loop settles

def zq_items(offset=0.007):
    grid = np.array([[-0.06 + 0.002 * zp + 0.0005 * (26 - zn) for zp in range(64)] for zn in range(64)])
    return {"zq_trim_dac": np.linspace(-0.2, 0.2, 128), "zq_null_v": [0.0], "zq_offset": [offset],
            "zq_pulldown_v": 0.05 - 0.002 * np.arange(64), "zq_pullup_v": grid.ravel()}


def test_loop_codes_of_known_tables():
    say("a +7 mV comparator trims to code 61, then flips at zn 26 and zp 30; -7 mV trims to 66")
    assert driver.loop_codes(zq_items(), 0.007) == (61, 26, 30)
    trim, _, _ = driver.loop_codes(zq_items(), -0.007)
    assert trim == 66


def test_loop_codes_without_a_flip():
    items = zq_items()
    items["zq_pulldown_v"] = 0.3 - 0.002 * np.arange(64)
    assert driver.loop_codes(items, 0.007) == (61, None, None)


def test_codes_agree_within_the_noise_and_not_beyond():
    say("codes within the noise of the flips agree; a trim two codes off or a far code does not")
    items = zq_items()
    assert driver.codes_agree(items, 0.007, (30, 26, 61), 1e-3)
    assert driver.codes_agree(items, 0.007, (33, 28, 61), 1e-3)
    assert not driver.codes_agree(items, 0.007, (30, 26, 63), 1e-3)
    assert not driver.codes_agree(items, 0.007, (30, 33, 61), 1e-3)
    assert not driver.codes_agree(items, 0.007, (40, 26, 61), 1e-3)


# ZQ front end: comparator staircase

def staircase_run(levels, lead, turn, gain=0.5, offset=0.005, step=1e-12):
    """Waveforms of a comparator whose input less threshold is gain * (level - centre), q high above `turn`."""
    count = len(levels)
    changes = driver.zq_change_times(count + 1)
    t = np.arange(0, changes[-1] + 20e-12, step)
    index = np.clip(np.searchsorted(changes, t, side="right") - 1, 0, count - 1)
    level = np.asarray(levels)[index]
    inp = 0.35 + gain * (level - levels[lead])
    thr = np.full_like(t, 0.35 - offset)
    q = np.where(level > turn, 0.7, 0.0)
    return t, q, inp, thr


def test_staircase_trip_of_a_known_comparator():
    say("a staircase of 1 mV steps turning between 0.704 and 0.705 V reads 0.7045 V and its input there")
    lead = 2
    levels = [0.75, 0.65] + list(0.697 + 0.001 * np.arange(16))
    t, q, inp, thr = staircase_run(levels, lead, turn=0.7045)
    source, difference = driver.staircase_trip(t, q, inp, thr, levels, lead, 0.7)
    assert source == pytest.approx(0.7045, abs=1e-9)
    assert difference == pytest.approx(0.005 + 0.5 * (0.7045 - 0.697), abs=1e-6)


def test_staircase_trip_without_a_turn_fails():
    levels = [0.75, 0.65] + list(0.697 + 0.001 * np.arange(16))
    t, q, inp, thr = staircase_run(levels, 2, turn=0.8)
    with pytest.raises(ValueError):
        driver.staircase_trip(t, q, inp, thr, levels, 2, 0.7)


# code steps and errors

def test_relative_steps_take_the_larger_step_in_either_order():
    say("a 3 percent step below on the pull-up and 2.5 percent above on the pull-down: 3 percent")
    up, down = (40.0, 39.5, 41.2), (40.0, 39.0, 40.4)
    assert driver.relative_steps(up, down) == pytest.approx(3.0)
    assert driver.relative_steps(down, up) == pytest.approx(3.0)


@pytest.mark.parametrize("up", [(40.0, 40.5, 41.0), (40.0, 39.0, float("nan")), (40.0, 39.0, 39.5)])
def test_relative_steps_refuse_impedances_that_do_not_fall(up):
    with pytest.raises(ValueError):
        driver.relative_steps(up, (40.0, 39.0, 41.0))


def test_impedance_errors_take_the_worst_state():
    assert driver.impedance_errors({"high": 39.0, "mid": 44.4, "low": 40.0}) == pytest.approx(11.0)
    assert driver.impedance_errors({"high": 44.4, "mid": 39.0, "low": 40.0}) == pytest.approx(11.0)
    assert driver.impedance_errors({"high": 35.0, "mid": 41.0, "low": 40.0}) == pytest.approx(12.5)


# parameter files

def test_read_items_of_a_small_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# title\nvdd 0.7\nzq_trim_dac -0.2 0 0.2  # three\n")
    assert driver.read_items(path) == {"vdd": [0.7], "zq_trim_dac": [-0.2, 0.0, 0.2]}


@pytest.mark.parametrize("text", ["vdd 0.7\nvdd 0.7\n", "vdd 0.7x\n", "vdd\n"])
def test_read_items_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        driver.read_items(path)


# the bench takes no held codes

@pytest.mark.parametrize("argv", [["--zp", "20"], ["--zn", "20"], ["--calibrated"]])
def test_bench_refuses_held_codes(argv):
    with pytest.raises(SystemExit):
        driver.arguments(argv)


def test_bench_stops_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        driver.main([])


# decks and cells

def devices(text, cell):
    """Device lines of one subcircuit, comments dropped."""
    body = re.search(rf"(?ims)^\.subckt {cell}\b.*?$(.*?)^\.ends", text).group(1)
    return [line.split("$")[0].split() for line in body.splitlines() if line.strip() and not line.startswith("*")]


def test_replica_leg_is_the_driver_leg():
    say("zq_leg holds exactly the devices of pam3_leg")
    replica = devices((ROOT / "spice" / "zq_front.sp").read_text(), "zq_leg")
    leg = devices((ROOT / "spice" / "pam3_driver.sp").read_text(), "pam3_leg")
    assert replica == leg and len(leg) > 20


def deck_corner(tmp_path, name):
    return SimpleNamespace(name=name, vdd=0.7, header=tmp_path / "header.sp", netlist=tmp_path / "cells.sp",
                           folder=tmp_path)


def test_sweep_deck_holds_one_code_and_steps_the_other(tmp_path):
    deck = driver.zq_sweep_deck(deck_corner(tmp_path, "tt"), [], "pullup", 0b101001)
    held = {k: re.search(rf"(?m)^Vzq_zn{k} zn{k}_src 0 (\S+)$", deck).group(1) for k in range(6)}
    assert held == {0: "0.7", 1: "0", 2: "0", 3: "0.7", 4: "0", 5: "0.7"}
    assert re.search(r"(?m)^Vzp0 zp0_src 0 pwl\(", deck)
    assert re.search(r"(?m)^Vzq_sel_pu sel_pu_src 0 0.7$", deck)


@pytest.mark.parametrize("name", ["ss_hot", "ff_cold"])
def test_offset_deck_takes_the_corner_step(tmp_path, name):
    import lanelib
    deck, levels, lead = driver.zq_offset_deck(deck_corner(tmp_path, name), [], 1, 0.7, 0.096, 40, 64)
    assert lanelib.deck_step(deck) == pytest.approx(lanelib.max_step(name))
    assert lead == 2 and len(levels) == 18


def test_offset_deck_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(RuntimeError):
        driver.zq_offset_deck(deck_corner(tmp_path, "nokit_corner"), [], 1, 0.7, 0.096, 40, 64)


def base_items():
    import characterise
    counts = characterise.expected_counts(40, 11, 16)
    items = {name: list(np.linspace(0.1, 1.0, count)) if count > 1 else [0.5] for name, count in counts.items()}
    items["slicer_threshold_ue"] = [0.3, 0.35, 0.4]
    return items


def test_zq_params_take_the_corner_zq_items_and_the_rest_from_the_base(tmp_path, monkeypatch):
    say("the model's parameter file holds this corner's ZQ items, the forced offset and the base's other items")
    import characterise
    base = tmp_path / "base.txt"
    characterise.write_params(base, base_items(), "base")
    monkeypatch.setattr(driver, "BASE_PARAMS", base)
    monkeypatch.setattr(driver, "ROOT", tmp_path)
    zq = {"zq_null_v": [1e-4], "zq_pulldown_v": list(0.05 - 0.002 * np.arange(64)),
          "zq_pullup_v": list(np.linspace(-0.06, 0.07, 4096)), "zq_trim_dac": list(np.linspace(-0.2, 0.2, 128)),
          "zq_offset": [0.007], "zq_ref_ohm": [320.0]}
    corner = SimpleNamespace(name="tt", folder=tmp_path)
    back = characterise.read_params(driver.zq_params(corner, zq, -0.045, "zq_case"))
    assert back["zq_offset"][0] == pytest.approx(-0.045)
    assert back["zq_pulldown_v"] == pytest.approx(zq["zq_pulldown_v"], rel=1e-6)
    assert back["vdd"][0] == pytest.approx(0.5)


def test_zq_params_refuse_a_base_that_lacks_an_item(tmp_path, monkeypatch):
    items = base_items()
    del items["term_ohm"]
    base = tmp_path / "base.txt"
    base.write_text("\n".join(f"{name} " + " ".join(map(str, values)) for name, values in items.items()) + "\n")
    monkeypatch.setattr(driver, "BASE_PARAMS", base)
    monkeypatch.setattr(driver, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        driver.zq_params(SimpleNamespace(name="tt", folder=tmp_path), {}, 0.0, "zq_case")
