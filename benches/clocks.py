"""Clock divider and demux bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waves  # noqa: E402
from meas.mismatch import seed_number  # noqa: E402

PERIOD = 125e-12
EDGE = 12e-12
RESET_RELEASE = 0.5e-9
SLICER_CLK_FINS = 37        # gate load of about 4 fF, the heavier slicer clk pin
LOGIC_INPUT_FINS = 9        # gate load of about 1 fF
TCQ_CASES = (("ck", 15e-12), ("ck", 40e-12), ("ckb", 15e-12), ("ckb", 40e-12))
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

# flops of one demux: instance, data net, clock pin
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
        self.includes = [header, ROOT / "spice" / "clk_div.sp", ROOT / "spice" / "demux_1to4.sp"]

    def preamble(self, title):
        return [f"* {title}"] + [f'.include "{path}"' for path in self.includes]


REUSE = False


def run(corner, name, deck, vectors):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    data = corner.folder / f"{name}.txt"
    # reuse a finished run of the same deck, outside signoff only
    if REUSE and data.exists() and path.exists() and path.read_text() == deck:
        say(f"clocks: {corner.name} reusing {name}")
        return waves.read_wrdata(data, vectors)
    if data.exists():
        data.unlink()
    path.write_text(deck)
    say(f"clocks: {corner.name} ngspice {name}")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out,
                              stderr=subprocess.STDOUT)
    bad = [line for line in waves.log_errors(log.read_text(errors="replace"))
           if "Reference value" not in line]
    # retry a time-step failure once with Gear integration
    if any("timestep too small" in line.lower() for line in bad) and ".option method=gear" not in deck:
        say(f"clocks: {corner.name} {name} stopped on the time step, running it again with Gear integration")
        return run(corner, name, deck.replace(".control", ".option method=gear\n.control", 1), vectors)
    if done.returncode != 0 or bad:
        # a failed run may leave a partial waveform, which must never be reused
        if data.exists():
            data.unlink()
        raise RuntimeError(f"ngspice {name} failed (exit {done.returncode}): {' | '.join(bad[:3])}")
    return waves.read_wrdata(data, vectors)


def control(name, stop, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.4e} 0 2p uic", f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""]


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


def clock_source(corner):
    """Supplies, the strobe through a delay-line stand-in, reset and the divider with its slicer loads."""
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
             "Xdiv in rstn ck ckb ck4 ck4b ck2 ck2b vdd_div 0 clk_div"]
    for net in ("ck", "ckb", "ck4", "ck4b", "ck2", "ck2b"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wscale}}")
    lines.append("* two slicer clk pins on each phase, and the logic on ck2")
    for net in ("ck", "ckb"):
        for k in range(2):
            lines.append(f"Xslk_{net}{k} {net} vdd 0 bench_gate_load n={SLICER_CLK_FINS}")
    lines.append(f"Xlogic_ck2 ck2 vdd 0 bench_gate_load n={LOGIC_INPUT_FINS}")
    return lines


def pwl_line(name, node, points):
    body = " ".join(f"{t:.5e} {v:.5g}" for t, v in points)
    return f"V{name} {node} 0 pwl({body})"


def toggle_points(vdd, start_level, times):
    """PWL points of a net that starts at start_level and toggles at each time with EDGE ramps."""
    level = start_level
    points = [(0.0, level)]
    for t in times:
        new = vdd - level
        points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
        level = new
    return points


def demux_block(index, pattern_points):
    """One slicer stand-in (an inverter from a pattern source) and one demux with the logic load."""
    lines = [pwl_line(f"pat{index}", f"pat{index}_src", pattern_points),
             f"Rpat{index} pat{index}_src pat{index} 100",
             f"Xslicer{index} pat{index} d{index} vdd 0 bench_inv",
             f"Cw_d{index} d{index} 0 {{1f*wscale}}",
             f"Xdm{index} d{index} ck4 ck4b ck2 ck2b q{index}0 q{index}1 q{index}2 q{index}3 vdd_dmx 0 demux_1to4"]
    for j in range(4):
        lines += [f"Cw_q{index}{j} q{index}{j} 0 {{1f*wscale}}",
                  f"Xlogic{index}{j} q{index}{j} vdd 0 bench_gate_load n={LOGIC_INPUT_FINS}"]
    return lines


CLOCK_VECTORS = ["v(in)", "v(ck)", "v(ckb)", "v(ck4)", "v(ck4b)", "v(ck2)", "v(ck2b)", "i(vdiv)", "i(vdmx)"]


def calibration(corner):
    """Clock timing with the full load, and the slicer stand-in's delay."""
    vdd = corner.vdd
    stop = RESET_RELEASE + 1.6e-9
    lines = corner.preamble("clock calibration") + clock_source(corner)
    # stand-in inputs toggle every 250 ps, away from any clock edge that matters here
    times = np.arange(2 * PERIOD + 30e-12, stop - PERIOD, 2 * PERIOD)
    for index in range(len(TCQ_CASES)):
        lines += demux_block(index, toggle_points(vdd, vdd, times))
    vectors = CLOCK_VECTORS + ["v(d0)"]
    data = run(corner, "calibration", "\n".join(lines + control("calibration", stop, vectors)), vectors)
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
    ck2_r, ck2_f = edges("ck2", "rise"), edges("ck2", "fall")
    ck2b_r, ck2b_f = edges("ck2b", "rise"), edges("ck2b", "fall")
    for name, found in (("ck", ck_r), ("ck4", ck4_r), ("ck2", ck2_r)):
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
        "ck2_skew_ps": worst_abs(np.r_[pair_offsets(ck2_r, ck2b_f), pair_offsets(ck2_f, ck2b_r)]) * 1e12,
        "ck_to_ck4_ps": -np.median(pair_offsets(ck4_r, ck_r)) * 1e12,
        "ck_to_ck4b_ps": -np.median(pair_offsets(ck4b_r, ck_r)) * 1e12,
        "ck_to_ck2_ps": np.median(ck2_r - ck_r[np.searchsorted(ck_r, ck2_r) - 1]) * 1e12,
        "ck4_fall_to_ck2_ps": np.median(ck2_r - ck4_f[np.searchsorted(ck4_f, ck2_r) - 1]) * 1e12,
    }
    rising = {"ck": ck_r, "ckb": ckb_r, "ck4": ck4_r, "ck4b": ck4b_r, "ck2": ck2_r, "ck2b": ck2b_r}
    return figures, rising


