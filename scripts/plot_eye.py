"""Eye plot of a lane run"""
# Generates doc/img/eye_<corner>.png from a lane run folder (lane_<k>.sp, lane_<k>.txt, lane_<k>.log).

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
    symbols, first = lane.victim_symbols(start)
    spans = lane.segments(first, len(symbols))
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=80)

    # fold each deck's share of the compared window on two UI
    pieces, marks = [], {}
    for k, (begin, end, start_symbol, stop_symbol) in enumerate(spans):
        path = folder / f"lane_{k}.txt"
        print(f"plot_eye: {path}", file=sys.stderr)
        data = waves.read_wrdata(path, ["v(xrx.amp_out)"])
        t, v = data["v(xrx.amp_out)"]
        t0 = eye.find_t0(t, v, symbols[begin:end], UI, 0.0, 40 * UI)
        start_time = t0 + (start_symbol - begin) * UI
        stop_time = start_time + (stop_symbol - start_symbol) * UI
        pieces.append((t, v, symbols[start_symbol:stop_symbol], start_time))
        keep = (t >= start_time) & (t < stop_time)
        phase = ((t[keep] - start_time) % (2 * UI)) / UI
        wraps = np.nonzero(np.diff(phase) < 0)[0] + 1
        for piece_t, piece_v in zip(np.split(phase, wraps), np.split(v[keep], wraps)):
            axes.plot(piece_t, 1e3 * piece_v, color="tab:blue", lw=0.4, alpha=0.35)

        # the slicers' own sampling instants and thresholds, where the run saved them
        header = path.open().readline().lower().split()
        if {"v(xrx.ck)", "v(xrx.ckb)"} <= set(header):
            clocks = waves.read_wrdata(path, ["v(xrx.ck)", "v(xrx.ckb)"] + [f"v(xrx.thr_{s})" for s in lane.ll.SLICERS])
            vdd = float(np.max(clocks["v(xrx.ck)"][1]))
            for name in ("ck", "ckb"):
                edges = lane.ll.rising_edges(*clocks[f"v(xrx.{name})"], vdd / 2)
                edges = edges[(edges >= start_time) & (edges < stop_time)]
                marks.setdefault(name, []).extend(((edges - start_time) % (2 * UI)) / UI)
                for slicer in (("ue", "le") if name == "ck" else ("uo", "lo")):
                    tt, level = clocks[f"v(xrx.thr_{slicer})"]
                    marks.setdefault(slicer, []).extend(level[(tt >= start_time) & (tt < stop_time)])
    opening = eye.eye_openings_over(pieces, UI)
    for name, colour in (("ck", "tab:red"), ("ckb", "tab:green")):
        if name not in marks:
            continue
        at = float(np.median(marks[name]))
        axes.axvline(at, color=colour, lw=1.2, label=f"{name} rising at the slicers")
        for slicer in (("ue", "le") if name == "ck" else ("uo", "lo")):
            axes.plot([at - 0.15, at + 0.15], [1e3 * float(np.mean(marks[slicer]))] * 2, color=colour, lw=2.5)
    if marks:
        axes.legend(loc="lower right", fontsize=7)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV)")
    corner = folder.name
    compared = sum(len(piece[2]) for piece in pieces)
    axes.set_title(f"Lane at {corner}{label}, transistors: {compared} symbols in {len(pieces)} decks, "
                   f"aggressors switching\nupper eye {opening['upper_mv']:.0f} mV / {opening['upper_ui']:.2f} UI, "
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
