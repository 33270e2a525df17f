"""Driver bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import driver  # noqa: E402

UI = driver.UI


def leg_table(resistor=235 / 8, base=1 / 15.0, unit=1 / 600.0, codes=64):
    """Pad impedance of eight legs: a resistor in series with base plus code-weighted conductance."""
    return [resistor + 1 / (base + code * unit) for code in range(codes)]


def run_search(table_up, table_down):
    calls = []

    def evaluate(zp, zn):
        calls.append((zp, zn))
        return table_up[zp], table_down[zn]

    up, down = driver.search_codes(evaluate)
    return up, down, calls


def nearest(table, target=40.0):
    return int(np.argmin([abs(z - target) for z in table]))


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


# code search

def test_search_finds_the_nearest_code_in_both_directions():
    table_up = leg_table(unit=1 / 600.0)
    table_down = leg_table(base=1 / 17.0, unit=1 / 500.0)
    up, down, calls = run_search(table_up, table_down)
    assert up.result()[0] == nearest(table_up)
    assert down.result()[0] == nearest(table_down)
    assert up.result()[0] != down.result()[0]
    assert len(calls) <= 10


def test_search_step_is_the_change_across_the_target():
    table = leg_table()
    up, _, _ = run_search(table, table)
    code, step, margin = up.result()
    assert code == nearest(table)
    low, high = sorted((code, code + 1 if table[code] > 40 else code - 1))
    assert step == pytest.approx(abs(table[low] - table[high]) / table[code] * 100, rel=1e-9)
    assert margin == min(code, 63 - code)


@pytest.mark.parametrize("z20, z21, expected", [(40.2, 39.2, 20), (40.8, 39.8, 21)])
def test_search_picks_the_nearer_of_the_two_codes(z20, z21, expected):
    table = [z20 + (20 - code) * 1.0 for code in range(21)] + [z21 - (code - 21) * 0.1 for code in range(21, 64)]
    up, _, _ = run_search(table, leg_table())
    assert up.result()[0] == expected


def test_search_stops_at_the_top_when_40_ohm_is_out_of_reach():
    table = [60.0 - 0.1 * code for code in range(64)]
    up, _, _ = run_search(table, leg_table())
    code, _, margin = up.result()
    assert (code, margin) == (63, 0)


def test_search_stops_at_the_bottom_when_every_code_is_too_strong():
    table = [35.0 - 0.1 * code for code in range(64)]
    up, _, _ = run_search(table, leg_table())
    code, _, margin = up.result()
    assert (code, margin) == (0, 0)


def test_search_rejects_an_impedance_that_rises_with_the_code():
    table = list(reversed(leg_table()))
    with pytest.raises(ValueError, match="rises"):
        run_search(table, leg_table())


def test_calibration_figures_take_the_worse_direction_in_either_order():
    fine = leg_table(unit=1 / 900.0)
    coarse = leg_table(unit=1 / 300.0)
    for table_up, table_down in ((fine, coarse), (coarse, fine)):
        up, down, _ = run_search(table_up, table_down)
        figures = driver.calibration_figures(up, down)
        assert figures["code_step_pct"] == pytest.approx(max(up.result()[1], down.result()[1]))
        assert figures["code_step_pct"] == pytest.approx(run_search(coarse, coarse)[0].result()[1])
        assert figures["zq_code_margin"] == min(up.result()[2], down.result()[2])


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


# code options

def test_code_from_environment(monkeypatch):
    monkeypatch.setenv("DRIVER_ZP", "41")
    assert driver.code_from(None, "DRIVER_ZP") == 41
    assert driver.code_from(7, "DRIVER_ZP") == 7


def test_code_from_nothing_is_none(monkeypatch):
    monkeypatch.delenv("DRIVER_ZP", raising=False)
    assert driver.code_from(None, "DRIVER_ZP") is None


@pytest.mark.parametrize("text", ["4x", "", "-3", "64"])
def test_code_from_environment_rejects_garbled_codes(monkeypatch, text):
    monkeypatch.setenv("DRIVER_ZP", text)
    with pytest.raises(SystemExit):
        driver.code_from(None, "DRIVER_ZP")


def codes(monkeypatch, argv, env=None):
    for name in ("DRIVER_ZP", "DRIVER_ZN"):
        monkeypatch.delenv(name, raising=False)
    for name, text in (env or {}).items():
        monkeypatch.setenv(name, text)
    return driver.given_codes(driver.arguments(argv))


def test_without_codes_the_bench_stops_before_any_run(monkeypatch):
    for name in ("DRIVER_ZP", "DRIVER_ZN", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="give --calibrated, or both --zp and --zn"):
        driver.main([])


@pytest.mark.parametrize("argv, env", [(["--zp", "20"], {}), (["--zn", "20"], {}), ([], {"DRIVER_ZP": "20"})])
def test_one_code_alone_is_not_enough(monkeypatch, argv, env):
    with pytest.raises(SystemExit, match="no code pair"):
        codes(monkeypatch, argv, env)


def test_calibrated_takes_the_searched_codes(monkeypatch):
    assert codes(monkeypatch, ["--calibrated"]) is None


@pytest.mark.parametrize("argv, env", [(["--calibrated", "--zp", "20"], {}), (["--calibrated"], {"DRIVER_ZN": "20"})])
def test_calibrated_with_an_explicit_code_fails(monkeypatch, argv, env):
    with pytest.raises(SystemExit, match="drop --zp"):
        codes(monkeypatch, argv, env)


def test_explicit_codes_keep_their_order(monkeypatch):
    assert codes(monkeypatch, ["--zp", "21", "--zn", "34"]) == (21, 34)
    assert codes(monkeypatch, [], {"DRIVER_ZP": "34", "DRIVER_ZN": "21"}) == (34, 21)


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
