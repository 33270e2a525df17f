"""Eye plot of a lane run"""
# Generates doc/img/eye_<corner>.png from a lane run folder (lane.sp, lane.txt, lane.log).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from meas import eye, waves  # noqa: E402

UI = lane.UI


def main(folder, out, start="prbs", label=""):
    folder = Path(folder)
    data = waves.read_wrdata(folder / "lane.txt", ["v(xrx.amp_out)"])
    t, v = data["v(xrx.amp_out)"]
    symbols, first = lane.victim_symbols(start)
    window = symbols[first:first + lane.COMPARED]
    print(f"plot_eye: {folder / 'lane.txt'}", file=sys.stderr)

    # fold the compared window on two UI
    t0 = eye.find_t0(t, v, symbols, UI, 0.0, 40 * UI)
    opening = eye.eye_openings(t, v, window, UI, t0 + first * UI)
    start_time = t0 + first * UI
    stop_time = start_time + len(window) * UI
    keep = (t >= start_time) & (t < stop_time)
    phase = ((t[keep] - start_time) % (2 * UI)) / UI
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=80)
    wraps = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phase, wraps), np.split(v[keep], wraps)):
        axes.plot(piece_t, 1e3 * piece_v, color="tab:blue", lw=0.4, alpha=0.35)
    # mark the slicers' own sampling instants and thresholds, where the run saved them
    header = (folder / "lane.txt").open().readline().lower().split()
    if {"v(xrx.ck)", "v(xrx.ckb)"} <= set(header):
        clocks = waves.read_wrdata(folder / "lane.txt", ["v(xrx.ck)", "v(xrx.ckb)"]
                                   + [f"v(xrx.thr_{s})" for s in lane.ll.SLICERS])
        vdd = float(np.max(clocks["v(xrx.ck)"][1]))
        for name, colour in (("ck", "tab:red"), ("ckb", "tab:green")):
            edges = lane.ll.rising_edges(*clocks[f"v(xrx.{name})"], vdd / 2)
            edges = edges[(edges >= start_time) & (edges < stop_time)]
            at = float(np.median(((edges - start_time) % (2 * UI)) / UI))
            axes.axvline(at, color=colour, lw=1.2, label=f"{name} rising at the slicers")
            slicers = ("ue", "le") if name == "ck" else ("uo", "lo")
            for slicer in slicers:
                tt, level = clocks[f"v(xrx.thr_{slicer})"]
                mean = float(np.mean(level[(tt >= start_time) & (tt < stop_time)]))
                axes.plot([at - 0.15, at + 0.15], [1e3 * mean] * 2, color=colour, lw=2.5)
        axes.legend(loc="lower right", fontsize=7)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV)")
    corner = folder.name
    axes.set_title(f"Lane at {corner}{label}, transistors: {len(window)} symbols, aggressors switching\n"
                   f"upper eye {opening['upper_mv']:.0f} mV / {opening['upper_ui']:.2f} UI, "
                   f"lower eye {opening['lower_mv']:.0f} mV / {opening['lower_ui']:.2f} UI", fontsize=9)
    axes.set_xlim(0, 2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_eye: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_eye.py RUN_FOLDER OUT.png [prbs|plus|minus]")
    start = sys.argv[3] if len(sys.argv) == 4 else "prbs"
    main(sys.argv[1], sys.argv[2], start, "" if start == "prbs" else f" (start on {start})")
