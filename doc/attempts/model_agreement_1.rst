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
Whole ``signoff run`` of commit 90fdffc through ``.ci/run`` on a clean clone (22:09 to 23:49 UTC),
schematic against the model at the same codes, skew and symbols. Heights and margins in mV,
transistor against model:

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
     - 49.2 / 18.6 against 52.2 / 22.9
     - 54.5 / 13.2 against 52.1 / 23.2
     - 59.0 / 27.8 against 52.3 / 20.4
     - 58.2 / 27.2 against 52.2 / 25.9
     - 11.5
     - 36.5
   * - ss_hot
     - 61.3 / 28.4 against 60.8 / 25.9
     - 52.6 / 17.5 against 58.8 / 29.0
     - 61.5 / 28.3 against 61.8 / 28.9
     - 54.3 / 19.3 against 60.2 / 30.0
     - 11.9
     - 43.7
   * - ss_cold
     - 70.8 / 32.6 against 74.5 / 34.0
     - 62.3 / 17.5 against 66.7 / 28.4
     - 75.8 / 37.3 against 74.0 / 36.8
     - 57.1 / 17.1 against 66.2 / 27.1
     - 15.8
     - 35.0
   * - ff_cold
     - 42.5 / 11.3 against 33.7 / 14.3
     - 40.7 / 13.5 against 31.2 / 14.5
     - 31.3 / 11.3 against 33.6 / 11.1
     - 49.1 / 19.2 against 31.2 / 14.3
     - 36.5
     - 19.6
   * - ff_hot
     - 35.6 / 6.2 against 38.5 / 18.4
     - 39.8 / 5.2 against 26.1 / 11.5
     - 33.7 / 6.3 against 38.4 / 18.8
     - 27.9 / 4.4 against 25.8 / 11.0
     - 34.5
     - 74.3

model_error_pct is therefore 36.5 (tt), 43.7 (ss_hot), 35.0 (ss_cold), 36.5 (ff_cold) and 74.3%
(ff_hot). The ff_cold transistor figures come from a Gear rerun of its lane deck. In the earlier
runs of 20:48 UTC, where the model still took its worst case over 2,808 random symbols, the figure
was 22.4, 30.1, 26.9 and 59.2% at tt, ss_hot, ss_cold and ff_hot, all set by heights, because the
model's eyes were smaller over the longer pattern.

Why it fell short
-----------------
On the same symbols the model's waveform at the amplifier output matches the transistor one to
5 to 14 mV rms over the run, and its timing to within 4 ps. These figures and the kickback below come
from a Python replica of the model's sum, run on the lane's symbols against v(xrx.amp_out) of the
first trained-code lane runs (19:52 UTC at tt, ss_hot, ss_cold and ff_hot); the replica is a
diagnostic and is not part of the project. The errors come from the sampling instant:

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
