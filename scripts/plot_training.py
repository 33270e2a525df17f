"""Training trace of lane 0 on the model"""
# Generates doc/img/training_trace.png: runs the built model on a parameter file with +trace and
# plots lane 0's codes and the count of every slicer at the end of each measurement, which is what
# each decision was made on, with the sequencer's states marked.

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
COUNTS = re.compile(r"^bench:\s+([0-9.]+) us counts op (\d+) lane 0 (\d+) (\d+) (\d+) (\d+) "
                    r"delay (\d+) boost (\d+) thresholds (\d+) (\d+) (\d+) (\d+)$")
OP_ONES = 0


def trace(params):
    """Lane 0's codes at each state change and its counts at each measurement, from one training run."""
    print(f"plot_training: training on {params}", file=sys.stderr)
    done = subprocess.run([str(BINARY), f"+params={params}", "+train", "+trace"], capture_output=True, text=True)
    lines = [line.strip() for line in done.stdout.splitlines()]
    rows = [m for m in map(TRACE.match, lines) if m]
    rows = [[float(m.group(1)), int(m.group(2), 16)] + [int(x) for x in m.groups()[2:]] for m in rows]
    counts = [m for m in map(COUNTS.match, lines) if m]
    counts = [[float(m.group(1))] + [int(x) for x in m.groups()[1:]] for m in counts]
    if done.returncode != 0 or len(rows) < 2 or not counts:
        raise SystemExit(f"plot_training: the model gave no trace (exit {done.returncode})")
    print(f"plot_training: {len(rows)} state changes, {len(counts)} measurements", file=sys.stderr)
    return rows, counts


def main(params, out, label):
    rows, counts = trace(params)
    times = [row[0] for row in counts]
    figure, (codes, levels, errors) = plt.subplots(3, 1, figsize=(7, 7), dpi=80, sharex=True)
    codes.step(times, [row[6] for row in counts], where="post", label="delay code")
    codes.step(times, [row[7] * 8 for row in counts], where="post", label="boost code x 8")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, loc="upper left")
    for index, name in enumerate(("ue", "le", "uo", "lo")):
        levels.step(times, [row[8 + index] for row in counts], where="post", label=name)
    levels.set_ylabel("threshold code")
    levels.legend(fontsize=7, loc="upper left", ncol=4)

    # counts each decision was made on, hollow for the ones counts of the zero trim
    for index, name in enumerate(("ue", "le", "uo", "lo")):
        for ones, marker in ((True, "o"), (False, ".")):
            picked = [row for row in counts if (row[1] == OP_ONES) == ones]
            errors.plot([row[0] for row in picked], [row[2 + index] for row in picked], marker, ms=3,
                        color=f"C{index}", mfc="none" if ones else f"C{index}",
                        label=name if not ones else None)
    errors.set_yscale("symlog", linthresh=1)
    errors.set_ylabel("count per window")
    errors.set_xlabel("time (us)")
    errors.legend(fontsize=7, loc="upper right", ncol=4, title="errors (dots), ones in zero trim (rings)",
                  title_fontsize=7)
    for axes in (codes, levels, errors):
        axes.grid(alpha=0.3)
        for time, state in ((row[0], row[1]) for row in rows):
            axes.axvline(time, color="grey", lw=0.5)
    for time, state in ((row[0], row[1]) for row in rows):
        codes.text(time, codes.get_ylim()[1], STATES.get(state, f"0x{state:02x}"), fontsize=6, rotation=90,
                   va="top", ha="right")
    codes.set_title(f"Read training of lane 0 on the model{label}, at the end of each measurement", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_training: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_training.py PARAMETER_FILE OUT.png [LABEL]")
    main(sys.argv[1], sys.argv[2], f" at {sys.argv[3]}" if len(sys.argv) == 4 else "")
