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


def run(corner, name, deck):
    """Run one deck in the corner's folder; fail on any ngspice error.

    A deck that stops on the time step runs again with Gear integration, and then once more with
    trapezoidal integration and half the maximum step. Each rerun keeps its own deck and log, and
    writes the same waveform files as the first run.
    """
    try:
        return run_once(corner, name, deck)
    except RuntimeError as failure:
        if not stopped_on_step(failure) or "method=gear" in deck:
            raise
    say(f"lane: {name} stopped on the time step, running it again with Gear integration as {name}_gear")
    try:
        return run_once(corner, f"{name}_gear", deck.replace(".control", ".option method=gear\n.control", 1))
    except RuntimeError as failure:
        if not stopped_on_step(failure):
            raise
    say(f"lane: {name}_gear stopped on the time step too, running {name}_fine with half the maximum step")
    return run_once(corner, f"{name}_fine", halve_step(deck))


def stopped_on_step(failure):
    return "timestep too small" in str(failure).lower()


def halve_step(deck):
    """The deck with the maximum step of its transient halved."""
    def half(match):
        return f"{match.group(1)}{float(match.group(2).replace('p', 'e-12')) / 2:.3e}"
    changed, count = re.subn(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\d[\d.e+-]*p?)", half, deck, count=1, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("the deck has no transient with a maximum step to halve")
    return changed


def run_once(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    say(f"lane: ngspice {name}")
    notes = corner.folder / f"{name}.err"
    # stderr apart, so that notes never split an echoed line
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    bad = waves.log_errors(text + "\n" + notes.read_text(errors="replace"))
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {name} failed (exit {done.returncode}): {' | '.join(bad[:3])}")
    return text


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


def control(name, stop, vectors, alters=()):
    """Transient from zero with uic, saving and writing only the vectors that the bench reads.

    alters are control lines, such as a mismatch draw, that go in before the transient.
    """
    return [".option klu", ".control", "set num_threads=1", *alters, "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(vectors)}", f"tran 0.5p {stop:.4e} 0 2p uic", "rusage all",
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
