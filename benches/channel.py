#!/usr/bin/env python3
"""Channel testbench: trace loss and far-end crosstalk"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))
sys.path.insert(0, str(ROOT))

from meas.waves import cpu_seconds, read_wrdata  # noqa: E402
from spice_run import SimulationError, run  # noqa: E402

LOSS_FREQUENCY = 8e9
EDGE = 25e-12  # linear ramp, 15 ps from 20% to 80%
STEP_AT = 20e-12
STOP = 3e-9
LOSS_HEADER = ["frequency", "v(v_far)", "v(v_far)"]
# victim and aggressor far pads of the run that steps each aggressor
FEXT_PADS = {"a": ("v(av_far)", "v(aa_far)"), "b": ("v(bv_far)", "v(bb_far)")}


def log(text):
    print(text, file=sys.stderr, flush=True)


def loss_deck(header, netlist):
    return f"""* trace loss at 8 GHz in 40 ohm
.include {header}
.include {netlist}
Vsource source 0 dc 0 ac 1
Rsource source v_near 40
Rload v_far 0 40
Ra_near a_near 0 40
Ra_far a_far 0 40
Rb_near b_near 0 40
Rb_far b_far 0 40
Xtrace v_near v_far a_near a_far b_near b_far channel_trace
.control
set num_threads=1
set wr_vecnames
ac lin 1 {LOSS_FREQUENCY:g} {LOSS_FREQUENCY:g}
wrdata loss.txt v(v_far)
.endc
.end
"""


def fext_deck(header, netlist, swing):
    # One channel for each aggressor, each with 40 ohm at every end
    ramp = f"PWL(0 0 {STEP_AT:g} 0 {STEP_AT + EDGE:g} {swing:g})"
    lines = [f"* far-end crosstalk, step of {swing:g} V with 15 ps 20-80% edge",
             f".include {header}", f".include {netlist}"]
    for aggressor in ("a", "b"):
        ports = {}
        for line in ("v", "a", "b", "s"):
            for end in ("near", "far"):
                node = f"{aggressor}{line}_{end}"
                ports[line, end] = node
                if line == aggressor and end == "near":
                    lines.append(f"V{aggressor}source {aggressor}source 0 {ramp}")
                    lines.append(f"R{aggressor}{line}_{end} {aggressor}source {node} 40")
                else:
                    lines.append(f"R{aggressor}{line}_{end} {node} 0 40")
        order = [ports[line, end] for line in ("v", "a", "b", "s") for end in ("near", "far")]
        lines.append(f"X{aggressor}channel {' '.join(order)} channel")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 0.25p {STOP:g} 0 0.5p",
        f"wrdata fext.txt {' '.join(name for pads in FEXT_PADS.values() for name in pads)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fext_percent(time, victim, aggressor):
    """Peak far-end crosstalk over the aggressor's settled step at its far pad, in percent."""
    if len(time) < 100 or time[-1] < 0.95 * STOP:
        raise SimulationError(f"transient ended at {time[-1]:.3g} s")
    late = time > time[-1] - 0.5e-9
    step = aggressor[-1]
    drift = np.ptp(aggressor[late])
    if not step > 0 or drift > 1e-3 * step:
        raise SimulationError(f"aggressor step {step:.4g} V not settled (drift {drift:.3g} V)")
    return 100 * np.max(np.abs(victim)) / step


def read_loss(path):
    """Trace loss in dB from the one-point ac file of the loss deck.

    The source is 1 V behind 40 ohm into a 40 ohm load, so S21 is twice the far voltage.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != LOSS_HEADER:
        raise SimulationError(f"{path}: header is not {' '.join(LOSS_HEADER)}")
    if len(rows) != 2 or len(rows[1]) != 3:
        raise SimulationError(f"{path}: expected one point of three numbers")
    try:
        frequency, real, imaginary = (float(field) for field in rows[1])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if not np.isfinite([frequency, real, imaginary]).all():
        raise SimulationError(f"{path}: value not finite")
    if abs(frequency - LOSS_FREQUENCY) > 1:
        raise SimulationError(f"{path}: the point is at {frequency:.6g} Hz, not {LOSS_FREQUENCY:.6g} Hz")
    s21 = 2 * abs(complex(real, imaginary))
    if not 0 < s21 <= 1:
        raise SimulationError(f"{path}: |S21| of {s21:.4g} is not a passive trace's")
    return -20 * np.log10(s21)


def read_fext(path):
    """Peak far-end crosstalk in percent from each aggressor, by its name."""
    names = [name for pads in FEXT_PADS.values() for name in pads]
    try:
        waves = read_wrdata(path, names)
    except (FileNotFoundError, ValueError) as failure:
        raise SimulationError(str(failure)) from None
    return {aggressor: fext_percent(waves[victim][0], waves[victim][1], waves[pad][1])
            for aggressor, (victim, pad) in FEXT_PADS.items()}


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    swing = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    folder.mkdir(parents=True, exist_ok=True)

    # Run the trace alone
    log("channel: ac of the victim trace without pads")
    deck = folder / "channel_loss.cir"
    deck.write_text(loss_deck(header, netlist))
    run(deck)
    loss_db = read_loss(folder / "loss.txt")

    # Step each aggressor
    log("channel: transient of one step on each neighbour")
    deck = folder / "channel_fext.cir"
    deck.write_text(fext_deck(header, netlist, swing))
    run(deck)
    fext = read_fext(folder / "fext.txt")

    print(f"loss_db = {loss_db:.4f}")
    for aggressor, value in fext.items():
        log(f"channel: far-end crosstalk from {aggressor} {value:.4f} %")
        print(f"fext_pct = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError, ValueError) as exc:
        log(f"channel: {exc}")
        log(f"channel: {cpu_seconds():.1f} CPU s at the stop")
        sys.exit(1)
