#!/usr/bin/env python3
"""Strobe receiver and delay line bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waves  # noqa: E402

CODES = 64
PERIOD = 125e-12

# Without --sweep the bench measures the first and last delay positions alone. Position 63 is
# the Gray word 100000; the word 111111 decodes to position 42.
ENDS = (0, CODES - 1)

CELLS = ("strobe_rx", "delay_line", "rx_term", "clk_div")

# Strobe source: 40 ohm and linear 40 ps ramps, which give the pad the crossing slope of a
# 150 mV sine at 8 GHz, the least that the channel leaves
SOURCE_OHM = 40
PAD_CAP = "180f"
STROBE_EDGE = 40e-12
PAD_SWING = 0.150
SWING_MARGIN = 1.01

# One high phase is stretched so that input and output edges can be paired without
# knowing how many periods the delay line holds.
MARKER_PERIOD = 6
MARKER_STRETCH = 30e-12

# The code sweep starts once the receiver's coupling capacitors have settled.
SETTLE = 1.5e-9

# Code pins step through 1 kohm with 10 ps ramps, one Gray LSB a step. A code holds long
# enough for an edge to enter after the new load has switched and to leave the line
# before the next step; the latency bound grows with the code and covers every corner.
CODE_OHM = 1000
CODE_EDGE = 10e-12
DECODE_BOUND = 180e-12
LATENCY_FIRST = 260e-12
LATENCY_SLOPE = 2.8e-12
HOLD_MARGIN = 20e-12

# Each end position is held from the start of a run of its own, because a step from 0 to 63
# moves the delay by about one period and the edge pairing would take it for a lost edge. It
# holds this many periods more than a sweep code, so that several edges pass the settling check.
END_PERIODS = 2

# The end runs send their marker after the receiver has settled and stretch its low phase as much
# as its high one, and they measure from a few periods after it. A marker that stretched only the
# high phase left the AC-coupled receiver a short high phase after it (58 ps at ss_hot), which the
# line at position 63 swallowed, so the pairing slipped by one period.
END_MARKER_PERIOD = 12
END_MARKER = (25e-12, 25e-12)
END_START = 2.4e-9

# Edges of one code that disagree by more than this mean the decode had not settled.
PURE_SPREAD = 0.3e-12
# A jump this large between neighbouring edges means an edge was lost or added.
PAIR_JUMP = 30e-12

# A 4 ps time step moved the code steps by 0.7 ps; 2 ps agrees with 1 ps within 0.05 ps.
STEP_MAX = 2e-12

# delay_line requirements checked by the sweep
STEP_LIMIT = 5e-12

CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss_hot": ("SS", 0.665, 110, 1.15),
    "ss_cold": ("SS", 0.665, -10, 1.15),
    "ff_cold": ("FF", 0.735, -10, 0.85),
    "ff_hot": ("FF", 0.735, 110, 0.85),
}


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def gray(code):
    return code ^ (code >> 1)


# edge measurement

def crossings(t, v, level):
    """Rising and falling times where v crosses level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("a waveform needs equal one-dimensional time and value arrays")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise BenchError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("waveform time does not increase")
    above = v > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def find_marker(rise, fall, after, nominal_high=PERIOD / 2, stretch=MARKER_STRETCH):
    """Index into rise of the stretched high phase, the first long one after `after`."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    for i, start in enumerate(rise):
        if start < after:
            continue
        later = fall[fall > start]
        if later.size == 0:
            break
        if later[0] - start > nominal_high + stretch / 2:
            # a second long phase within the next few periods means the waveform is not a clean clock
            for j in range(i + 1, min(i + 6, rise.size)):
                tail = fall[fall > rise[j]]
                if tail.size and tail[0] - rise[j] > nominal_high + stretch / 2:
                    raise BenchError(f"two stretched high phases at {start:.4g} s and {rise[j]:.4g} s")
            return i
    raise BenchError(f"no stretched high phase after {after:.4g} s")


def pair_edges(edges_in, edges_out, start_in, start_out):
    """Edge k after the input marker goes with edge k after the output marker."""
    a = np.asarray(edges_in, dtype=float)[start_in:]
    b = np.asarray(edges_out, dtype=float)[start_out:]
    n = min(a.size, b.size)
    if n < 2:
        raise BenchError("fewer than two edges to pair after the marker")
    a, b = a[:n], b[:n]
    delay = b - a
    if np.any(delay <= 0):
        raise BenchError("an output edge comes before its input edge")
    jumps = np.abs(np.diff(delay))
    if jumps.size and jumps.max() > PAIR_JUMP:
        k = int(np.argmax(jumps))
        raise BenchError(f"delay jumps {jumps[k] * 1e12:.1f} ps at {a[k + 1]:.4g} s, an edge was lost or added")
    return a, b


def hold_times(positions, extra_periods=0, decode=DECODE_BOUND):
    """Hold time of every delay position in the run."""
    return np.array([decode + LATENCY_FIRST + LATENCY_SLOPE * k + (1 + extra_periods) * PERIOD
                     + HOLD_MARGIN for k in positions])


def code_windows(start, holds):
    """Start and stop of every code: pins move at each start."""
    edges = start + np.concatenate(([0.0], np.cumsum(holds)))
    return list(zip(edges[:-1], edges[1:]))


def pure_delays(t_in, t_out, window, decode=DECODE_BOUND):
    """Delays of the edges that entered after the load switched and left before the next step."""
    begin, end = window
    keep = (t_in >= begin + decode) & (t_out <= end)
    delays = (t_out - t_in)[keep]
    if delays.size > 1 and delays.max() - delays.min() > PURE_SPREAD:
        raise BenchError(f"code window {begin:.4g} s: edges disagree by "
                         f"{(delays.max() - delays.min()) * 1e12:.2f} ps, the code had not settled")
    return delays


def code_table(rise_pairs, fall_pairs, windows, decode=DECODE_BOUND):
    """Rising and falling delay of every code, in seconds."""
    rise = []
    fall = []
    for k, window in enumerate(windows):
        r = pure_delays(*rise_pairs, window, decode)
        f = pure_delays(*fall_pairs, window, decode)
        if r.size == 0 or f.size == 0:
            raise BenchError(f"code {k}: no rising or no falling edge passed the line at this code alone")
        # the last edge of a code is the most settled one
        rise.append(r[-1])
        fall.append(f[-1])
    return np.array(rise), np.array(fall)


def delay_rows(rise, fall):
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 2:
        raise BenchError("the code table needs two equal rows of at least two codes")
    if not (np.isfinite(rise).all() and np.isfinite(fall).all()):
        raise BenchError("the code table holds a value that is not finite")
    return rise, fall


def span(rise, fall):
    """Delay span from the first to the last position, the lesser of the two edges."""
    rise, fall = delay_rows(rise, fall)
    return float(min(rise[-1] - rise[0], fall[-1] - fall[0]))


def sweep_figures(rise, fall):
    """Range, largest step and monotonicity from the per-code delays of both edges."""
    rise, fall = delay_rows(rise, fall)
    steps = np.concatenate((np.diff(rise), np.diff(fall)))
    return {
        "range": span(rise, fall),
        "step_max": float(np.max(np.abs(steps))),
        "monotonic": int(bool(np.all(steps > 0))),
    }


def high_low(rise, fall, begin, end):
    """High and low phase durations of the edges inside [begin, end]."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    edges = sorted([(x, 1) for x in rise if begin <= x <= end] + [(x, 0) for x in fall if begin <= x <= end])
    highs, lows = [], []
    for (t0, kind0), (t1, kind1) in zip(edges, edges[1:]):
        if kind0 == kind1:
            raise BenchError(f"two {'rising' if kind0 else 'falling'} edges in a row at {t0:.4g} s")
        (highs if kind0 == 1 else lows).append(t1 - t0)
    if not highs or not lows:
        raise BenchError(f"no full period between {begin:.4g} s and {end:.4g} s")
    return np.array(highs), np.array(lows)