def extend(edges, period, until):
    """Continue a periodic edge train from its last edge up to until."""
    edges = np.asarray(edges, dtype=float)
    more = edges[-1] + period * np.arange(1, int((until - edges[-1]) / period) + 1)
    return np.r_[edges, more]


def standin_delay(corner, data, times):
    """Delay of the slicer stand-in from its source's mid-edge to d, for d rising and d falling."""
    t, v = data["v(d0)"]
    rise = crossings(t, v, corner.vdd / 2, "rise")
    fall = crossings(t, v, corner.vdd / 2, "fall")
    # the source starts high, so d rises at even toggles and falls at odd ones
    d_rise = np.median(edge_after(rise, times[0::2]) - times[0::2])
    d_fall = np.median(edge_after(fall, times[1::2]) - times[1::2])
    return d_rise, d_fall


# flop setup and hold

# Every flop loads clk and clkb alike, so the 12 flops of four demuxes on the ck4 pair and
# the 24 on the ck2 pair are split evenly between the two pins here.
SWEEP_PINS = (("ck4", "ck4b", 6), ("ck4b", "ck4", 6), ("ck2", "ck2b", 12), ("ck2b", "ck2", 12))
SWEEP_SPAN = (-32e-12, 6e-12)
SWEEP_STEP = 2e-12


