Model agreement, attempt 2
==========================

Target: ``model_error_pct`` at most 20% at every corner, the worse of the height and margin errors
of every slicer between the model and the transistor lane at the same codes, skew and symbols.

What was tried
--------------
The slicer no longer kicks the amplifier output (input buffers, design notes), and the model's
slicers come from the in-situ front-end bench: each slicer's trip point on amp_out against its DAC
output at three thresholds, interpolated, and its own decision delay after the clock crossing. The
lane reads the transistor node at the crossing plus the same delay, against the trip points of its
own in-situ run.

Figure
------
Lane bench at ss_cold and ff_hot on the schematic, outside CI (2026-12-21 13:40 to 14:06 UTC, the
slicer with 4:16 buffer loads and a 6-fin latch pair, 512 compared symbols, 0 errors at both):
ss_cold 9.6% (worst ue height, 93.4 mV on transistors against 84.4 mV in the model), ff_hot 43.9%
(le margin, 27.5 mV against 13.4 mV; le height 64.1 mV against 38.2 mV). The whole sign-off run
gives every corner with the final slicer (``doc/ci_time.rst``).

Why it fell short
-----------------
At ss_cold the model now agrees within 10% on every slicer. At ff_hot the model's lower eyes are
20 to 26 mV smaller than the transistors', on both phases, while its upper eyes agree within 5 mV.
The kick is gone, so that difference lies in the amplifier or the channel. The model's amplifier is
its small-signal step at the middle level followed by the DC transfer, and at ff_hot the transistor
amplifier compresses the lower level by 5% with 9 dB of peaking, so the large-signal edges of the
lower eye are not those of a linear response followed by a static curve. That is not yet shown by a
run.
