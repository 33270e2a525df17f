#!/usr/bin/env python3
"""PAM3 driver impedance bench"""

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


class Search:
    """Bisection for the code nearest the target on an impedance that falls as the code rises."""

    def __init__(self, name, target=TARGET_OHM, codes=CODES):
        self.name = name
        self.target = target
        self.codes = codes
        self.z = {}
        self.low, self.high = 0, codes - 1

    def add(self, code, z):
        self.z[code] = z
        known = sorted(self.z.items())
        for (code_a, z_a), (code_b, z_b) in zip(known, known[1:]):
            if z_b > z_a:
                raise ValueError(f"{self.name} impedance rises from {z_a:.3f} ohm at code {code_a} "
                                 f"to {z_b:.3f} ohm at code {code_b}")

    def probe(self):
        """Next code to simulate, or None once both codes around the target are known."""
        for code in (0, self.codes - 1):
            if code not in self.z:
                return code
        if self.z[0] <= self.target:
            self.low, self.high = 0, 1
        elif self.z[self.codes - 1] > self.target:
            self.low, self.high = self.codes - 2, self.codes - 1
        else:
            while self.high - self.low > 1:
                middle = (self.low + self.high) // 2
                if middle not in self.z:
                    return middle
                if self.z[middle] > self.target:
                    self.low = middle
                else:
                    self.high = middle
        for code in (self.low, self.high):
            if code not in self.z:
                return code
        return None

    def result(self):
        """(nearest code, step across the two codes around the target in percent, codes left to the range end)."""
        if self.probe() is not None:
            raise ValueError(f"{self.name} search is not finished")
        z_low, z_high = self.z[self.low], self.z[self.high]
        code = self.low if abs(z_low - self.target) <= abs(z_high - self.target) else self.high
        step = abs(z_low - z_high) / self.z[code] * 100
        reached = z_low > self.target >= z_high
        margin = min(code, self.codes - 1 - code) if reached else 0
        return code, step, margin


def search_codes(evaluate, limit=2 * CODES):
    """Run the pull-up and pull-down searches together; evaluate(zp, zn) returns (z_up, z_down)."""
    up, down = Search("pull-up"), Search("pull-down")
    for _ in range(limit):
        probe_up, probe_down = up.probe(), down.probe()
        if probe_up is None and probe_down is None:
            return up, down
        zp = probe_up if probe_up is not None else up.low
        zn = probe_down if probe_down is not None else down.low
        z_up, z_down = evaluate(zp, zn)
        up.add(zp, z_up)
        down.add(zn, z_down)
    raise RuntimeError(f"code search did not finish in {limit} simulations")


def calibration_figures(up, down):
    """Codes found, the larger step of the two directions and the smaller margin to a range end."""
    zp, step_up, margin_up = up.result()
    zn, step_down, margin_down = down.result()
    return {"code_step_pct": max(step_up, step_down), "zq_pullup_code": zp, "zq_pulldown_code": zn,
            "zq_code_margin": min(margin_up, margin_down)}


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
    text = run(corner, "impedance", deck)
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


def code_from(option, env_name):
    """A code from its option, else from the environment; None when neither gives one."""
    if option is not None:
        value = option
    elif os.environ.get(env_name) is not None:
        text = os.environ[env_name]
        if not re.fullmatch(r"\d+", text.strip()):
            raise SystemExit(f"driver: {env_name}={text!r} is not a code")
        value = int(text)
    else:
        return None
    if not 0 <= value < CODES:
        raise SystemExit(f"driver: code {value} is outside 0..{CODES - 1}")
    return value


def given_codes(args):
    """The explicit code pair, or None with --calibrated; anything else stops the bench.

    The rows judge calibrated codes, so no code pair is assumed.
    """
    zp, zn = code_from(args.zp, "DRIVER_ZP"), code_from(args.zn, "DRIVER_ZN")
    if args.calibrated:
        if zp is not None or zn is not None:
            raise SystemExit("driver: --calibrated takes the searched codes; "
                             "drop --zp, --zn, DRIVER_ZP and DRIVER_ZN")
        return None
    if zp is None or zn is None:
        raise SystemExit("driver: no code pair; give --calibrated, or both --zp and --zn "
                         "(or DRIVER_ZP and DRIVER_ZN)")
    return zp, zn


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zp", type=int, help="pull-up code (default DRIVER_ZP)")
    parser.add_argument("--zn", type=int, help="pull-down code (default DRIVER_ZN)")
    parser.add_argument("--calibrated", action="store_true",
                        help="measure at the code pair that the search finds at this corner")
    parser.add_argument("--stream", action="store_true",
                        help="also run a PRBS symbol stream for edges and supply current")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    given = given_codes(args)
    corner = Corner()

    # The code nearest 40 ohm by bisection stands in for the ZQ loop, which does not exist yet.
    up, down = search_codes(lambda code_up, code_down: code_point(corner, code_up, code_down))
    calibration = calibration_figures(up, down)
    found_zp, found_zn = calibration["zq_pullup_code"], calibration["zq_pulldown_code"]
    say(f"driver: nearest 40 ohm at zp {found_zp} ({up.z[found_zp]:.2f} ohm), "
        f"zn {found_zn} ({down.z[found_zn]:.2f} ohm)")
    zp, zn = (found_zp, found_zn) if given is None else given

    # impedance in each state with real edges
    static = states(corner, zp, zn)
    z = {state: values[0] for state, values in static.items()}
    say(f"driver: at zp {zp} zn {zn}: high {z['high']:.2f}, mid {z['mid']:.2f}, low {z['low']:.2f} ohm")
    for state, (_, tx, rx) in static.items():
        say(f"driver: {state} state draws {tx * 1e3:.3f} mA from the driver supply, "
            f"{rx * 1e3:.3f} mA from the termination supply")

    figures = {"z_pullup_ohm": z["high"], "z_pulldown_ohm": z["low"], "z_mid_ohm": z["mid"], **calibration}
    figures.update(termination(corner))
    if args.stream:
        figures.update(stream(corner, zp, zn, static))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        say(f"driver: {error}")
        sys.exit(1)