def duty_error(rise, fall, windows, period=PERIOD):
    """Largest distance of a window's mean high phase from half the period."""
    worst = 0.0
    for begin, end in windows:
        highs, _ = high_low(rise, fall, begin, end)
        worst = max(worst, abs(highs.mean() - period / 2))
    return worst


def window_mean(t, v, begin, end):
    inside = (t >= begin) & (t <= end)
    if inside.sum() < 2:
        raise BenchError(f"too few points between {begin:.4g} s and {end:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# decks

class Setting:
    def __init__(self, name, vdd, folder, header, netlist):
        self.name = name
        self.vdd = vdd
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()

    @classmethod
    def from_environment(cls, corner):
        if "SIGNOFF_DIR" in os.environ:
            return cls(os.environ.get("SIGNOFF_CORNER", "unknown"), float(os.environ["SIGNOFF_VDD"]),
                       os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")

        # write a header and netlist of the committed cells
        process, vdd, temp, scale = CORNERS[corner]
        folder = ROOT / "build" / "strobe" / "bench" / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(f"* {corner}\n.include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n"
                          f".option reltol=1e-3\n.temp {temp}\n.param vdd={vdd}\n"
                          f".param rscale={scale}\n.param cscale={scale}\n.param wscale=1.0\n")
        sources = [ROOT / "spice" / f"{cell}.sp" for cell in CELLS]
        missing = [path.stem for path in sources if not path.exists()]
        if missing:
            raise BenchError(f"no schematic of {', '.join(missing)} under spice/")
        netlist = folder / "cells.sp"
        netlist.write_text("".join(path.read_text() + "\n" for path in sources))

        # load the BSIM-CMG model, one thread
        init = ROOT / "build" / "strobe" / "init"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init)
        return cls(corner, vdd, folder, header, netlist)

    def defines(self, cell):
        pattern = re.compile(rf"^\s*\.subckt\s+{cell}\s", re.IGNORECASE | re.MULTILINE)
        return bool(pattern.search(self.netlist.read_text()))

    def require(self, cells):
        """Stop on any cell the netlist does not define; the bench has no stand-in for one."""
        missing = [cell for cell in cells if not self.defines(cell)]
        if missing:
            raise BenchError(f"the netlist {self.netlist} defines no {', '.join(missing)}")


def run_deck(setting, name, deck):
    path = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    path.write_text(deck)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder,
                              stdout=out, stderr=subprocess.STDOUT)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in waves.log_errors(text) if "Reference value" not in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {' | '.join(bad[:3])}")
    say(f"strobe: {setting.name} {name} done in {cpu:.0f} CPU s")
    return text, cpu


