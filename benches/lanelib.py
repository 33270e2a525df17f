"""Lane decks and runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waves  # noqa: E402

UI = 62.5e-12
STROBE_PERIOD = 2 * UI
DATA_EDGE = 12e-12
AGGRESSOR_EDGE = 25e-12
STROBE_EDGE = 20e-12
SUPPLY_RAMP = 100e-12
SLICERS = ["ue", "le", "uo", "lo"]

# Maximum time step of every clocked deck: a third of the corner's fastest clock edge, at most 2 ps.
# BSIM-CMG runs through OSDI without voltage limiting, so a longer step across a clock edge can send
# Newton's iterates away, and ngspice then stops on the time step. The edges are the fastest 10-90%
# edges of ckb at the slicers' clock pins (falling), from short lane decks of the schematic at a
# 0.5 ps step; ck is about 0.2 ps slower, the divided clocks at least 2.9 ps slower, and the clock bench's
# ckb agrees within 0.02 ps.
FASTEST_CLOCK_EDGE = {"tt": 5.3e-12, "ss_hot": 7.3e-12, "ss_cold": 6.2e-12, "ff_cold": 4.3e-12, "ff_hot": 5.1e-12}
STEP_CAP = 2e-12


def say(text):
    print(text, file=sys.stderr, flush=True)


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set; run through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT / "spice" / "tx_slice.sp"}"',
            f'.include "{ROOT / "spice" / "rx_slice.sp"}"',
            "* 1 Gohm from every node to ground keeps nodes isolated by off devices defined",
            ".option rshunt=1e9",
            ""])


def max_step(corner_name):
    """Maximum time step of a clocked deck at the corner, in seconds."""
    if corner_name not in FASTEST_CLOCK_EDGE:
        raise RuntimeError(f"no fastest clock edge is known at corner {corner_name!r}, so no maximum step")
    return min(STEP_CAP, FASTEST_CLOCK_EDGE[corner_name] / 3)


def run(corner, name, deck):
    """Run one deck in the corner's folder; fail on any ngspice error.

    A deck that stops on the time step fails with its corner and maximum step, and is not run again.
    """
    return run_together(corner, {name: deck})[name]


def run_together(corner, decks):
    """Run decks side by side, one ngspice process of one thread each; fail if any of them fails.

    Returns each deck's log. Every deck runs to its end before a failure is raised.
    """
    started = []
    for name, deck in decks.items():
        path = corner.folder / f"{name}.sp"
        path.write_text(deck)
        say(f"lane: ngspice {name}")
        # stderr apart, so that notes never split an echoed line
        out = open(corner.folder / f"{name}.log", "w")
        err = open(corner.folder / f"{name}.err", "w")
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out, stderr=err)
        started.append((name, deck, process, out, err))

    logs, failures = {}, []
    for name, deck, process, out, err in started:
        code = process.wait()
        out.close()
        err.close()
        text = (corner.folder / f"{name}.log").read_text(errors="replace")
        bad = waves.log_errors(text + "\n" + (corner.folder / f"{name}.err").read_text(errors="replace"))
        if code != 0 or bad:
            failures.append(deck_failure(name, corner.name, deck, code, bad))
        logs[name] = text
    if failures:
        raise RuntimeError("; ".join(failures))
    return logs


def deck_failure(name, corner_name, deck, code, bad):
    """The error of a failed deck; a stop on the time step names the corner and the deck's maximum step."""
    stopped = [line.strip() for line in bad if "timestep too small" in line.lower()]
    if not stopped:
        return f"ngspice {name} failed (exit {code}): {' | '.join(bad[:3])}"
    step = deck_step(deck)
    limit = f"a maximum step of {step * 1e12:.3g} ps" if step else "no maximum step"
    return f"ngspice {name} stopped on the time step at {corner_name or 'an unnamed corner'} with {limit}: {stopped[0]}"


