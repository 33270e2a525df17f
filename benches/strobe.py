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

# Edges of one code that disagree by more than this mean the decode had not settled.
PURE_SPREAD = 0.3e-12
# A jump this large between neighbouring edges means an edge was lost or added.
PAIR_JUMP = 30e-12

# A 4 ps time step moved the code steps by 0.7 ps; 2 ps agrees with 1 ps within 0.05 ps.
STEP_MAX = 2e-12
STANDIN_FINS = 4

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


def hold_times(first_codes=CODES):
    """Hold time of every code in the sweep."""
    return np.array([DECODE_BOUND + LATENCY_FIRST + LATENCY_SLOPE * k + PERIOD + HOLD_MARGIN
                     for k in range(first_codes)])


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


def sweep_figures(rise, fall):
    """Range, largest step and monotonicity from the per-code delays of both edges."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 2:
        raise BenchError("the code table needs two equal rows of at least two codes")
    if not (np.isfinite(rise).all() and np.isfinite(fall).all()):
        raise BenchError("the code table holds a value that is not finite")
    steps = np.concatenate((np.diff(rise), np.diff(fall)))
    return {
        "range": min(rise[-1] - rise[0], fall[-1] - fall[0]),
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
    def __init__(self, corner):
        if "SIGNOFF_DIR" in os.environ:
            self.name = os.environ.get("SIGNOFF_CORNER", "unknown")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            return
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")
        process, vdd, temp, scale = CORNERS[corner]
        self.name = corner
        self.vdd = vdd
        self.folder = ROOT / "build" / "strobe" / "bench" / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.sp"
        self.header.write_text(f"* {corner}\n.include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n"
                               f".option reltol=1e-3\n.temp {temp}\n.param vdd={vdd}\n"
                               f".param rscale={scale}\n.param cscale={scale}\n.param wscale=1.0\n")
        self.netlist = self.folder / "cells.sp"
        self.netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n"
                                        for cell in ("rx_term", "strobe_rx", "delay_line", "clk_div")
                                        if (ROOT / "spice" / f"{cell}.sp").exists()))
        init = ROOT / "build" / "strobe" / "init"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init)

    def defines(self, cell):
        pattern = re.compile(rf"^\s*\.subckt\s+{cell}\s", re.IGNORECASE | re.MULTILINE)
        return bool(pattern.search(self.netlist.read_text()))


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
    if setting.defines("rx_term"):
        return [f"Xterm{tag} {pad} en{tag} {supply} 0 rx_term",
                f"Ven{tag} en{tag}_src 0 {setting.vdd}", f"Ren{tag} en{tag}_src en{tag} {CODE_OHM}"]
    return [f"Rterm{tag} {pad} {supply} {{40*rscale}}"]


def pad_gain(setting):
    """Pad swing for one volt of source swing, from an operating point at both source levels."""
    vdd = setting.vdd
    low, high = 0.5 * vdd - 0.1, 0.5 * vdd + 0.1
    lines = ["* strobe pad calibration", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f"Vterm vterm 0 {vdd}"]
    for tag, level in (("lo", low), ("hi", high)):
        lines += [f"Vs{tag} s{tag} 0 {level}", f"Rs{tag} s{tag} pad{tag} {SOURCE_OHM}"]
        lines += termination(setting, f"pad{tag}", "vterm", tag)
    lines += [".control", "op", "echo pad_lo $&v(padlo)", "echo pad_hi $&v(padhi)", ".endc", ".end", ""]
    text, _ = run_deck(setting, "pad", "\n".join(lines))
    found = dict(re.findall(r"^(pad_lo|pad_hi) (\S+)\s*$", text, re.MULTILINE))
    if set(found) != {"pad_lo", "pad_hi"}:
        raise BenchError("pad calibration printed no pad levels")
    gain = (float(found["pad_hi"]) - float(found["pad_lo"])) / (high - low)
    if not 0.3 < gain < 0.7:
        raise BenchError(f"pad gain {gain:.3f}: the termination is not near 40 ohm")
    return gain


def strobe_source(vdd, amplitude, stop):
    """PWL points of the strobe source, centred on vdd/2, with the stretched marker phase."""
    low, high = 0.5 * vdd - amplitude, 0.5 * vdd + amplitude
    points = [(0.0, low)]
    shift = 0.0
    start = PERIOD / 2
    k = 0
    while start < stop:
        flat = PERIOD / 2 - STROBE_EDGE + (MARKER_STRETCH if k == MARKER_PERIOD else 0.0)
        points += [(start, low), (start + STROBE_EDGE, high), (start + STROBE_EDGE + flat, high),
                   (start + 2 * STROBE_EDGE + flat, low)]
        if k == MARKER_PERIOD:
            shift = MARKER_STRETCH
        start = (k + 1) * PERIOD + PERIOD / 2 + shift
        k += 1
    return points


def code_sources(vdd, windows):
    """PWL points of each Gray pin: code 0 until the first step, one bit a step."""
    pins = [[(0.0, 0.0)] for _ in range(6)]
    for k in range(1, len(windows)):
        begin = windows[k][0]
        changed = gray(k) ^ gray(k - 1)
        bit = changed.bit_length() - 1
        level = vdd if (gray(k) >> bit) & 1 else 0.0
        pins[bit] += [(begin, vdd - level), (begin + CODE_EDGE, level)]
    return pins


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def sweep_deck(setting, amplitude, windows, stop):
    vdd = setting.vdd
    data = "sweep.txt"
    lines = ["* strobe receiver and delay line code sweep", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', "",
             "* supplies, one a block",
             f"Vrx vdd_rx 0 {vdd}", f"Vdl vdd_dl 0 {vdd}", f"Vterm vdd_term 0 {vdd}", f"Vld vdd_ld 0 {vdd}", "",
             "* strobe through the source impedance onto the pad",
             f"Vsrc src 0 {pwl(strobe_source(vdd, amplitude, stop))}",
             f"Rsrc src pad {SOURCE_OHM}", f"Cpad pad 0 {PAD_CAP}"]
    lines += termination(setting, "pad", "vdd_term", "")
    lines += ["", "* blocks under test", "Xrx pad rxo vdd_rx 0 strobe_rx", "Cw_rxo rxo 0 {1f*wscale}",
              "Xdl rxo dlo g0 g1 g2 g3 g4 g5 vdd_dl 0 delay_line", "Cw_dlo dlo 0 {1f*wscale}", "",
              "* delay code, one Gray LSB a step"]
    for bit, points in enumerate(code_sources(vdd, windows)):
        lines += [f"Vg{bit} gsrc{bit} 0 {pwl(points)}", f"Rg{bit} gsrc{bit} g{bit} {CODE_OHM}"]
    lines += ["", "* next stage"]
    if setting.defines("clk_div"):
        lines += [f"Vrst rstsrc 0 pwl(0 0 {SETTLE / 2:.4e} 0 {SETTLE / 2 + CODE_EDGE:.4e} {vdd})",
                  f"Rrst rstsrc rstn {CODE_OHM}",
                  "Xdiv dlo rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd_ld 0 clk_div"]
        lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in ("ck", "ckb", "ck4", "ck4b", "ck4q", "ck4qb", "ck2", "ck2b")]
    else:
        lines += [".subckt strobe_standin a y vdd vss",
                  f"Nn y a vss vss nmos_slvt l=20n nfin={STANDIN_FINS}",
                  f"Np y a vdd vdd pmos_slvt l=20n nfin={STANDIN_FINS}", ".ends strobe_standin"]
        lines += [f"Xld{k} dlo ld{k} vdd_ld 0 strobe_standin" for k in range(3)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran 0.5p {stop:.6e} 0 {STEP_MAX:.2e} uic",
              f"wrdata {data} v(pad) v(rxo) v(dlo) i(vrx) i(vdl)", ".endc", ".end", ""]
    return "\n".join(lines), data


# bench

def measure(setting, codes):
    say(f"strobe: {setting.name}, {codes} codes, {'rx_term' if setting.defines('rx_term') else 'ideal 40 ohm'}"
        f" termination, {'clk_div' if setting.defines('clk_div') else 'three-inverter'} load")
    for cell in ("strobe_rx", "delay_line"):
        if not setting.defines(cell):
            raise BenchError(f"the netlist defines no {cell}")
    vdd = setting.vdd
    gain = pad_gain(setting)
    amplitude = PAD_SWING * SWING_MARGIN / gain / 2

    windows = code_windows(SETTLE, hold_times(codes))
    stop = windows[-1][1]
    deck, data = sweep_deck(setting, amplitude, windows, stop)
    _, cpu = run_deck(setting, "sweep", deck)
    table = waves.read_wrdata(setting.folder / data, VECTORS)
    result = analyse(table, windows, vdd)
    write_table(setting.folder / "strobe_codes.csv", result.pop("table"))
    if result["pad_pp_mv"] < PAD_SWING * 1e3:
        raise BenchError(f"pad swing {result['pad_pp_mv']:.1f} mV is below {PAD_SWING * 1e3:.0f} mV")
    result["sweep_cpu_s"] = cpu
    return result


VECTORS = ["v(pad)", "v(rxo)", "v(dlo)", "i(vrx)", "i(vdl)"]


def analyse(table, windows, vdd, decode=DECODE_BOUND):
    """Figures of one code sweep from its waveforms (name -> (t, v) as read_wrdata gives them)."""
    missing = [name for name in VECTORS if name not in table]
    if missing:
        raise BenchError(f"the sweep lacks {', '.join(missing)}")
    t = np.asarray(table["v(pad)"][0], dtype=float)
    pad, rxo, dlo = (np.asarray(table[name][1], dtype=float) for name in ("v(pad)", "v(rxo)", "v(dlo)"))
    i_rx, i_dl = (np.asarray(table[name][1], dtype=float) for name in ("i(vrx)", "i(vdl)"))
    stop = windows[-1][1]
    if t[-1] < stop * 0.999:
        raise BenchError(f"the transient ended at {t[-1]:.4g} s, before {stop:.4g} s")

    # crossings: the pad at its own mean, the clocks at vdd/2
    sweep = (windows[0][0], windows[-1][1])
    pad_level = window_mean(t, pad, *sweep)
    pad_in = crossings(t, pad, pad_level)
    rx_edges = crossings(t, rxo, vdd / 2)
    dl_edges = crossings(t, dlo, vdd / 2)

    # pair edges through the marker
    marker_source = PERIOD / 2 + MARKER_PERIOD * PERIOD
    marks = {}
    for name, (rise, fall) in (("pad", pad_in), ("rx", rx_edges), ("dl", dl_edges)):
        after = marker_source - PERIOD / 4 if name != "dl" else marks["rx"][0]
        i = find_marker(rise, fall, after)
        j = int(np.searchsorted(fall, rise[i]))
        marks[name] = (rise[i], i, j)
    pairs = {}
    for source, (rise, fall) in (("pad", pad_in), ("rx", rx_edges)):
        _, ri, fi = marks[source]
        _, ro, fo = marks["dl"]
        pairs[source] = (pair_edges(rise, dl_edges[0], ri, ro), pair_edges(fall, dl_edges[1], fi, fo))

    # delays at every code
    rise, fall = code_table(*pairs["rx"], windows, decode)
    pad_rise, pad_fall = code_table(*pairs["pad"], windows, decode)
    figures = sweep_figures(rise, fall)
    highs, lows = high_low(*dl_edges, *sweep)
    steady = pad[(t >= sweep[0]) & (t <= sweep[1])]
    result = {
        "range_ps": figures["range"] * 1e12,
        "step_max_ps": figures["step_max"] * 1e12,
        "monotonic": figures["monotonic"],
        "duty_error_ps": duty_error(*rx_edges, windows) * 1e12,
        "min_half_period_ps": min(highs.min(), lows.min()) * 1e12,
        "dl_duty_error_ps": duty_error(*dl_edges, windows) * 1e12,
        "delay_code0_ps": (rise[0] + fall[0]) / 2 * 1e12,
        "delay_top_ps": (rise[-1] + fall[-1]) / 2 * 1e12,
        "pad_delay_code0_ps": (pad_rise[0] + pad_fall[0]) / 2 * 1e12,
        "pad_delay_top_ps": (pad_rise[-1] + pad_fall[-1]) / 2 * 1e12,
        "pad_pp_mv": (steady.max() - steady.min()) * 1e3,
        "pad_mean_mv": pad_level * 1e3,
        "power_rx_uw": -window_mean(t, i_rx, *sweep) * vdd * 1e6,
        "power_dl_code0_uw": -window_mean(t, i_dl, *windows[0]) * vdd * 1e6,
        "power_dl_top_uw": -window_mean(t, i_dl, *windows[-1]) * vdd * 1e6,
        "codes": len(windows),
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    result["table"] = np.column_stack((rise, fall, pad_rise, pad_fall))
    return result


def write_table(path, table):
    with open(path, "w") as out:
        out.write("code,gray,rise_ps,fall_ps,pad_rise_ps,pad_fall_ps\n")
        for k, row in enumerate(table):
            out.write(f"{k},{gray(k)}," + ",".join(f"{x * 1e12:.3f}" for x in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--codes", type=int, default=CODES, help="codes to sweep from 0, for a short trial")
    args = parser.parse_args(argv)
    if not 2 <= args.codes <= CODES:
        raise SystemExit(f"strobe: --codes must lie in 2..{CODES}")
    try:
        setting = Setting(args.corner)
        result = measure(setting, args.codes)
    except (BenchError, OSError, ValueError) as error:
        say(f"strobe: FAILED: {error}")
        say(f"strobe: {waves.cpu_seconds():.0f} CPU s at the stop")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