def characterisation(corner, rising, standin):
    """Sweep data against clock on the demux's own flop, with the clock pins at their real load.

    rising maps each clock pin to the times of its rising edges from the calibration run.
    """
    d_rise, d_fall = standin
    vdd = corner.vdd
    lines = corner.preamble("demux flop setup and hold") + clock_source(corner)
    plan = []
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
            lines += [pwl_line(f"dat_{name}", f"dat_{name}_src", toggle_points(vdd, vdd, used + sweep - delay)),
                      f"Rdat_{name} dat_{name}_src dat_{name} 100",
                      f"Xdrv_{name} dat_{name} d_{name} vdd 0 bench_inv",
                      f"Cw_d_{name} d_{name} 0 {{1f*wscale}}",
                      f"Xff_{name} d_{name} {clk} {clkb} q_{name} vdd_dmx 0 demux_1to4_dff",
                      f"Cw_q_{name} q_{name} 0 {{0.15f*wscale}}",
                      f"Xld_{name} q_{name} vdd 0 bench_gate_load n=2"]
            plan.append((name, clk, used))
    stop = max(p[2][-1] for p in plan) + 550e-12
    vectors = [f"v({n})" for n in ("ck4", "ck4b", "ck2", "ck2b")] + \
              [f"v(d_{p[0]})" for p in plan] + [f"v(q_{p[0]})" for p in plan]
    data = run(corner, "flops", "\n".join(lines + control("flops", stop, vectors)), vectors)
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
    within 10% of the clock-to-q delay seen far ahead of the edge; a row with
    the toggle after the edge passes when q stays within 10% of the supply.
    """
    for r in rows:
        old = r["expected"] if r["offset"] >= 0 else not r["expected"]
        if r["q_before"] != old:
            raise RuntimeError(f"q did not settle before the test edge at offset {r['offset'] * 1e12:.1f} ps")
    far = [r["moves"][0] for r in rows if r["offset"] <= -26e-12 and len(r["moves"]) == 1]
    if len(far) < 2:
        raise RuntimeError("too few clean captures to set the clock-to-q delay")
    nominal = float(np.median(far))
    passed = []
    for r in rows:
        if r["q_end"] != r["expected"]:
            passed.append(False)
        elif r["offset"] < 0:
            passed.append(len(r["moves"]) == 1 and r["moves"][0] <= 1.1 * nominal)
        else:
            passed.append(len(r["moves"]) == 0 and r["excursion"] < 0.1 * vdd)
    # each data edge has its own window; the flop's is the worse of the two
    setup, hold = -np.inf, -np.inf
    for direction in (True, False):
        pick = [k for k, r in enumerate(rows) if r["rising"] == direction]
        edge_setup, edge_hold = window_from_sweep([rows[k]["offset"] for k in pick], [passed[k] for k in pick])
        setup, hold = max(setup, edge_setup), max(hold, edge_hold)
    return dict(setup=setup, hold=hold, clock_to_q=nominal)


# full demux run

def pattern_bits(case):
    phase, tcq = case
    rng = np.random.default_rng(seed_number(f"demux_{phase}_tcq{round(tcq * 1e12)}"))
    return rng.integers(0, 2, PATTERN_BITS)


def system(corner, rising, standin, corrections=None, name="system"):
    """Four demuxes on one divider, fed by slicer stand-ins at both phases and both clock-to-q ends."""
    vdd = corner.vdd
    d_rise, d_fall = standin
    lines = corner.preamble("divider and four demuxes") + clock_source(corner)
    launches = {}
    for index, case in enumerate(TCQ_CASES):
        phase, tcq = case
        bits = pattern_bits(case)
        edges = extend(rising[phase], PERIOD, PATTERN_BITS * PERIOD + 2e-9)
        # bit k is launched at the phase's k-th rising edge from time zero on
        first = edges[0] - PERIOD * np.ceil(edges[0] / PERIOD)
        launch = first + PERIOD * np.arange(PATTERN_BITS) + tcq
        launches[index] = launch
        change = np.nonzero(np.diff(bits))[0] + 1
        # the stand-in inverts, so its source is the complement of d
        times = launch[change] - np.where(bits[change] == 1, d_rise, d_fall)
        if corrections:
            times = times - corrections[index]
        lines += demux_block(index, toggle_points(vdd, vdd * (1 - bits[0]), times))
    stop = launches[0][-1] + 1.0e-9
    vectors = CLOCK_VECTORS + [f"v(d{i})" for i in range(len(TCQ_CASES))] + \
        [f"v(q{i}{j})" for i in range(len(TCQ_CASES)) for j in range(4)] + \
        [f"v(xdm{i}.{net})" for i in range(len(TCQ_CASES)) for net in ("e1", "o1", "o2", "ef", "of")]
    data = run(corner, name, "\n".join(lines + control(name, stop, vectors)), vectors)
    return data, launches


def demux_net(index, net):
    return f"v(d{index})" if net == "d" else f"v(xdm{index}.{net})"


def judge_system(corner, data, launches, windows):
    """Bits, latency, output timing and every flop's slack for each demux."""
    half = corner.vdd / 2
    t, v = data["v(ck2)"]
    ck2 = crossings(t, v, half, "rise")
    start = RESET_RELEASE + FIRST_WORD_AFTER
    words_at = ck2[(ck2 > start) & (ck2 + 500e-12 < t[-1])]
    if len(words_at) < 16:
        raise RuntimeError(f"only {len(words_at)} ck2 words to compare")
    figures = {}
    misplaced = {}
    slicer_edge = {}
    report = []
    compared = 0
    errors = 0
    out_early, out_late = np.inf, -np.inf
    for index, case in enumerate(TCQ_CASES):
        tag = f"{case[0]}_tcq{round(case[1] * 1e12)}"
        bits = pattern_bits(case)
        launch = launches[index]

        # realised clock-to-q of the stand-in
        t_d, v_d = data[f"v(d{index})"]
        d_edges = crossings(t_d, v_d, half, "both")
        d_edges = d_edges[d_edges > 0.2e-9]
        realised = np.median(d_edges - launch[np.argmin(np.abs(launch[None, :] - d_edges[:, None]), axis=1)])
        figures[f"tcq_error_{tag}_ps"] = realised * 1e12
        misplaced[index] = realised

        # words at ck2 rise plus half a ck2 cycle
        samples = np.array([waves.sample(*data[f"v(q{index}{j})"], words_at + 250e-12) > half
                            for j in range(4)]).T.astype(int)
        offset, wrong = align_words(samples, bits, 24)
        last = offset + 4 * len(samples)
        compared += 4 * len(samples)
        errors += wrong
        first_bit = offset
        latency_q0 = (words_at[0] - launch[first_bit]) / 500e-12
        latency_q3 = (words_at[0] - launch[first_bit + 3]) / 500e-12
        slicer_edge[tag] = launch[first_bit] - case[1]
        figures[f"latency_q0_{tag}_ck2"] = latency_q0
        figures[f"latency_q3_{tag}_ck2"] = latency_q3
        say(f"clocks: {tag} bits {offset}..{last - 1} compared, {wrong} wrong, "
            f"q0 latency {latency_q0:.2f} ck2 cycles")

        # output change after ck2 rise
        for j in range(4):
            q_edges = crossings(*data[f"v(q{index}{j})"], half, "both")
            q_edges = q_edges[q_edges > start]
            delay = q_edges - ck2[np.searchsorted(ck2, q_edges) - 1]
            if delay.size:
                out_early = min(out_early, delay.min())
                out_late = max(out_late, delay.max())

        # slack at every flop
        for flop, net, pin in DEMUX_FLOPS:
            t_c, v_c = data[f"v({pin})"]
            clock = crossings(t_c, v_c, half, "rise")
            moves = crossings(*data[demux_net(index, net)], half, "both")
            window = windows[pin]
            setup, hold = slacks(clock, moves, window["setup"], window["hold"], start, words_at[-1], t[-1])
            report.append((tag, flop, pin, setup, hold))
    # slicer clock edge of the ckb demux's q0 less that of the ck demux's q0, in one ck2 word
    figures["ckb_q0_after_ck_q0_ps"] = (slicer_edge["ckb_tcq15"] - slicer_edge["ck_tcq15"]) * 1e12
    figures["bits_compared"] = compared
    figures["bit_errors"] = errors
    figures["q_after_ck2_min_ps"] = out_early * 1e12
    figures["q_after_ck2_max_ps"] = out_late * 1e12
    return figures, report, misplaced


