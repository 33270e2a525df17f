Model agreement, attempt 3
==========================

Target: ``model_error_pct`` at most 20% at every corner, the worse of the height and margin errors
of every slicer between the model and the transistor lane at the same codes, skew and symbols.

What was tried
--------------
The model's sample of every symbol at every slicer's instant was read against v(xrx.amp_out) of
the transistor lane at that instant (lane bench of commit d7cb83b at ff_cold, 2026-12-21 17:36 UTC,
against a Python copy of the model's sum outside the project). The two agreed within 3.5 mV rms,
yet the model's lower eyes were 15 to 20 mV smaller. The model's eye scan took the worst case over
all 512 symbols of the window at each instant, while each transistor slicer, clocked at half rate,
decides only the 256 of its own parity. The eye scan now takes each slicer's own symbols (design
notes), and the lane bench checks that the model's parity is the one its transistor slicers decide.

Figure
------
Lane bench of this change (``signoff sim signoff/lane.toml lane --corner C``, schematic, 512
symbols, 0 errors at every corner, 2026-12-21 17:45 to 18:10 UTC):

.. list-table::
   :header-rows: 1

   * - Corner
     - model_error_pct
     - Set by
     - Before (CI run of 58726c2)
   * - tt
     - 16.1
     - le margin, 20.6 against 25.4 mV
     - 21.5
   * - ss_hot
     - 12.2
     - le margin, 42.6 against 36.8 mV
     - 7.8
   * - ss_cold
     - 9.8
     - uo margin
     - 17.3
   * - ff_hot
     - 21.8
     - lo margin, 22.8 against 16.9 mV
     - 30.4
   * - ff_cold
     - 20.4
     - le margin, 17.8 against 23.4 mV
     - 33.6

The heights now agree within 14% at every corner.

Why it fell short
-----------------
At the fast corners the margins still differ by 5 to 6 mV. The same comparison at ff_cold, split by
the symbol before the one decided, shows that the transistor samples after a falling transition lie
higher than the model's by 2 to 6 mV (+6.1 mV after +1 to -1, +4.0 mV after 0 to -1, +2.3 mV after
+1 to 0, each less the level's own bias), while after a rising transition they agree within 1 mV.
The +1 level itself lies 4 mV lower on transistors, and the middle one 2.6 mV higher. The model has
one driver edge for both directions (the transistor driver rises in 6.2 ps and falls in 7.9 ps at
ff_cold) and a linear amplifier followed by its DC transfer, so it has no slower fall. Applying
the DC transfer to each symbol's level before the linear response (a Hammerstein form instead of
the model's Wiener form) was tried on the same samples and changed nothing. The next step would be
edge responses for each of the six level transitions, taken from a transient of the transistor
driver, channel and amplifier at each boost code, in place of the small-signal step.

In the whole CI run of de214b2, with the transistor ZQ front end and the lean controller, the model
trained other codes (boost 5 at tt against 2 before) and the figure was 25.0% at tt, 23.3% at
ss_hot, 9.7% at ss_cold, 19.2% at ff_hot and 20.2% at ff_cold, each set by a lower slicer's margin.
