"""Clock divider and demux bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lanelib  # noqa: E402
from meas import waves  # noqa: E402
from meas.mismatch import seed_number  # noqa: E402

PERIOD = 125e-12
EDGE = 12e-12
RESET_RELEASE = 0.5e-9
LOGIC_INPUT_FINS = 9        # gate load of about 1 fF
# two slicers on each phase, one at 5 mV for the slow decision, one at 200 mV (beyond any overdrive the amplifier gives) for the fast one
SLICER_CASES = (("ck", "5mv", 5e-3), ("ck", "fast", 200e-3), ("ckb", "5mv", 5e-3), ("ckb", "fast", 200e-3))
# slicer inputs change this long after a strobe source edge, clear of every corner's evaluation window
INPUT_CHANGE = {"ck": 20e-12, "ckb": 82.5e-12}
INPUT_EDGE = 10e-12
AMP_OHM = 700
AMP_CAP = "4f"
PATTERN_BITS = 84
FIRST_WORD_AFTER = 1.0e-9   # words launched earlier than this after reset release are not compared

# corners of the locked limits, for runs outside signoff
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss_hot": ("SS", 0.665, 110, 1.15),
    "ss_cold": ("SS", 0.665, -10, 1.15),
    "ff_cold": ("FF", 0.735, -10, 0.85),
    "ff_hot": ("FF", 0.735, 110, 0.85),
}

# the first rank of a ck slicer's demux runs on the quadrature divided clock
DEMUX_CLOCKS = {"ck": {"ck4": "ck4q", "ck4b": "ck4qb"}, "ckb": {"ck4": "ck4", "ck4b": "ck4b"}}

# flops of one demux: instance, data net, clock port
DEMUX_FLOPS = (
    ("e1", "d", "ck4"), ("o1", "d", "ck4b"), ("o2", "o1", "ck4"),
    ("ef", "e1", "ck2b"), ("of", "o2", "ck2b"),
    ("q0", "of", "ck2"), ("q1", "ef", "ck2"), ("q2", "o2", "ck2"), ("q3", "e1", "ck2"),
)


def say(text):
    print(text, file=sys.stderr, flush=True)


# waveform measurements

def crossings(t, v, level, edge):
    """Times where v crosses level, by linear interpolation; edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be one-dimensional, equal and at least 2 long")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds NaN or infinite values")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, got {edge!r}")
    s = v - level
    up = (s[:-1] < 0) & (s[1:] >= 0)
    down = (s[:-1] >= 0) & (s[1:] < 0)
    pick = {"rise": up, "fall": down, "both": up | down}[edge]
    k = np.nonzero(pick)[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def pair_offsets(first, second):
    """For every edge in first, the time to the nearest edge in second."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise ValueError("no edges to pair")
    k = np.clip(np.searchsorted(second, first), 1, len(second) - 1)
    left, right = second[k - 1], second[k]
    nearest = np.where(np.abs(first - left) <= np.abs(right - first), left, right)
    return nearest - first


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def edge_after(edges, times):
    """For each time, the first edge at or after it."""
    edges = np.asarray(edges, dtype=float)
    k = np.searchsorted(edges, times)
    if np.any(k >= len(edges)):
        raise ValueError("a time has no edge after it")
    return edges[k]


def window_from_sweep(offsets, passed):
    """Setup and hold times from a sweep of data-to-clock offsets and their pass flags.

    The failing offsets must form one window; the setup time is minus the
    latest passing offset before it, the hold time the earliest passing
    offset after it.
    """
    offsets = np.asarray(offsets, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if offsets.shape != passed.shape or offsets.size == 0:
        raise ValueError("offsets and pass flags must be equal and not empty")
    fails = offsets[~passed]
    if fails.size == 0:
        raise ValueError("the sweep never failed, so it does not bracket the sampling window")
    low, high = fails.min(), fails.max()
    inside = (offsets > low) & (offsets < high) & passed
    if inside.any():
        raise ValueError(f"passing offsets inside the failing window {low:.3g}..{high:.3g}")
    before = offsets[passed & (offsets < low)]
    after = offsets[passed & (offsets > high)]
    if before.size == 0 or after.size == 0:
        raise ValueError("the sweep does not pass on both sides of the sampling window")
    return -before.max(), after.min()


def slacks(clock_edges, data_edges, setup, hold, t_from, t_to, t_end):
    """Least setup and hold slack of one flop over its clock edges in [t_from, t_to].

    Setup slack is the time from the last data edge to the clock edge, less the
    setup time; hold slack the time from the clock edge to the next data edge,
    less the hold time. Where the data does not move before or after an edge,
    the distance to t_from or to t_end stands in for it.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    if not t_from <= t_to <= t_end:
        raise ValueError("need t_from <= t_to <= t_end")
    edges = clock_edges[(clock_edges >= t_from) & (clock_edges <= t_to)]
    if edges.size == 0:
        raise ValueError("no clock edge in the window")
    worst_setup = np.inf
    worst_hold = np.inf
    for edge in edges:
        before = data_edges[data_edges < edge]
        after = data_edges[data_edges >= edge]
        lead = edge - (before[-1] if before.size else t_from)
        lag = (after[0] if after.size else t_end) - edge
        worst_setup = min(worst_setup, lead - setup)
        worst_hold = min(worst_hold, lag - hold)
    return worst_setup, worst_hold


def align_words(words, bits, max_offset):
    """Bit offset at which every word matches the sent bits, q0 first.

    words is a (n, 4) array of sampled q0..q3. Returns (offset, errors) for the
    offset with fewest errors; word w, output j holds bit offset + 4 w + j.
    """
    words = np.asarray(words, dtype=int)
    bits = np.asarray(bits, dtype=int)
    if words.ndim != 2 or words.shape[1] != 4 or len(words) == 0:
        raise ValueError("words must be an (n, 4) array")
    best = None
    for offset in range(-max_offset, max_offset + 1):
        index = offset + 4 * np.arange(len(words))[:, None] + np.arange(4)[None, :]
        if index.min() < 0 or index.max() >= len(bits):
            continue
        errors = int(np.sum(words != bits[index]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise ValueError("no offset keeps every word inside the sent bits")
    return best


# corner and runs

class Corner:
    def __init__(self, name=None):
        if name is None:
            missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                       if not os.environ.get(key)]
            if missing:
                raise SystemExit(f"clocks: {', '.join(missing)} not set; run through signoff or give --corner")
            self.name = os.environ.get("SIGNOFF_CORNER", "")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.includes = [Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                             Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
            return
        if name not in CORNERS:
            raise SystemExit(f"clocks: unknown corner {name}")
        process, vdd, temp, scale = CORNERS[name]
        self.name = name
        self.vdd = vdd
        self.folder = ROOT / "build" / "clocks" / name
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.folder / "header.sp"
        header.write_text(f".include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n.temp {temp}\n"
                          f".param vdd={vdd} rscale={scale} cscale={scale} wscale=1\n.option reltol=1e-3\n")
        init = ROOT / "build" / "clocks" / "init"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init)
        self.includes = [header] + [ROOT / "spice" / f"{cell}.sp" for cell in ("clk_div", "demux_1to4", "slicer")]

    def preamble(self, title):
        return [f"* {title}"] + [f'.include "{path}"' for path in self.includes]


def run(corner, name, deck, vectors):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    data = corner.folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    path.write_text(deck)
    say(f"clocks: {corner.name} ngspice {name}")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out,
                              stderr=subprocess.STDOUT)
    bad = [line for line in waves.log_errors(log.read_text(errors="replace"))
           if "Reference value" not in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(lanelib.deck_failure(name, corner.name, deck, done.returncode, bad))
    return waves.read_wrdata(data, vectors)


def control(corner, name, stop, vectors):
    step = lanelib.max_step(corner.name)
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.4e} 0 {step:.3e} uic", f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""]


# bench circuits

STANDINS = """
.subckt bench_inv a y vdd vss n=2
Nn y a vss vss nmos_rvt l=20n nfin={n}
Np y a vdd vdd pmos_rvt l=20n nfin={n}
.ends
.subckt bench_gate_load a vdd vss n=9
Nn x a vss vss nmos_rvt l=20n nfin={n}
Np x a vdd vdd pmos_rvt l=20n nfin={n}
.ends
"""


def input_times(phase, count):
    """Times at which a slicer's input takes bit m: the strobe source's m-th rising edge plus INPUT_CHANGE."""
    return PERIOD * (np.arange(count) + 1) + INPUT_CHANGE[phase]


def alternating(count):
    return np.arange(count) % 2


def step_points(bits, amplitude, times):
    """PWL points of +amplitude for a 1 and -amplitude for a 0, bit m from times[m], with INPUT_EDGE ramps."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) == 0 or len(bits) != len(times):
        raise ValueError("need one time for every bit")
    level = amplitude if bits[0] else -amplitude
    points = [(0.0, level)]
    for bit, t in zip(bits[1:], times[1:]):
        new = amplitude if bit else -amplitude
        if new != level:
            points += [(t - INPUT_EDGE / 2, level), (t + INPUT_EDGE / 2, new)]
            level = new
    return points


def pwl_line(name, node, points, reference="0"):
    body = " ".join(f"{t:.5e} {v:.5g}" for t, v in points)
    return f"V{name} {node} {reference} pwl({body})"


def clock_source(corner, patterns):
    """Supplies, the strobe, reset, the divider and its four slicers, which take patterns[k] from time zero."""
    lines = [STANDINS,
             "* supplies ramp up from zero",
             "Vbench vdd 0 pwl(0 0 20p {vdd})",
             "Vdiv vdd_div 0 pwl(0 0 20p {vdd})",
             "Vdmx vdd_dmx 0 pwl(0 0 20p {vdd})",
             "",
             "* strobe through the last stages of a delay line",
             f"Vstrobe strobe_src 0 pulse(0 {{vdd}} {PERIOD - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
             "Rstrobe strobe_src strobe 200",
             "Xsb1 strobe strobe_b vdd 0 bench_inv",
             "Xsb2 strobe_b in vdd 0 bench_inv n=4",
             "Cw_in in 0 {1f*wscale}",
             "",
             "* reset released once the strobe runs",
             f"Vrst rstn_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})",
             "Rrst rstn_src rstn 1k",
             "",
             "Xdiv in rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd_div 0 clk_div"]
    for net in ("ck", "ckb", "ck4", "ck4b", "ck4q", "ck4qb", "ck2", "ck2b"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wscale}}")
    lines.append(f"Xlogic_ck2 ck2 vdd 0 bench_gate_load n={LOGIC_INPUT_FINS}")

    # Both slicer inputs are driven alike, so that kickback leaves no offset and the input is counted from the
    # trip point. In the slice the DAC's hold capacitor keeps its kickback, and training cancels that offset.
    lines += ["", "* slicer inputs step around a replica of the amplifier's trip point",
              "Nrefn ref ref 0 0 nmos_lvt l=20n nfin=8",
              "Nrefp ref ref vdd vdd pmos_lvt l=20n nfin=10",
              "Cw_ref ref 0 {1f*wscale}"]
    for index, (phase, kind, amplitude) in enumerate(SLICER_CASES):
        bits = patterns[index]
        lines += [f"* slicer {index}: {phase}, {kind}",
                  f"Ebase{index} base{index} 0 ref 0 1",
                  pwl_line(f"in{index}", f"insrc{index}", step_points(bits, amplitude, input_times(phase, len(bits))),
                           f"base{index}"),
                  f"Rin{index} insrc{index} inp{index} {AMP_OHM}",
                  f"Cin{index} inp{index} 0 {AMP_CAP}",
                  f"Rinn{index} ref inn{index} {AMP_OHM}",
                  f"Cinn{index} inn{index} 0 {AMP_CAP}",
                  f"Xsl{index} inp{index} inn{index} {phase} d{index} db{index} vdd 0 slicer"]
        for net in (f"inp{index}", f"inn{index}", f"d{index}", f"db{index}"):
            lines.append(f"Cw_{net} {net} 0 {{1f*wscale}}")
    return lines


def toggle_points(vdd, start_level, times):
    """PWL points of a net that starts at start_level and toggles at each time with EDGE ramps."""
    level = start_level
    points = [(0.0, level)]
    for t in times:
        new = vdd - level
        points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
        level = new
    return points


def demux_block(index):
    """The demux of one slicer, its first rank on the divided clock of the slicer's phase, with the logic load."""
    clocks = DEMUX_CLOCKS[SLICER_CASES[index][0]]
    lines = [f"Xdm{index} d{index} {clocks['ck4']} {clocks['ck4b']} ck2 ck2b q{index}0 q{index}1 q{index}2 q{index}3 "
             f"vdd_dmx 0 demux_1to4"]
    for j in range(4):
        lines += [f"Cw_q{index}{j} q{index}{j} 0 {{1f*wscale}}",
                  f"Xlogic{index}{j} q{index}{j} vdd 0 bench_gate_load n={LOGIC_INPUT_FINS}"]
    return lines


CLOCK_VECTORS = ["v(in)", "v(ck)", "v(ckb)", "v(ck4)", "v(ck4b)", "v(ck4q)", "v(ck4qb)", "v(ck2)", "v(ck2b)",
                 "i(vdiv)", "i(vdmx)"]


def calibration(corner):
    """Clock timing with the full load, and the delay of the inverter that feeds the flop sweeps."""
    vdd = corner.vdd
    stop = RESET_RELEASE + 1.6e-9
    count = int(stop / PERIOD) + 2
    lines = corner.preamble("clock calibration") + clock_source(corner, [alternating(count)] * len(SLICER_CASES))
    for index in range(len(SLICER_CASES)):
        lines += demux_block(index)

    # the stand-in drives an open flop input, as in the sweeps; it toggles every 250 ps
    times = np.arange(2 * PERIOD + 30e-12, stop - PERIOD, 2 * PERIOD)
    lines += ["* stand-in of the flop sweeps",
              pwl_line("cal", "cal_src", toggle_points(vdd, vdd, times)),
              "Rcal cal_src cal 100",
              "Xcal_drv cal d_cal vdd 0 bench_inv",
              "Cw_d_cal d_cal 0 {1f*wscale}",
              "Xcal_ff d_cal 0 vdd q_cal vdd 0 demux_1to4_dff",
              "Cw_q_cal q_cal 0 {0.15f*wscale}"]
    vectors = CLOCK_VECTORS + ["v(d_cal)"]
    data = run(corner, "calibration", "\n".join(lines + control(corner, "calibration", stop, vectors)), vectors)
    return data, times


def clock_figures(corner, data, t_from):
    """Delays, skews and edges of the divider outputs after t_from."""
    half = corner.vdd / 2

    def edges(net, edge):
        t, v = data[f"v({net})"]
        found = crossings(t, v, half, edge)
        return found[found > t_from]

    ck_r, ck_f = edges("ck", "rise"), edges("ck", "fall")
    ckb_r, ckb_f = edges("ckb", "rise"), edges("ckb", "fall")
    in_r = edges("in", "rise")
    ck4_r, ck4_f = edges("ck4", "rise"), edges("ck4", "fall")
    ck4b_r, ck4b_f = edges("ck4b", "rise"), edges("ck4b", "fall")
    ck4q_r, ck4q_f = edges("ck4q", "rise"), edges("ck4q", "fall")
    ck4qb_r, ck4qb_f = edges("ck4qb", "rise"), edges("ck4qb", "fall")
    ck2_r, ck2_f = edges("ck2", "rise"), edges("ck2", "fall")
    ck2b_r, ck2b_f = edges("ck2b", "rise"), edges("ck2b", "fall")
    for name, found in (("ck", ck_r), ("ck4", ck4_r), ("ck4q", ck4q_r), ("ck2", ck2_r)):
        if len(found) < 2:
            raise RuntimeError(f"{name} does not toggle after reset release")

    t, v = data["v(ck)"]
    low, high = crossings(t, v, 0.2 * corner.vdd, "rise"), crossings(t, v, 0.8 * corner.vdd, "rise")
    low = low[low > t_from]
    rise_20_80 = np.median(edge_after(high, low) - low)

    ck_period = np.median(np.diff(ck_r))
    figures = {
        "in_to_ck_ps": np.median(edge_after(ck_r, in_r[in_r < ck_r[-1]]) - in_r[in_r < ck_r[-1]]) * 1e12,
        "ck_period_ps": ck_period * 1e12,
        "ck_period_spread_ps": np.ptp(np.diff(ck_r)) * 1e12,
        "ck_skew_ps": worst_abs(np.r_[pair_offsets(ck_r, ckb_f), pair_offsets(ck_f, ckb_r)]) * 1e12,
        "ck_high_ps": np.median(edge_after(ck_f, ck_r[ck_r < ck_f[-1]]) - ck_r[ck_r < ck_f[-1]]) * 1e12,
        "ck_rise_20_80_ps": rise_20_80 * 1e12,
        "ck4_skew_ps": worst_abs(np.r_[pair_offsets(ck4_r, ck4b_f), pair_offsets(ck4_f, ck4b_r)]) * 1e12,
        "ck4q_skew_ps": worst_abs(np.r_[pair_offsets(ck4q_r, ck4qb_f), pair_offsets(ck4q_f, ck4qb_r)]) * 1e12,
        "ck2_skew_ps": worst_abs(np.r_[pair_offsets(ck2_r, ck2b_f), pair_offsets(ck2_f, ck2b_r)]) * 1e12,
        "ck_to_ck4_ps": -np.median(pair_offsets(ck4_r, ck_r)) * 1e12,
        "ck_to_ck4b_ps": -np.median(pair_offsets(ck4b_r, ck_r)) * 1e12,
        "ckb_to_ck4q_ps": -np.median(pair_offsets(ck4q_r, ckb_r)) * 1e12,
        "ckb_to_ck4qb_ps": -np.median(pair_offsets(ck4qb_r, ckb_r)) * 1e12,
        "ck_to_ck2_ps": np.median(ck2_r - ck_r[np.searchsorted(ck_r, ck2_r) - 1]) * 1e12,
        "ck4_fall_to_ck2_ps": np.median(ck2_r - ck4_f[np.searchsorted(ck4_f, ck2_r) - 1]) * 1e12,
    }
    rising = {"ck": ck_r, "ckb": ckb_r, "ck4": ck4_r, "ck4b": ck4b_r, "ck4q": ck4q_r, "ck4qb": ck4qb_r,
              "ck2": ck2_r, "ck2b": ck2b_r}
    return figures, rising


def extend(edges, period, until):
    """Continue a periodic edge train from its last edge up to until."""
    edges = np.asarray(edges, dtype=float)
    more = edges[-1] + period * np.arange(1, int((until - edges[-1]) / period) + 1)
    return np.r_[edges, more]


def standin_delay(corner, data, times):
    """Delay of the flop sweeps' inverter from its source's mid-edge to its output, rising and falling."""
    t, v = data["v(d_cal)"]
    rise = crossings(t, v, corner.vdd / 2, "rise")
    fall = crossings(t, v, corner.vdd / 2, "fall")
    # the source starts high, so the output rises at even toggles and falls at odd ones
    d_rise = np.median(edge_after(rise, times[0::2]) - times[0::2])
    d_fall = np.median(edge_after(fall, times[1::2]) - times[1::2])
    return d_rise, d_fall


# flop setup and hold

# Every flop loads clk and clkb alike, so the 6 first-rank flops of two demuxes on each divided pair and
# the 24 on the ck2 pair are split evenly between the two pins here.
SWEEP_PINS = (("ck4", "ck4b", 3), ("ck4b", "ck4", 3), ("ck4q", "ck4qb", 3), ("ck4qb", "ck4q", 3),
              ("ck2", "ck2b", 12), ("ck2b", "ck2", 12))
SWEEP_SPAN = (-32e-12, 6e-12)
SWEEP_STEP = 2e-12


def characterisation(corner, rising, standin):
    """Sweep data against clock on the demux's own flop, with the clock pins at their real load.

    rising maps each clock pin to the times of its rising edges from the calibration run.
    """
    d_rise, d_fall = standin
    vdd = corner.vdd
    plan = []
    body = []
    grid = np.arange(SWEEP_SPAN[0], SWEEP_SPAN[1] + SWEEP_STEP / 2, SWEEP_STEP)
    for clk, clkb, count in SWEEP_PINS:
        for k in range(count):
            # each offset once with d rising and once falling, on every other edge so that
            # the edge between two tests captures a settled d
            sweep = np.repeat(grid[k::count], 2)
            edges = rising[clk][1::2]
            if len(edges) < len(sweep):
                raise RuntimeError(f"too few {clk} edges for the sweep")
            used = edges[:len(sweep)]
            name = f"{clk}_{k}"
            # the stand-in inverts: d rises on even toggles
            delay = np.where(np.arange(len(used)) % 2 == 0, d_rise, d_fall)
            body += [pwl_line(f"dat_{name}", f"dat_{name}_src", toggle_points(vdd, vdd, used + sweep - delay)),
                     f"Rdat_{name} dat_{name}_src dat_{name} 100",
                     f"Xdrv_{name} dat_{name} d_{name} vdd 0 bench_inv",
                     f"Cw_d_{name} d_{name} 0 {{1f*wscale}}",
                     f"Xff_{name} d_{name} {clk} {clkb} q_{name} vdd_dmx 0 demux_1to4_dff",
                     f"Cw_q_{name} q_{name} 0 {{0.15f*wscale}}",
                     f"Xld_{name} q_{name} vdd 0 bench_gate_load n=2"]
            plan.append((name, clk, used))
    stop = max(p[2][-1] for p in plan) + 550e-12
    count = int(stop / PERIOD) + 2
    lines = corner.preamble("demux flop setup and hold") + \
        clock_source(corner, [alternating(count)] * len(SLICER_CASES)) + body
    vectors = [f"v({n})" for n in ("ck4", "ck4b", "ck4q", "ck4qb", "ck2", "ck2b")] + \
              [f"v(d_{p[0]})" for p in plan] + [f"v(q_{p[0]})" for p in plan]
    data = run(corner, "flops", "\n".join(lines + control(corner, "flops", stop, vectors)), vectors)
    rows = {pin[0]: [] for pin in SWEEP_PINS}
    for name, clk, used in plan:
        rows[clk] += capture_rows(corner.vdd, data[f"v({clk})"], data[f"v(d_{name})"], data[f"v(q_{name})"], used)
    return {clk: judge_captures(corner.vdd, found) for clk, found in rows.items()}


def capture_rows(vdd, clock, data, out, nominal_edges):
    """One row per clock edge: data-to-clock offset, expected and captured levels, q's moves."""
    half = vdd / 2
    clock_edges = crossings(*clock, half, "rise")
    data_edges = crossings(*data, half, "both")
    t_q, v_q = out
    q_edges = crossings(t_q, v_q, half, "both")
    period = np.median(np.diff(clock_edges))
    rows = []
    for nominal in nominal_edges:
        edge = clock_edges[np.argmin(np.abs(clock_edges - nominal))]
        offset = data_edges[np.argmin(np.abs(data_edges - edge))] - edge
        before = waves.sample(*data, [edge - period / 2])[0] > half
        after = waves.sample(*data, [edge + period / 2])[0] > half
        q_before = waves.sample(t_q, v_q, [edge - 2e-12])[0] > half
        q_end = waves.sample(t_q, v_q, [edge + 0.8 * period])[0] > half
        moves = q_edges[(q_edges > edge - 2e-12) & (q_edges < edge + 0.8 * period)] - edge
        keep = (t_q > edge) & (t_q < edge + 0.8 * period)
        excursion = float(np.max(np.abs(v_q[keep] - (vdd if q_before else 0.0))))
        rows.append(dict(offset=offset, rising=after, expected=after if offset < 0 else before, q_before=q_before,
                         q_end=q_end, moves=moves, excursion=excursion))
    return rows


def judge_captures(vdd, rows):
    """Setup and hold time from capture rows.

    Before each test edge q holds d's level from before the toggle. A row with
    the toggle ahead of the edge passes when q moves once to the new level
    within 10% of the clock-to-q delay of the same data edge seen far ahead of
    the clock edge; a row with the toggle after the edge passes when q stays
    within 10% of the supply. Returns the worse window of the two data edges
    and the slower of their clock-to-q delays.
    """
    for r in rows:
        old = r["expected"] if r["offset"] >= 0 else not r["expected"]
        if r["q_before"] != old:
            raise RuntimeError(f"q did not settle before the test edge at offset {r['offset'] * 1e12:.1f} ps")

    # Judge each data edge against its own clock-to-q, because a falling d can leave the flop 10% later
    # than a rising one (ff_hot), which a shared reference counts as a push-out far from the clock edge.
    setup, hold, nominals = -np.inf, -np.inf, []
    for direction in (True, False):
        picked = [r for r in rows if r["rising"] == direction]
        far = [r["moves"][0] for r in picked if r["offset"] <= -26e-12 and len(r["moves"]) == 1]
        if len(far) < 2:
            raise RuntimeError(f"too few clean captures of {'rising' if direction else 'falling'} data "
                               "to set the clock-to-q delay")
        nominal = float(np.median(far))
        nominals.append(nominal)
        passed = []
        for r in picked:
            if r["q_end"] != r["expected"]:
                passed.append(False)
            elif r["offset"] < 0:
                passed.append(len(r["moves"]) == 1 and r["moves"][0] <= 1.1 * nominal)
            else:
                passed.append(len(r["moves"]) == 0 and r["excursion"] < 0.1 * vdd)
        edge_setup, edge_hold = window_from_sweep([r["offset"] for r in picked], passed)
        setup, hold = max(setup, edge_setup), max(hold, edge_hold)
    return dict(setup=setup, hold=hold, clock_to_q=max(nominals))


# full demux run

def pattern_bits(case):
    phase, kind, _ = case
    rng = np.random.default_rng(seed_number(f"demux_{phase}_{kind}"))
    return rng.integers(0, 2, PATTERN_BITS)


def system(corner):
    """The divider and its four slicers, each into its own demux, with pseudo-random inputs."""
    lines = corner.preamble("divider, slicers and four demuxes") + \
        clock_source(corner, [pattern_bits(case) for case in SLICER_CASES])
    for index in range(len(SLICER_CASES)):
        lines += demux_block(index)
    stop = input_times("ckb", PATTERN_BITS)[-1] + 0.4e-9
    vectors = CLOCK_VECTORS + [f"v(d{i})" for i in range(len(SLICER_CASES))] + \
        [f"v(q{i}{j})" for i in range(len(SLICER_CASES)) for j in range(4)] + \
        [f"v(xdm{i}.{net})" for i in range(len(SLICER_CASES)) for net in ("e1", "o1", "o2", "ef", "of")]
    return run(corner, "system", "\n".join(lines + control(corner, "system", stop, vectors)), vectors)


def demux_net(index, net):
    return f"v(d{index})" if net == "d" else f"v(xdm{index}.{net})"


def clock_to_q(clock_edges, times, d_edges, t_from):
    """Each slicer decision's launch edge, and the clock to q of every d edge after t_from.

    Bit m is on the input from times[m] and is taken by the first clock edge after it. The
    input must settle 20 ps ahead of that edge and hold until the decision has reached d.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    launch = edge_after(clock_edges, times)
    d_edges = np.asarray(d_edges, dtype=float)
    d_edges = d_edges[(d_edges > t_from) & (d_edges > clock_edges[0])]
    if d_edges.size == 0:
        raise RuntimeError("the slicer output never moves")
    delay = d_edges - clock_edges[np.searchsorted(clock_edges, d_edges) - 1]
    lead = launch - times
    if lead.min() < 20e-12:
        raise RuntimeError(f"a slicer input settles only {lead.min() * 1e12:.1f} ps before its clock edge")
    held = times[1:] - launch[:-1]
    if held.min() <= delay.max():
        raise RuntimeError(f"a slicer input moves {held.min() * 1e12:.1f} ps after its clock edge, "
                           f"before the decision ({delay.max() * 1e12:.1f} ps)")
    return launch, delay


def judge_system(corner, data, windows):
    """Bits, latency, clock to q and every flop's slack for each demux."""
    half = corner.vdd / 2
    t, v = data["v(ck2)"]
    ck2 = crossings(t, v, half, "rise")
    start = RESET_RELEASE + FIRST_WORD_AFTER
    # a word sampled before the last bit goes in holds sent bits only
    last = min(input_times(phase, PATTERN_BITS)[-1] for phase in ("ck", "ckb"))
    words_at = ck2[(ck2 > start) & (ck2 < last) & (ck2 + 250e-12 < t[-1])]
    if len(words_at) < 16:
        raise RuntimeError(f"only {len(words_at)} ck2 words to compare")
    figures = {}
    slicer_edge = {}
    report = []
    compared = 0
    errors = 0
    out_early, out_late = np.inf, -np.inf
    for index, case in enumerate(SLICER_CASES):
        phase, kind, _ = case
        tag = f"{phase}_{kind}"
        bits = pattern_bits(case)

        # clock to q of the slicer
        clock = crossings(*data[f"v({phase})"], half, "rise")
        d_edges = crossings(*data[f"v(d{index})"], half, "both")
        launch, delay = clock_to_q(clock, input_times(phase, PATTERN_BITS), d_edges, RESET_RELEASE)
        figures[f"tcq_{tag}_ps"] = (delay.max() if kind == "5mv" else delay.min()) * 1e12

        # words at ck2 rise plus half a ck2 cycle
        samples = np.array([waves.sample(*data[f"v(q{index}{j})"], words_at + 250e-12) > half
                            for j in range(4)]).T.astype(int)
        offset, wrong = align_words(samples, bits, 24)
        compared += 4 * len(samples)
        errors += wrong
        latency = (words_at[0] - launch[offset]) / 500e-12
        slicer_edge[tag] = launch[offset]
        figures[f"latency_q0_{tag}_ck2"] = latency
        say(f"clocks: {tag} bits {offset}..{offset + 4 * len(samples) - 1} compared, {wrong} wrong, "
            f"q0 latency {latency:.2f} ck2 cycles, clock to q {delay.min() * 1e12:.1f}..{delay.max() * 1e12:.1f} ps")

        # output change after ck2 rise
        for j in range(4):
            q_edges = crossings(*data[f"v(q{index}{j})"], half, "both")
            q_edges = q_edges[q_edges > start]
            after = q_edges - ck2[np.searchsorted(ck2, q_edges) - 1]
            if after.size:
                out_early = min(out_early, after.min())
                out_late = max(out_late, after.max())

        # slack at every flop
        for flop, net, port in DEMUX_FLOPS:
            pin = DEMUX_CLOCKS[phase].get(port, port)
            t_c, v_c = data[f"v({pin})"]
            edges = crossings(t_c, v_c, half, "rise")
            moves = crossings(*data[demux_net(index, net)], half, "both")
            window = windows[pin]
            setup, hold = slacks(edges, moves, window["setup"], window["hold"], start, words_at[-1], t[-1])
            report.append((tag, flop, pin, setup, hold))
    # slicer clock edge of the ckb demux's q0 less that of the ck demux's q0, in one ck2 word
    figures["ckb_q0_after_ck_q0_ps"] = (slicer_edge["ckb_5mv"] - slicer_edge["ck_5mv"]) * 1e12
    figures["bits_compared"] = compared
    figures["bit_errors"] = errors
    figures["q_after_ck2_min_ps"] = out_early * 1e12
    figures["q_after_ck2_max_ps"] = out_late * 1e12
    return figures, report


def phase_slacks(report):
    """Least setup and hold slack of each slicer phase over its demuxes and flops, in ps."""
    figures = {}
    for phase in ("ck", "ckb"):
        rows = [r for r in report if r[0].split("_")[0] == phase]
        if not rows:
            raise ValueError(f"no slack for the {phase} phase")
        figures[f"setup_slack_{phase}_ps"] = min(r[3] for r in rows) * 1e12
        figures[f"hold_slack_{phase}_ps"] = min(r[4] for r in rows) * 1e12
    return figures


def power(corner, data, t_from, t_to):
    result = {}
    for name, source in (("power_clk_div_uw", "i(vdiv)"), ("power_demux_each_uw", "i(vdmx)")):
        t, i = data[source]
        keep = (t >= t_from) & (t <= t_to)
        watts = -corner.vdd * np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0])
        result[name] = watts * 1e6 / (len(SLICER_CASES) if "demux" in name else 1)
    return result


