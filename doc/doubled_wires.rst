Doubled wire loads
==================

ASAP7 gives no layout to extract here, so every net carries an estimated wire load: 0.15 fF on a
local net and 1 fF between blocks, scaled by ``wscale``. ``make wires`` runs every bench at the
corners of its rows with ``wscale = 2`` (``signoff sim signoff/lane.toml BENCHES --at wscale=2``),
outside CI. The logic bench is left out, because it runs on the committed tt parameter set.

Runs
----

All figures are from the schematics, with the wire loads doubled.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Time (UTC, 2026-12-21)
     - Benches
   * - W1
     - 46f8e08, ``make wires WIRE_JOBS=3`` on a clean clone
     - 18:10 to 18:29
     - lane, model, amp, frontend, strobe, clocks, channel
   * - W2
     - 1249b6a with the driver table's longer holds of b9479ac
     - 18:39 to 18:51
     - lane and model at ss_hot and ss_cold, slicer and driver at every corner
   * - W3
     - b9479ac
     - 18:53 to 18:56
     - lane, model and driver at ss_hot
   * - S1
     - the circuit of 1249b6a (``spice/`` unchanged since), a deck outside the committed benches
     - not recorded
     - a 4 ns transient of the whole ``rx_slice`` at ss_hot, strobe from a 40 ohm source with 20 ps
       edges, reset released at 0.5 ns, delay codes 0 and 63, with ``wscale`` = 2 and 1

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures with wscale = 2
     - Run
   * - lane
     - tt
     - 0 errors in 512; eyes 53.3 / 47.4 mV, 0.344 / 0.391 UI; model error 7.7%; least margin 18.0 mV; 0.409 pJ/bit
     - W1
   * - lane
     - ff_cold
     - 0 errors in 512; eyes 86.0 / 88.9 mV, 0.609 / 0.609 UI; model error 21.8%; least margin 22.6 mV
     - W1
   * - lane
     - ff_hot
     - 0 errors in 512; eyes 63.1 / 78.5 mV, 0.625 / 0.641 UI; model error 23.8%; least margin 22.8 mV
     - W1
   * - lane
     - ss_cold
     - **155 errors in 512**; eyes 110.5 / 92.7 mV, 0.547 / 0.516 UI; model error 19.3%; least margin 31.1 mV
     - W2
   * - lane
     - ss_hot
     - **fails**: clk_div's ck4q stops toggling, as at ss_cold, so the lane cannot work; the bench itself stopped on the strobe path's settling check (below)
     - S1, W3
   * - model, strobe
     - ss_hot
     - **not measured**: the strobe path had not settled at code 63 (edges 0.76 ps apart in the characterisation, 0.37 ps in the strobe bench)
     - W3, W1
   * - model
     - tt, ss_cold, ff_cold, ff_hot
     - 16 lanes trained in 34.8, 34.4, 34.3 and 34.1 us; crosstalk loss 43.1, 43.2, 59.4 and 44.9% (stretch)
     - W1, W2
   * - amp
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - peaking 9.84, 7.55, 8.28, 10.09, 9.23 dB; DC gain -1.52, -1.37, -1.07, -1.93, -2.42 dB
     - W1
   * - frontend
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - kick 1.70, 1.53, 1.65, 2.47, 1.87 mV
     - W1
   * - strobe
     - tt, ss_cold, ff_cold, ff_hot
     - span 144.3, 145.3, 139.3, 153.3 ps
     - W1
   * - clocks
     - ff_hot
     - 0 bit errors; setup and hold slack 60.2 / 39.6 ps (ck) and 56.6 / 41.4 ps (ckb)
     - W1
   * - clocks
     - ss_cold
     - **stopped**: ck4q rose once after reset release and stayed high
     - W1
   * - slicer
     - ss_hot, tt, ff_cold, ff_hot
     - offset after trim 3.36, 3.71, 3.82, 3.66 mV; DAC reach margin -73.2, -43.9, +10.5, +33.8 mV
     - W2
   * - slicer
     - ss_cold
     - **stopped**: draw ``slicer_sample_01`` decided 0 over its whole trip ramp (398 to 486 mV)
     - W2
   * - driver
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - pull-up 38.68, 39.36, 39.18, 37.17, 36.99 ohm; pull-down 41.33, 40.44, 40.49, 42.50, 42.34 ohm; middle 41.72, 40.61, 40.61, 42.61, 42.24 ohm
     - W2, W3 (ss_hot)
   * - channel
     - tt
     - loss 7.26 dB, crosstalk 2.25% (the channel has no wire parameter)
     - W1

Failures
--------

- **Clock divider at ss_cold and ss_hot.** At ss_cold, in the clocks bench's calibration deck, ck4
  divides ck correctly, but ck4q, the output of the quadrature flip-flop, rises once at 1.22 ns and
  stays high to the end of the deck at 2.1 ns. At ss_hot (S1), ck4q has no edge in the last 2 ns
  of the 4 ns transient at delay codes 0 and 63 while ck and ck4 toggle; with ``wscale`` = 1 it
  toggles at its rate. The lane therefore cannot work at either slow corner; at ss_cold it
  decides 155 of 512 symbols wrongly with eyes of 110 and 93 mV and a least margin
  of 31 mV, which points at the clocks of the demultiplexers rather than the eye; the lane's own
  clocks were not examined. The cause
  was not isolated. The flip-flop's master and slave paths are single-fin devices, and their nodes
  carry twice the wire load at the slow corners. This is a design failure of ``clk_div``.
- **Strobe path at ss_hot.** The strobe characterisation of the model and lane benches and the
  strobe bench check that successive clock edges agree after a delay-code change. At ss_hot they
  disagreed by 0.76 and 0.37 ps after the 2 to 2.4 ns that the decks allow, so those benches stopped
  and gave no figure. Whether the delay line settles later or keeps drifting was not examined.
- **Settling of the characterisation decks.** The driver table at ss_hot and ss_cold (W1) and the
  ZQ replica sweep at ss_hot (W2) stopped on their own settling checks. Both decks now hold each
  code longer (design notes), and the W2 and W3 runs used them.
- **Slicer bench at ss_cold.** Draw ``slicer_sample_01`` decided 0 over its whole trip ramp, so its
  trip point lay above 486 mV, and the bench stops rather than read a trip it did not bracket. Why
  that draw moved with the wire loads was not examined.
- **Rows that miss as they do with wscale = 1.** model_agreement misses at ff_cold and ff_hot, the
  DAC reach at the slow corners and tt, and the crosstalk loss (stretch) at every corner.
