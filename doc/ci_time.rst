CI time
=======

The figures below come from the whole ``.ci/run`` of commit 58726c2 on a clean clone with an empty
HOME, on a machine with 8 cores. It ran from 15:14:31 to 16:14:43 UTC on 2026-12-21 (3,612 s, 60.2
minutes), exit 0, verdict ``SIGNOFF OPEN``, 25 of 35 spec items passed, with the unit tests (598)
and the Yosys read before the sign-off. A helper's simulations shared the machine during parts of
it, so it is not an idle timing. Each bench prints ``cpu_s``, the CPU time of its own process and of
every ngspice or model run it waited for. No deck stopped on the time step and no deck ran twice.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 2625, 2259, 2343, 2651, 3105
     - 512 symbols, no error at every corner; characterisation 498, 438, 469, 507, 570 CPU-s
   * - model
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 561, 508, 506, 606, 676
     - 16 lanes trained at every corner; characterisation 462, 437, 437, 523, 603 CPU-s
   * - frontend
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 249, 215, 238, 252, 284
     - kick 2.23, 1.79, 1.90, 2.55, 2.65 mV
   * - strobe
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 108, 118, 120, 111, 128
     - first and last delay positions
   * - amp
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 109, 102, 104, 100, 103
     - DC gain -1.52 to -2.42 dB
   * - clocks
     - ss_cold, ff_hot
     - 534, 575
     - no bit error, every slack row met
   * - logic
     - no corner
     - about 1,300 (the sum of the 24 model runs it printed; it prints no cpu_s, and the Icarus reset test is not counted)
     - 0 failures in 20 cases, no unknown output after reset
   * - channel
     - tt
     - 1
     - finished

The sign-off ran twelve to fifteen processes on the 8 cores for most of its length: five lane benches
with two decks each, the model benches, and the logic bench with three model runs at once. The
front-end and clock benches started last. CPU seconds grow with that load: the clock bench at
ss_cold took 426 CPU-s alone (2026-12-21 12:38 to 12:46 UTC) and 534 CPU-s in this run, so the whole
run is bound by the machine's throughput rather than by its longest bench.

Transistor lane decks
---------------------

The lane bench splits its 512 compared symbols over two decks that run side by side from power-up,
each with a 48-symbol run-in and a 16-symbol tail, and the first with the 24-symbol steady block.
The time points follow the maximum step. ngspice's "Total analysis time" of these decks is elapsed
time, longer than their CPU under this load, so the table gives the bench's own CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Maximum step (ps)
     - Accepted points, deck 0 (344 symbols)
     - Accepted points, deck 1 (320 symbols)
     - Whole lane bench CPU (s)
   * - tt
     - 1.77
     - 13,183
     - 12,553
     - 2,625
   * - ss_hot
     - 2.00
     - 11,688
     - 11,125
     - 2,259
   * - ss_cold
     - 2.00
     - 11,685
     - 11,122
     - 2,343
   * - ff_hot
     - 1.70
     - 13,610
     - 12,918
     - 2,651
   * - ff_cold
     - 1.43
     - 15,941
     - 15,069
     - 3,105

The decks cost more than the 20 CPU-minutes of the plan at ss_cold (``lane_cpu_budget`` in
``signoff/pending``, ``doc/attempts/lane_cost_1.rst`` and ``lane_cost_2.rst``). Looser Newton
tolerances saved 6% of the iterations of a short deck and were not taken (design notes).

Against the plan
----------------

This run took 60.2 minutes, 12 s over the 60 minutes set for a whole run on 8 cores, with a helper's
runs on the machine for part of it. It stays inside the 120 minutes of a CI run. Since the run of
07d4f62 the in-situ front-end decks joined every model and lane characterisation (about 190 CPU-s
each), the front-end bench runs at five corners and the amplifier bench at five, and the logic bench
grew from 12 to 20 cases.

The specification aims at 30 minutes for CI, and that aim is missed (``ci_time_aim`` in
``signoff/pending``): about 340 CPU-minutes of benches (this run) cannot end in 30 minutes on 8 cores, and the
plan still adds the driver, slicer, flow and fault benches.

Earlier runs
------------

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall clock (min)
     - What set it
   * - 33c0521
     - 82.1
     - ff_cold lane deck stopped on the time step and reran with Gear; strobe sweep of 64 codes
       at every corner
   * - 90fdffc
     - 99.7
     - the same, with two lane runs outside CI sharing the machine for 25 minutes
   * - f4f4255
     - 54.4
     - the ff_cold lane, one deck of 688 symbols; the strobe bench stopped at ss_hot, so that run
       failed
   * - 07d4f62
     - 72.7
     - the ff_cold lane, one deck of 688 symbols, with a ``make lane`` run sharing the machine
   * - 58726c2
     - 60.2
     - throughput, with the lane split over two decks (this page)
