"""Margin scan and bathtub of lane 0 on the model"""
# Generates doc/img/bathtub_ss_cold.png: trains the built model on a parameter file, then moves each
# slicer's sampling instant over +-1/2 UI at its trained threshold (+margin_scan) and plots the least
# margin over the window, and the chance that the file's slicer noise alone carries the worst symbol
# across the threshold.

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modelrun  # noqa: E402

SLICERS = ("ue", "le", "uo", "lo")
FLOOR = 1e-16


def noise_of(params):
    """noise_rms and jitter_rms of a parameter file, in volts and seconds."""
    found = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and fields[0] in ("noise_rms", "jitter_rms"):
            found[fields[0]] = float(fields[1])
    if sorted(found) != ["jitter_rms", "noise_rms"] or found["noise_rms"] <= 0:
        raise SystemExit(f"plot_margin_scan: {params} lacks a positive noise_rms or its jitter_rms")
    return found["noise_rms"], found["jitter_rms"]


def crossing_chance(margin_mv, noise_v):
    """Chance that Gaussian noise carries a sample margin_mv from its threshold across it."""
    if margin_mv <= 0:
        return 1.0
    return max(0.5 * math.erfc(margin_mv * 1e-3 / noise_v / math.sqrt(2)), FLOOR)


def scan(params):
    print(f"plot_margin_scan: training and scanning on {params}", file=sys.stderr)
    figures, _, _, _ = modelrun.run(params, ("+train", "+eye", "+margin_scan"))
    curves = {}
    for slicer in SLICERS:
        names = [f"scan_{slicer}_{k}_mv" for k in range(modelrun.SCAN_STEPS)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SystemExit(f"plot_margin_scan: the model printed no {missing[0]}")
        curves[slicer] = [figures[name] for name in names]
    return curves


def main(params, out, label):
    noise, jitter = noise_of(params)
    curves = scan(params)
    offsets = [(k - modelrun.SCAN_STEPS // 2) / 64 for k in range(modelrun.SCAN_STEPS)]
    figure, (margins, tubs) = plt.subplots(2, 1, figsize=(6, 6), dpi=80, sharex=True)
    for slicer, curve in curves.items():
        open_offsets = [offset for offset, margin in zip(offsets, curve) if margin > 0]
        span = f"{min(open_offsets):+.3f} to {max(open_offsets):+.3f} UI" if open_offsets else "nowhere"
        print(f"plot_margin_scan: {slicer} margin {curve[len(curve) // 2]:.1f} mV at the trained instant, "
              f"above zero from {span}", file=sys.stderr)
        margins.plot(offsets, curve, label=slicer)
        tubs.semilogy(offsets, [crossing_chance(m, noise) for m in curve], label=slicer)
    margins.axhline(0, color="black", lw=0.7)
    margins.set_ylabel("least margin (mV)")
    margins.set_ylim(bottom=min(-10.0, min(min(c) for c in curves.values())))
    margins.legend(fontsize=7, ncol=4)
    margins.set_title(f"Margin scan of lane 0 on the model{label}, trained codes", fontsize=9)
    tubs.set_ylim(FLOOR, 2)
    tubs.set_ylabel("noise crossing, worst symbol")
    tubs.set_xlabel("sampling instant from the trained one (UI)")
    tubs.text(0.02, 0.04, f"noise {noise * 1e3:.1f} mV rms, jitter {jitter * 1e12:.1f} ps rms (not in the scan)",
              transform=tubs.transAxes, fontsize=7)
    for axes in (margins, tubs):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_margin_scan: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_margin_scan.py PARAMETER_FILE OUT.png [LABEL]")
    main(sys.argv[1], sys.argv[2], f" at {sys.argv[3]}" if len(sys.argv) == 4 else "")
