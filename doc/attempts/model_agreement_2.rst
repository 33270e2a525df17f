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
Whole CI run of commit 58726c2 (schematic, 512 compared symbols at every corner, 0 errors):
7.8% at ss_hot and 17.3% at ss_cold (met), 21.5% at tt (lo margin, 22.5 mV in the model against
28.7 mV), 30.4% at ff_hot (le height, 47.3 against 68.0 mV) and 33.6% at ff_cold (lo height, 40.4
against 60.9 mV). An earlier lane run outside CI with the slicer's 4:16 buffer loads (2026-12-21
13:40 to 14:06 UTC) gave 9.6% at ss_cold and 43.9% at ff_hot.

Why it fell short
-----------------
At the slow corners the model now agrees within 18%. At the fast corners the model's lower eyes
are 15 to 21 mV smaller than the transistors', on both phases, while its upper eyes agree within
7 mV.
The kick is gone, so that difference lies in the amplifier or the channel. The model's amplifier is
its small-signal step at the middle level followed by the DC transfer, and at ff_hot the transistor
amplifier compresses an outer level by 5% with 9 dB of peaking, so the large-signal edges of the
lower eye are not those of a linear response followed by a static curve. That is not yet shown by a
run.
