# Generates doc/img/channel_loss.png, the loss and crosstalk of spice/channel.sp
"""Channel loss plot"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from budget import (LOSS_FREQUENCY, ROOT, SimulationError, channel_transfers,  # noqa: E402
                    frequency_bins, say)
from spice_run import write_spiceinit  # noqa: E402

LIMIT = 20e9


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "img" / "channel_loss.png")
    folder = ROOT / "build" / "budget" / "plot"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(write_spiceinit(folder / "init"))

    # Simulate the transfers
    trace, victim, fext_a, fext_b, _ = channel_transfers(folder)
    freq = frequency_bins()
    keep = (freq > 0) & (freq <= LIMIT)
    at_8g = int(round(LOSS_FREQUENCY / freq[1]))

    def db(transfer):
        return 20 * np.log10(np.abs(2 * transfer))

    # Draw
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(freq[keep] / 1e9, db(trace)[keep], label="trace alone (S21)")
    axes.plot(freq[keep] / 1e9, db(victim)[keep], label="with 180 fF pads (S21)")
    axes.plot(freq[keep] / 1e9, db(fext_a)[keep], label="far-end crosstalk from a neighbour")
    axes.axvline(LOSS_FREQUENCY / 1e9, color="grey", linestyle=":")
    marker = (LOSS_FREQUENCY / 1e9, db(trace)[at_8g])
    axes.annotate(f"{-marker[1]:.2f} dB loss at 8 GHz", marker, xytext=(8, -22),
                  textcoords="offset points")
    axes.set_xlim(0, LIMIT / 1e9)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transfer in 40 ohm (dB)")
    axes.set_title("Channel model, ngspice ac of spice/channel.sp")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Software": None})
    say(f"plot_channel: wrote {output} ({output.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError) as exc:
        say(f"plot_channel: {exc}")
        sys.exit(1)
