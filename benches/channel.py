#!/usr/bin/env python3
"""Channel testbench: trace loss and far-end crosstalk"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))
sys.path.insert(0, str(ROOT))

from meas.waves import cpu_seconds  # noqa: E402
from spice_run import SimulationError, read_table, run  # noqa: E402

LOSS_FREQUENCY = 8e9
EDGE = 25e-12  # linear ramp, 15 ps from 20% to 80%
STEP_AT = 20e-12
STOP = 3e-9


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
        "wrdata fext.txt v(av_far) v(aa_far) v(bv_far) v(bb_far)",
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
    data = read_table(folder / "loss.txt", 3)
    if len(data) != 1 or abs(data[0, 0] - LOSS_FREQUENCY) > 1:
        raise SimulationError("loss.txt: expected one point at 8 GHz")
    s21 = 2 * complex(data[0, 1], data[0, 2])
    loss_db = -20 * np.log10(abs(s21))

    # Step each aggressor
    log("channel: transient of one step on each neighbour")
    deck = folder / "channel_fext.cir"
    deck.write_text(fext_deck(header, netlist, swing))
    run(deck)
    data = read_table(folder / "fext.txt", 5, min_rows=100)
    time = data[:, 0]
    fext = [fext_percent(time, data[:, 1], data[:, 2]),
            fext_percent(time, data[:, 3], data[:, 4])]

    print(f"loss_db = {loss_db:.4f}")
    for value in fext:
        print(f"fext_pct = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError, ValueError) as exc:
        log(f"channel: {exc}")
        log(f"channel: {cpu_seconds():.1f} CPU s at the stop")
        sys.exit(1)
