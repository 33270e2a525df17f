#!/usr/bin/env python3
"""PAM3 driver impedance at the codes of the ZQ loop"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pam3, prbs, waves  # noqa: E402

CODES = 64
TARGET_OHM = 40.0
UI = 62.5e-12
DATA_EDGE = 12e-12
SOURCE_OHM = 50
PAD_CAP = "180f"

# Supplies and pins rise from 0 before the stimulus starts
POWER_RAMP = 100e-12
START = 300e-12

# Pad current steps for the impedance, small against the 8.75 mA of the low state
STEP_AMP = 0.5e-3
STEP_EDGE = 10e-12
STATE_TIME = 400e-12
CODE_HOLD = 150e-12
WINDOW = 50e-12
GUARD = 20e-12

# Largest time steps; only settled levels are read, so they can be coarse
CODE_STEP = 10e-12
STATE_STEP = 5e-12

STATES = {"high": (1, 1), "mid": (1, 0), "low": (0, 0)}

# Share of each level in mapped data: 6/16 for each outer level, 4/16 for the middle
SYMBOL_WEIGHTS = {"high": 6 / 16, "mid": 4 / 16, "low": 6 / 16}

STREAM_SYMBOLS = 128
STREAM_SETTLE = 8

# The stream starts this far into the sequence, past the run of ones that the seed itself gives.
STREAM_OFFSET_BITS = 3000

# ZQ front end: the bench's off-chip reference, and the model's ZQ loop on the committed tt set
ZQ_REF_OHM = 320.0
TRIM_CODES = 128
BASE_PARAMS = ROOT / "tb" / "params_tt.txt"
MODEL = ROOT / "build" / "model" / "Vbench_top"
ZQ_LIMIT_US = 20

# Code sweeps of the replicas: one code a slot, read over the slot's last 20 ps once it has settled
ZQ_SWEEP_START = 200e-12
# 400 ps left rzq still moving by 67 uV at ss_hot with the wire loads doubled
ZQ_SLOT = 600e-12
ZQ_SWEEP_STEP = 5e-12
ZQ_READ_WINDOW = 20e-12
ZQ_SETTLE_CHECK = 80e-12
ZQ_SETTLED = 50e-6
# pull-up rows measured either side of the balanced pull-down code; the other rows are computed
ZQ_PULLUP_ROWS = 3

# The ZQ comparator's clock is slower than the lane's, so that rzq settles between decisions
# through its 160 ohm and the pad capacitance.
ZQ_PERIOD = 400e-12
ZQ_CLOCK_START = 100e-12
ZQ_CLOCK_EDGE = 12e-12
ZQ_CLOCK_OHM = 100
ZQ_INPUT_RAMP = 10e-12
ZQ_COARSE_HALF = 0.048
# (lead-in cycles, staircase cycles) of the coarse and the fine stage
ZQ_STAGES = ((2, 16), (4, 8))

# DR-6 offsets of the comparator before its trim: 2 and 3 sigma either way, with the slicer's
# bound of 20 mV on the raw offset sigma, and 45 mV forced either way
COMPARATOR_SIGMA = 0.020
VARIANTS = {"plus_2_sigma": 2 * COMPARATOR_SIGMA, "minus_2_sigma": -2 * COMPARATOR_SIGMA,
            "plus_3_sigma": 3 * COMPARATOR_SIGMA, "minus_3_sigma": -3 * COMPARATOR_SIGMA,
            "forced_plus_45mv": 0.045, "forced_minus_45mv": -0.045}


def say(text):
    print(text, file=sys.stderr, flush=True)


def bits(value, width=6):
    return [(value >> k) & 1 for k in range(width)]


# Measurements

def impedance(v_low, v_high, i_low, i_high):
    """Output impedance from two pad points, the currents taken as flowing out of the driver."""
    values = (v_low, v_high, i_low, i_high)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise ValueError(f"impedance needs four finite numbers, got {values}")
    if abs(i_high - i_low) < 1e-9:
        raise ValueError("the two pad currents are equal, no impedance can be read")
    z = -(v_high - v_low) / (i_high - i_low)
    if z <= 0:
        raise ValueError(f"impedance {z:.4g} ohm is not positive; the current sign is wrong")
    return z


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop] by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if stop <= start or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.4g}..{stop:.4g} does not fit the waveform {t[0]:.4g}..{t[-1]:.4g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, v), times) / (stop - start))


def _crossing(t, v, level, rising):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        return None
    i = index[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def full_swing_edges(symbols, first):
    return [k for k in range(max(first, 1), len(symbols)) if abs(symbols[k] - symbols[k - 1]) == 2]


def edge_times(t, v, symbols, low, high, ui=UI, first=0):
    """20-80% times of every full-swing edge (-1 to +1 and back) from symbol `first` on.

    Symbol k starts at k * ui. Each edge is looked for from half a symbol before its
    symbol to the symbol's end. Returns (rise times, fall times) in seconds.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if high <= low:
        raise ValueError(f"high level {high} is not above low level {low}")
    swing = high - low
    rises, falls = [], []
    for k in full_swing_edges(symbols, first):
        inside = (t >= (k - 0.5) * ui) & (t <= (k + 1) * ui)
        if inside.sum() < 4:
            raise ValueError(f"edge at symbol {k} has too few points")
        rising = symbols[k] > symbols[k - 1]
        t20 = _crossing(t[inside], v[inside], low + 0.2 * swing, rising)
        t80 = _crossing(t[inside], v[inside], low + 0.8 * swing, rising)
        if t20 is None or t80 is None:
            raise ValueError(f"edge at symbol {k} does not cross 20% and 80% of the swing")
        if (t80 < t20) if rising else (t20 < t80):
            raise ValueError(f"edge at symbol {k} crosses its levels in the wrong order")
        (rises if rising else falls).append(abs(t80 - t20))
    return rises, falls


