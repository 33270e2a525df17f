#!/usr/bin/env python3
"""In-situ front-end bench"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import characterise  # noqa: E402
import lanelib as ll  # noqa: E402
from lanelib import UI, say  # noqa: E402
from meas import mismatch, waves  # noqa: E402

PERIOD = 2 * UI
SOURCE_OHM = 40
BOOST = 4
DELAY = 0
RESET_RELEASE = 0.2e-9

# Kick window around every clock crossing
KICK_BEFORE = 5e-12
KICK_AFTER = 10e-12
KICK_CODES = {"ue": 85, "le": 44, "uo": 85, "lo": 44}

# Thresholds about vbias at which every slicer is characterised; the codes follow from each slicer's
# own offset, so that both slicers of a clock phase trip at nearly the same level
LEVELS = (-0.100, 0.0, 0.100)
DELAY_LEVEL = 1

# Clocked decks start measuring here, after the supplies, the strobe receiver and the first clock edges
SETTLE = 0.40e-9

# Slow ramp of amp_out through the predicted trips; each slicer decides once a clock period on it
RAMP_HALF = 5e-3
RAMP_CYCLES = 9
MAX_SHIFTS = 2
TRIP_RESOLUTION = 4e-3
TRIP_BAND = 4e-3

# Decision-delay sweep: the step on amp_out crosses the trip this long after the clock crossing
SWEEP = np.arange(-10, 7.1, 1.5) * 1e-12
SWEEP_SWING = 0.050
SWEEP_LEAD = 2
DELAY_RESOLUTION = 3e-12

# Kick deck: every pair of PAM3 symbols twice, so that both phases see every transition
DE_BRUIJN = [-1, -1, 0, -1, 1, 0, 0, 1, 1]
NEAR_SWING = 0.004

# Trip search with an ideal clock, which only centres the staircases of the in-situ decks
PRIOR_HALF = 0.064
PRIOR_STEPS = 7
PRIOR_CYCLES = 3
PRIOR_CLOCK_OHM = 100
PRIOR_INPUT_OHM = 700
PRIOR_INPUT_CAP = "4f"

# Operating points for the DAC tables and the amplifier's DC transfer
TABLE_CODES = (0, 64, 127)
TABLE_LIMIT = 3e-3
PAD_SWEEP_STEP = 10e-3
# the pad source reaches this far beyond its PAM3 levels, so that the amplifier reaches every ramp
PAD_REACH = 0.35
STEP_PROBE = 0.1
STEP_START = 50e-12
STEP_CYCLES = 6


class FrontEndError(RuntimeError):
    pass


# Measurements

def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated."""
    t, v = _wave(t, v)
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a waveform needs equal one-dimensional time and value arrays of 2 or more points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("a waveform's time does not rise")
    return t, v


def kick(clocked, held, edges, before=KICK_BEFORE, after=KICK_AFTER, step=0.1e-12):
    """Largest difference between the clocked and the held amp_out within each edge's window.

    clocked and held are (t, v); edges are the clock crossings. Returns the signed difference of
    largest magnitude, its time after its edge, and that edge.
    """
    t_c, v_c = _wave(*clocked)
    t_h, v_h = _wave(*held)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.isfinite(edges).all():
        raise ValueError("no clock edge to measure the kick at")
    if before < 0 or after <= 0:
        raise ValueError("the kick window must reach past the edge")
    first, last = max(t_c[0], t_h[0]), min(t_c[-1], t_h[-1])
    if edges.min() - before < first or edges.max() + after > last:
        raise ValueError(f"a kick window leaves the waveforms ({first:.4g}..{last:.4g} s)")
    worst = (0.0, 0.0, float(edges[0]))
    for edge in edges:
        times = np.arange(edge - before, edge + after + step / 2, step)
        difference = np.interp(times, t_c, v_c) - np.interp(times, t_h, v_h)
        index = int(np.argmax(np.abs(difference)))
        if abs(difference[index]) > abs(worst[0]):
            worst = (float(difference[index]), float(times[index] - edge), float(edge))
    return worst


def decisions(t, q, reads, vdd):
    """Decision at each read time; a read that finds q between the rails fails."""
    t, q = _wave(t, q)
    reads = np.asarray(reads, dtype=float)
    values = waves.sample(t, q, reads)
    undecided = np.abs(values - vdd / 2) < 0.3 * vdd
    if undecided.any():
        where = reads[undecided][0]
        raise ValueError(f"q is {values[undecided][0]:.3f} V at {where * 1e12:.1f} ps, between the rails")
    return values > vdd / 2


