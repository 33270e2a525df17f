#!/usr/bin/env python3
"""Block characterisation for the real-number model"""

import argparse
import hashlib
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import driver  # noqa: E402
import lanelib as ll  # noqa: E402
from lanelib import UI, say  # noqa: E402
from meas import mismatch, provenance, waves  # noqa: E402

STEP = UI / 64
ZQ = "zq"

# Mismatch draws: the lane's slicers and trim DACs, and the ZQ comparator with its own DAC
LANE_SEED = "lane_draw"
ZQ_SEED = "zq_draw"

# Channel pulses
CHANNEL_UI = 48
CHANNEL_LAUNCH = 100e-12
SOURCE_OHM = 40

# Driver tables
DRIVER_CODES = 64
DRIVER_TARGET_OHM = 40.0
# Each code is held long enough for the pad to settle with the wire loads doubled; half these
# holds left the pull-down table unsettled, and no longer falling with every code, at ss_hot
DRIVER_HOLD = 100e-12
DRIVER_HOLD_PER_BIT = 40e-12
DRIVER_WINDOW = 10e-12
DRIVER_MAX_STEP = 5e-12
EDGE_SYMBOLS = [0, 0, -1, -1, -1, 1, 1, 1, -1, -1, -1, 1, 1, 1, 0, 0]

# Amplifier: ac on a 125 MHz grid to 100 GHz, so an 8 ns record at 1/64 UI (8192 points)
AMP_CODES = 8
AC_SPACING = 125e6
AC_POINTS = 800
AC_TAPER = 80e9
AMP_STEP_UI = 16
DC_LOW = 0.45
DC_POINTS = 111
DC_SWEEP_STEP = 2e-3
GAIN_AGREEMENT = 0.02

# DACs
DAC_CODES = 128
# code 0 and the single bits build the table; the others check it
DAC_OP_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127, 63, 85)
DAC_CHECK_LIMIT = 1e-3

# Each slicer's in-situ trip table holds its trip point at three thresholds
TRIP_POINTS = 3

# Strobe path: codes simulated, the others interpolated. Against a full sweep of the delay line at
# every corner, five codes miss by at most 2.3 ps and eight by 1.9 ps, because the code steps are
# uneven, so five are simulated.
DELAY_CODES = (0, 16, 32, 48, 63)
STROBE_SETTLE = 2.0e-9
MARKER_PERIOD = 4
MARKER_STRETCH = 30e-12
DECODE_BOUND = 180e-12
LATENCY_FIRST = 260e-12
LATENCY_SLOPE = 2.8e-12
SETTLED_SPREAD = 0.5e-12

NOISE_RMS = 1e-3
JITTER_RMS = 0.3e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Parameter files kept for reuse by the next bench at the same corner, under a digest of all that
# the characterisation reads; the lane and the model bench both characterise every block
SHARED = ll.ROOT / "build" / "characterised"
RUN_PATHS = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")


class CharacterisationError(RuntimeError):
    pass


# Parameter file

def expected_counts(channel_points, dc_points, step_points, trip_points=TRIP_POINTS):
    """Items of the model's parameter file and how many numbers each holds."""
    counts = {"vdd": 1, "ui": 1, "step": 1,
              "driver_pullup_ohm": DRIVER_CODES, "driver_pulldown_ohm": DRIVER_CODES,
              "driver_delay": 1, "driver_edge": 1, "term_ohm": 1,
              "channel_pulse": channel_points, "channel_fext_a": channel_points,
              "channel_fext_b": channel_points,
              "amp_vbias": 1, "amp_dc_in": dc_points}
    counts.update({f"amp_dc_out_c{code}": dc_points for code in range(AMP_CODES)})
    counts.update({f"amp_step_c{code}": step_points for code in range(AMP_CODES)})
    counts.update({f"dac_{name}": DAC_CODES for name in ll.SLICERS})
    counts.update({f"slicer_{item}_{name}": trip_points for item in ("threshold", "offset") for name in ll.SLICERS})
    counts.update({f"slicer_delay_{name}": 1 for name in ll.SLICERS})
    counts.update({"delay_ck": 64, "ckb_skew": 1,
                   "zq_ref_ohm": 1, "zq_offset": 1, "zq_trim_dac": DAC_CODES, "zq_null_v": 1,
                   "zq_pulldown_v": DRIVER_CODES, "zq_pullup_v": DRIVER_CODES * DRIVER_CODES,
                   "noise_rms": 1, "jitter_rms": 1, "aggressor_skew": 1})
    return counts


def check_items(items):
    """Every item present with the right count of finite numbers, and nothing else."""
    if "channel_pulse" not in items or "amp_dc_in" not in items or "amp_step_c0" not in items:
        raise ValueError("channel_pulse, amp_dc_in and amp_step_c0 set the lengths and must be present")
    trip_points = np.asarray(items.get("slicer_threshold_ue", [])).size
    if trip_points < 2:
        raise ValueError("slicer_threshold_ue must hold at least two thresholds")
    counts = expected_counts(len(items["channel_pulse"]), len(items["amp_dc_in"]), len(items["amp_step_c0"]),
                             trip_points)
    missing = [name for name in counts if name not in items]
    extra = [name for name in items if name not in counts]
    if missing or extra:
        raise ValueError(f"parameter items missing {missing} or unknown {extra}")
    for name, count in counts.items():
        values = np.asarray(items[name], dtype=float).ravel()
        if values.size != count:
            raise ValueError(f"{name} holds {values.size} numbers, {count} expected")
        if not np.isfinite(values).all():
            raise ValueError(f"{name} holds a number that is not finite")
    if min(len(items["channel_pulse"]), len(items["amp_dc_in"]), len(items["amp_step_c0"])) < 2:
        raise ValueError("a response needs at least two points")