def edge_delays(t, v, symbols, low, high, ui=UI, first=0):
    """Delay from each source edge (the middle of its ramp) to the pad's 50% crossing, full-swing edges only."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    delays = []
    for k in full_swing_edges(symbols, first):
        inside = (t >= k * ui) & (t <= (k + 1) * ui)
        crossing = _crossing(t[inside], v[inside], (low + high) / 2, symbols[k] > symbols[k - 1])
        if crossing is None:
            raise ValueError(f"the pad does not cross the middle within the symbol after edge {k}")
        delays.append(crossing - k * ui)
    return delays


def settled_levels(t, v, symbols, ui=UI):
    """Mean pad level of each symbol value, read at the end of symbols that repeat the one before."""
    levels = {}
    for value in (-1, 0, 1):
        ends = [(k + 1) * ui for k in range(1, len(symbols)) if symbols[k] == value and symbols[k - 1] == value]
        if not ends:
            raise ValueError(f"the stream holds no repeated {value:+d} symbol")
        levels[value] = float(np.mean(np.interp(ends, t, v)))
    if not levels[-1] < levels[0] < levels[1]:
        raise ValueError(f"pad levels {levels} are not in order")
    return levels


def symbol_power(static, switching, vdd, weights=SYMBOL_WEIGHTS):
    """Symbol-averaged power: static (driver, termination) current of each state by its weight, plus switching."""
    if abs(sum(weights.values()) - 1) > 1e-9:
        raise ValueError("symbol weights must add up to 1")
    total = sum(weights[state] * (static[state][0] + static[state][1]) for state in weights)
    return vdd * (total + switching)


def read_meas(text, windows, slack):
    """Values of the named .meas averages; a failed, repeated, missing or misplaced one raises.

    windows maps each name to the (from, to) it was asked for. ngspice ends an average at the
    first time point past `to`, so the reported end may lie up to `slack` later; a window past
    the end of the run is reported as 0 with a wrong end and no error, hence the check.
    """
    number = r"([-+0-9.eE]+)"
    values = {}
    for name, (start, stop) in windows.items():
        if re.search(rf"\b{name}\b.*failed", text, re.IGNORECASE):
            raise ValueError(f"measurement {name} failed")
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ValueError(f"measurement {name} appears {len(found)} times in the log")
        value_text, rest = found[0]
        span = re.fullmatch(rf"\s*from=\s*{number}\s+to=\s*{number}\s*", rest)
        try:
            value = float(value_text)
            reported = (float(span.group(1)), float(span.group(2))) if span else None
        except ValueError:
            raise ValueError(f"measurement {name} reads {value_text!r}{rest!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"measurement {name} is {value}")
        if reported is None:
            raise ValueError(f"measurement {name} has no window in {rest!r}")
        if abs(reported[0] - start) > 1e-15 or not stop - 1e-15 <= reported[1] <= stop + slack:
            raise ValueError(f"measurement {name} averaged {reported[0]:.4g}..{reported[1]:.4g} s, "
                             f"not {start:.4g}..{stop:.4g} s")
        values[name] = value
    return values


def pad_impedances(values, tags):
    """Impedance at each tagged pad from its two windows, the pad current taken from the driver's supplies."""
    result = {}
    for tag in tags:
        # into the driver at vdd, less what leaves at vss
        out = {sign: -values[f"itx_{tag}_{sign}"] - values[f"itxs_{tag}_{sign}"] for sign in "mp"}
        result[tag] = impedance(values[f"v_{tag}_m"], values[f"v_{tag}_p"], out["m"], out["p"])
    return result


# Decks

class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"driver: {', '.join(missing)} not set; run through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"driver: {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)