def termination(setting, pad, supply, tag):
    setting.require(["rx_term"])
    return [f"Xterm{tag} {pad} en{tag} {supply} 0 rx_term",
            f"Ven{tag} en{tag}_src 0 {setting.vdd}", f"Ren{tag} en{tag}_src en{tag} {CODE_OHM}"]


def pad_levels(vdd):
    return 0.5 * vdd - 0.1, 0.5 * vdd + 0.1


def pad_deck(setting):
    """Operating point of the pad at both source levels, through rx_term."""
    vdd = setting.vdd
    lines = ["* strobe pad calibration", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f"Vterm vterm 0 {vdd}"]
    for tag, level in zip(("lo", "hi"), pad_levels(vdd)):
        lines += [f"Vs{tag} s{tag} 0 {level}", f"Rs{tag} s{tag} pad{tag} {SOURCE_OHM}"]
        lines += termination(setting, f"pad{tag}", "vterm", tag)
    lines += [".control", "op", "echo pad_lo $&v(padlo)", "echo pad_hi $&v(padhi)", ".endc", ".end", ""]
    return "\n".join(lines)


def pad_gain(setting):
    """Pad swing for one volt of source swing."""
    text, _ = run_deck(setting, "pad", pad_deck(setting))
    found = dict(re.findall(r"^(pad_lo|pad_hi) (\S+)\s*$", text, re.MULTILINE))
    if set(found) != {"pad_lo", "pad_hi"}:
        raise BenchError("pad calibration printed no pad levels")
    low, high = pad_levels(setting.vdd)
    gain = (float(found["pad_hi"]) - float(found["pad_lo"])) / (high - low)
    if not 0.3 < gain < 0.7:
        raise BenchError(f"pad gain {gain:.3f}: the termination is not near 40 ohm")
    return gain


def strobe_source(vdd, amplitude, stop, marker=MARKER_PERIOD, stretch=(MARKER_STRETCH, 0.0)):
    """PWL points of the strobe source, centred on vdd/2, with the marker's high and low phases stretched."""
    low, high = 0.5 * vdd - amplitude, 0.5 * vdd + amplitude
    points = [(0.0, low)]
    shift = 0.0
    start = PERIOD / 2
    k = 0
    while start < stop:
        flat = PERIOD / 2 - STROBE_EDGE + (stretch[0] if k == marker else 0.0)
        points += [(start, low), (start + STROBE_EDGE, high), (start + STROBE_EDGE + flat, high),
                   (start + 2 * STROBE_EDGE + flat, low)]
        if k == marker:
            shift = stretch[0] + stretch[1]
        start = (k + 1) * PERIOD + PERIOD / 2 + shift
        k += 1
    return points


