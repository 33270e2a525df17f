Model agreement, attempt 1
==========================

Target: model_error_pct at most 20% at every corner. The figure is the worse of two errors of the
model against the transistor lane at the same codes, aggressor skew, mismatch draw and symbols,
taken over the four slicers at their own sampling instants: the eye height's error against the
transistor eye's height, and the threshold margin's error against half of that height.

What was tried
--------------
The lane bench trains all 16 lanes on the model at its corner, runs the transistor lane at lane 0's
trained codes, ZQ codes and the model's worst aggressor skew, and runs the model once more at the
same codes and skew. Four faults of the first comparison were mended:

- The threshold DACs were still settling through the transistor run (design notes), so the lane
  deck starts them at their operating point and compares after 104 run-in symbols.
- The transistor eyes were read at the clock's mid-rail crossing, while the model samples at the
  crossing plus the slicer's characterised aperture (6 to 7 ps). Both now use the aperture.
- The transistor margins are taken against each slicer's DAC output plus its characterised
  offset, as the model's are.
- The model's eye scan took its worst case over 2,808 random symbols, the lane over its 528 PRBS
  symbols, so the model's eyes were smaller for a reason that has nothing to do with its accuracy.
  The model now runs the lane's own victim and aggressor symbols over the same window.

Figure
------
Transistor lane: ``signoff sim signoff/lane.toml lane`` at each corner, 20:48 UTC, schematic, DACs
started at their operating point, compared window from symbol 56. Model: the built model at the
same codes on that run's parameter file with the worst skew, with the lane's symbols (``+pattern``),
run afterwards on the same files. Heights and margins in mV, transistor against model:

.. list-table::
   :header-rows: 1

   * - Corner
     - ue
     - le
     - uo
     - lo
     - Height error (%)
     - Margin error (%)
   * - tt
     - 49.2 / 18.6 against 50.4 / 21.1
     - 54.5 / 13.2 against 41.9 / 18.7
     - 59.0 / 27.8 against 50.4 / 18.5
     - 48.7 / 20.2 against 41.9 / 16.0
     - 23.2
     - 31.2
   * - ss_hot
     - 63.4 / 28.5 against 61.4 / 25.9
     - 52.9 / 17.5 against 59.3 / 29.4
     - 61.5 / 28.3 against 62.5 / 28.9
     - 57.1 / 19.3 against 60.6 / 30.0
     - 11.9
     - 45.0
   * - ss_cold
     - 70.9 / 32.6 against 74.4 / 34.0
     - 69.9 / 17.5 against 74.2 / 35.9
     - 75.8 / 37.3 against 74.0 / 36.8
     - 61.6 / 21.8 against 73.7 / 34.6
     - 19.6
     - 52.6
   * - ff_hot
     - 35.6 / 6.2 against 39.2 / 18.6
     - 43.8 / 4.0 against 29.3 / 14.4
     - 34.6 / 6.3 against 39.0 / 19.1
     - 31.0 / 7.0 against 29.1 / 13.9
     - 33.0
     - 74.3

The same model on its own 2,808 random symbols gave 22.4, 30.1, 26.9 and 59.2% in those runs, all
set by heights, because its eyes were smaller. The whole ``signoff run`` figures are in
``doc/ci_time.rst`` and the README.

Why it fell short
-----------------
On the same symbols the model's waveform at the amplifier output matches the transistor one to
5 to 14 mV rms over the run (a Python replica of the model's sum on the lane's symbols against
v(xrx.amp_out)), and its timing to within 4 ps. The errors come from the sampling instant:

- The slicers kick the amplifier output back when they fire. At the clock's crossing plus the
  aperture, v(xrx.amp_out) sits 6 to 11 mV above a line through its values 6 ps before and 20 ps
  after the edge, on average, with a spread of 8 to 17 mV that depends on the pattern and the
  decision. The model has no kickback, and its slicer offsets were characterised with one slicer on
  a 700 ohm, 4 fF stand-in for the amplifier, while in the lane two slicers fire together on the
  amplifier's own output.
- The lower slicers' trained thresholds sit 8 to 24 mV below the centre of the transistor eye
  (le at every corner, lo at ss_hot and ss_cold), where the model puts them near its own centre.
  Their margins on transistors are therefore about half of the model's.

The next attempt is to characterise the slicers' trip points on the amplifier's own output, all
four slicers clocked on ck and ckb as in the lane, so that the model's offsets carry the kickback
of the real node.