def preamble(corner, title):
    return [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', ""]


def ramp(level):
    """A source value that rises from 0 with the supplies, so that the operating point at time 0 is trivial."""
    return f"pwl(0 0 {POWER_RAMP:.4e} {level})" if level else "dc 0"


def fixture(corner, zp, zn, tag=""):
    """Supplies, static pins, driver, termination and pad load; tag names another copy in the same deck."""
    vdd = corner.vdd
    lines = ["* supplies; the driver ground has its own source so that its pad current can be read",
             f"Vtx{tag} vdd_tx{tag} 0 {ramp(vdd)}", f"Vtxs{tag} vss_tx{tag} 0 0",
             f"Vrx{tag} vdd_rx{tag} 0 {ramp(vdd)}", "",
             "* static pins through 1 kohm"]
    pins = [("oe", 1), ("en", 1)] + [(f"zp{k}", x) for k, x in enumerate(bits(zp))] + \
           [(f"zn{k}", x) for k, x in enumerate(bits(zn))]
    for net, level in pins:
        lines += [f"V{net}{tag} {net}{tag}_src 0 {ramp(vdd * level)}",
                  f"R{net}{tag} {net}{tag}_src {net}{tag} 1k"]
    ports = " ".join(f"{net}{tag}" for net in
                     ["a", "b", "oe"] + [f"zp{k}" for k in range(6)] + [f"zn{k}" for k in range(6)] +
                     ["pad", "vdd_tx", "vss_tx"])
    lines += ["", "* driver, far-end termination and pad load",
              f"Xdrv{tag} {ports} pam3_driver",
              f"Xterm{tag} pad{tag} en{tag} vdd_rx{tag} 0 rx_term",
              f"Cpad{tag} pad{tag} 0 {PAD_CAP}", f"Cwire{tag} pad{tag} 0 {{1f*wscale}}",
              f"Cwa{tag} a{tag} 0 {{1f*wscale}}", f"Cwb{tag} b{tag} 0 {{1f*wscale}}", ""]
    return lines


def data_source(name, node, levels, step, start):
    """Bench data source through 50 ohm with 12 ps edges, at its first level from the power ramp on."""
    points = [(0.0, 0.0), (POWER_RAMP, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * step
            points += [(t - DATA_EDGE / 2, levels[k - 1]), (t + DATA_EDGE / 2, levels[k])]
    body = " ".join(f"{t:.5e} {v:.6g}" for t, v in points)
    return [f"V{name} {node}_src 0 pwl({body})", f"R{name} {node}_src {node} {SOURCE_OHM}"]


def step_source(name, plus, minus, levels, step, start):
    """Bench current source that holds 0 until start, then each level for one step."""
    points = [(0.0, 0.0), (start - STEP_EDGE, 0.0), (start, levels[0])]
    for k in range(1, len(levels)):
        t = start + k * step
        points += [(t - STEP_EDGE / 2, levels[k - 1]), (t + STEP_EDGE / 2, levels[k])]
    body = " ".join(f"{t:.5e} {v:.6g}" for t, v in points)
    return [f"I{name} {plus} {minus} pwl({body})"]


def windows(quantities, stops):
    """Averaging windows that end a little before each stop time: {name: (expression, from, to)}."""
    result = {}
    for label, boundary in stops:
        for name, expression in quantities:
            result[f"{name}_{label}"] = (expression, boundary - GUARD - WINDOW, boundary - GUARD)
    return result


def meas_lines(measures):
    return [f".meas tran {name} avg {expression} from={start:.6e} to={stop:.6e}"
            for name, (expression, start, stop) in measures.items()]


def spans(measures):
    return {name: (start, stop) for name, (_, start, stop) in measures.items()}


def code_point_deck(corner, zp, zn):
    """Pull-up code zp in the high state and pull-down code zn in the low state, one driver each.

    One current source runs from the low-state pad to the high-state pad, so one pair
    of current steps serves both.
    """
    vdd = corner.vdd
    lines = preamble(corner, f"driver codes zp {zp} zn {zn}")
    for tag, level in (("_hi", vdd), ("_lo", 0)):
        lines += fixture(corner, zp if tag == "_hi" else 0, zn if tag == "_lo" else 0, tag)
        lines += ["* data inputs held"]
        lines += data_source(f"a{tag}", f"a{tag}", [level], CODE_HOLD, START)
        lines += data_source(f"b{tag}", f"b{tag}", [level], CODE_HOLD, START) + [""]
    lines += ["* pad current steps"]
    lines += step_source("inj", "pad_lo", "pad_hi", [-STEP_AMP, STEP_AMP], CODE_HOLD, START)
    lines += ["", ".option klu reltol=1e-4 vntol=1e-7", ""]
    quantities = [(f"{q}_{tag}", f"{f}({node}_{tag})") for tag in ("hi", "lo")
                  for q, f, node in (("v", "v", "pad"), ("itx", "i", "vtx"), ("itxs", "i", "vtxs"))]
    measures = windows(quantities, [("m", START + CODE_HOLD), ("p", START + 2 * CODE_HOLD)])
    lines += meas_lines(measures)
    lines += ["", ".control", "set num_threads=1", f"tran 1p {START + 2 * CODE_HOLD:.5e} 0 {CODE_STEP:.0e}", "quit",
              ".endc", ".end", ""]
    return "\n".join(lines), spans(measures)


def impedance_deck(corner, zp, zn):
    """High, middle and low states in turn with real input edges, a pad current step in each."""
    vdd = corner.vdd
    names = list(STATES)
    lines = preamble(corner, f"driver impedance at zp {zp} zn {zn}") + fixture(corner, zp, zn)
    lines += ["* data inputs, 50 ohm with 12 ps edges"]
    lines += data_source("a", "a", [STATES[name][0] * vdd for name in names], STATE_TIME, START)
    lines += data_source("b", "b", [STATES[name][1] * vdd for name in names], STATE_TIME, START)
    lines += ["", "* pad current step inside each state"]
    lines += step_source("inj", "0", "pad", [-STEP_AMP, STEP_AMP] * len(names), STATE_TIME / 2, START)
    lines += ["", ".option klu reltol=1e-4 vntol=1e-7", ""]
    measures = {}
    for k, name in enumerate(names):
        quantities = [(f"{q}_{name}", expression) for q, expression in
                      (("v", "v(pad)"), ("itx", "i(vtx)"), ("itxs", "i(vtxs)"), ("irx", "i(vrx)"))]
        measures.update(windows(quantities, [("m", START + (k + 0.5) * STATE_TIME),
                                             ("p", START + (k + 1) * STATE_TIME)]))
    lines += meas_lines(measures)
    stop = START + STATE_TIME * len(names)
    lines += ["", ".control", "set num_threads=1", f"tran 1p {stop:.5e} 0 {STATE_STEP:.0e}", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines), spans(measures)


def term_deck(corner):
    """The termination alone, its pad pulled down to 0.5 vdd, 0.75 vdd and not at all, with a step at each."""
    vdd = corner.vdd
    levels = []
    for current in term_currents(vdd):
        levels += [current - STEP_AMP, current + STEP_AMP]
    lines = preamble(corner, "termination resistance")
    lines += ["* supply and enable", f"Vrx vdd_rx 0 {ramp(vdd)}", f"Ven en_src 0 {ramp(vdd)}", "Ren en_src en 1k", "",
              "* termination and pad load", "Xterm pad en vdd_rx 0 rx_term", f"Cpad pad 0 {PAD_CAP}",
              "Cwire pad 0 {1f*wscale}", "", "* pad current drawn to ground"]
    lines += step_source("load", "pad", "0", levels, CODE_HOLD, START)
    lines += ["", ".option klu reltol=1e-4 vntol=1e-7", ""]
    stops = [(f"{k}{sign}", START + (2 * k + half + 1) * CODE_HOLD)
             for k in range(len(levels) // 2) for half, sign in enumerate("mp")]
    measures = windows([("v", "v(pad)"), ("irx", "i(vrx)")], stops)
    lines += meas_lines(measures)
    stop = START + len(levels) * CODE_HOLD
    lines += ["", ".control", "set num_threads=1", f"tran 1p {stop:.5e} 0 {CODE_STEP:.0e}", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines), spans(measures)


def term_currents(vdd):
    """Pad currents that put an ideal 40 ohm termination at 0.5 vdd, 0.75 vdd and vdd."""
    return [vdd / 2 / TARGET_OHM, vdd / 4 / TARGET_OHM, 0.0]


def term_resistances(values, vdd, currents):
    """Large-signal (vdd - pad)/current and small-signal resistance at each point.

    values holds v_{k}{m,p} and irx_{k}{m,p}, the pad voltage and the supply current (ngspice's
    sign, negative while the supply delivers) around the k-th of the pad currents. Returns
    (large-signal list, small-signal list); a point with no pad current has no large-signal value.
    """
    large, small = [], []
    for k, current in enumerate(currents):
        v = {sign: values[f"v_{k}{sign}"] for sign in "mp"}
        drawn = {sign: -values[f"irx_{k}{sign}"] for sign in "mp"}
        small.append(impedance(v["m"], v["p"], drawn["m"], drawn["p"]))
        if current > 0:
            large.append((vdd - (v["m"] + v["p"]) / 2) / ((drawn["m"] + drawn["p"]) / 2))
    return large, small


def stream_symbols(count=STREAM_SYMBOLS):
    sequence = prbs.prbs15(prbs.SEEDS["victim"], STREAM_OFFSET_BITS + 3 * (count // 2))
    return pam3.bits_to_symbols(sequence[STREAM_OFFSET_BITS:])[:count]


def stream_deck(corner, zp, zn, symbols):
    """A PRBS symbol stream into the termination and 180 fF, no channel."""
    vdd = corner.vdd
    a, b = pam3.driver_inputs(symbols)
    stop = START + len(symbols) * UI
    lines = preamble(corner, f"driver symbol stream at zp {zp} zn {zn}") + fixture(corner, zp, zn)
    lines += ["* data inputs, 50 ohm with 12 ps edges"]
    lines += data_source("a", "a", [vdd * x for x in a], UI, START)
    lines += data_source("b", "b", [vdd * x for x in b], UI, START)
    lines += ["", ".option klu reltol=1e-4 vntol=1e-7", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {stop:.5e} 0 1p", "linearize v(pad) i(vtx) i(vtxs) i(vrx)",
              "wrdata stream.txt v(pad) i(vtx) i(vtxs) i(vrx)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, name, deck):
    """Run one deck in the corner's folder and return its log; any ngspice failure raises."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    say(f"driver: ngspice {name} ({corner.name})")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = waves.log_errors(text)
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {name} failed (exit {done.returncode}): {' | '.join(bad[:3])}")
    return text


# Runs

def code_point(corner, zp, zn):
    deck, measures = code_point_deck(corner, zp, zn)
    text = run(corner, f"codes_{zp}_{zn}", deck)
    z = pad_impedances(read_meas(text, measures, CODE_STEP), ("hi", "lo"))
    return z["hi"], z["lo"]


def states(corner, zp, zn):
    """{state: (impedance, driver supply current, termination supply current)} at one code pair.

    The currents are drawn from each supply and averaged over the two pad current steps.
    """
    deck, measures = impedance_deck(corner, zp, zn)
    text = run(corner, f"impedance_{zp}_{zn}", deck)
    values = read_meas(text, measures, STATE_STEP)
    z = pad_impedances(values, STATES)
    return {state: (z[state],
                    -(values[f"itx_{state}_m"] + values[f"itx_{state}_p"]) / 2,
                    -(values[f"irx_{state}_m"] + values[f"irx_{state}_p"]) / 2) for state in STATES}


def stream(corner, zp, zn, static):
    symbols = stream_symbols()
    (corner.folder / "stream.txt").unlink(missing_ok=True)
    run(corner, "stream", stream_deck(corner, zp, zn, symbols))
    data = waves.read_wrdata(corner.folder / "stream.txt", ["v(pad)", "i(vtx)", "i(vrx)"])
    t, pad = data["v(pad)"]
    t = t - START
    levels = settled_levels(t, pad, symbols)
    rises, falls = edge_times(t, pad, symbols, levels[-1], levels[1], first=STREAM_SETTLE)
    if not rises or not falls:
        raise ValueError("the stream has no full-swing rising or falling edge")
    delays = edge_delays(t, pad, symbols, levels[-1], levels[1], first=STREAM_SETTLE)

    # supply currents over whole symbols after the settling ones
    start, stop = START + STREAM_SETTLE * UI, START + len(symbols) * UI
    tx = -window_mean(*data["i(vtx)"], start, stop)
    rx = -window_mean(*data["i(vrx)"], start, stop)

    # switching current: what the driver draws beyond the static current of the symbols sent
    state_of = {1: "high", 0: "mid", -1: "low"}
    sent = [state_of[int(x)] for x in symbols[STREAM_SETTLE:]]
    switching = tx - float(np.mean([static[state][1] for state in sent]))
    say(f"driver: levels {levels[-1]:.4f} {levels[0]:.4f} {levels[1]:.4f} V, "
        f"{len(rises)} rising and {len(falls)} falling full-swing edges")
    return {"pad_high_v": levels[1], "pad_mid_v": levels[0], "pad_low_v": levels[-1],
            "pad_rise_ps": max(rises) * 1e12, "pad_fall_ps": max(falls) * 1e12,
            "pad_delay_ps": float(np.mean(delays)) * 1e12,
            "pad_delay_spread_ps": (max(delays) - min(delays)) * 1e12,
            "tx_supply_ma": tx * 1e3, "rx_supply_ma": rx * 1e3, "tx_switching_ma": switching * 1e3,
            "symbol_power_mw": symbol_power({k: v[1:] for k, v in static.items()}, switching, corner.vdd) * 1e3}


def termination(corner):
    deck, measures = term_deck(corner)
    text = run(corner, "termination", deck)
    large, small = term_resistances(read_meas(text, measures, CODE_STEP), corner.vdd, term_currents(corner.vdd))
    say("driver: termination " + ", ".join(f"{r:.2f}" for r in large) + " ohm large-signal at 0.5 and 0.75 vdd, "
        + ", ".join(f"{r:.2f}" for r in small) + " ohm small-signal at 0.5, 0.75 and 1.0 vdd")
    return {"term_ls_min_ohm": min(large), "term_ls_max_ohm": max(large),
            "term_ss_min_ohm": min(small), "term_ss_max_ohm": max(small)}


# ZQ front end

def gray(value):
    return value ^ (value >> 1)


def zq_fixture(corner, reference_top):
    """zq_front with the bench's reference at rzq, and its comparator: trim_dac on inn, slicer on inp."""
    vdd = corner.vdd
    zq_ports = " ".join([f"zp{k}" for k in range(6)] + [f"zn{k}" for k in range(6)] +
                        ["sel_pu", "null", "rzq", "inp", "inn", "vdd", "0"])
    return ["* supply and the bench's precision reference, which does not follow rscale",
            f"Vdd vdd 0 {vdd}", f"Vref ref_top 0 {reference_top}", f"Rzq ref_top rzq {ZQ_REF_OHM:g}",
            f"Cpad rzq 0 {PAD_CAP}", "Cw_rzq rzq 0 {1f*wscale}", "",
            "* front end and its comparator",
            f"Xzq {zq_ports} zq_front",
            f"Xdac {' '.join(f't{k}' for k in range(7))} inn thr vdd 0 trim_dac",
            "Xcmp inp thr clk q qb vdd 0 slicer",
            "Cw_inp inp 0 {1f*wscale}", "Cw_inn inn 0 {1f*wscale}", "Cw_thr thr 0 {1f*wscale}",
            "Cw_q q 0 {1f*wscale}", "Cw_qb qb 0 {1f*wscale}",
            "* first flop input of the logic",
            "Nlp ql q vdd vdd pmos_lvt l=20n nfin=2", "Nln ql q 0 0 nmos_lvt l=20n nfin=2", ""]


def pins(prefix, levels, vdd):
    """Static pins from DC sources through 1 kohm: (net, level) pairs."""
    lines = []
    for net, level in levels:
        lines += [f"V{prefix}_{net} {net}_src 0 {vdd if level else 0}", f"R{prefix}_{net} {net}_src {net} 1k"]
    return lines


def zq_dac_deck(corner, draw):
    """Operating points of the comparator's trim DAC, nulled, at code 0, each single bit and three checks."""
    import characterise
    vdd = corner.vdd
    lines = preamble(corner, "ZQ trim DAC") + zq_fixture(corner, vdd) + ["Vclk clk 0 0"]
    lines += pins("zq", [("sel_pu", 0), ("null", 1)] + [(f"zp{k}", 0) for k in range(6)] +
                  [(f"zn{k}", 0) for k in range(6)] + [(f"t{k}", 0) for k in range(7)], vdd)
    lines += ["", ".control", "set num_threads=1"] + draw
    for code in characterise.DAC_OP_CODES:
        lines += [f"alter vzq_t{k} {vdd if bit else 0}" for k, bit in enumerate(bits(code, 7))]
        lines += ["op", "let thr_v = v(thr)", "let inn_v = v(inn)", "let inp_v = v(inp)",
                  f"echo zqdac {code} $&thr_v $&inn_v $&inp_v"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def zq_dac_table(text):
    """Trim DAC output less its reference at every code, and the nulled input less the reference."""
    import characterise
    number = characterise.NUMBER
    measured = {}
    for line in re.findall(r"^zqdac\b.*$", text, re.MULTILINE):
        found = re.fullmatch(rf"zqdac (\d+) ({number}) ({number}) ({number})\s*", line)
        if not found:
            raise ValueError(f"ZQ DAC line not understood: {line!r}")
        code, thr, inn, inp = found.groups()
        if int(code) in measured:
            raise ValueError(f"ZQ DAC code {code} printed twice")
        measured[int(code)] = (float(thr), float(inn), float(inp))
    if sorted(measured) != sorted(characterise.DAC_OP_CODES):
        raise ValueError(f"ZQ DAC operating points printed for codes {sorted(measured)}")
    table, error = characterise.superposed_table({code: thr - inn for code, (thr, inn, _) in measured.items()},
                                                 TRIM_CODES)
    if error > characterise.DAC_CHECK_LIMIT:
        raise ValueError(f"the ZQ DAC table misses a checked code by {error * 1e3:.2f} mV")
    if np.any(np.diff(table) <= 0):
        raise ValueError("the ZQ trim DAC output does not rise with every code")
    null = float(np.mean([inp - inn for _, inn, inp in measured.values()]))
    return table, null, error


def zq_slots(count=CODES):
    """Start and end of every code of a sweep in Gray order, after the operating point settles."""
    starts = ZQ_SWEEP_START + np.arange(count) * ZQ_SLOT
    return starts, starts + ZQ_SLOT


def code_pwl(bit, vdd, count=CODES):
    """One code pin stepped through the Gray sequence, a 10 ps edge at each slot start where it turns over."""
    starts, _ = zq_slots(count)
    points = [(0.0, 0.0)]
    for n in range(1, count):
        old, new = gray(n - 1) >> bit & 1, gray(n) >> bit & 1
        if old != new:
            points += [(starts[n] - 10e-12, old * vdd), (starts[n], new * vdd)]
    if len(points) == 1:
        return "0"
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def zq_sweep_deck(corner, draw, phase, fixed):
    """One leg of zq_front stepped through every code in one transient, the other code held at fixed.

    phase "pulldown" steps zn with rzq read; phase "pullup" steps zp against the second pull-down
    replica at zn = fixed.
    """
    vdd = corner.vdd
    stepped, held = ("zn", "zp") if phase == "pulldown" else ("zp", "zn")
    lines = preamble(corner, f"zq_front {phase} codes") + zq_fixture(corner, vdd) + ["Vclk clk 0 0"]
    lines += pins("zq", [("sel_pu", phase == "pullup"), ("null", 0)] +
                  [(f"{held}{k}", bit) for k, bit in enumerate(bits(fixed))] +
                  [(f"t{k}", bit) for k, bit in enumerate(bits(64, 7))], vdd)
    for k in range(6):
        lines += [f"V{stepped}{k} {stepped}{k}_src 0 {code_pwl(k, vdd)}", f"R{stepped}{k} {stepped}{k}_src {stepped}{k} 1k"]
    _, ends = zq_slots()
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + draw
    lines += [f"tran 1p {ends[-1]:.5e} 0 {ZQ_SWEEP_STEP:.1e}", f"wrdata zq_{phase}_{fixed}.txt v(inp) v(inn) v(rzq)",
              "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def slot_values(t, v, ends=None):
    """Settled value of v at the end of every slot, in code order; a value still moving raises."""
    import characterise
    ends = zq_slots()[1] if ends is None else ends
    late = characterise.settled_means(t, v, ends, window=ZQ_READ_WINDOW)
    early = characterise.settled_means(t, v, ends - ZQ_SETTLE_CHECK, window=ZQ_READ_WINDOW)
    moving = np.max(np.abs(late - early))
    if moving > ZQ_SETTLED:
        raise ValueError(f"a zq_front node still moves by {moving * 1e6:.0f} uV at the end of its code")
    values = np.empty(len(ends))
    values[[gray(n) for n in range(len(ends))]] = late
    return values


def pullup_grid(vdd, pulldown_ohm, pullup_node, reference, measured_zn):
    """Comparator input less the reference in the pull-up phase at every code pair, index 64 zn + zp.

    pullup_node is the node's voltage at every zp against the pull-down replica at measured_zn. Each
    pull-up leg's resistance follows from that divider, and every other zn from the divider of the two
    leg resistances, so the row at measured_zn is the measurement itself.
    """
    down = np.asarray(pulldown_ohm, dtype=float)
    node = np.asarray(pullup_node, dtype=float)
    if down.shape != (CODES,) or node.shape != (CODES,):
        raise ValueError("the pull-up grid needs 64 pull-down resistances and 64 node voltages")
    if not (np.isfinite(down).all() and np.isfinite(node).all()) or np.any(down <= 0):
        raise ValueError("a replica resistance is not positive and finite")
    if np.any(node <= 0) or np.any(node >= vdd):
        raise ValueError("a pull-up node voltage lies outside the supply")
    up = down[measured_zn] * (vdd - node) / node
    grid = vdd * down[:, None] / (up[None, :] + down[:, None]) - reference
    return grid.ravel()


def zq_tables(corner, runner, draw):
    """Model items of zq_front: trim DAC, nulled input, and the comparator input at every code."""
    vdd = corner.vdd
    dac, null, error = zq_dac_table(runner.run("zq_dac", zq_dac_deck(corner, draw)))
    say(f"driver: ZQ trim DAC {dac[0] * 1e3:+.1f} to {dac[-1] * 1e3:+.1f} mV about its reference, worst error at "
        f"the checked codes {error * 1e3:.3f} mV; nulled input {null * 1e3:+.3f} mV")

    runner.run("zq_pulldown_0", zq_sweep_deck(corner, draw, "pulldown", 0))
    data = waves.read_wrdata(corner.folder / "zq_pulldown_0.txt", ["v(inp)", "v(inn)", "v(rzq)"])
    inp, inn, rzq = (slot_values(*data[name]) for name in ("v(inp)", "v(inn)", "v(rzq)"))
    pulldown = inp - inn
    if np.any(np.diff(pulldown) >= 0):
        raise ValueError("the pull-down replica's node does not fall with every code")
    down_ohm = ZQ_REF_OHM * rzq / (vdd - rzq)
    balance = int(np.argmin(np.abs(pulldown)))

    # pull-up rows measured around the balance, the rest from the leg resistances
    rows = range(max(balance - ZQ_PULLUP_ROWS, 0), min(balance + ZQ_PULLUP_ROWS, CODES - 1) + 1)
    measured = {}
    for zn in rows:
        runner.run(f"zq_pullup_{zn}", zq_sweep_deck(corner, draw, "pullup", zn))
        data = waves.read_wrdata(corner.folder / f"zq_pullup_{zn}.txt", ["v(inp)", "v(inn)"])
        node, reference = (slot_values(*data[name]) for name in ("v(inp)", "v(inn)"))
        if np.any(np.diff(node) <= 0):
            raise ValueError(f"the pull-up replica's node does not rise with every code at zn {zn}")
        measured[zn] = (node, float(np.mean(reference)))
    node, reference = measured[balance]
    grid = pullup_grid(vdd, down_ohm, node, reference, balance).reshape(CODES, CODES)
    error = max(np.max(np.abs(grid[zn] - (values - ref))) for zn, (values, ref) in measured.items())
    for zn, (values, ref) in measured.items():
        grid[zn] = values - ref
    if np.any(np.diff(grid, axis=0) >= 0):
        raise ValueError("the pull-up replica's node does not fall with every pull-down code")
    say(f"driver: zq_front pull-down leg {down_ohm[0]:.1f} to {down_ohm[-1]:.1f} ohm, balance at zn {balance}; "
        f"pull-up node {node[0]:.4f} to {node[-1]:.4f} V against a {reference:.4f} V reference; pull-up rows "
        f"measured at zn {rows[0]} to {rows[-1]}, where the divider of the leg resistances misses by "
        f"{error * 1e3:.3f} mV at most")
    return {"zq_null_v": [null], "zq_pulldown_v": pulldown, "zq_pullup_v": grid.ravel(), "zq_trim_dac": dac}


def flip_code(values, threshold):
    """Lowest code whose comparator answer (value above threshold) differs from code 0's, else None."""
    answers = np.asarray(values, dtype=float) > threshold
    flips = np.nonzero(answers != answers[0])[0]
    return int(flips[0]) if flips.size else None


def loop_codes(items, offset):
    """Codes that the ZQ loop settles on without noise: (trim, zn, zp), each None where no flip is found.

    The comparator answers 1 while its input less the reference exceeds the trim DAC's level plus its
    offset. Each search keeps the lowest code whose answer differs from the answer at code 0; the trim
    then takes whichever of its two codes around the flip leaves the smaller residual.
    """
    dac = np.asarray(items["zq_trim_dac"], dtype=float)
    null = items["zq_null_v"][0]
    trim = flip_code(null - dac, offset)
    if trim is None:
        return None, None, None
    if trim > 0 and abs(dac[trim - 1] + offset - null) < abs(dac[trim] + offset - null):
        trim -= 1
    zn = flip_code(items["zq_pulldown_v"], dac[trim] + offset)
    if zn is None:
        return trim, None, None
    return trim, zn, flip_code(np.asarray(items["zq_pullup_v"]).reshape(CODES, CODES)[zn], dac[trim] + offset)


def codes_agree(items, offset, found, noise):
    """Whether the loop's codes (zp, zn, trim) lie where the tables put the flips, within the noise.

    The trim may differ by one code from the noiseless one, because the loop's votes are noisy. The
    pull-down and pull-up codes must lie, at the trim found, between the flips for thresholds
    4 noise sigma either side, widened by one code.
    """
    zp, zn, trim = found
    expected_trim, _, _ = loop_codes(items, offset)
    if expected_trim is None or abs(trim - expected_trim) > 1:
        return False
    threshold = items["zq_trim_dac"][trim] + offset
    grid = np.asarray(items["zq_pullup_v"]).reshape(CODES, CODES)
    for code, values in ((zn, items["zq_pulldown_v"]), (zp, grid[zn])):
        ends = [flip_code(values, threshold + shift) for shift in (-4 * noise, 4 * noise)]
        ends = [CODES if end is None else end for end in ends]
        if not min(ends) - 1 <= code <= max(ends) + 1:
            return False
    return True


def zq_clock_edges(count):
    return ZQ_CLOCK_START + np.arange(count) * ZQ_PERIOD


def zq_change_times(count):
    """Reference changes just after each falling clock edge, so rzq settles through the precharge phase."""
    return zq_clock_edges(count) - ZQ_PERIOD / 2 + ZQ_CLOCK_EDGE


def staircase_pwl(levels):
    times = zq_change_times(len(levels))
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        points += [(times[k], levels[k - 1]), (times[k] + ZQ_INPUT_RAMP, levels[k])]
    return "pwl(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in points) + ")"


def lead_in(centre, half, stairs, lead):
    """Lead-in levels either side of the staircase, ending below it, then the staircase itself."""
    low, high = centre - 1.5 * half, centre + 1.5 * half
    return [high if (lead - k) % 2 == 0 else low for k in range(lead)] + list(np.linspace(centre - half, centre + half, stairs))


def zq_offset_deck(corner, draw, stage, centre, half, zn, trim):
    """Comparator clocked through a staircase of the reference's supply end, zq_front reading rzq."""
    vdd = corner.vdd
    lead, stairs = ZQ_STAGES[stage - 1]
    levels = lead_in(centre, half, stairs, lead)
    stop = zq_clock_edges(len(levels))[-1] + ZQ_PERIOD * 0.75
    pulse = (f"pulse(0 {vdd} {ZQ_CLOCK_START - ZQ_CLOCK_EDGE / 2:.5e} {ZQ_CLOCK_EDGE:.5e} {ZQ_CLOCK_EDGE:.5e} "
             f"{ZQ_PERIOD / 2 - ZQ_CLOCK_EDGE:.5e} {ZQ_PERIOD:.5e})")
    lines = preamble(corner, f"ZQ comparator offset, stage {stage}") + zq_fixture(corner, staircase_pwl(levels))
    lines += [f"Vclk clk_src 0 {pulse}", f"Rclk clk_src clk {ZQ_CLOCK_OHM}", "Cw_clk clk 0 {1f*wscale}"]
    lines += pins("zq", [("sel_pu", 0), ("null", 0)] + [(f"zp{k}", 0) for k in range(6)] +
                  [(f"zn{k}", bit) for k, bit in enumerate(bits(zn))] +
                  [(f"t{k}", bit) for k, bit in enumerate(bits(trim, 7))], vdd)
    import lanelib
    step = lanelib.max_step(corner.name)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + draw
    lines += [f"tran 0.5p {stop:.5e} 0 {step:.3e}", f"wrdata zq_offset{stage}.txt v(q) v(inp) v(thr)",
              "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines), levels, lead


def staircase_trip(t, q, inp, thr, levels, lead, vdd):
    """Trip point of one staircase: (source level at the turn, comparator input less DAC output at the turn).

    Each decision is read just before the next reference change; the comparator's input less its
    threshold is read at the clock edge that made it.
    """
    count = len(levels)
    reads = zq_change_times(count + 1)[1:] - 2e-12
    ones = waves.sample(t, q, reads) > vdd / 2
    edges = zq_clock_edges(count)
    seen = waves.sample(t, inp, edges) - waves.sample(t, thr, edges)
    import characterise
    source, _, _ = characterise.trip_from_decisions(levels[lead:], ones[lead:])
    difference, _, _ = characterise.trip_from_decisions(seen[lead:], ones[lead:])
    return source, difference


def comparator_offset(corner, runner, draw, items):
    """Input-referred offset of the ZQ comparator in place: its trip on inp less the DAC output."""
    vdd = corner.vdd
    dac = np.asarray(items["zq_trim_dac"])
    trim = int(np.argmin(np.abs(dac)))
    zn = int(np.argmin(np.abs(np.asarray(items["zq_pulldown_v"]) - dac[trim])))

    # rzq moves about half as far as the reference's supply end
    centre = vdd + 2 * (dac[trim] - items["zq_pulldown_v"][zn])
    half = 2 * ZQ_COARSE_HALF
    for stage, (lead, stairs) in enumerate(ZQ_STAGES, start=1):
        deck, levels, lead = zq_offset_deck(corner, draw, stage, centre, half, zn, trim)
        runner.run(f"zq_offset{stage}", deck)
        data = waves.read_wrdata(corner.folder / f"zq_offset{stage}.txt", ["v(q)", "v(inp)", "v(thr)"])
        t, q = data["v(q)"]
        try:
            centre, offset = staircase_trip(t, q, data["v(inp)"][1], data["v(thr)"][1], levels, lead, vdd)
        except ValueError as failure:
            raise RuntimeError(f"ZQ comparator, stage {stage}: {failure}") from None
        spacing = 2 * half / (stairs - 1)
        say(f"driver: ZQ comparator stage {stage} trips at {offset * 1e3:+.2f} mV (trim {trim}, zn {zn}, "
            f"reference end at {centre:.4f} V, stepped by {spacing * 1e3:.2f} mV)")
        half = 0.6 * spacing
    return offset


def zq_draw_lines(corner):
    import characterise
    draws = characterise.zq_draw(Path(corner.netlist).read_text())
    return characterise.overrides(draws, {("slicer", characterise.ZQ): "xcmp", ("trim_dac", characterise.ZQ): "xdac"})


def characterise_zq_front(corner, runner):
    """Model items of zq_front at the corner: replica tables, trim DAC and the drawn comparator's offset."""
    draw = zq_draw_lines(corner)
    items = zq_tables(corner, runner, draw)
    items["zq_offset"] = [comparator_offset(corner, runner, draw, items)]
    items["zq_ref_ohm"] = [ZQ_REF_OHM]
    return items


# Model

def read_items(path):
    """Items of a parameter file in their order; a line that does not parse raises."""
    items = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, *fields = text.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: a value of {name} is not a number") from None
        if not fields or name in items:
            raise ValueError(f"{path} line {number}: {name} is empty or repeated")
        items[name] = values
    return items


def zq_params(corner, zq_items, offset, name):
    """Parameter file of the committed tt set with this corner's ZQ front end and the given offset."""
    import characterise
    items = read_items(BASE_PARAMS)
    items.update(zq_items)
    items["zq_offset"] = [offset]
    path = corner.folder / f"{name}.txt"
    title = f"Generated by benches/driver.py at {corner.name or 'corner'} for the ZQ loop alone; do not edit"
    notes = [f"zq items from zq_front at this corner (mismatch seed {characterise.ZQ_SEED}), "
             f"zq_offset {offset * 1e3:+.3f} mV; every other item from {BASE_PARAMS.relative_to(ROOT)}, "
             "which the ZQ loop does not read"]
    characterise.write_params(path, items, title, notes)
    return path


def zq_loop(corner, zq_items, offset, name):
    """Codes of the logic's ZQ loop on the model: (zp, zn, trim)."""
    import modelrun
    figures, _, _, _ = modelrun.run(zq_params(corner, zq_items, offset, name), ("+train", "+stop_after_zq"),
                                    limit_us=ZQ_LIMIT_US, binary=MODEL)
    found = modelrun.require(figures, ("zq_status", "zp", "zn", "zq_trim", "zq_us"))
    status = int(found["zq_status"])
    if status >= 0x80:
        raise RuntimeError(f"ZQ loop with a {offset * 1e3:+.1f} mV comparator ended in status 0x{status:02x}")
    zp, zn, trim = int(found["zp"]), int(found["zn"]), int(found["zq_trim"])
    expected_trim, expected_zn, expected_zp = loop_codes(zq_items, offset)
    say(f"driver: ZQ loop ({name}, {offset * 1e3:+.1f} mV) took {found['zq_us']:.2f} us: zp {zp} zn {zn} trim {trim}; "
        f"without noise the tables give zp {expected_zp} zn {expected_zn} trim {expected_trim}")
    if not codes_agree(zq_items, offset, (zp, zn, trim), read_items(BASE_PARAMS)["noise_rms"][0]):
        raise RuntimeError(f"the model's ZQ loop ({name}) ends away from the flips of the tables")
    return zp, zn, trim


def code_steps(corner, zp, zn):
    """Largest impedance step in percent between the calibrated codes and their neighbours, either leg."""
    steps = []
    for code_up, code_down in ((zp, zn), (min(zp + 1, CODES - 1), min(zn + 1, CODES - 1)),
                               (max(zp - 1, 0), max(zn - 1, 0))):
        steps.append(code_point(corner, code_up, code_down))
    return relative_steps([z[0] for z in steps], [z[1] for z in steps])


def relative_steps(up, down):
    """Largest step in percent of the middle value from (middle, above, below) impedances of each leg.

    Each leg's impedance must fall as its code rises.
    """
    worst = 0.0
    for name, (middle, above, below) in (("pull-up", up), ("pull-down", down)):
        values = (middle, above, below)
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
            raise ValueError(f"{name} impedances {values} are not positive finite numbers")
        if not below >= middle >= above or below == above:
            raise ValueError(f"{name} impedance does not fall with the code: {values}")
        worst = max(worst, (below - middle) / middle * 100, (middle - above) / middle * 100)
    return worst


def impedance_errors(z, target=TARGET_OHM):
    """Largest error in percent of the three state impedances against the target."""
    return max(abs(value / target - 1) * 100 for value in z.values())


# Bench

def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stream", action="store_true",
                        help="also run a PRBS symbol stream for edges and supply current")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    corner = Corner()
    import characterise
    runner = characterise.Runner(corner)

    # ZQ front end at this corner, then the loop on the model with the drawn comparator
    zq_items = characterise_zq_front(corner, runner)
    offset = zq_items["zq_offset"][0]
    zp, zn, trim = zq_loop(corner, zq_items, offset, "zq_params")
    residual = zq_items["zq_trim_dac"][trim] + offset - zq_items["zq_null_v"][0]

    # the driver at the calibrated codes
    static = states(corner, zp, zn)
    z = {state: values[0] for state, values in static.items()}
    say(f"driver: at zp {zp} zn {zn}: high {z['high']:.2f}, mid {z['mid']:.2f}, low {z['low']:.2f} ohm")
    for state, (_, tx, rx) in static.items():
        say(f"driver: {state} state draws {tx * 1e3:.3f} mA from the driver supply, "
            f"{rx * 1e3:.3f} mA from the termination supply")
    step = code_steps(corner, zp, zn)
    figures = {"z_pullup_ohm": z["high"], "z_pulldown_ohm": z["low"], "z_mid_ohm": z["mid"],
               "zq_pullup_code": zp, "zq_pulldown_code": zn, "zq_trim_code": trim,
               "zq_offset_mv": offset * 1e3, "zq_residual_mv": residual * 1e3,
               "code_step_pct": step, "half_step_error_pct": step / 2}

    # DR-6: comparator offsets at 2 and 3 sigma either way, and forced to 45 mV either way
    measured = {(zp, zn): z}
    for name, forced in VARIANTS.items():
        codes = zq_loop(corner, zq_items, forced, f"zq_params_{name}")
        if codes[:2] not in measured:
            measured[codes[:2]] = {state: values[0] for state, values in states(corner, *codes[:2]).items()}
        found = measured[codes[:2]]
        say(f"driver: {name}: zp {codes[0]} zn {codes[1]} trim {codes[2]}: high {found['high']:.2f}, "
            f"mid {found['mid']:.2f}, low {found['low']:.2f} ohm")
        figures.update({f"{name}_z_pullup_ohm": found["high"], f"{name}_z_pulldown_ohm": found["low"],
                        f"{name}_z_mid_ohm": found["mid"], f"{name}_error_pct": impedance_errors(found)})

    figures.update(termination(corner))
    if args.stream:
        figures.update(stream(corner, zp, zn, static))
    figures["cpu_s"] = waves.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        say(f"driver: {error}")
        sys.exit(1)