def write_params(path, items, title, notes=()):
    """Write the parameter file: a title line, comment lines, then one item a line."""
    check_items(items)
    lines = [f"# {title}"] + [f"# {note}" for note in notes]
    for name, values in items.items():
        numbers = " ".join(f"{float(x):.7g}" for x in np.asarray(values, dtype=float).ravel())
        lines.append(f"{name} {numbers}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file back; a line that does not parse or a repeated item raises."""
    items = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, *fields = text.split()
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not fields:
            raise ValueError(f"{path} line {number}: not an item: {line!r}")
        if name in items:
            raise ValueError(f"{path} line {number}: {name} repeated")
        try:
            items[name] = np.array([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: a value of {name} is not a number") from None
    check_items(items)
    return items


# Mismatch

def draw_instances(netlist_text, seed, names):
    """Threshold shifts of the slicer and the trim DAC of each named position.

    Each copy is drawn as if it were a cell called <cell>_<name>, so every position under one seed
    gets its own draw, and the same position always gets the same one. Returns
    {(cell, name): [(device, nfin, delvtrand)]}.
    """
    cells = mismatch.split_cells(netlist_text)
    draws = {}
    for cell in ("slicer", "trim_dac"):
        if cell not in cells:
            raise ValueError(f"the netlist holds no subcircuit {cell}")
        for name in names:
            text = re.sub(rf"(?im)^(\s*\.subckt\s+){cell}\b", rf"\g<1>{cell}_{name}", cells[cell], count=1)
            _, found = mismatch.draw(text, seed)
            draws[cell, name] = found
    return draws


def lane_draw(netlist_text):
    """The lane's one draw: slicers ue, le, uo, lo and their trim DACs under the seed lane_draw."""
    return draw_instances(netlist_text, LANE_SEED, ll.SLICERS)


def zq_draw(netlist_text):
    """The ZQ comparator (a slicer) and its trim DAC under the second seed."""
    return draw_instances(netlist_text, ZQ_SEED, [ZQ])


def lane_paths(prefix=""):
    """Instance paths of rx_slice's slicers and DACs; prefix is the rx_slice instance, e.g. 'xrx.'."""
    paths = {}
    for name in ll.SLICERS:
        paths["slicer", name] = f"{prefix}xsl_{name}"
        paths["trim_dac", name] = f"{prefix}xdac_{name}"
    return paths


def lane_overrides(netlist_text, prefix="xrx."):
    """alter lines that put the lane's draw on rx_slice instance prefix (its slicers and trim DACs)."""
    return overrides(lane_draw(netlist_text), lane_paths(prefix))


def overrides(draws, paths):
    """ngspice alter lines that set delvtrand on every drawn device at its instance path.

    They go in the .control block before the first analysis. paths maps (cell, name) to one
    instance path or a list of them.
    """
    lines = []
    for key, found in draws.items():
        if key not in paths:
            continue
        targets = paths[key] if isinstance(paths[key], (list, tuple)) else [paths[key]]
        for target in targets:
            for device, _, shift in found:
                lines.append(f"alter @n.{target.lower()}.{device.lower()}[delvtrand]={shift:.6e}")
    if not lines:
        raise ValueError("no drawn device matches an instance path")
    return lines


# Runs

class Runner:
    """ngspice runs of one corner with the CPU time of each deck."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def run(self, name, deck):
        """Run one deck; a deck that stops on the time step fails the characterisation."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = ll.run(self.corner, name, deck)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.cpu[name] = self.cpu.get(name, 0.0) + spent
        say(f"characterise: {name} {spent:.1f} CPU s")
        return text


def read_columns(path, names):
    """Scale and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no data file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path} holds no data")
    header = [word.lower() for word in rows[0]]
    body = rows[1:]
    if any(len(row) != len(header) for row in body):
        raise ValueError(f"{path}: a row does not match the header")
    try:
        table = np.array(body, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds a value that is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise ValueError(f"{path} has no column {name!r}")
        columns[name] = table[:, header.index(name.lower(), 1)]
    return table[:, 0], columns


def dc_pins(prefix, nets_levels, vdd):
    """Static pins, each from a DC level through 1 kohm, so that an operating point sees them set."""
    lines = []
    for net, level in nets_levels:
        lines += [f"V{prefix}_{net} {net}_src 0 {vdd if level else 0}", f"R{prefix}_{net} {net}_src {net} 1k"]
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + \
        ["rusage all", ".endc", ".end", ""]


def nearest_code(table, target):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


# Channel

def pulse_points(base, height, launch, width, edge):
    return [(0.0, base), (launch - edge / 2, base), (launch + edge / 2, base + height),
            (launch + width - edge / 2, base + height), (launch + width + edge / 2, base)]


def channel_deck(corner):
    vdd = corner.vdd
    base, height = vdd / 2, vdd / 2
    stop = CHANNEL_LAUNCH + CHANNEL_UI * UI
    lines = [corner.preamble("channel pulse and far-end crosstalk"), f"Vrx vdd_rx 0 {vdd}",
             f"Vquiet quiet 0 {base}"]
    lines += dc_pins("rx", [("en", 1), ("b0", 0), ("b1", 0), ("b2", 0)], vdd)
    for driven in ("v", "a", "b"):
        near = {line: f"{line}near_{driven}" for line in ("v", "a", "b", "s")}
        far = {line: f"{line}far_{driven}" for line in ("v", "a", "b", "s")}
        # the victim's source has the data edge of the lane's driver inputs, the aggressors their own
        edge = ll.DATA_EDGE if driven == "v" else ll.AGGRESSOR_EDGE
        body = " ".join(f"{t:.5e} {v:.6g}" for t, v in pulse_points(base, height, CHANNEL_LAUNCH, UI, edge))
        lines += [f"* line {driven} pulsed behind {SOURCE_OHM} ohm",
                  f"Vp_{driven} src_{driven} 0 pwl({body})",
                  f"Rp_{driven} src_{driven} {near[driven]} {SOURCE_OHM}"]
        for line in ("v", "a", "b", "s"):
            if line != driven:
                lines.append(f"Rq_{line}_{driven} quiet {near[line]} {SOURCE_OHM}")
        for line in ("a", "b", "s"):
            lines.append(f"Rt_{line}_{driven} {far[line]} vdd_rx {{40*rscale}}")
        lines += [f"Xch_{driven} {near['v']} {far['v']} {near['a']} {far['a']} {near['b']} {far['b']} "
                  f"{near['s']} {far['s']} channel",
                  f"Xterm_{driven} {far['v']} en vdd_rx 0 rx_term",
                  f"Xamp_{driven} {far['v']} out_{driven} vbias_{driven} b0 b1 b2 vdd_rx 0 eq_amp",
                  f"Cw_out_{driven} out_{driven} 0 {{1f*wscale}}", f"Cw_vb_{driven} vbias_{driven} 0 {{1f*wscale}}"]
    vectors = [f"v(vfar_{driven})" for driven in ("v", "a", "b")]
    lines += control([f"tran {STEP:.6e} {stop:.6e} 0 2p", f"wrdata channel.txt {' '.join(vectors)}"])
    return "\n".join(lines), vectors, height


def pulse_response(t, v, launch, height, points, step=STEP):
    """Response per volt of pulse height, sampled every step from the launch, less its level before."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if height == 0 or not math.isfinite(height):
        raise ValueError("the pulse height must be a finite non-zero number")
    times = launch + np.arange(points) * step
    before = t < launch - ll.AGGRESSOR_EDGE
    if before.sum() < 2:
        raise ValueError("the waveform has no points before the launch")
    if times[-1] > t[-1] * (1 + 1e-9):
        raise ValueError(f"the waveform ends at {t[-1]:.4g} s, before {times[-1]:.4g} s")
    return (np.interp(times, t, v) - float(np.mean(v[before]))) / height


def characterise_channel(corner, runner):
    deck, vectors, height = channel_deck(corner)
    runner.run("channel", deck)
    t, columns = read_columns(corner.folder / "channel.txt", vectors)
    points = CHANNEL_UI * 64
    pulse = {driven: pulse_response(t, columns[f"v(vfar_{driven})"], CHANNEL_LAUNCH, height, points)
             for driven in ("v", "a", "b")}
    say(f"characterise: channel pulse peak {pulse['v'].max():.4f} V/V at "
        f"{np.argmax(pulse['v']) * STEP * 1e12:.1f} ps, crosstalk peaks {np.abs(pulse['a']).max() * 1e3:.2f} and "
        f"{np.abs(pulse['b']).max() * 1e3:.2f} mV/V")
    return {"channel_pulse": pulse["v"], "channel_fext_a": pulse["a"], "channel_fext_b": pulse["b"]}


# Driver

def driver_slots(order):
    """Start and end of every code of the sweep; a code that turns over a larger segment waits longer."""
    holds = [DRIVER_HOLD]
    for n in range(1, len(order)):
        bit = (order[n] ^ order[n - 1]).bit_length() - 1
        holds.append(DRIVER_HOLD + DRIVER_HOLD_PER_BIT * bit)
    ends = driver.START + np.cumsum(holds)
    return ends - np.array(holds), ends


def driver_table_deck(corner):
    """Both driver copies stepped through every code in one transient.

    The supplies and pins rise from zero, so that the operating point at time 0 is trivial; an
    operating point per code needs gmin stepping at every code and costs several times more. The
    codes go in Gray order, one segment turning over at a time, and the code pins are driven
    through 100 ohm, because through 1 kohm the largest segment's gates take about 80 ps to follow.
    """
    vdd = corner.vdd
    order = [ll.gray(n) for n in range(DRIVER_CODES)]
    starts, ends = driver_slots(order)
    lines = [corner.preamble("driver resistance against code")]
    for bit in range(6):
        code_points = [(0.0, 0.0)]
        for n in range(1, DRIVER_CODES):
            old, new = order[n - 1] >> bit & 1, order[n] >> bit & 1
            if old != new:
                code_points += [(starts[n] - 10e-12, old * vdd), (starts[n], new * vdd)]
        text = " ".join(f"{t:.5e} {v:.4g}" for t, v in code_points)
        lines.append(f"Vzc{bit} zc{bit}_src 0 pwl({text})")
    for tag, level in (("hi", vdd), ("lo", 0.0)):
        lines += [f"Vtx_{tag} vdd_tx_{tag} 0 {driver.ramp(vdd)}", f"Vtxs_{tag} vss_tx_{tag} 0 0",
                  f"Va_{tag} a_{tag}_src 0 {driver.ramp(level)}", f"Ra_{tag} a_{tag}_src a_{tag} 50",
                  f"Vb_{tag} b_{tag}_src 0 {driver.ramp(level)}", f"Rb_{tag} b_{tag}_src b_{tag} 50",
                  f"Voe_{tag} oe_{tag}_src 0 {driver.ramp(vdd)}", f"Roe_{tag} oe_{tag}_src oe_{tag} 1k"]
        for k in range(6):
            # the high copy pulls up on the stepped zp code, the low copy pulls down on the stepped zn code
            lines += [f"Rzp{k}_{tag} {'zc' + str(k) + '_src' if tag == 'hi' else '0'} zp{k}_{tag} 100",
                      f"Rzn{k}_{tag} {'zc' + str(k) + '_src' if tag == 'lo' else '0'} zn{k}_{tag} 100"]
        pins = " ".join([f"a_{tag}", f"b_{tag}", f"oe_{tag}"] + [f"zp{k}_{tag}" for k in range(6)] +
                        [f"zn{k}_{tag}" for k in range(6)])
        lines += [f"Xtx_{tag} {pins} pad_{tag} vdd_tx_{tag} vss_tx_{tag} tx_slice", f"Cpad_{tag} pad_{tag} 0 180f"]
    lines += ["* the low copy pulls down against the termination, the high copy pulls up against 40 ohm to ground",
              f"Vrx vdd_rx 0 {driver.ramp(vdd)}", f"Ven en_src 0 {driver.ramp(vdd)}", "Ren en_src en 1k",
              "Xterm pad_lo en vdd_rx 0 rx_term", "Rload pad_hi 0 {40*rscale}"]
    names = ["v(pad_hi)", "i(vtx_hi)", "i(vtxs_hi)", "v(pad_lo)", "i(vtx_lo)", "i(vtxs_lo)", "i(vrx)"]
    lines += control([f"tran 1p {ends[-1]:.5e} 0 {DRIVER_MAX_STEP:.1e}", f"wrdata driver.txt {' '.join(names)}"])
    return "\n".join(lines), names, ends, order


def settled_means(t, v, ends, window=DRIVER_WINDOW, guard=2e-12):
    """Mean of v over a short window that ends a little before each end time."""
    out = []
    for end in ends:
        times = np.linspace(end - guard - window, end - guard, 8)
        out.append(float(np.mean(waves.sample(t, v, times))))
    return np.array(out)


def static_resistances(vdd, pad_hi, out_hi, pad_lo, out_lo):
    """Large-signal pull-up and pull-down resistance from pad volts and the currents out of the driver.

    The pull-up carries out_hi from vdd to its pad; the pull-down sinks -out_lo from its pad to ground.
    """
    up = (vdd - np.asarray(pad_hi, dtype=float)) / np.asarray(out_hi, dtype=float)
    down = np.asarray(pad_lo, dtype=float) / -np.asarray(out_lo, dtype=float)
    if not (np.isfinite(up).all() and np.isfinite(down).all()) or np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("a driver resistance is not positive; a current sign is wrong or a pad carries none")
    return up, down


def driver_edge_deck(corner, zp, zn):
    vdd = corner.vdd
    lines = [corner.preamble(f"driver edges at zp {zp} zn {zn}")]
    lines += driver.fixture(corner, zp, zn)
    a, b = zip(*[(1, 1) if s > 0 else (1, 0) if s == 0 else (0, 0) for s in EDGE_SYMBOLS])
    lines += driver.data_source("a", "a", [vdd * x for x in a], UI, driver.START)
    lines += driver.data_source("b", "b", [vdd * x for x in b], UI, driver.START)
    stop = driver.START + len(EDGE_SYMBOLS) * UI
    lines += control([f"tran 0.5p {stop:.5e} 0 1p", "wrdata driver_edges.txt v(pad)"])
    return "\n".join(lines)


def characterise_driver(corner, runner):
    deck, names, ends, order = driver_table_deck(corner)
    runner.run("driver_table", deck)
    data = waves.read_wrdata(corner.folder / "driver.txt", names)
    by_code = np.argsort(order)
    value = {name: settled_means(*data[name], ends)[by_code] for name in names}
    vdd = corner.vdd
    up, down = static_resistances(vdd, value["v(pad_hi)"], -value["i(vtx_hi)"] - value["i(vtxs_hi)"],
                                  value["v(pad_lo)"], -value["i(vtx_lo)"] - value["i(vtxs_lo)"])
    if np.any(np.diff(up) >= 0) or np.any(np.diff(down) >= 0):
        raise CharacterisationError("a driver resistance does not fall with every code step")
    zp, zn = nearest_code(up, DRIVER_TARGET_OHM), nearest_code(down, DRIVER_TARGET_OHM)
    term = (vdd - value["v(pad_lo)"][zn]) / -value["i(vrx)"][zn]
    say(f"characterise: driver {up[0]:.1f} to {up[-1]:.1f} ohm up, {down[0]:.1f} to {down[-1]:.1f} ohm down, "
        f"40 ohm at zp {zp} zn {zn}, termination {term:.2f} ohm")

    runner.run("driver_edges", driver_edge_deck(corner, zp, zn))
    data = waves.read_wrdata(corner.folder / "driver_edges.txt", ["v(pad)"])
    t, v = data["v(pad)"]
    t = t - driver.START
    levels = driver.settled_levels(t, v, EDGE_SYMBOLS)
    rises, falls = driver.edge_times(t, v, EDGE_SYMBOLS, levels[-1], levels[1], first=2)
    delays = driver.edge_delays(t, v, EDGE_SYMBOLS, levels[-1], levels[1], first=2)
    edge = float(np.mean(rises + falls))
    delay = float(np.mean(delays))
    say(f"characterise: driver delay {delay * 1e12:.1f} ps, 20-80% edge {edge * 1e12:.1f} ps "
        f"(rise {np.mean(rises) * 1e12:.1f}, fall {np.mean(falls) * 1e12:.1f})")
    return {"driver_pullup_ohm": up, "driver_pulldown_ohm": down, "driver_delay": [delay],
            "driver_edge": [edge], "term_ohm": [term]}, (zp, zn)


# Receiver: amplifier responses and DAC tables

def front_end(corner, pad_volts, ac=False):
    """Pad source behind 40 ohm, termination and amplifier."""
    vdd = corner.vdd
    lines = [f"Vrx vdd_rx 0 {vdd}", f"Vpad pad_src 0 dc {pad_volts}{' ac 1' if ac else ''}",
             f"Rpad pad_src dq {SOURCE_OHM}", "Cpad dq 0 180f"]
    lines += dc_pins("rx", [("en", 1), ("b0", 0), ("b1", 0), ("b2", 0)], vdd)
    lines += ["Xterm dq en vdd_rx 0 rx_term", "Xamp dq amp_out vbias b0 b1 b2 vdd_rx 0 eq_amp",
              "Cw_amp amp_out 0 {1f*wscale}", "Cw_vb vbias 0 {1f*wscale}"]
    return lines


def amp_deck(corner, boost_codes=range(AMP_CODES)):
    """DC transfer and ac response at every boost code, four slicers in precharge as load."""
    vdd = corner.vdd
    lines = [corner.preamble("amplifier responses")] + front_end(corner, vdd / 2, ac=True)
    lines += ["Vclk clk_src 0 0", "Rclk clk_src clk 50", "Cw_clk clk 0 {1f*wscale}"]
    for name in ll.SLICERS:
        lines += [f"Rinn_{name} vbias inn_{name} 10k", f"Cinn_{name} inn_{name} 0 100f",
                  f"Xsl_{name} amp_out inn_{name} clk q_{name} qb_{name} vdd_rx 0 slicer"]
    body = []
    # The termination is 34 ohm at the fast corners, so the source must go further below the pad's
    # lowest level than 40 ohm against 40 ohm would need.
    low_source, high_source = (2 * DC_LOW - 1) * vdd - 0.2, vdd + 0.05
    for code in boost_codes:
        for k, bit in enumerate(ll.bits(code, 3)):
            body.append(f"alter vrx_b{k} {vdd if bit else 0}")
        body += [f"dc vpad {low_source:.4f} {high_source:.4f} {DC_SWEEP_STEP}",
                 f"wrdata amp_dc{code}.txt v(dq) v(amp_out) v(vbias)",
                 f"ac lin {AC_POINTS} {AC_SPACING:.6e} {AC_SPACING * AC_POINTS:.6e}",
                 "let h_real = real(v(amp_out)/v(dq))", "let h_imag = imag(v(amp_out)/v(dq))",
                 f"wrdata amp_ac{code}.txt h_real h_imag"]
    lines += control(body)
    return "\n".join(lines)


def dac_deck(corner, draws):
    """Every DAC code of the four lane DACs, each loaded by its slicer."""
    vdd = corner.vdd
    names = ll.SLICERS
    lines = [corner.preamble("DAC tables")] + front_end(corner, vdd / 2)
    lines += ["Vcode code 0 0", "Vclk clk_src 0 0", "Rclk clk_src clk 50", "Cw_clk clk 0 {1f*wscale}"]
    lines += [f"Vdc{k} dc{k}_src 0 0" for k in range(7)]
    for name in names:
        pins = " ".join(f"d{k}_{name}" for k in range(7))
        lines += [f"Rd{k}_{name} dc{k}_src d{k}_{name} 1k" for k in range(7)]
        lines += [f"Xdac_{name} {pins} vbias thr_{name} vdd_rx 0 trim_dac",
                  f"Xsl_{name} amp_out thr_{name} clk q_{name} qb_{name} vdd_rx 0 slicer",
                  f"Cw_thr_{name} thr_{name} 0 {{1f*wscale}}", f"Cw_q_{name} q_{name} 0 {{1f*wscale}}",
                  f"Cw_qb_{name} qb_{name} 0 {{1f*wscale}}"]
    paths = {(cell, name): f"x{'sl' if cell == 'slicer' else 'dac'}_{name}"
             for cell in ("slicer", "trim_dac") for name in names}
    body = overrides(draws, paths)
    for code in DAC_OP_CODES:
        for k, bit in enumerate(ll.bits(code, 7)):
            body.append(f"alter vdc{k} {vdd if bit else 0}")
        body += ["op"] + [f"let thr_{name} = v(thr_{name})" for name in names] + ["let vb = v(vbias)"]
        body.append(f"echo dac {code} " + " ".join(f"$&thr_{name}" for name in names) + " $&vb")
    lines += control(body)
    return "\n".join(lines)


def superposed_table(measured, count=DAC_CODES):
    """Every code's output from code 0 and the single-bit codes, the binary legs adding linearly.

    measured maps code -> volts and must hold 0 and every power of two below count. Returns the
    table and the largest error at the other measured codes.
    """
    width = count.bit_length() - 1
    needed = [0] + [1 << k for k in range(width)]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise ValueError(f"codes {missing} were not measured")
    values = {code: float(measured[code]) for code in measured}
    if not all(math.isfinite(v) for v in values.values()):
        raise ValueError("a measured output is not finite")
    base = values[0]
    table = np.array([base + sum(values[1 << k] - base for k in range(width) if code >> k & 1)
                      for code in range(count)])
    checks = [code for code in values if code not in needed]
    error = max((abs(table[code] - values[code]) for code in checks), default=float("nan"))
    return table, error


def step_from_ac(frequency, response, dc_response, step=STEP, points=1024, taper_from=AC_TAPER):
    """Small-signal step response, normalised to settle at 1.0, from an ac response on a uniform grid.

    frequency holds k * df for k = 1..K; dc_response is the response at 0 Hz (the DC transfer's
    slope). The record is 1/df long, the response above the last frequency is taken as zero, and a
    raised-cosine taper from taper_from to the last frequency keeps the truncation from ringing.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise ValueError("frequency and response must be one-dimensional, equal and at least 8 long")
    if not (np.isfinite(frequency).all() and np.isfinite(response).all()):
        raise ValueError("the response holds values that are not finite")
    spacing = frequency[0]
    if not spacing > 0 or np.max(np.abs(np.diff(frequency) - spacing)) > 1e-6 * spacing:
        raise ValueError("the frequencies must be k * df for k = 1, 2, ...")
    dc = float(dc_response)
    if dc == 0 or not math.isfinite(dc):
        raise ValueError(f"the response at 0 Hz ({dc:.4g}) is zero or not finite")
    if abs(response[0] - dc) > 0.2 * abs(dc):
        raise ValueError(f"the response at {spacing:.3g} Hz ({abs(response[0]):.4g}) is far from the DC value {dc:.4g}")
    length = int(round(1 / (spacing * step)))
    if length // 2 < frequency.size or length < points:
        raise ValueError("the step is too coarse or the record too short for this response")

    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    spectrum[0] = dc
    window = np.ones(frequency.size)
    fade = frequency > taper_from
    if fade.any():
        window[fade] = 0.5 * (1 + np.cos(np.pi * (frequency[fade] - taper_from) / (frequency[-1] - taper_from)))
    spectrum[1:frequency.size + 1] = response * window
    impulse = np.fft.irfft(spectrum, n=length)

    # Integrate from a quarter record before the step, where the band limit has put part of a
    # sharp response, so that the step still settles at 1.0; trapezoid, so that sample n is the
    # response n steps after the step is applied.
    before = length // 4
    record = np.concatenate((impulse[-before:], impulse[:length - before]))
    total = np.cumsum(record) - record / 2
    return total[before:before + points] / dc


def dc_transfer(pad, out, vdd, points=DC_POINTS, low=DC_LOW):
    """Output at an even grid of pad volts from low * vdd to vdd."""
    pad = np.asarray(pad, dtype=float)
    out = np.asarray(out, dtype=float)
    if pad.ndim != 1 or pad.shape != out.shape or pad.size < 2:
        raise ValueError("pad and out must be one-dimensional, equal and at least 2 long")
    if not (np.isfinite(pad).all() and np.isfinite(out).all()):
        raise ValueError("the transfer holds values that are not finite")
    if np.any(np.diff(pad) <= 0):
        raise ValueError("the pad voltage does not rise through the sweep")
    grid = np.linspace(low * vdd, vdd, points)
    if pad[0] > grid[0] or pad[-1] < grid[-1]:
        raise ValueError(f"the sweep {pad[0]:.4f}..{pad[-1]:.4f} V does not span {grid[0]:.4f}..{grid[-1]:.4f} V")
    return grid, np.interp(grid, pad, out)


def characterise_receiver(corner, runner, draws):
    items = {}

    # DAC tables
    text = runner.run("dac", dac_deck(corner, draws))
    names = ll.SLICERS
    measured = {}
    for code, values in re.findall(rf"^dac (\d+) ((?:{NUMBER}\s*)+)$", text, re.MULTILINE):
        numbers = [float(x) for x in values.split()]
        if len(numbers) != len(names) + 1:
            raise CharacterisationError(f"DAC code {code}: {len(numbers)} values printed")
        measured[int(code)] = numbers
    if sorted(measured) != sorted(DAC_OP_CODES):
        raise CharacterisationError(f"DAC operating points printed for codes {sorted(measured)}")
    vbias_dac = float(np.mean([values[-1] for values in measured.values()]))
    worst = 0.0
    for index, name in enumerate(names):
        table, error = superposed_table({code: values[index] for code, values in measured.items()})
        worst = max(worst, error)
        if np.any(np.diff(table) <= 0):
            raise CharacterisationError(f"DAC {name} is not monotonic")
        items[f"dac_{name}"] = table
    if worst > DAC_CHECK_LIMIT:
        raise CharacterisationError(f"DAC table misses a checked code by {worst * 1e3:.2f} mV")
    items["dac_check_error"] = worst
    say(f"characterise: DAC ue {items['dac_ue'][0]:.4f} to {items['dac_ue'][-1]:.4f} V, "
        f"code 64 at {items['dac_ue'][64]:.4f} V, vbias {vbias_dac:.4f} V, "
        f"worst error at the checked codes {worst * 1e3:.3f} mV")

    # amplifier
    runner.run("amp", amp_deck(corner))
    vbias = []
    for code in range(AMP_CODES):
        _, columns = read_columns(corner.folder / f"amp_dc{code}.txt", ["v(dq)", "v(amp_out)", "v(vbias)"])
        pad, out = columns["v(dq)"], columns["v(amp_out)"]
        grid, transfer = dc_transfer(pad, out, corner.vdd)
        items["amp_dc_in"] = grid
        items[f"amp_dc_out_c{code}"] = transfer
        middle = 0.75 * corner.vdd
        vbias.append(float(np.interp(middle, pad, columns["v(vbias)"])))
        frequency, ac = read_columns(corner.folder / f"amp_ac{code}.txt", ["h_real", "h_imag"])
        response = ac["h_real"] + 1j * ac["h_imag"]
        # normalise by the ac run's own lowest frequency; the DC transfer carries the gain
        gain = dc_gain(pad, out, middle)
        if abs(response[0].real - gain) > GAIN_AGREEMENT * abs(gain):
            raise CharacterisationError(f"boost {code}: ac gain {response[0].real:.4f} at {frequency[0]:.3g} Hz "
                                        f"and DC slope {gain:.4f} disagree")
        step = step_from_ac(frequency, response, response[0].real, points=AMP_STEP_UI * 64)
        tail = step[-64:]
        if np.max(np.abs(tail - 1)) > 0.03:
            raise CharacterisationError(f"boost {code}: the step response has not settled "
                                        f"({tail.min():.3f}..{tail.max():.3f}) after {AMP_STEP_UI} UI")
        items[f"amp_step_c{code}"] = step
        say(f"characterise: boost {code} DC slope {gain:.3f}, ac at {frequency[0] / 1e6:.0f} MHz "
            f"{response[0].real:.3f}, step peak {step.max():.3f} at "
            f"{np.argmax(step) * STEP * 1e12:.1f} ps")
    if max(vbias) - min(vbias) > 2e-3:
        raise CharacterisationError(f"vbias moves with the boost code: {np.round(vbias, 4)}")
    items["amp_vbias"] = [float(np.mean(vbias))]
    return items


def dc_gain(pad, out, middle, half=0.005):
    """Slope of the DC transfer over a few millivolts around the middle level."""
    pad = np.asarray(pad, dtype=float)
    near = np.abs(pad - middle) <= half
    if near.sum() < 3:
        raise ValueError("fewer than 3 sweep points lie near the middle level")
    return float(np.polyfit(pad[near], np.asarray(out, dtype=float)[near], 1)[0])


# Slicer trip points

def trip_from_decisions(levels, ones, slack=2):
    """Input level where a staircase of decisions turns from 0 to 1, and the bracket around it.

    levels rise. The turn is placed after as many levels as there are 0 decisions, which is the
    crossing for a clean 0 ... 0 1 ... 1 run. Within a millivolt or so of the trip point the
    slicer's kickback history can flip a decision, so wrong decisions are allowed up to `slack`
    levels from the turn and nowhere else.
    """
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if levels.ndim != 1 or levels.shape != ones.shape or levels.size < 2:
        raise ValueError("levels and decisions must be one-dimensional, equal and at least 2 long")
    if not np.isfinite(levels).all() or np.any(np.diff(levels) <= 0):
        raise ValueError("the staircase levels must be finite and rise")
    zeros = int((~ones).sum())
    if zeros == 0 or zeros == levels.size:
        raise ValueError(f"no turn within {levels[0]:.4f}..{levels[-1]:.4f} V")
    expected = np.arange(levels.size) >= zeros
    wrong = np.nonzero(expected != ones)[0]
    if wrong.size and (np.any(wrong < zeros - slack) or np.any(wrong >= zeros + slack)):
        raise ValueError(f"decisions do not turn once: {ones.astype(int).tolist()}")
    low, high = levels[zeros - 1], levels[zeros]
    return (low + high) / 2, low, high


def crossing_times(t, v, level, rising=True):
    above = np.asarray(v) > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def slicer_tables(insitu):
    """Each lane slicer's trip table (thresholds, offsets), thresholds rising, and its decision delay.

    insitu is the result of frontend.measure(); an offset is the trip point on amp_out less the DAC
    output.
    """
    trips, delays = {}, {}
    for name in ll.SLICERS:
        table = sorted(insitu["trips"][name], key=lambda item: item["threshold"])
        trips[name] = ([item["threshold"] for item in table], [item["trip"] - item["threshold"] for item in table])
        delays[name] = insitu["delays"][name][0]
    return trips, delays

# Strobe path

def strobe_schedule(codes=DELAY_CODES):
    """Start of every code, each held until its edges have passed the line.

    The first code is held through the settling of strobe_rx's coupling capacitors, which at
    ss_cold still move ck by 1 ps a period at 1.4 ns.
    """
    holds = [2 * ll.STROBE_PERIOD + DECODE_BOUND + LATENCY_FIRST + LATENCY_SLOPE * code for code in codes]
    holds[0] = max(holds[0], STROBE_SETTLE)
    starts = np.concatenate(([0.0], np.cumsum(holds)[:-1]))
    return starts, float(np.sum(holds))


def strobe_launches(stop):
    """Rising mid-swing times of the strobe source; period MARKER_PERIOD has a longer high phase."""
    launches = []
    shift = 0.0
    k = 0
    while True:
        time = ll.STROBE_PERIOD / 2 + k * ll.STROBE_PERIOD + shift
        if time > stop:
            break
        launches.append(time)
        if k == MARKER_PERIOD:
            shift += MARKER_STRETCH
        k += 1
    return np.array(launches)


def strobe_pwl(vdd, stop):
    points = [(0.0, 0.0)]
    edge = ll.STROBE_EDGE
    for k, launch in enumerate(strobe_launches(stop)):
        high = ll.STROBE_PERIOD / 2 + (MARKER_STRETCH if k == MARKER_PERIOD else 0.0)
        points += [(launch - edge / 2, 0.0), (launch + edge / 2, vdd),
                   (launch + high - edge / 2, vdd), (launch + high + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def subckt_ports(corner, cell):
    """Port names of a cell in the corner's netlist."""
    found = re.findall(rf"(?im)^\s*\.subckt\s+{cell}\s+([^\n]*)$", Path(corner.netlist).read_text())
    if len(found) != 1:
        raise CharacterisationError(f"the netlist defines {cell} {len(found)} times")
    return [port.lower() for port in found[0].split() if "=" not in port]


def divider_instance(corner):
    """clk_div connected by port name, its input on the delay line and its supplies on vdd_rx."""
    nets = {"in": "dl_out", "vdd": "vdd_rx", "vss": "0"}
    return f"Xdiv {' '.join(nets.get(port, port) for port in subckt_ports(corner, 'clk_div'))} clk_div"


def strobe_deck(corner, codes=DELAY_CODES):
    vdd = corner.vdd
    starts, stop = strobe_schedule(codes)
    # The supplies ramp from zero and the transient starts with uic, as in the lane: the divider's
    # latches leave the operating point without a solution.
    lines = [corner.preamble("strobe path against delay code"), f"Vrx vdd_rx 0 {driver.ramp(vdd)}",
             f"Vquiet quiet 0 {driver.ramp(vdd / 2)}", "Rv quiet dq_near 40", "Ra quiet agg_a_near 40", "Rb quiet agg_b_near 40",
             "Rterm_v dq vdd_rx {40*rscale}", "Rterm_a agg_a_far vdd_rx {40*rscale}",
             "Rterm_b agg_b_far vdd_rx {40*rscale}",
             "Xch dq_near dq agg_a_near agg_a_far agg_b_near agg_b_far dqs_near dqs channel",
             f"Vstrobe dqs_src 0 {strobe_pwl(vdd, stop)}", "Rstrobe dqs_src dqs_near 40"]
    lines += [f"Ven en_src 0 {driver.ramp(vdd)}", "Ren en_src en 1k"]
    lines += [f"Vrst rst_src 0 pwl(0 0 {STROBE_SETTLE / 2:.4e} 0 {STROBE_SETTLE / 2 + 10e-12:.4e} {vdd})",
              "Rrst rst_src rstn 1k"]
    for bit in range(6):
        points = [(0.0, 0.0)]
        for k in range(1, len(codes)):
            old, new = (ll.gray(codes[k - 1]) >> bit) & 1, (ll.gray(codes[k]) >> bit) & 1
            if old != new:
                points += [(starts[k], old * vdd), (starts[k] + 10e-12, new * vdd)]
        # a pin that never moves gets a DC source, because a one-point PWL stops the operating point
        body = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
        source = f"pwl({body})" if len(points) > 1 else "0"
        lines += [f"Vg{bit} g{bit}_src 0 {source}", f"Rg{bit} g{bit}_src g{bit} 1k"]
    lines += ["Xterms dqs en vdd_rx 0 rx_term", "Xsrx dqs srx_out vdd_rx 0 strobe_rx",
              "Xdl srx_out dl_out g0 g1 g2 g3 g4 g5 vdd_rx 0 delay_line",
              divider_instance(corner),
              "* slicers on ck and ckb, inputs held",
              f"Vsin sin 0 {driver.ramp(vdd / 2 + 0.02)}", f"Vsref sref 0 {driver.ramp(vdd / 2)}"]
    # The demultiplexers hang on ck4 and ck2 only, a branch of clk_div apart from the ck chain, so
    # they are left out to save CPU; ck4 and ck2 keep their wire load.
    for name in ll.SLICERS:
        clock = "ck" if name.endswith("e") else "ckb"
        lines += [f"Xsl_{name} sin sref {clock} d_{name} db_{name} vdd_rx 0 slicer",
                  f"Cw_d_{name} d_{name} 0 {{1f*wscale}}", f"Cw_db_{name} db_{name} 0 {{1f*wscale}}"]
    outputs = [port for port in subckt_ports(corner, "clk_div") if port not in ("in", "rstn", "vdd", "vss")]
    lines += [f"Cw_{net} {net} 0 {{1f*wscale}}" for net in ["srx_out", "dl_out"] + outputs]
    lines += control([f"tran 0.5p {stop:.5e} 0 {ll.max_step(corner.name):.3e} uic", "wrdata strobe.txt v(ck) v(ckb)"])
    return "\n".join(lines), starts, stop


def delay_table(codes, delays, count=64):
    """Delay of every code by linear interpolation between the simulated codes, which must span 0..count-1."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 2:
        raise ValueError("codes and delays must be one-dimensional, equal and at least 2 long")
    if not np.isfinite(delays).all():
        raise ValueError("a delay is not finite")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != count - 1:
        raise ValueError(f"the codes must rise from 0 to {count - 1}")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the delay does not rise with the code")
    return np.interp(np.arange(count), codes, delays)


def marker_delay(launches, rises, falls, period=ll.STROBE_PERIOD, stretch=MARKER_STRETCH, after=0.0):
    """Delay from the launch of the stretched period to the rise that opens the long high phase of ck."""
    for k, rise in enumerate(rises):
        if rise < after:
            continue
        later = falls[falls > rise]
        if later.size and later[0] - rise > period / 2 + stretch / 2:
            return rise - launches[MARKER_PERIOD]
    raise ValueError("ck shows no stretched high phase")


def unwrap_delays(first, wrapped, period=ll.STROBE_PERIOD):
    """Delays that follow on from first by less than half a period each, from delays known modulo period."""
    out = []
    last = first
    for value in wrapped:
        value = last + ((value - last + period / 2) % period) - period / 2
        out.append(value)
        last = value
    return np.array(out)


def characterise_strobe(corner, runner, codes=DELAY_CODES):
    vdd = corner.vdd
    deck, starts, stop = strobe_deck(corner, codes)
    runner.run("strobe", deck)
    data = waves.read_wrdata(corner.folder / "strobe.txt", ["v(ck)", "v(ckb)"])
    t, ck = data["v(ck)"]
    _, ckb = data["v(ckb)"]
    if t[-1] < stop * 0.999:
        raise CharacterisationError(f"the strobe transient ended at {t[-1]:.4g} s")
    launches = strobe_launches(stop)
    rises, falls = crossing_times(t, ck, vdd / 2), crossing_times(t, ck, vdd / 2, rising=False)
    rises_b = crossing_times(t, ckb, vdd / 2)
    first = marker_delay(launches, rises, falls, after=launches[MARKER_PERIOD])

    wrapped = []
    skews = []
    ends = list(starts[1:]) + [stop]
    for code, end in zip(codes, ends):
        chosen = rises[(rises > end - 2 * ll.STROBE_PERIOD - 10e-12) & (rises < end - 5e-12)]
        if chosen.size < 2:
            raise CharacterisationError(f"code {code}: fewer than two ck edges before the next step")
        values = []
        for rise in chosen:
            launch = launches[launches < rise].max()
            values.append((rise - launch) % ll.STROBE_PERIOD)
        values = np.unwrap(values, period=ll.STROBE_PERIOD)
        if np.ptp(values) > SETTLED_SPREAD:
            raise CharacterisationError(f"code {code}: ck edges disagree by {np.ptp(values) * 1e12:.2f} ps")
        wrapped.append(float(values[-1]))
        for rise in chosen:
            later = rises_b[rises_b > rise]
            if later.size:
                skews.append(later[0] - rise - ll.STROBE_PERIOD / 2)
    delays = unwrap_delays(first, wrapped)
    if abs(delays[0] - first) > 5e-12:
        raise CharacterisationError(f"code {codes[0]}: {delays[0] * 1e12:.1f} ps against {first * 1e12:.1f} ps "
                                    "at the marker")
    table = delay_table(codes, delays)
    skew = float(np.mean(skews))
    say(f"characterise: delay_ck {table[0] * 1e12:.1f} to {table[-1] * 1e12:.1f} ps, "
        f"ckb skew {skew * 1e12:+.2f} ps ({np.ptp(skews) * 1e12:.2f} ps spread)")
    return {"delay_ck": table, "ckb_skew": [skew]}


# Reuse between benches

def inputs_digest(corner, root=None, environ=None):
    """SHA-256 of the netlist less its comments, the header, the corner's settings and the sources
    that make params records for the parameter set."""
    root = Path(root) if root is not None else ll.ROOT
    environ = os.environ if environ is None else environ
    digest = hashlib.sha256()
    netlist = [line for line in Path(corner.netlist).read_text().splitlines() if not line.lstrip().startswith("*")]
    digest.update("\n".join(netlist).encode())
    digest.update(b"\0header\0" + Path(corner.header).read_bytes())
    for key in sorted(environ):
        if key.startswith("SIGNOFF_") and key not in RUN_PATHS:
            digest.update(f"\0{key}={environ[key]}".encode())
    digest.update(f"\0sources {provenance.digest(root)}".encode())
    return digest.hexdigest()


def shared_path(corner, digest, shared=None):
    shared = Path(shared) if shared is not None else SHARED
    return shared / f"{corner.name or 'corner'}_{digest[:20]}.txt"


def keep(path, corner, digest, shared=None):
    """Store a finished parameter file for reuse; the rename makes it appear whole or not at all."""
    target = shared_path(corner, digest, shared)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.name}.{os.getpid()}.partial")
    shutil.copyfile(path, partial)
    os.replace(partial, target)
    return target


def reuse(corner, digest, shared=None):
    """Copy a stored parameter file with the same digest into the run folder; its path, or None."""
    stored = shared_path(corner, digest, shared)
    if not stored.is_file():
        return None
    path = corner.folder / f"params_{corner.name or 'corner'}.txt"
    shutil.copyfile(stored, path)
    read_params(path)
    return path


# All blocks

def characterise(corner, folder=None, out=None, found=None, shared=None):
    """Run every block deck at the corner and write the model's parameter file; returns its path.

    found, where given, receives the in-situ front-end results under "insitu", so the blocks are
    always simulated. Without it, a parameter file that an earlier bench wrote from the same inputs
    is reused.
    """
    if folder is not None:
        corner.folder = Path(folder).resolve()
    corner.folder.mkdir(parents=True, exist_ok=True)
    digest = inputs_digest(corner)
    settings = sorted(key for key in os.environ if key.startswith("SIGNOFF_") and key not in RUN_PATHS)
    say(f"characterise: inputs digest {digest[:20]} of the netlist, header, {', '.join(settings)} "
        "and the characterisation's sources")
    if found is None and not out:
        path = reuse(corner, digest, shared)
        if path is not None:
            say(f"characterise: reused {shared_path(corner, digest, shared)}, which a bench at this corner "
                "simulated from the same inputs")
            return path
    runner = Runner(corner)
    netlist = Path(corner.netlist).read_text()
    draws = lane_draw(netlist)

    items = {"vdd": [corner.vdd], "ui": [UI], "step": [STEP]}
    driver_items, codes = characterise_driver(corner, runner)
    items.update(driver_items)
    items.update(characterise_channel(corner, runner))
    receiver = characterise_receiver(corner, runner, draws)
    items.update({name: receiver[name] for name in ["amp_vbias", "amp_dc_in"]
                  + [f"amp_dc_out_c{code}" for code in range(AMP_CODES)]
                  + [f"amp_step_c{code}" for code in range(AMP_CODES)]})
    items.update({f"dac_{name}": receiver[f"dac_{name}"] for name in ll.SLICERS})
    zq_items = driver.characterise_zq_front(corner, runner)

    # the lane's slicers in place: the amplifier drives all four, each with its DAC, on the real clocks
    # frontend imports this module, so it is imported here and not at the top
    import frontend
    insitu = frontend.measure(corner, runner, draws)
    trips, delays = slicer_tables(insitu)
    for name in ll.SLICERS:
        items[f"slicer_threshold_{name}"], items[f"slicer_offset_{name}"] = trips[name]
        items[f"slicer_delay_{name}"] = [delays[name]]
    if found is not None:
        found["insitu"] = insitu
    items.update(characterise_strobe(corner, runner))

    items.update(zq_items)
    items["noise_rms"] = [NOISE_RMS]
    items["jitter_rms"] = [JITTER_RMS]
    items["aggressor_skew"] = [0.0]

    cpu = sum(runner.cpu.values())
    name = corner.name or "corner"
    path = corner.folder / f"params_{name}.txt"
    command = f"CHARACTERISE_OUT={out} " if out else ""
    title = (f"Generated by benches/characterise.py at {name} "
             f"({command}signoff sim signoff/lane.toml charac --corner {name}); do not edit")
    notes = [
        f"corner {name}, vdd {corner.vdd} V, rscale {corner.rscale}; ngspice {cpu:.0f} CPU s",
        "channel: 1-UI pulses of 0.5 vdd behind 40 ohm, linear edges of 12 ps (victim) and 25 ps (aggressors), "
        "far pad on rx_term and eq_amp at boost 0, per volt of open-circuit swing",
        "driver: large-signal resistance with the pad near vdd/2 (pull-down against rx_term, pull-up against "
        "40 ohm to ground), 180 fF; "
        f"delay and edge at zp {codes[0]} zn {codes[1]}",
        "amp: step from an ac run (125 MHz to 100 GHz, taper above 80 GHz) at the middle pad level, "
        "normalised by its own 125 MHz gain (within 2% of the DC slope); DC transfer from a sweep of the pad "
        "source; four slicers in "
        "precharge as load",
        f"dac: operating points at codes {', '.join(map(str, DAC_OP_CODES[:8]))} with each DAC's slicer as "
        f"load, the other codes by superposition of the bits; worst error at codes "
        f"{', '.join(map(str, DAC_OP_CODES[8:]))} {receiver['dac_check_error'] * 1e3:.3f} mV; "
        f"mismatch seed {LANE_SEED}",
        "slicer_offset: trip point on amp_out less the DAC output (slicer_threshold) from benches/frontend.py, "
        "the amplifier driving all four slicers with their DACs on the real clocks, interpolated between the "
        "thresholds; q is 1 when amp_out exceeds the trip point; slicer_delay: decision delay after the "
        "clock's mid-rail crossing from the same bench",
        f"delay_ck: codes {', '.join(map(str, DELAY_CODES))} simulated in one transient, the rest "
        "interpolated linearly",
        f"zq: zq_front with its comparator, slicer and trim_dac drawn with seed {ZQ_SEED}; zq_trim_dac (DAC "
        "output less its reference) by operating points, nulled, superposed from its bits; zq_pulldown_v and "
        "zq_pullup_v (comparator input less its reference, zq_pullup_v at 64 zn + zp) settled at every code in "
        "Gray-coded transients, the pull-up rows within 3 codes of the balanced pull-down code measured and the "
        "others from the divider of the legs' resistances; zq_offset from clocked staircases in place",
        "aggressor_skew: launch skew at the bench sources; the model sweeps its own worst skew",
    ]
    write_params(path, items, title, notes)
    read_params(path)
    for deck, spent in runner.cpu.items():
        print(f"cpu_{deck}_s = {spent:.1f}")
    print(f"char_cpu_s = {waves.cpu_seconds():.0f}")
    kept = keep(path, corner, digest, shared)
    say(f"characterise: kept for reuse as {kept}")
    if out:
        target = Path(out) if Path(out).is_absolute() else ll.ROOT / out
        shutil.copyfile(path, target)
        say(f"characterise: copied to {target}")
    return path


def main():
    parser = argparse.ArgumentParser(description="Block characterisation for the real-number model")
    parser.add_argument("--out", default=os.environ.get("CHARACTERISE_OUT"),
                        help="also copy the parameter file here (relative to the project root)")
    args = parser.parse_args()
    corner = ll.Corner()
    path = characterise(corner, out=args.out)
    say(f"characterise: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        say(f"characterise: FAILED: {failure}")
        say(f"characterise: {waves.cpu_seconds():.0f} CPU s at the stop")
        sys.exit(1)