def code_sources(vdd, windows, positions):
    """PWL points of each Gray pin: the first position from the start, then each bit that changes."""
    if len(positions) != len(windows):
        raise BenchError(f"{len(positions)} positions for {len(windows)} windows")
    for position in positions:
        if not 0 <= position < CODES:
            raise BenchError(f"delay position {position} lies outside 0..{CODES - 1}")
    pins = [[(0.0, vdd * ((gray(positions[0]) >> bit) & 1))] for bit in range(6)]
    for k in range(1, len(windows)):
        begin = windows[k][0]
        word = gray(positions[k])
        changed = word ^ gray(positions[k - 1])
        for bit in range(6):
            if (changed >> bit) & 1:
                level = vdd if (word >> bit) & 1 else 0.0
                pins[bit] += [(begin, vdd - level), (begin + CODE_EDGE, level)]
    return pins


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def sweep_deck(setting, amplitude, windows, positions, stop, data="sweep.txt", marker=MARKER_PERIOD,
               stretch=(MARKER_STRETCH, 0.0)):
    setting.require(CELLS)
    vdd = setting.vdd
    lines = ["* strobe receiver and delay line over delay positions", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', "",
             "* supplies, one a block",
             f"Vrx vdd_rx 0 {vdd}", f"Vdl vdd_dl 0 {vdd}", f"Vterm vdd_term 0 {vdd}", f"Vld vdd_ld 0 {vdd}", "",
             "* strobe through the source impedance onto the pad",
             f"Vsrc src 0 {pwl(strobe_source(vdd, amplitude, stop, marker, stretch))}",
             f"Rsrc src pad {SOURCE_OHM}", f"Cpad pad 0 {PAD_CAP}"]
    lines += termination(setting, "pad", "vdd_term", "")
    lines += ["", "* blocks under test", "Xrx pad rxo vdd_rx 0 strobe_rx", "Cw_rxo rxo 0 {1f*wscale}",
              "Xdl rxo dlo g0 g1 g2 g3 g4 g5 vdd_dl 0 delay_line", "Cw_dlo dlo 0 {1f*wscale}", "",
              "* delay code, Gray"]
    for bit, points in enumerate(code_sources(vdd, windows, positions)):
        lines += [f"Vg{bit} gsrc{bit} 0 {pwl(points)}", f"Rg{bit} gsrc{bit} g{bit} {CODE_OHM}"]
    lines += ["", "* next stage",
              f"Vrst rstsrc 0 pwl(0 0 {SETTLE / 2:.4e} 0 {SETTLE / 2 + CODE_EDGE:.4e} {vdd})",
              f"Rrst rstsrc rstn {CODE_OHM}",
              "Xdiv dlo rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd_ld 0 clk_div"]
    lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in ("ck", "ckb", "ck4", "ck4b", "ck4q", "ck4qb", "ck2", "ck2b")]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran 0.5p {stop:.6e} 0 {STEP_MAX:.2e} uic",
              f"wrdata {data} v(pad) v(rxo) v(dlo) i(vrx) i(vdl)", ".endc", ".end", ""]
    return "\n".join(lines), data


# bench

def measure(setting, positions, sweep):
    say(f"strobe: {setting.name}, {'sweep of positions' if sweep else 'positions'} {positions[0]} to "
        f"{positions[-1]}, Gray words {gray(positions[0]):06b} to {gray(positions[-1]):06b}")
    setting.require(CELLS)
    gain = pad_gain(setting)
    amplitude = PAD_SWING * SWING_MARGIN / gain / 2

    # step through every position in one run
    if sweep:
        windows = code_windows(SETTLE, hold_times(positions))
        run, cpu = simulate(setting, "sweep", amplitude, windows, positions, DECODE_BOUND)
        result = sweep_result(run)
        result["tran_cpu_s"] = cpu
        return result

    # hold each end position from the start, one run each
    runs = []
    cpu = 0.0
    for position in positions:
        windows = code_windows(END_START, hold_times([position], END_PERIODS, decode=0.0))
        run, seconds = simulate(setting, f"position{position}", amplitude, windows, [position], 0.0,
                                END_MARKER_PERIOD, END_MARKER)
        runs.append(run)
        cpu += seconds
    result = ends_result(*runs)
    result["tran_cpu_s"] = cpu
    return result