def power(corner, data, t_from, t_to):
    result = {}
    for name, source in (("power_clk_div_uw", "i(vdiv)"), ("power_demux_each_uw", "i(vdmx)")):
        t, i = data[source]
        keep = (t >= t_from) & (t <= t_to)
        watts = -corner.vdd * np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0])
        result[name] = watts * 1e6 / (len(TCQ_CASES) if "demux" in name else 1)
    return result


def main():
    parser = argparse.ArgumentParser(description="clock divider and demux bench")
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    parser.add_argument("--clocks-only", action="store_true", help="stop after the clock calibration run")
    parser.add_argument("--reuse", action="store_true", help="reuse finished runs of unchanged decks")
    args = parser.parse_args()
    corner = Corner(args.corner)
    global REUSE
    REUSE = bool(args.reuse and args.corner)

    data, times = calibration(corner)
    figures, rising = clock_figures(corner, data, RESET_RELEASE + 0.4e-9)
    standin = standin_delay(corner, data, times)
    say(f"clocks: stand-in delay {standin[0] * 1e12:.1f} ps rising, {standin[1] * 1e12:.1f} ps falling")
    if args.clocks_only:
        for key, value in figures.items():
            print(f"{key} = {value:.3f}")
        return

    until = RESET_RELEASE + 5e-9
    periods = {"ck": PERIOD, "ckb": PERIOD, "ck4": 2 * PERIOD, "ck4b": 2 * PERIOD, "ck2": 4 * PERIOD, "ck2b": 4 * PERIOD}
    rising = {pin: extend(edges, periods[pin], until + PATTERN_BITS * PERIOD) for pin, edges in rising.items()}
    windows = characterisation(corner, rising, standin)
    for pin, window in windows.items():
        say(f"clocks: flop on {pin}: setup {window['setup'] * 1e12:.1f} ps, hold {window['hold'] * 1e12:.1f} ps, "
            f"clock to q {window['clock_to_q'] * 1e12:.1f} ps")
        figures[f"flop_setup_{pin}_ps"] = window["setup"] * 1e12
        figures[f"flop_hold_{pin}_ps"] = window["hold"] * 1e12

    data, launches = system(corner, rising, standin)
    found, report, misplaced = judge_system(corner, data, launches, windows)
    # The demux's switched input load moves d's edges near the ck4 edges, so place them once more.
    if max(abs(x) for x in misplaced.values()) > 1e-12:
        say("clocks: d edges off by " + ", ".join(f"{x * 1e12:+.1f}" for x in misplaced.values()) + " ps, placing again")
        data, launches = system(corner, rising, standin, misplaced, "system_placed")
        found, report, misplaced = judge_system(corner, data, launches, windows)
    figures.update(found)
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
    figures["setup_slack_ps"] = min(r[3] for r in report) * 1e12
    figures["hold_slack_ps"] = min(r[4] for r in report) * 1e12

    for key, value in figures.items():
        print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    main()