def main():
    parser = argparse.ArgumentParser(description="clock divider and demux bench")
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    parser.add_argument("--clocks-only", action="store_true", help="stop after the clock calibration run")
    args = parser.parse_args()
    corner = Corner(args.corner)

    data, times = calibration(corner)
    figures, rising = clock_figures(corner, data, RESET_RELEASE + 0.4e-9)
    standin = standin_delay(corner, data, times)
    say(f"clocks: stand-in delay {standin[0] * 1e12:.1f} ps rising, {standin[1] * 1e12:.1f} ps falling")
    if args.clocks_only:
        figures["cpu_s"] = waves.cpu_seconds()
        for key, value in figures.items():
            print(f"{key} = {value:.3f}")
        return

    until = RESET_RELEASE + 12e-9
    periods = {"ck": PERIOD, "ckb": PERIOD, "ck4": 2 * PERIOD, "ck4b": 2 * PERIOD, "ck4q": 2 * PERIOD,
               "ck4qb": 2 * PERIOD, "ck2": 4 * PERIOD, "ck2b": 4 * PERIOD}
    rising = {pin: extend(edges, periods[pin], until) for pin, edges in rising.items()}
    windows = characterisation(corner, rising, standin)
    for pin, window in windows.items():
        say(f"clocks: flop on {pin}: setup {window['setup'] * 1e12:.1f} ps, hold {window['hold'] * 1e12:.1f} ps, "
            f"clock to q {window['clock_to_q'] * 1e12:.1f} ps")
        figures[f"flop_setup_{pin}_ps"] = window["setup"] * 1e12
        figures[f"flop_hold_{pin}_ps"] = window["hold"] * 1e12

    data = system(corner)
    found, report = judge_system(corner, data, windows)
    figures.update(found)
    figures["tcq_5mv_ps"] = max(found["tcq_ck_5mv_ps"], found["tcq_ckb_5mv_ps"])
    t = data["v(ck2)"][0]
    figures.update(power(corner, data, RESET_RELEASE + FIRST_WORD_AFTER, t[-1]))

    table = corner.folder / "slack.txt"
    with open(table, "w") as out:
        out.write("case flop clock setup_slack_ps hold_slack_ps\n")
        for tag, flop, pin, setup, hold in report:
            out.write(f"{tag} {flop} {pin} {setup * 1e12:.1f} {hold * 1e12:.1f}\n")
    for tag in sorted({r[0] for r in report}):
        rows = [r for r in report if r[0] == tag]
        figures[f"setup_slack_{tag}_ps"] = min(r[3] for r in rows) * 1e12
        figures[f"hold_slack_{tag}_ps"] = min(r[4] for r in rows) * 1e12
    figures.update(phase_slacks(report))
    figures["cpu_s"] = waves.cpu_seconds()

    for key, value in figures.items():
        print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    main()
