Budget eye rule, attempt 1
==========================

Target: the budget script's peak-distortion eye above 30 mV at both slow corners with 2.5% far-end
crosstalk from each neighbour, on the transistor amplifier's response.

What was tried
--------------
The first check used a first-order stand-in for the equaliser and gave 28.0 mV at code 7 at both
slow corners. The attempt replaces the stand-in with the final ``spice/eq_amp.sp`` (the sizing of
DR-20), run by ngspice ac at every boost code with its four slicers as load, and takes the
best code at each corner. The channel is ``spice/channel.sp`` as committed (7.26 dB at 8 GHz,
2.25% far-end crosstalk from each neighbour), and the script scales the crosstalk to 2.0% and 2.5%.

Figure
------
``python3 budget/budget.py --corner ss_hot ss_cold`` on the sources of commit 5cea1e4, schematic
amplifier, 244 CPU-s:

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - Peaking (dB)
     - Peak-distortion eye, 2.5% (mV)
     - Peak-distortion eye, 2.0% (mV)
   * - ss_hot
     - 4
     - 7.68
     - 27.7
     - 40.2
   * - ss_cold
     - 4
     - 8.54
     - 24.5
     - 39.3

Why it fell short
-----------------
Both aggressors sit at their worst skew (about +0.375 UI) in every peak-distortion pattern, and each
0.5% of crosstalk costs 13 to 15 mV after the amplifier's gain at the crosstalk's frequencies. The
codes above 4 add peaking, but they also add high-frequency gain on the crosstalk, so the eye
shrinks again. The transistor lane's best-phase eyes at the slow corners were 73 to 91 mV in the
sign-off run of commit 33c0521, because its PRBS never lines up the worst pattern of both
aggressors. The rule bounds that worst case, so the lane's figures do not meet it.