def deck_step(deck):
    """Maximum step in seconds of the deck's first transient, or None when it sets none."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.search(r"^[ \t]*\.?tran[ \t]+(\S+[ \t]+){3}(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if not found:
        return None
    text = found.group(2).lower()
    number = re.match(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", text)
    if not number or text == "uic":
        return None
    return float(number.group(0)) * scale.get(text[number.end():number.end() + 1], 1.0)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def gray(value):
    return value ^ (value >> 1)


def ramp(vdd):
    return f"pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})"


def supply(name, node, vdd):
    """A supply that ramps from zero, so that reset and not the operating point sets every latch."""
    return f"V{name} {node} 0 {ramp(vdd)}"


def static_pins(prefix, nets_levels, vdd, ramped=False):
    """Static code pins, each through 1 kohm; in a transient from zero high pins ramp with the supply."""
    high = ramp(vdd) if ramped else vdd
    lines = []
    for net, level in nets_levels:
        lines.append(f"V{prefix}_{net} {net}_src 0 {high if level else 0}")
        lines.append(f"R{prefix}_{net} {net}_src {net} 1k")
    return lines


def control(name, stop, vectors, step, alters=()):
    """Transient from zero with uic and a maximum step, saving and writing only the vectors that the bench reads.

    alters are control lines, such as a mismatch draw, that go in before the transient.
    """
    return [".option klu", ".control", "set num_threads=1", *alters, "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(vectors)}", f"tran 0.5p {stop:.4e} 0 {step:.3e} uic", "rusage all",
            f"linearize {' '.join(vectors)}", f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc", ".end", ""]


def pwl(name, node, levels, step, edge, start=0.0, rout=None, ref="0", breakpoints=False):
    """A source through rout that steps between levels every `step` with linear edges.

    By default it is a behavioural source of time, because every corner of a PWL voltage source is
    a breakpoint after which ngspice restarts with a tiny step, and sources whose edges fall at
    different offsets within a UI multiplied the time points of the lane. The victim's driver
    inputs keep their breakpoints: at ff_cold the predriver turned an unmarked corner into a time
    step failure at the far pad.
    """
    edges = []
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * step
            edges += [(t - edge / 2, levels[k - 1]), (t + edge / 2, levels[k])]

    # flat ends, because ngspice extends a behavioural pwl along its end slopes
    if breakpoints:
        edges = [(t, v) for t, v in edges if t > 0]
        first = 0.0
    else:
        first = min(0.0, edges[0][0] if edges else 0.0) - step
    last = max(0.0, edges[-1][0] if edges else 0.0) + step
    points = [(first, levels[0])] + edges + [(last, levels[-1])]
    src = f"{node}_src" if rout else node
    if breakpoints:
        body = " ".join(f"{t:.4e} {v:.5g}" for t, v in points)
        lines = [f"V{name} {src} {ref} pwl({body})"]
    else:
        body = ", ".join(f"{t:.4e}, {v:.5g}" for t, v in points)
        lines = [f"B{name} {src} {ref} v = pwl(time, {body})"]
    if rout:
        lines.append(f"R{name} {src} {node} {rout}")
    return lines


def strobe_source(vdd, stop, start=0.0):
    """8 GHz forwarded strobe, rising at every even symbol boundary, 40 ohm source."""
    cycles = int(np.ceil((stop - start) / STROBE_PERIOD)) + 1
    levels = [vdd if k % 2 == 0 else 0.0 for k in range(2 * cycles)]
    levels = [0.0] + levels
    return pwl("strobe", "dqs_near", levels, UI, STROBE_EDGE, start=start - UI, rout=40)


def driver_pins(vdd, zp, zn, ramped=False):
    pins = [("oe", 1)] + [(f"zp{k}", b) for k, b in enumerate(bits(zp, 6))] + \
           [(f"zn{k}", b) for k, b in enumerate(bits(zn, 6))]
    return static_pins("drv", pins, vdd, ramped)


def rx_pins(vdd, boost, delay, thresholds, ramped=False):
    pins = [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(bits(boost, 3))] + \
           [(f"g{k}", b) for k, b in enumerate(bits(gray(delay), 6))]
    for slicer in SLICERS:
        pins += [(f"t{slicer}{k}", b) for k, b in enumerate(bits(thresholds[slicer], 7))]
    return static_pins("rx", pins, vdd, ramped)


RX_PORTS = ("dq dqs en b0 b1 b2 g0 g1 g2 g3 g4 g5 rstn "
            + " ".join(f"t{n}{k}" for n in SLICERS for k in range(7)) + " "
            + " ".join(f"q{n}{k}" for n in SLICERS for k in range(4)) + " ck2 vdd_rx 0")

TX_PORTS = "a b oe zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 dq_near vdd_tx 0"


def level_volts(symbols, vdd):
    """Open-circuit level of a 40 ohm POD driver for each symbol (pad levels vdd, 0.75 vdd, 0.5 vdd)."""
    return [vdd * (1 + s) / 2 for s in symbols]


def read(corner, name, vectors):
    return waves.read_wrdata(corner.folder / f"{name}.txt", vectors)


def rising_edges(t, v, level):
    """Times where v rises through level, interpolated."""
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def codes_from_env(name, default):
    text = os.environ.get(name)
    if text is None:
        return default
    if not re.fullmatch(r"\d+", text):
        raise SystemExit(f"lane: {name}={text!r} is not a code")
    return int(text)
