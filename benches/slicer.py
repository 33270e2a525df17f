#!/usr/bin/env python3
"""Slicer and trim DAC bench"""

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

from meas.mismatch import draw, split_cells  # noqa: E402

SEEDS = [f"slicer_sample_{n:02d}" for n in range(8)]

PERIOD = 125e-12
CLOCK_EDGE = 12e-12
CLOCK_DELAY = 25e-12
CLOCK_OHM = 100
CODE_OHM = "1k"
BITS = 7
CODES = 2 ** BITS

# Amplifier output seen by inp: its output resistance and node capacitance
AMP_OHM = 700
AMP_CAP = "4f"

RESOLVE_MV = 5.0
RESOLVE_CYCLES = 8
RESIDUAL_STEPS = 5
SEARCH_CYCLES = 1
STEP = 1e-12

# The trip search resolves a fraction of a 3.3 mV step, so the tolerance is tighter than the
# header's. Direct Newton does not converge on these decks, so the operating point starts with
# gmin stepping; gear avoids a time-step collapse seen when every code pin switches at once.
OPTIONS = ".option reltol=1e-4 method=gear noopiter"

# A failed operating-point method is followed by the next one (gmin stepping, source stepping, then
# a transient), so only the final verdicts count; singular-matrix warnings come from those steps.
FAILURE = re.compile(r"error|timestep too small|aborted|no convergence|fatal", re.IGNORECASE)


def say(text):
    print(text, file=sys.stderr, flush=True)


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return [(code >> k) & 1 for k in range(BITS)]


def edge_times(cycles):
    return [CLOCK_DELAY + n * PERIOD for n in range(cycles)]


