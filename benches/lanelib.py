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
SLICERS = ["ue", "le", "uo", "lo"]

# ZQ code held until the calibration loop exists
HELD_ZP = 32
HELD_ZN = 32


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
            "* 1 Gohm from every node to ground so that the operating point of the latches converges",
            ".option rshunt=1e9",
            ""])


def run(corner, name, deck):
    """Run one deck in the corner's folder; fail on any ngspice error."""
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


def static_pins(prefix, nets_levels, vdd):
    """Static code pins, each from a DC level through 1 kohm."""
    lines = []
    for net, level in nets_levels:
        lines.append(f"V{prefix}_{net} {net}_src 0 {vdd if level else 0}")
        lines.append(f"R{prefix}_{net} {net}_src {net} 1k")
    return lines


def pwl(name, node, levels, step, edge, start=0.0, rout=None, ref="0"):
    """A PWL source through rout that steps between levels every `step` with linear edges."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * step
            points.append((t - edge / 2, levels[k - 1]))
            points.append((t + edge / 2, levels[k]))
    body = " ".join(f"{t:.4e} {v:.5g}" for t, v in points)
    src = f"{node}_src" if rout else node
    lines = [f"V{name} {src} {ref} pwl({body})"]
    if rout:
        lines.append(f"R{name} {src} {node} {rout}")
    return lines


def strobe_source(vdd, stop, start=0.0):
    """8 GHz forwarded strobe, rising at every even symbol boundary, 40 ohm source."""
    half = STROBE_PERIOD / 2
    return [f"Vstrobe dqs_src 0 pulse(0 {vdd} {start - STROBE_EDGE / 2:.4e} {STROBE_EDGE:.4e} "
            f"{STROBE_EDGE:.4e} {half - STROBE_EDGE:.4e} {STROBE_PERIOD:.4e})",
            "Rstrobe dqs_src dqs_near 40"]


def driver_pins(vdd, zp=HELD_ZP, zn=HELD_ZN):
    pins = [("oe", 1)] + [(f"zp{k}", b) for k, b in enumerate(bits(zp, 6))] + \
           [(f"zn{k}", b) for k, b in enumerate(bits(zn, 6))]
    return static_pins("drv", pins, vdd)


def rx_pins(vdd, boost, delay, thresholds):
    pins = [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(bits(boost, 3))] + \
           [(f"g{k}", b) for k, b in enumerate(bits(gray(delay), 6))]
    for slicer in SLICERS:
        pins += [(f"t{slicer}{k}", b) for k, b in enumerate(bits(thresholds[slicer], 7))]
    return static_pins("rx", pins, vdd)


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
