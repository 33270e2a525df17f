"""Training trace of lane 0 on the model"""
# Generates doc/img/training_trace.png: runs the built model on a parameter file with +trace and
# plots lane 0's codes at every change of the sequencer's state.

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vbench_top"
STATES = {0x01: "ZQ", 0x02: "zero trim", 0x03: "coarse", 0x04: "edge", 0x05: "fine", 0x06: "align", 0x10: "done"}
TRACE = re.compile(r"^bench:\s+([0-9.]+) us status 0x([0-9a-f]+) lane 0 delay (\d+) boost (\d+) "
                   r"thresholds (\d+) (\d+) (\d+) (\d+)$")


def trace(params):
    """Lane 0's codes at each state change, from one training run of the model."""
    print(f"plot_training: training on {params}", file=sys.stderr)
    done = subprocess.run([str(BINARY), f"+params={params}", "+train", "+trace"], capture_output=True, text=True)
    rows = [TRACE.match(line.strip()) for line in done.stdout.splitlines()]
    rows = [[float(m.group(1)), int(m.group(2), 16)] + [int(x) for x in m.groups()[2:]] for m in rows if m]
    if done.returncode != 0 or len(rows) < 2:
        raise SystemExit(f"plot_training: the model gave no trace (exit {done.returncode})")
    return rows


def main(params, out, label):
    rows = trace(params)
    times = [row[0] for row in rows]
    figure, (codes, levels) = plt.subplots(2, 1, figsize=(7, 5), dpi=80, sharex=True)
    codes.step(times, [row[2] for row in rows], where="post", label="delay code")
    codes.step(times, [row[3] * 8 for row in rows], where="post", label="boost code x 8")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, loc="upper left")
    for index, name in enumerate(("ue", "le", "uo", "lo")):
        levels.step(times, [row[4 + index] for row in rows], where="post", label=name)
    levels.set_ylabel("threshold code")
    levels.set_xlabel("time (us)")
    levels.legend(fontsize=7, loc="upper left", ncol=4)
    for axes in (codes, levels):
        axes.grid(alpha=0.3)
        for time, state in ((row[0], row[1]) for row in rows):
            axes.axvline(time, color="grey", lw=0.5)
    for time, state in ((row[0], row[1]) for row in rows):
        codes.text(time, codes.get_ylim()[1], STATES.get(state, f"0x{state:02x}"), fontsize=6, rotation=90,
                   va="top", ha="right")
    codes.set_title(f"Read training of lane 0 on the model{label}, codes at each state change", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_training: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_training.py PARAMETER_FILE OUT.png [LABEL]")
    main(sys.argv[1], sys.argv[2], f" at {sys.argv[3]}" if len(sys.argv) == 4 else "")