class Bench:
    def __init__(self, header, netlist, run_dir, vdd, keep_logs=False):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.run_dir = Path(run_dir).resolve()
        self.vdd = vdd
        self.keep_logs = keep_logs
        self.count = 0
        self.nodesets = None
        self.last_inn = None
        self.toggle_inn = None

        cells = split_cells(self.netlist.read_text())
        for name in ("slicer", "trim_dac"):
            if name not in cells:
                raise ValueError(f"{self.netlist} holds no subcircuit {name}")

        # draw every sample once
        drawn = []
        self.samples = []
        for seed in SEEDS:
            slicer, _ = draw(cells["slicer"], seed)
            dac, _ = draw(cells["trim_dac"], seed)
            drawn += [slicer, dac]
            self.samples.append((f"slicer_{seed}", f"trim_dac_{seed}"))
        self.cells = self.run_dir / "drawn_cells.sp"
        self.cells.write_text("* slicer and trim_dac with drawn threshold mismatch\n" + "".join(drawn))

    # one slicer with its own DAC, amplifier-like input and replica reference
    def instance(self, k, cells, code, inp):
        slicer, dac = cells
        lines = [f"* instance {k}"]
        # a diode-connected inverter like the amplifier's own replica stands in for vbias
        lines.append(f"Nrn{k} ref{k} ref{k} 0 0 nmos_lvt l=20n nfin=8")
        lines.append(f"Nrp{k} ref{k} ref{k} vdd vdd pmos_lvt l=20n nfin=10")
        lines.append(f"Cwref{k} ref{k} 0 {{1f*wscale}}")
        for bit, value in enumerate(code_bits(code)):
            lines.append(f"Vd{k}_{bit} dsrc{k}_{bit} 0 {self.vdd if value else 0}")
            lines.append(f"Rd{k}_{bit} dsrc{k}_{bit} d{k}_{bit} {CODE_OHM}")
        pins = " ".join(f"d{k}_{bit}" for bit in range(BITS))
        lines.append(f"Xdac{k} {pins} ref{k} inn{k} vdd 0 {dac}")
        lines.append(f"Cwinn{k} inn{k} 0 {{1f*wscale}}")
        lines.append(f"Vin{k} insrc{k} 0 {inp}")
        lines.append(f"Rin{k} insrc{k} inp{k} {AMP_OHM}")
        lines.append(f"Cin{k} inp{k} 0 {AMP_CAP}")
        lines.append(f"Cwinp{k} inp{k} 0 {{1f*wscale}}")
        lines.append(f"Rclk{k} clksrc clk{k} {CLOCK_OHM}")
        lines.append(f"Cwclk{k} clk{k} 0 {{1f*wscale}}")
        lines.append(f"Xsl{k} inp{k} inn{k} clk{k} q{k} qb{k} vdd 0 {slicer}")
        lines.append(f"Cwq{k} q{k} 0 {{1f*wscale}}")
        lines.append(f"Cwqb{k} qb{k} 0 {{1f*wscale}}")
        # demux input stand-in
        lines.append(f"Nlqp{k} ql{k} q{k} vdd vdd pmos_lvt l=20n nfin=2")
        lines.append(f"Nlqn{k} ql{k} q{k} 0 0 nmos_lvt l=20n nfin=2")
        return lines

    def simulate(self, title, body, stop, vectors):
        """Run one deck and return its columns, time first; stop None runs the operating point."""
        self.count += 1
        stem = f"{self.count:03d}_{title}"
        deck = self.run_dir / f"{stem}.sp"
        data = self.run_dir / f"{stem}.dat"
        high = self.vdd
        pulse = (f"PULSE(0 {high} {CLOCK_DELAY - CLOCK_EDGE / 2:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
                 f"{PERIOD / 2 - CLOCK_EDGE:.4g} {PERIOD:.4g})")
        text = [f"* slicer bench {title}", f".include {self.header}", f".include {self.netlist}",
                f".include {self.cells}", OPTIONS, f"Vdd vdd 0 {high}", f"Vclk clksrc 0 {pulse}"]
        if self.nodesets is not None:
            text.append(f".include {self.nodesets}")
        text += body
        if stop is None:
            text += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
        else:
            text += [f".tran {STEP:.4g} {stop:.4g}", ".control", "set num_threads=1", "run",
                     "set wr_singlescale", f"wrdata {data} {' '.join(vectors)}", ".endc", ".end"]
        deck.write_text("\n".join(text) + "\n")
        if data.exists():
            data.unlink()
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=self.run_dir)
        log = run.stdout + run.stderr
        (self.run_dir / f"{stem}.log").write_text(log)
        bad = [line for line in log.splitlines() if FAILURE.search(line)]
        if run.returncode != 0 or bad:
            raise RuntimeError(f"{deck.name} failed: {bad[:3] or run.returncode}")
        if stop is None:
            values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE))
            missing = [v for v in vectors if v not in values]
            if missing:
                raise RuntimeError(f"{deck.name}: no operating point for {missing[:3]}")
            values = {name: float(value) for name, value in values.items()}
            if not all(math.isfinite(values[v]) for v in vectors):
                raise RuntimeError(f"{deck.name}: the operating point holds values that are not numbers")
            return values
        if not data.exists():
            raise RuntimeError(f"{deck.name} wrote no data")
        values = np.loadtxt(data, ndmin=2)
        if not np.all(np.isfinite(values)):
            raise RuntimeError(f"{data.name} holds values that are not numbers")
        if values.shape[1] != len(vectors) + 1 or values.shape[0] < 10:
            raise RuntimeError(f"{data.name}: expected {len(vectors) + 1} columns, got {values.shape}")
        if not self.keep_logs:
            data.unlink()
        return values

    def decide(self, codes, inputs, title):
        """Decision of every instance on the last clock edge of a short run.

        inn of every instance at the operating point, before the clock starts, is kept in last_inn.
        """
        n = len(self.samples)
        body = []
        for k, cells in enumerate(self.samples):
            body += self.instance(k, cells, codes[k], f"{inputs[k]:.6f}")
        last = edge_times(SEARCH_CYCLES)[-1]
        read = last + PERIOD / 2 - 5e-12
        vectors = [f"v(q{k})" for k in range(n)] + [f"v(inn{k})" for k in range(n)]
        values = self.simulate(title, body, read + 5e-12, vectors)
        row = np.argmin(abs(values[:, 0] - read))
        ones = [bool(values[row, k + 1] > self.vdd / 2) for k in range(n)]
        self.last_inn = values[0, n + 1:2 * n + 1].copy()
        return ones

    def static(self, codes):
        """DAC output and reference of every instance at its code, by operating point."""
        body = []
        for k, cells in enumerate(self.samples):
            body += self.instance(k, cells, codes[k], f"{self.vdd / 2:.6f}")
        names = [f"inn{k}" for k in range(len(self.samples))] + [f"ref{k}" for k in range(len(self.samples))]
        values = self.simulate("static", body, None, names)
        if self.nodesets is None:
            self.write_nodesets(values)
        n = len(self.samples)
        return (np.array([values[f"inn{k}"] for k in range(n)]),
                np.array([values[f"ref{k}"] for k in range(n)]))

    def write_nodesets(self, values):
        """Start later operating points from this one; bit nets and sources are left out."""
        skip = re.compile(r"(#|^n\.|^d\d|^dsrc|^insrc|^clk|^vdd$|^xdac\d+\.[bc]\d$|#branch)")
        lines = [f".nodeset v({name})={value:.6g}" for name, value in values.items() if not skip.search(name)]
        self.nodesets = self.run_dir / "nodesets.sp"
        self.nodesets.write_text("* operating point of the first static deck\n" + "\n".join(lines) + "\n")

    def search(self, level):
        """Binary search over the code for the toggle, then one code either side.

        The zero trim of the read-training logic will do this search; that logic does not exist
        yet, so this search stands in for it. Every instance holds inp at level. The result per
        instance is the lowest code at which the slicer decides 0 (its threshold has passed the
        input), the code at which a sweep upward toggles.
        """
        n = len(self.samples)
        low = [0] * n
        high = [CODES] * n
        for step in range(BITS):
            middle = [(a + b) // 2 for a, b in zip(low, high)]
            ones = self.decide(middle, level, f"search{step}")
            for k in range(n):
                if ones[k]:
                    low[k] = middle[k] + 1
                else:
                    high[k] = middle[k]
            say(f"  search step {step}: codes {middle}")
        toggle = low

        # check one code below and the code itself; move one code at a time, twice at most
        for attempt in range(3):
            below = self.decide([max(c - 1, 0) for c in toggle], level, f"below{attempt}")
            at = self.decide([min(c, CODES - 1) for c in toggle], level, f"at{attempt}")
            moved = False
            for k in range(n):
                if 0 < toggle[k] < CODES and at[k]:
                    toggle[k] += 1
                    moved = True
                elif 0 < toggle[k] < CODES and not below[k]:
                    toggle[k] -= 1
                    moved = True
            if not moved:
                self.toggle_inn = self.last_inn.copy()
                break
            say(f"  toggle moved to {toggle}")
        else:
            raise RuntimeError("the toggle code did not settle within two moves")
        return [min(c, CODES - 1) for c in toggle]

    def trip(self, codes, low, high):
        """Input level at which each slicer toggles with its DAC held at its code, by bisection."""
        n = len(self.samples)
        low = list(low)
        high = list(high)

        # check that the window holds every trip point before bisecting inside it
        at_low = self.decide(codes, low, "trip_low")
        at_high = self.decide(codes, high, "trip_high")
        for k in range(n):
            if at_low[k] or not at_high[k]:
                raise RuntimeError(f"instance {k}: the trip point lies outside {low[k]:.5f}..{high[k]:.5f} V")

        for step in range(RESIDUAL_STEPS):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            ones = self.decide(codes, middle, f"trip{step}")
            for k in range(n):
                if ones[k]:
                    high[k] = middle[k]
                else:
                    low[k] = middle[k]
        return [(a + b) / 2 for a, b in zip(low, high)], [b - a for a, b in zip(low, high)]

    def resolve(self, codes, trips):
        """Clock to q with inp alternating 5 mV either side of each trip point, and inn kickback."""
        n = len(self.samples)
        edges = edge_times(RESOLVE_CYCLES)
        body = []
        for k, cells in enumerate(self.samples):
            # change the input in the middle of the precharge phase, 10 ps ramps
            points = []
            for m, edge in enumerate(edges):
                sign = 1 if m % 2 == 0 else -1
                level = trips[k] + sign * RESOLVE_MV * 1e-3
                start = edge - PERIOD / 2 + 15e-12 if m else 0
                points += [f"{start:.4g} {trips[k] - sign * RESOLVE_MV * 1e-3:.6f}",
                           f"{start + 10e-12:.4g} {level:.6f}"]
            body += self.instance(k, cells, codes[k], "PWL(" + " ".join(points) + ")")
        vectors = ["v(clk0)"] + [f"v(q{k})" for k in range(n)] + [f"v(inn{k})" for k in range(n)]
        stop = edges[-1] + PERIOD / 2 + 20e-12
        values = self.simulate("resolve", body, stop, vectors)
        t = values[:, 0]
        clock = values[:, 1]
        half = self.vdd / 2

        worst = 0.0
        for k in range(n):
            q = values[:, 2 + k]
            for m, edge in enumerate(edges[1:], start=1):
                window = (t > edge - PERIOD / 4) & (t < edge + PERIOD / 2)
                t_clock = crossing(t[window], clock[window], half, rising=True)
                t_q = crossing(t[window], q[window], half, rising=(m % 2 == 0))
                if t_clock is None or t_q is None:
                    raise RuntimeError(f"instance {k}: q did not follow a {RESOLVE_MV} mV input at edge {m}")
                worst = max(worst, t_q - t_clock)

        # kickback: inn against its value at the operating point, after the first edge
        kick = 0.0
        for k in range(n):
            inn = values[:, 2 + n + k]
            after = t > edges[0]
            kick = max(kick, float(np.max(abs(inn[after] - inn[0]))))
        return worst, kick


def summarise(residual, raw, lsb, reach, resolve_time, kick):
    """Bench figures in mV and ps from per-sample values in volts and seconds.

    The offset after trim is the largest magnitude of either sign, the DAC step the largest and its
    reach the smallest over the sample; the raw offset sigma is the sample standard deviation.
    """
    arrays = [np.asarray(x, dtype=float) for x in (residual, raw, lsb, reach)]
    if any(a.ndim != 1 or len(a) < 2 or not np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("every per-sample figure needs two or more finite values")
    if not all(isinstance(x, float) and math.isfinite(x) and x > 0 for x in (resolve_time, kick)):
        raise ValueError(f"clock to q and kickback must be positive numbers, got {resolve_time}, {kick}")
    residual, raw, lsb, reach = arrays
    return {
        "offset_trim_mv": float(np.max(np.abs(residual))) * 1e3,
        "raw_offset_sigma_mv": float(np.std(raw, ddof=1)) * 1e3,
        "resolve_ps": resolve_time * 1e12,
        "dac_lsb_mv": float(np.max(lsb)) * 1e3,
        "dac_range_mv": float(np.min(reach)) * 1e3,
        "kickback_mv": kick * 1e3,
    }


def crossing(t, v, level, rising):
    """First time v crosses level in the given direction, by linear interpolation."""
    above = v > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None
    i = index[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", action="store_true", help="keep the waveform data of every deck")
    args = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as missing:
        say(f"slicer bench: environment variable {missing} is not set")
        return 2
    run_dir.mkdir(parents=True, exist_ok=True)

    say(f"slicer bench at {corner}, vdd {vdd} V, {len(SEEDS)} mismatch draws")
    bench = Bench(header, netlist, run_dir, vdd, keep_logs=args.keep)
    n = len(SEEDS)

    # DAC ends; the reference the trim holds the input at comes with the first search step
    bottom, ref = bench.static([0] * n)
    top, _ = bench.static([CODES - 1] * n)
    level = [round(float(v), 5) for v in ref]
    lsb = (top - bottom) / (CODES - 1)
    reach = np.minimum(top - ref, ref - bottom)
    say(f"  reference {np.round(ref, 4)}; DAC lsb {np.round(lsb * 1e3, 3)} mV, reach {np.round(reach * 1e3, 1)} mV")

    # zero trim, then the input-referred trip point at the trimmed code
    codes = bench.search(level)
    inn = bench.toggle_inn
    say(f"  trimmed codes {codes}")
    window = [(v - 0.6e-3, v + float(step) + 0.6e-3) for v, step in zip(level, lsb)]
    trips, width = bench.trip(codes, [w[0] for w in window], [w[1] for w in window])
    residual = np.array(trips) - np.array(level)
    say(f"  residual after trim {np.round(residual * 1e3, 2)} mV (bisection width {max(width) * 1e3:.2f} mV)")

    # raw offset: trip point against the DAC output it was compared with
    raw = np.array(trips) - inn
    say(f"  raw offsets {np.round(raw * 1e3, 2)} mV")

    resolve_time, kick = bench.resolve(codes, trips)
    say(f"  clock to q {resolve_time * 1e12:.1f} ps, kickback {kick * 1e3:.2f} mV")

    figures = summarise(residual, raw, lsb, reach, resolve_time, kick)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
