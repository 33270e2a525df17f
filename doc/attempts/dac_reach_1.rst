DAC reach, attempt 1
====================

Target: every slicer's trim DAC reaches the outer eye edge plus 4 sigma of the slicer's raw offset
at that threshold, at every corner, with the kick on amp_out at most 5 mV and the offset after trim
at most 10 mV.

What was tried
--------------
Each slicer and trim DAC took a static ``up`` pin, tied to the supply for the upper slicers and to
ground for the lower ones. In the slicer, ``up`` switched an input leg into both buffers: a p leg
(slvt, 12 fins, behind a 10-fin switch) for the upper slicers and an n leg (lvt, 8 fins, behind an
8-fin switch) for the lower ones, beside an always-on inverter of 3 n and 2 p fins, with lighter
diode loads. In the DAC, ``up`` drove a strapped leg of 5.23 kohm on ``out`` and its complement on
``mirror``, with the centre links raised from 4.43 to 18 kohm to keep the step.

Figures (schematic, slicer bench at ss_cold, 16 draws, the bench of commit bf7bf1a with the reach
taken from each side's own DAC tables; frontend bench's kick computation rerun on its saved
ff_cold waveforms; 2026-12-22 UTC):

.. list-table::
   :header-rows: 1

   * - Run
     - Reach margin at 4 sigma, upper / lower (mV)
     - Raw offset sigma at the outer level, upper / lower (mV)
     - Offset after trim (mV)
     - Kick at ff_cold (mV)
   * - buffers peaking at +55 / -75 mV, 07:33
     - +21.9 / +21.6
     - 27.0 / 30.7
     - 12.0
     - not run
   * - upper peak flattened to +35 mV, 08:18
     - +40.8 / -18.4
     - 22.3 / 40.6
     - 4.4
     - 5.22

The DAC spanned -98.5 to +292.8 mV about vbias at ss_cold with ``up`` high (3.08 mV a step) and
no zero trim reached code 0 or 127.

Why it fell short
-----------------
A buffer whose gain peaks sharply far from the middle level gives inp and inn very different gains
for a draw with a large raw offset, so one code step moves the trip by several LSB and the trim
leaves 12 mV. Flattening the peak fixed the trim but left the lower side 18 mV short at 4 sigma,
and the lighter loads let the latch's charge swing ap and an further, so the kick at ff_cold rose
from 2.65 to 5.22 mV. A sigma from 16 draws carries about 18% of sampling error, so the lower
margin is marginal either way. Only ss_cold was run on the slicer bench; the other four corners,
the clocks, driver and amplifier benches and the lane were not run on this design.