def simulate(setting, name, amplitude, windows, positions, decode, marker=MARKER_PERIOD,
             stretch=(MARKER_STRETCH, 0.0)):
    stop = windows[-1][1]
    deck, data = sweep_deck(setting, amplitude, windows, positions, stop, data=f"{name}.txt", marker=marker,
                            stretch=stretch)
    _, cpu = run_deck(setting, name, deck)
    run = run_figures(waves.read_wrdata(setting.folder / data, VECTORS), windows, setting.vdd, decode, marker,
                      stretch[0])
    write_table(setting.folder / f"{name}.csv", positions, run)
    if run["pad_pp"] < PAD_SWING:
        raise BenchError(f"{name}: pad swing {run['pad_pp'] * 1e3:.1f} mV is below {PAD_SWING * 1e3:.0f} mV")
    return run, cpu


VECTORS = ["v(pad)", "v(rxo)", "v(dlo)", "i(vrx)", "i(vdl)"]


def run_figures(table, windows, vdd, decode=DECODE_BOUND, marker=MARKER_PERIOD, high_stretch=MARKER_STRETCH):
    """Delays of every window and the figures of one run, in SI units, from its waveforms."""
    missing = [name for name in VECTORS if name not in table]
    if missing:
        raise BenchError(f"the run lacks {', '.join(missing)}")
    t = np.asarray(table["v(pad)"][0], dtype=float)
    pad, rxo, dlo = (np.asarray(table[name][1], dtype=float) for name in ("v(pad)", "v(rxo)", "v(dlo)"))
    i_rx, i_dl = (np.asarray(table[name][1], dtype=float) for name in ("i(vrx)", "i(vdl)"))
    stop = windows[-1][1]
    if t[-1] < stop * 0.999:
        raise BenchError(f"the transient ended at {t[-1]:.4g} s, before {stop:.4g} s")

    # crossings: the pad at its own mean, the clocks at vdd/2
    measured = (windows[0][0], windows[-1][1])
    pad_level = window_mean(t, pad, *measured)
    pad_in = crossings(t, pad, pad_level)
    rx_edges = crossings(t, rxo, vdd / 2)
    dl_edges = crossings(t, dlo, vdd / 2)

    # pair edges through the marker
    marker_source = PERIOD / 2 + marker * PERIOD
    marks = {}
    for name, (rise, fall) in (("pad", pad_in), ("rx", rx_edges), ("dl", dl_edges)):
        after = marker_source - PERIOD / 4 if name != "dl" else marks["rx"][0]
        i = find_marker(rise, fall, after, stretch=high_stretch)
        j = int(np.searchsorted(fall, rise[i]))
        marks[name] = (rise[i], i, j)
    pairs = {}
    for source, (rise, fall) in (("pad", pad_in), ("rx", rx_edges)):
        _, ri, fi = marks[source]
        _, ro, fo = marks["dl"]
        pairs[source] = (pair_edges(rise, dl_edges[0], ri, ro), pair_edges(fall, dl_edges[1], fi, fo))

    # delays at every position
    rise, fall = code_table(*pairs["rx"], windows, decode)
    pad_rise, pad_fall = code_table(*pairs["pad"], windows, decode)
    highs, lows = high_low(*dl_edges, *measured)
    steady = pad[(t >= measured[0]) & (t <= measured[1])]
    return {
        "rise": rise, "fall": fall, "pad_rise": pad_rise, "pad_fall": pad_fall,
        "duty_error": duty_error(*rx_edges, windows),
        "dl_duty_error": duty_error(*dl_edges, windows),
        "min_half_period": min(highs.min(), lows.min()),
        "pad_pp": steady.max() - steady.min(),
        "pad_mean": pad_level,
        "power_rx": -window_mean(t, i_rx, *measured) * vdd,
        "power_dl": np.array([-window_mean(t, i_dl, *window) * vdd for window in windows]),
    }


def finite(result):
    for name, value in result.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return result


def sweep_result(run):
    """Printed figures of a sweep run."""
    figures = sweep_figures(run["rise"], run["fall"])
    return finite({
        "range_ps": figures["range"] * 1e12,
        "step_max_ps": figures["step_max"] * 1e12,
        "monotonic": figures["monotonic"],
        "duty_error_ps": run["duty_error"] * 1e12,
        "min_half_period_ps": run["min_half_period"] * 1e12,
        "dl_duty_error_ps": run["dl_duty_error"] * 1e12,
        "delay_code0_ps": (run["rise"][0] + run["fall"][0]) / 2 * 1e12,
        "delay_top_ps": (run["rise"][-1] + run["fall"][-1]) / 2 * 1e12,
        "pad_delay_code0_ps": (run["pad_rise"][0] + run["pad_fall"][0]) / 2 * 1e12,
        "pad_delay_top_ps": (run["pad_rise"][-1] + run["pad_fall"][-1]) / 2 * 1e12,
        "pad_pp_mv": run["pad_pp"] * 1e3,
        "pad_mean_mv": run["pad_mean"] * 1e3,
        "power_rx_uw": run["power_rx"] * 1e6,
        "power_dl_code0_uw": run["power_dl"][0] * 1e6,
        "power_dl_top_uw": run["power_dl"][-1] * 1e6,
        "codes": len(run["rise"]),
    })