def trip_point(levels, ones, slack=2, band=TRIP_BAND):
    """Trip of a slicer from its input at each decision instant and the decisions made.

    The trip lies between the highest level decided 0 and the lowest decided 1. Near the trip the
    other slicers' kicks and the slicer's own history can flip a decision, so up to `slack`
    decisions may fall on the wrong side, no further than `band` from the turn; the bracket then
    spans the levels where 0 and 1 overlap. Returns (trip, low, high).
    """
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if levels.ndim != 1 or levels.shape != ones.shape or levels.size < 4:
        raise ValueError("levels and decisions must be one-dimensional, equal and at least 4 long")
    if not np.isfinite(levels).all():
        raise ValueError("a level is not finite")
    if ones.all() or not ones.any():
        raise ValueError(f"every decision is {int(ones[0])} over {levels.min() * 1e3:.2f}..{levels.max() * 1e3:.2f} mV")
    order = np.argsort(levels, kind="stable")
    sorted_levels, sorted_ones = levels[order], ones[order]

    # the split with the fewest decisions on the wrong side; ties take the middle one
    wrong = np.array([np.count_nonzero(sorted_ones[:k]) + np.count_nonzero(~sorted_ones[k:])
                      for k in range(1, levels.size)])
    best = np.flatnonzero(wrong == wrong.min())
    split = int(best[len(best) // 2]) + 1
    pattern = sorted_ones.astype(int).tolist()
    if wrong.min() > slack:
        raise ValueError(f"decisions do not turn once: {pattern}")
    turn = (sorted_levels[split - 1] + sorted_levels[split]) / 2
    misplaced = np.concatenate((sorted_levels[:split][sorted_ones[:split]], sorted_levels[split:][~sorted_ones[split:]]))
    if misplaced.size and np.max(np.abs(misplaced - turn)) > band:
        raise ValueError(f"a decision more than {band * 1e3:.1f} mV from the turn falls on the wrong side: {pattern}")
    low = float(min(sorted_levels[split - 1], *(sorted_levels[ones[order]][:1])))
    high = float(max(sorted_levels[split], *(sorted_levels[~ones[order]][-1:])))
    return (low + high) / 2, low, high


def decision_delay(offsets, ones, rising=True):
    """Delay after the clock crossing at which a step on the input stops changing the decision.

    offsets are the times, after each clock crossing, at which the input crossed the slicer's trip.
    For a rising step a crossing before the decision gives 1; for a falling one, 0. Returns
    (delay, low, high), the delay between the latest crossing that was seen and the earliest that
    was not.
    """
    offsets = np.asarray(offsets, dtype=float)
    seen = np.asarray(ones, dtype=bool)
    if not rising:
        seen = ~seen
    if offsets.ndim != 1 or offsets.shape != seen.shape or offsets.size < 4:
        raise ValueError("offsets and decisions must be one-dimensional, equal and at least 4 long")
    if not np.isfinite(offsets).all():
        raise ValueError("a crossing offset is not finite")
    # a step seen is a level above the trip at the instant, so it is the trip search mirrored in time
    if seen.all() or not seen.any():
        raise ValueError(f"every step crossing {offsets.min() * 1e12:+.1f} to {offsets.max() * 1e12:+.1f} ps after the "
                         f"clock was {'seen' if seen.all() else 'missed'}")
    _, low, high = trip_point(-offsets, seen, slack=0, band=0.0)
    return (-low - high) / 2, -high, -low


def worst_kick(found):
    """The kick of largest magnitude among (value, time, edge) results, whatever its sign."""
    found = list(found)
    if not found:
        raise ValueError("no kick was measured")
    return max(found, key=lambda item: abs(item[0]))


# Decks

def phase_clock(name):
    return "ck" if name.endswith("e") else "ckb"


def supplies_and_pins(corner, codes, boost=BOOST, delay=DELAY):
    """Two supplies of the same voltage, and the static pins.

    The slicers and the strobe path run from vdd_rx, which ramps from zero so that reset and not
    the operating-point solver sets their latches, as in the lane. The termination, amplifier and
    DACs run from vdd_fe, which is on from time zero with their codes, and they start at their
    operating point. Under a ramping supply the DACs' centring loops take nanoseconds to recover.
    """
    vdd = corner.vdd
    lines = [ll.supply("rx", "vdd_rx", vdd), f"Vfe vdd_fe 0 {vdd}"]
    lines += ll.static_pins("rx", [(f"g{k}", b) for k, b in enumerate(ll.bits(ll.gray(delay), 6))], vdd, ramped=True)
    lines += ll.static_pins("fe", [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(ll.bits(boost, 3))]
                            + [(f"t{n}{k}", b) for n in ll.SLICERS for k, b in enumerate(ll.bits(codes[n], 7))], vdd)
    return lines


def data_path(corner, slicers=True):
    """Termination, amplifier and the four DACs and slicers, connected as in rx_slice.

    Each slicer output drives the first-rank stand-in of characterise's offset decks, an inverter,
    in place of its demultiplexer. Without slicers (for operating points, where their latches have
    no unique solution) each DAC and amp_out lose only gate loads.
    """
    lines = ["* data pad and front end",
             "Xterm dq en vdd_fe 0 rx_term",
             "Xamp dq amp_out vbias b0 b1 b2 vdd_fe 0 eq_amp",
             "Cw_amp_out amp_out 0 {1f*wscale}", "Cw_vbias vbias 0 {1f*wscale}"]
    for name in ll.SLICERS:
        pins = " ".join(f"t{name}{k}" for k in range(7))
        lines += [f"Xdac_{name} {pins} vbias thr_{name} vdd_fe 0 trim_dac", f"Cw_thr_{name} thr_{name} 0 {{1f*wscale}}"]
        if slicers:
            lines += [f"Xsl_{name} amp_out thr_{name} {phase_clock(name)} d_{name} db_{name} vdd_rx 0 slicer",
                      f"Cw_d_{name} d_{name} 0 {{1f*wscale}}", f"Cw_db_{name} db_{name} 0 {{1f*wscale}}",
                      f"Nlp_{name} ql_{name} d_{name} vdd_rx vdd_rx pmos_lvt l=20n nfin=2",
                      f"Nln_{name} ql_{name} d_{name} 0 0 nmos_lvt l=20n nfin=2"]
    return lines + ["Cw_ck ck 0 {1f*wscale}", "Cw_ckb ckb 0 {1f*wscale}"]


def clock_path(corner):
    """Strobe termination, strobe receiver, delay line and divider, connected as in rx_slice."""
    lines = ["* strobe pad and clock path",
             "Xterms dqs en vdd_rx 0 rx_term",
             "Xsrx dqs srx_out vdd_rx 0 strobe_rx",
             "Xdl srx_out dl_out g0 g1 g2 g3 g4 g5 vdd_rx 0 delay_line",
             characterise.divider_instance(corner),
             f"Vrst rstn 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {corner.vdd})"]
    outputs = [port for port in characterise.subckt_ports(corner, "clk_div")
               if port not in ("in", "rstn", "vdd", "vss", "ck", "ckb")]
    return lines + [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in ["srx_out", "dl_out"] + outputs]


def front_end(corner, clocked=True):
    """The data path with the strobe path, or with its clocks held.

    Held, the clocks stand still at the slicers (ck low, ckb high) and the strobe path is left out,
    because it touches amp_out only through the slicers' clock pins.
    """
    if clocked:
        return data_path(corner) + clock_path(corner)
    return data_path(corner) + ["* clocks held", "Vck_hold ck 0 0", f"Vckb_hold ckb 0 {ll.ramp(corner.vdd)}"]


def pads(vdd, stop, pad_points, clocked):
    """Data pad from its source behind 40 ohm, and the lane's strobe on its own pad when clocked."""
    body = ", ".join(f"{t:.5e}, {v:.6f}" for t, v in pad_points)
    lines = [f"Bdata dq_src 0 v = pwl(time, {body})", f"Rdata dq_src dq {SOURCE_OHM}", "Cpad dq 0 180f"]
    if clocked:
        lines += [line.replace("dqs_near", "dqs") for line in ll.strobe_source(vdd, stop)] + ["Cpads dqs 0 180f"]
    return lines


def vectors(clocked):
    names = ["v(amp_out)", "v(vbias)"] + [f"v(thr_{n})" for n in ll.SLICERS] + [f"v(d_{n})" for n in ll.SLICERS]
    return names + (["v(ck)", "v(ckb)"] if clocked else [])


def transient_deck(corner, title, name, codes, pad_points, stop, draw, clocked=True):
    """One in-situ deck: pad stimulus, codes and the mismatch draw."""
    lines = [corner.preamble(f"front end, {title}, clocks {'running' if clocked else 'held'}")]
    lines += supplies_and_pins(corner, codes)
    lines += pads(corner.vdd, stop, pad_points, clocked)
    lines += front_end(corner, clocked)
    lines += control(name, stop, vectors(clocked), ll.max_step(corner.name), draw)
    return "\n".join(lines)


def control(name, stop, names, step, draw):
    """Transient from the operating point, saving and writing only the vectors read.

    At time zero vdd_rx is still at zero, so the operating point holds only the termination,
    amplifier and DACs, which have one; the slicers and the strobe path start from zero with their
    supply.
    """
    return [".option klu", ".control", "set num_threads=1", "* the lane's mismatch draw on its slicers and DACs",
            *draw, "set wr_singlescale", "set wr_vecnames", f"save {' '.join(names)}",
            f"tran 0.5p {stop:.4e} 0 {step:.3e}", "rusage all", f"linearize {' '.join(names)}",
            f"wrdata {name}.txt {' '.join(names)}", ".endc", ".end", ""]


def operating_deck(corner, draw, pad_volts):
    """DAC tables and vbias at the pad's middle level, the amplifier's DC transfer, and its delay.

    The delay is that of an 8 GHz square wave on the pad to amp_out, which sets where the steps of
    the decision-delay sweep land; amp_out carries no slicer here, so it is a few ps short.
    """
    vdd = corner.vdd
    pulse = (f"pulse(0 {STEP_PROBE:.4f} {STEP_START:.4e} {ll.DATA_EDGE:.3e} {ll.DATA_EDGE:.3e} "
             f"{UI - ll.DATA_EDGE:.4e} {PERIOD:.4e})")
    lines = [corner.preamble("front end operating points"), f"Vrx vdd_rx 0 {vdd}", f"Vfe vdd_fe 0 {vdd}",
             f"Vpad dq_src dq_step dc {pad_volts:.6f}", f"Vstep dq_step 0 {pulse}", f"Rpad dq_src dq {SOURCE_OHM}",
             "Cpad dq 0 180f", "Vck ck 0 0", "Vckb ckb 0 0"]
    lines += characterise.dc_pins("rx", [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(ll.bits(BOOST, 3))], vdd)
    lines += characterise.dc_pins("code", [(f"t{n}{k}", 0) for n in ll.SLICERS for k in range(7)], vdd)
    lines += data_path(corner, slicers=False)
    body = list(draw)
    for code in TABLE_CODES:
        body += [f"alter vcode_t{n}{k} {vdd if bit else 0}" for n in ll.SLICERS for k, bit in enumerate(ll.bits(code, 7))]
        body += ["op", f"echo table {code} " + " ".join(f"$&v(thr_{n})" for n in ll.SLICERS) + " $&v(vbias)"]
    body += [f"dc vpad {-PAD_REACH:.4f} {vdd + PAD_REACH:.4f} {PAD_SWEEP_STEP}", "wrdata pad_transfer.txt v(amp_out)",
             f"tran 0.5p {STEP_START + STEP_CYCLES * PERIOD:.4e} 0 {ll.max_step(corner.name):.3e}",
             "linearize v(amp_out)", "wrdata pad_step.txt v(amp_out)"]
    return "\n".join(lines + control_lines(body))


def step_delay(t, v, cycles=STEP_CYCLES):
    """Delay from the centres of the rising pad edges of the operating deck to amp_out's rising mid-swing crossings.

    Only the last three periods count, where the square wave has settled.
    """
    t, v = _wave(t, v)
    settled = t > STEP_START + (cycles - 3) * PERIOD
    level = (v[settled].max() + v[settled].min()) / 2
    if v[settled].max() - v[settled].min() < 0.01:
        raise FrontEndError("amp_out barely follows the square wave on the pad")
    rises = crossings(t, v, level)
    rises = rises[rises > STEP_START + (cycles - 3) * PERIOD]
    edges = STEP_START + ll.DATA_EDGE / 2 + PERIOD * np.arange(cycles)
    delays = [rise - edges[edges < rise].max() for rise in rises]
    if len(delays) < 2 or np.ptp(delays) > 1e-12:
        raise FrontEndError(f"amp_out's crossings of the square wave do not settle: {np.round(np.array(delays) * 1e12, 2)} ps")
    return float(np.mean(delays))


def control_lines(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, "rusage all",
            ".endc", ".end", ""]


def prior_deck(corner, draw, references, thresholds):
    """Every slicer at every characterised level, clocked by an ideal source, its inputs held.

    inp sits at each level's reference through the amplifier stand-in of characterise's offset
    decks, and inn at thresholds[(slicer, level index)]. The deck only centres the in-situ ramps;
    its trips are never reported.
    """
    vdd = corner.vdd
    edge = ll.max_step(corner.name) * 3
    start = 100e-12
    pulse = f"pulse(0 {vdd} {start:.4e} {edge:.3e} {edge:.3e} {PERIOD / 2 - edge:.4e} {PERIOD:.4e})"
    lines = [corner.preamble("slicer thresholds with an ideal clock"), ll.supply("rx", "vdd_rx", vdd),
             f"Vclk clk_src 0 {pulse}"]
    lines += [f"Vref{k} ref{k} 0 {volts:.6f}" for k, volts in references.items()]
    for (name, k), volts in thresholds.items():
        tag = f"{name}_{k}"
        lines += [f"Rin_{tag} ref{k} inp_{tag} {PRIOR_INPUT_OHM}", f"Cin_{tag} inp_{tag} 0 {PRIOR_INPUT_CAP}",
                  f"Vthr_{tag} inn_{tag} 0 {volts:.6f}",
                  f"Rclk_{tag} clk_src clk_{tag} {PRIOR_CLOCK_OHM}", f"Cw_clk_{tag} clk_{tag} 0 {{1f*wscale}}",
                  f"Xp_{tag} inp_{tag} inn_{tag} clk_{tag} q_{tag} qb_{tag} vdd_rx 0 slicer",
                  f"Cw_q_{tag} q_{tag} 0 {{1f*wscale}}", f"Cw_qb_{tag} qb_{tag} 0 {{1f*wscale}}"]
    read = start + edge / 2 + (PRIOR_CYCLES - 1) * PERIOD + 0.8 * PERIOD
    names = [f"v(q_{name}_{k})" for name, k in thresholds]
    lines += ll.control("prior", read + 5e-12, names, ll.max_step(corner.name), alters=list(draw))
    return "\n".join(lines), names, read


# Stimulus

def level_points(changes, levels, edge=ll.DATA_EDGE):
    """Source points that hold levels[0] until changes[0], then move to each next level in turn.

    changes are the centres of linear edges `edge` long.
    """
    changes = np.asarray(changes, dtype=float)
    if len(levels) != len(changes) + 1:
        raise ValueError("one level more than changes is needed")
    if np.any(np.diff(changes) <= edge):
        raise ValueError("two level changes overlap")
    points = [(-1e-9, levels[0])]
    for k, time in enumerate(changes):
        points += [(time - edge / 2, levels[k]), (time + edge / 2, levels[k + 1])]
    return points + [(points[-1][0] + 1e-9, levels[-1])]


def source_for(transfer, target):
    """Source volts that put amp_out at target volts, from the DC transfer (source, amp_out).

    Only the part of the transfer that rises without a break around its middle is used, because
    the amplifier flattens beyond its range.
    """
    source, out = (np.asarray(x, dtype=float) for x in transfer)
    rising = np.diff(out) > 0
    middle = len(out) // 2
    if not rising[middle]:
        raise FrontEndError("the amplifier's DC transfer does not rise at its middle")
    first, last = middle, middle + 1
    while first > 0 and rising[first - 1]:
        first -= 1
    while last < len(out) - 1 and rising[last]:
        last += 1
    source, out = source[first:last + 1], out[first:last + 1]
    target = np.asarray(target, dtype=float)
    if not (out[0] <= np.min(target) and np.max(target) <= out[-1]):
        raise FrontEndError(f"amp_out reaches {out[0]:.4f}..{out[-1]:.4f} V, not {np.min(target):.4f}..{np.max(target):.4f} V")
    return np.interp(target, out, source)


def ramp_schedule(transfer, centre):
    """Source points of a slow ramp of amp_out through centre, and the window in which it is sampled."""
    start, end = SETTLE, SETTLE + RAMP_CYCLES * PERIOD
    low, high = source_for(transfer, np.array([centre - RAMP_HALF, centre + RAMP_HALF]))
    points = [(-1e-9, float(low)), (start, float(low)), (end, float(high)), (end + 1e-9, float(high))]
    return points, start, end


# Operating points

NUMBER = characterise.NUMBER


def parse_tables(log):
    """Every code's DAC output for each slicer, and vbias, from the operating points at the table codes.

    The output is taken as linear between codes 0 and 127, because the table only places the
    ramps; the code in the middle checks it, and the thresholds reported are those measured in
    the transients.
    """
    rows = {}
    for code, values in re.findall(rf"^table (\d+) ((?:{NUMBER}\s*)+)$", log, re.MULTILINE):
        numbers = [float(x) for x in values.split()]
        if len(numbers) != len(ll.SLICERS) + 1:
            raise FrontEndError(f"DAC code {code}: {len(numbers)} values printed")
        rows[int(code)] = numbers
    if sorted(rows) != sorted(TABLE_CODES):
        raise FrontEndError(f"DAC operating points printed for codes {sorted(rows)}, not {sorted(TABLE_CODES)}")
    tables = {}
    top = characterise.DAC_CODES - 1
    for index, name in enumerate(ll.SLICERS):
        low, high = rows[0][index], rows[top][index]
        if not high > low:
            raise FrontEndError(f"DAC {name} does not rise from code 0 to {top}")
        table = low + (high - low) * np.arange(characterise.DAC_CODES) / top
        for code, values in rows.items():
            if abs(values[index] - table[code]) > TABLE_LIMIT:
                raise FrontEndError(f"DAC {name} at code {code} is {(values[index] - table[code]) * 1e3:+.2f} mV "
                                    "off a straight line")
        tables[name] = table
    vbias = float(np.mean([values[-1] for values in rows.values()]))
    return tables, vbias


# Runs

def run_priors(corner, runner, draws, references):
    """Each slicer's threshold that makes it trip at each level with an ideal clock, by bisection."""
    paths = {("slicer", n): [f"xp_{n}_{k}" for k in references] for n in ll.SLICERS}
    draw = characterise.overrides({key: found for key, found in draws.items() if key[0] == "slicer"}, paths)
    low = {(n, k): volts - PRIOR_HALF for n in ll.SLICERS for k, volts in references.items()}
    high = {key: value + 2 * PRIOR_HALF for key, value in low.items()}
    for step in range(PRIOR_STEPS):
        middle = {key: (low[key] + high[key]) / 2 for key in low}
        deck, names, read = prior_deck(corner, draw, references, middle)
        deck = deck.replace("wrdata prior.txt", f"wrdata prior{step}.txt")
        runner.run(f"prior{step}", deck)
        data = waves.read_wrdata(corner.folder / f"prior{step}.txt", names)
        for (name, k), volts in middle.items():
            # a 1 says the level is above the trip, so the threshold must rise
            t, q = data[f"v(q_{name}_{k})"]
            if decisions(t, q, [read], corner.vdd)[0]:
                low[name, k] = volts
            else:
                high[name, k] = volts
    for key in low:
        if max(high[key] - references[key[1]], references[key[1]] - low[key]) > PRIOR_HALF - 1e-6:
            raise FrontEndError(f"slicer {key[0]} trips beyond {PRIOR_HALF * 1e3:.0f} mV of its threshold "
                                f"{references[key[1]] * 1e3:.1f} mV")
    return {key: (low[key] + high[key]) / 2 for key in low}


def choose_codes(tables, references, priors):
    """For each level, each slicer's code whose DAC output lies nearest the threshold that trips it there.

    The predicted trip moves from the level by as much as the DAC output misses that threshold.
    """
    code_sets, predicted = [], {}
    for k, volts in references.items():
        codes = {}
        for name in ll.SLICERS:
            code = int(np.argmin(np.abs(tables[name] - priors[name, k])))
            if code in (0, characterise.DAC_CODES - 1):
                raise FrontEndError(f"slicer {name} needs DAC code {code} to trip at {volts * 1e3:.1f} mV")
            codes[name] = code
            predicted[name, k] = float(volts + tables[name][code] - priors[name, k])
        code_sets.append(codes)
    return code_sets, predicted


def missed(data, vdd, edges, delay=2e-12):
    """Directions (+1 up, -1 down) in which some slicer's trip lies beyond a ramp."""
    directions = set()
    for name in ll.SLICERS:
        _, ones, _ = staircase_samples(data, vdd, name, edges, delay)
        if not ones.any():
            directions.add(1)
        elif ones.all():
            directions.add(-1)
    return sorted(directions)


def clock_edges(data, vdd, after, before):
    """Rising mid-rail crossings of ck and ckb between two times."""
    edges = {}
    for clock in ("ck", "ckb"):
        found = crossings(*data[f"v({clock})"], vdd / 2)
        edges[clock] = found[(found > after) & (found < before)]
        if edges[clock].size == 0:
            raise FrontEndError(f"{clock} has no rising crossing between {after * 1e12:.0f} and {before * 1e12:.0f} ps")
    return edges


def staircase_samples(data, vdd, name, edges, delay):
    """amp_out at each of the slicer's decision instants in the staircase, with its decisions."""
    t, amp = data["v(amp_out)"]
    instants = edges[phase_clock(name)] + delay
    levels = waves.sample(t, amp, instants)
    ones = decisions(*data[f"v(d_{name})"], edges[phase_clock(name)] + 0.8 * PERIOD, vdd)
    thresholds = waves.sample(*data[f"v(thr_{name})"], instants)
    return levels, ones, thresholds


def sweep_samples(data, vdd, name, edges, trip):
    """Times after each clock crossing at which amp_out crossed the slicer's trip, and its decisions."""
    t, amp = data["v(amp_out)"]
    rising = phase_clock(name) == "ck"
    crossed = crossings(t, amp, trip, rising=rising)
    offsets = []
    for edge in edges[phase_clock(name)]:
        near = crossed[(crossed > edge - 0.4 * PERIOD) & (crossed < edge + 0.4 * PERIOD)]
        if near.size != 1:
            raise FrontEndError(f"slicer {name}: amp_out crosses its trip {near.size} times near the edge "
                                f"at {edge * 1e12:.1f} ps")
        offsets.append(near[0] - edge)
    ones = decisions(*data[f"v(d_{name})"], edges[phase_clock(name)] + 0.8 * PERIOD, vdd)
    return np.array(offsets), ones, rising


def kick_schedule(ck, ckb, start, amp_delay, transfer, centre, vdd, guess=3e-12):
    """Pad source of the kick and decision-delay part of a deck, from the clock crossings it will see.

    ck and ckb are predicted rising crossings. The PAM3 symbols change halfway between decision
    instants, the near-threshold levels are each held over one crossing of either clock, and in the
    sweep amp_out rises through the trip SWEEP[m] after the m-th ck crossing and falls through it
    the same time after the next ckb crossing. Returns (points, end of the kick segment, stop).
    """
    instants = np.sort(np.concatenate((ck, ckb)))
    instants = instants[instants > start + PERIOD]
    shift = guess - amp_delay
    changes, levels = [], [ll.level_volts([DE_BRUIJN[-1]], vdd)[0]]

    # every pair of PAM3 symbols, one a decision instant
    for j, symbol in enumerate(DE_BRUIJN):
        changes.append(instants[j] + shift - UI / 2)
        levels.append(ll.level_volts([symbol], vdd)[0])

    # near the trips, each level over one ck and one ckb crossing
    first = len(DE_BRUIJN)
    near = source_for(transfer, centre + NEAR_SWING * np.array([1.0, -1.0, 0.5, -0.5]))
    for k, volts in enumerate(near):
        changes.append(instants[first + 2 * k] + shift - UI / 2)
        levels.append(float(volts))
    end = instants[first + 2 * len(near)] + shift - UI / 2
    changes.append(end)
    low, high = source_for(transfer, np.array([centre - SWEEP_SWING, centre + SWEEP_SWING]))
    levels.append(float(low))

    # steps through the trip at swept times after each clock crossing, after a few that are not
    # measured, so that the first measured step follows steps and not a held level
    rises = ck[ck > end + UI]
    offsets = [SWEEP[0]] * SWEEP_LEAD + list(SWEEP)
    for m, offset in enumerate(offsets):
        fall = ckb[ckb > rises[m]][0]
        changes += [rises[m] + offset - amp_delay, fall + offset - amp_delay]
        levels += [float(high), float(low)]
    sweep = rises[SWEEP_LEAD] - UI / 2
    stop = ckb[ckb > rises[len(offsets) - 1]][0] + PERIOD
    return level_points(changes, levels), end, sweep, stop


def nearest_gap(actual, predicted):
    """Largest distance from an actual crossing to the nearest predicted one."""
    return float(np.max(np.min(np.abs(np.asarray(actual)[:, None] - np.asarray(predicted)[None, :]), axis=1)))


def predict(edges, count, period=PERIOD):
    """The measured crossings, continued every period after the last."""
    return np.concatenate((edges, edges[-1] + period * np.arange(1, count + 1)))


def measure(corner, runner=None, draws=None):
    """Kick, decision delays and trip points of the four slicers on amp_out, with the real clocks.

    Returns a dictionary of results in volts and seconds; every deck's CPU is in runner.cpu.
    """
    runner = runner or characterise.Runner(corner)
    plan = run_decks(corner, runner, draws)
    result = analyse(corner.folder, plan, corner.vdd)
    result["cpu"] = dict(runner.cpu)
    return result


def run_decks(corner, runner, draws=None):
    """Run every deck of the bench in the corner's folder; returns the plan that analyse() reads.

    The plan also goes to plan.json in the folder, so that a run can be analysed again.
    """
    vdd = corner.vdd
    netlist = Path(corner.netlist).read_text()
    cells = mismatch.split_cells(netlist)
    for cell in ("rx_term", "eq_amp", "trim_dac", "slicer", "strobe_rx", "delay_line", "clk_div"):
        if cell not in cells:
            raise FrontEndError(f"the netlist holds no subcircuit {cell}; the bench has no stand-in for it")
    draws = draws if draws is not None else characterise.lane_draw(netlist)
    draw = characterise.overrides(draws, characterise.lane_paths(""))
    middle = vdd / 2

    # DAC tables, vbias, the amplifier's DC transfer and delay
    dac_draw = characterise.overrides({key: found for key, found in draws.items() if key[0] == "trim_dac"},
                                      characterise.lane_paths(""))
    log = runner.run("operating", operating_deck(corner, dac_draw, middle))
    tables, vbias = parse_tables(log)
    source, columns = characterise.read_columns(corner.folder / "pad_transfer.txt", ["v(amp_out)"])
    transfer = (source, columns["v(amp_out)"])
    amp_delay = step_delay(*waves.read_wrdata(corner.folder / "pad_step.txt", ["v(amp_out)"])["v(amp_out)"])
    say(f"frontend: vbias {vbias * 1e3:.1f} mV, amplifier delay {amp_delay * 1e12:.1f} ps")

    # thresholds found with an ideal clock centre the ramps
    references = {k: vbias + level for k, level in enumerate(LEVELS)}
    priors = run_priors(corner, runner, draws, references)
    code_sets, predicted = choose_codes(tables, references, priors)
    for k, codes in enumerate(code_sets):
        say(f"frontend: level {LEVELS[k] * 1e3:+.0f} mV: " + ", ".join(
            f"{n} code {codes[n]} offset {(references[k] - priors[n, k]) * 1e3:+.1f} mV" for n in ll.SLICERS)
            + " with an ideal clock")

    # ramps through the trips at every level; a slicer that the ramp misses gets a ramp further on.
    # The middle level's deck goes on, after its ramp, to the kick and the decision-delay sweep,
    # placed on the clock crossings of the first deck, which every deck shares.
    ramps, phase, kick_deck = [], None, None
    for k in [k for k in range(len(code_sets)) if k != DELAY_LEVEL] + [DELAY_LEVEL]:
        codes = code_sets[k]
        centre = float(np.mean([predicted[n, k] for n in ll.SLICERS]))
        shifts = [0]
        while shifts:
            shift = shifts.pop(0)
            points, start, end = ramp_schedule(transfer, centre + shift * 2 * RAMP_HALF)
            name = f"trips{k}" + (f"_{'up' if shift > 0 else 'down'}{abs(shift)}" if shift else "")
            title = f"trips at {LEVELS[k] * 1e3:+.0f} mV"
            stop = end + PERIOD
            if k == DELAY_LEVEL and shift == 0:
                following, kick_end, sweep_start, stop = kick_schedule(*phase, end, amp_delay, transfer, centre, vdd)
                points = points[:-1] + [point for point in following if point[0] > end]
                title += ", kick and decision delay"
                runner.run("held", transient_deck(corner, title, "held", codes, points, kick_end + PERIOD, draw,
                                                  clocked=False))
                kick_deck = {"name": name, "kick_start": SETTLE + PERIOD, "kick_end": kick_end,
                             "sweep_start": sweep_start, "stop": stop}
            runner.run(name, transient_deck(corner, title, name, codes, points, stop, draw))
            ramps.append({"name": name, "level": k, "start": start, "end": end})
            data = ll.read(corner, name, vectors(True))
            if phase is None:
                whole = clock_edges(data, vdd, SETTLE / 2, data["v(ck)"][0][-1])
                phase = (predict(whole["ck"], 60), predict(whole["ckb"], 60))
            for direction in missed(data, vdd, clock_edges(data, vdd, start, end)):
                if direction * shift >= 0 and abs(shift + direction) <= MAX_SHIFTS and shift + direction not in shifts:
                    say(f"frontend: the ramp at level {k} misses a trip, another ramp {2 * RAMP_HALF * 1e3:.0f} mV "
                        f"{'higher' if direction > 0 else 'lower'} follows")
                    shifts.append(shift + direction)

    plan = {"vbias": vbias, "amp_delay": amp_delay, "codes": code_sets, "ramps": ramps, "kick": kick_deck,
            "predicted": {f"{n}_{k}": value for (n, k), value in predicted.items()},
            "ck": list(phase[0]), "ckb": list(phase[1])}
    (corner.folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    return plan


def analyse(folder, plan, vdd):
    """Kick, decision delays and trips from the waveforms that run_decks() left in folder."""
    folder = Path(folder)
    ramps = {}
    for ramp in plan["ramps"]:
        data = waves.read_wrdata(folder / f"{ramp['name']}.txt", vectors(True))
        ramps.setdefault(ramp["level"], []).append((data, clock_edges(data, vdd, ramp["start"], ramp["end"])))
    if sorted(ramps) != list(range(len(plan["codes"]))):
        raise FrontEndError(f"ramp decks exist for levels {sorted(ramps)} only")
    deck = plan["kick"]
    clocked = waves.read_wrdata(folder / f"{deck['name']}.txt", vectors(True))
    held = waves.read_wrdata(folder / "held.txt", vectors(False))

    # kick over the ramp, the PAM3 symbols and the near-threshold levels of the middle level's deck
    kick_edges = clock_edges(clocked, vdd, deck["kick_start"], deck["kick_end"])
    every = np.sort(np.concatenate(list(kick_edges.values())))
    found_kick = kick(clocked["v(amp_out)"], held["v(amp_out)"], every)
    predicted_error = max(nearest_gap(kick_edges["ck"], plan["ck"]), nearest_gap(kick_edges["ckb"], plan["ckb"]))

    # trips need the decision delay and the delay needs the trip: a guess, then once more
    sweep_edges = clock_edges(clocked, vdd, deck["sweep_start"], deck["stop"] - PERIOD)
    delays, found_delays, notes = {n: 10e-12 for n in ll.SLICERS}, {}, []
    for _ in range(2):
        trips = {n: [] for n in ll.SLICERS}
        notes = []
        for name in ll.SLICERS:
            for k in sorted(ramps):
                found = [staircase_samples(data, vdd, name, edges, delays[name]) for data, edges in ramps[k]]
                levels, ones, thresholds = (np.concatenate(parts) for parts in zip(*found))
                code = plan["codes"][k][name]
                notes.append(f"{name} code {code}, amp_out (mV) and decision: "
                             + " ".join(f"{x * 1e3:.2f}:{int(b)}" for x, b in zip(levels, ones)))
                try:
                    trip, low, high = trip_point(levels, ones)
                except ValueError as failure:
                    (folder / "samples.txt").write_text("\n".join(notes) + "\n")
                    raise FrontEndError(f"slicer {name} at code {code}: {failure}") from None
                trips[name].append({"code": code, "trip": trip, "low": low, "high": high,
                                    "threshold": float(np.mean(thresholds)), "predicted": plan["predicted"][f"{name}_{k}"]})
        for name in ll.SLICERS:
            offsets, ones, rising = sweep_samples(clocked, vdd, name, sweep_edges, trips[name][DELAY_LEVEL]["trip"])
            notes.append(f"{name} crossing after the clock (ps) and decision: "
                         + " ".join(f"{x * 1e12:.1f}:{int(b)}" for x, b in zip(offsets, ones)))
            try:
                found_delays[name] = decision_delay(offsets, ones, rising)
            except ValueError as failure:
                (folder / "samples.txt").write_text("\n".join(notes) + "\n")
                raise FrontEndError(f"slicer {name} decision delay: {failure}") from None
            delays[name] = found_delays[name][0]
    (folder / "samples.txt").write_text("\n".join(notes) + "\n")

    for name, (_, low, high) in found_delays.items():
        if high - low > DELAY_RESOLUTION:
            raise FrontEndError(f"slicer {name}: the decision delay lies in a {(high - low) * 1e12:.1f} ps bracket")
    for name, found in trips.items():
        for item in found:
            if item["high"] - item["low"] > TRIP_RESOLUTION:
                raise FrontEndError(f"slicer {name} at code {item['code']}: the trip lies in a "
                                    f"{(item['high'] - item['low']) * 1e3:.2f} mV bracket")
    return {"vbias": plan["vbias"], "amp_delay": plan["amp_delay"], "kick": found_kick, "kick_edges": every.size,
            "delays": found_delays, "trips": trips, "clock_prediction_error": predicted_error}


def model_items(result):
    """The model's slicer items from a result: each slicer's thresholds (DAC outputs, rising), the
    offsets of its trips from them, and its decision delay, in volts and seconds."""
    items = {}
    for name in ll.SLICERS:
        found = sorted(result["trips"][name], key=lambda item: item["threshold"])
        thresholds = [item["threshold"] for item in found]
        if np.any(np.diff(thresholds) <= 0):
            raise FrontEndError(f"slicer {name}: the characterised thresholds do not rise")
        items[f"slicer_threshold_{name}"] = thresholds
        items[f"slicer_offset_{name}"] = [item["trip"] - item["threshold"] for item in found]
        items[f"slicer_delay_{name}"] = [result["delays"][name][0]]
    return items


def figures(result):
    """The bench's printed figures, in mV and ps."""
    out = {"kick_mv": abs(result["kick"][0]) * 1e3, "kick_signed_mv": result["kick"][0] * 1e3,
           "kick_at_ps": result["kick"][1] * 1e12, "kick_edges": result["kick_edges"]}
    for name in ll.SLICERS:
        out[f"delay_{name}_ps"] = result["delays"][name][0] * 1e12
    for name in ll.SLICERS:
        for k, item in enumerate(result["trips"][name], start=1):
            out[f"code_{name}_{k}"] = item["code"]
            out[f"threshold_{name}_{k}_mv"] = (item["threshold"] - result["vbias"]) * 1e3
            out[f"trip_{name}_{k}_mv"] = (item["trip"] - result["vbias"]) * 1e3
            out[f"offset_{name}_{k}_mv"] = (item["trip"] - item["threshold"]) * 1e3
    out["vbias_mv"] = result["vbias"] * 1e3
    return out


def main():
    argparse.ArgumentParser(description="In-situ front-end bench").parse_args()
    corner = ll.Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    say(f"frontend: corner {corner.name}, vdd {corner.vdd} V")
    result = measure(corner)
    for name, value in figures(result).items():
        if not math.isfinite(value):
            raise FrontEndError(f"figure {name} is not finite")
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for deck, spent in result["cpu"].items():
        print(f"cpu_{deck}_s = {spent:.1f}")
    say(f"frontend: clock crossings of the kick deck within {result['clock_prediction_error'] * 1e12:.2f} ps "
        "of their prediction")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        say(f"frontend: FAILED: {failure}")
        say(f"frontend: {waves.cpu_seconds():.0f} CPU s at the stop")
        sys.exit(1)