def analyse(table, windows, vdd, decode=DECODE_BOUND):
    """Printed figures of a sweep from its waveforms (name -> (t, v) as read_wrdata gives them)."""
    return sweep_result(run_figures(table, windows, vdd, decode))


def ends_result(first, last):
    """Printed figures of the first and last positions, each from a run of its own."""
    for run in (first, last):
        if len(run["rise"]) != 1:
            raise BenchError(f"an end run holds {len(run['rise'])} positions, not one")
    rise = [first["rise"][0], last["rise"][0]]
    fall = [first["fall"][0], last["fall"][0]]
    pad_rise = [first["pad_rise"][0], last["pad_rise"][0]]
    pad_fall = [first["pad_fall"][0], last["pad_fall"][0]]
    return finite({
        "range_ps": span(rise, fall) * 1e12,
        "duty_error_ps": max(first["duty_error"], last["duty_error"]) * 1e12,
        "min_half_period_ps": min(first["min_half_period"], last["min_half_period"]) * 1e12,
        "dl_duty_error_ps": max(first["dl_duty_error"], last["dl_duty_error"]) * 1e12,
        "delay_code0_ps": (rise[0] + fall[0]) / 2 * 1e12,
        "delay_top_ps": (rise[1] + fall[1]) / 2 * 1e12,
        "pad_delay_code0_ps": (pad_rise[0] + pad_fall[0]) / 2 * 1e12,
        "pad_delay_top_ps": (pad_rise[1] + pad_fall[1]) / 2 * 1e12,
        "pad_pp_mv": min(first["pad_pp"], last["pad_pp"]) * 1e3,
        "pad_mean_mv": (first["pad_mean"] + last["pad_mean"]) / 2 * 1e3,
        "power_rx_uw": max(first["power_rx"], last["power_rx"]) * 1e6,
        "power_dl_code0_uw": first["power_dl"][0] * 1e6,
        "power_dl_top_uw": last["power_dl"][0] * 1e6,
        "codes": 2,
    })


def sweep_failures(result):
    """delay_line requirements that a full sweep misses."""
    failures = []
    if result["step_max_ps"] > STEP_LIMIT * 1e12:
        failures.append(f"largest step {result['step_max_ps']:.2f} ps exceeds {STEP_LIMIT * 1e12:.0f} ps")
    if result["monotonic"] != 1:
        failures.append("the delay is not monotonic in the position")
    return failures


def write_table(path, positions, run):
    table = np.column_stack([run[name] for name in ("rise", "fall", "pad_rise", "pad_fall")])
    with open(path, "w") as out:
        out.write("code,gray,rise_ps,fall_ps,pad_rise_ps,pad_fall_ps\n")
        for position, row in zip(positions, table):
            out.write(f"{position},{gray(position):06b}," + ",".join(f"{x * 1e12:.3f}" for x in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--sweep", action="store_true",
                        help="step through every position and check the step size and monotonicity")
    parser.add_argument("--codes", type=int, help="with --sweep, positions to sweep from 0, for a short trial")
    args = parser.parse_args(argv)
    if args.codes is not None and not args.sweep:
        raise SystemExit("strobe: --codes needs --sweep")
    codes = CODES if args.codes is None else args.codes
    if not 2 <= codes <= CODES:
        raise SystemExit(f"strobe: --codes must lie in 2..{CODES}")
    positions = list(range(codes)) if args.sweep else list(ENDS)

    # simulate and measure
    try:
        setting = Setting.from_environment(args.corner)
        result = measure(setting, positions, args.sweep)
    except (BenchError, OSError, ValueError) as error:
        say(f"strobe: FAILED: {error}")
        say(f"strobe: {waves.cpu_seconds():.0f} CPU s at the stop")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")

    # check the sweep
    if args.sweep:
        failures = sweep_failures(result)
        for failure in failures:
            say(f"strobe: FAILED: {failure}")
        if failures:
            return 1
        say(f"strobe: {setting.name} sweep of {codes} positions is monotonic with steps within "
            f"{STEP_LIMIT * 1e12:.0f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
