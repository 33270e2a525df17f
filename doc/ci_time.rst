CI time
=======

The figures below come from the whole ``.ci/run`` of commit a488655 on a clean clone with an empty
HOME, on a machine with 8 cores and nothing else running. It ran from 20:56:39 to 21:39:01 UTC on
2026-12-21 (2,542 s, 42.4 minutes; the sign-off itself 2,322 s), exit 0, verdict ``SIGNOFF OPEN``,
29 of 35 spec items passed, with the unit tests (667) and the Yosys read before the sign-off. Each
bench prints ``cpu_s``, the CPU time of its own process and of every ngspice or model run it waited
for. No deck stopped on the time step and no deck ran twice.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 1984, 1786, 1864, 2027, 2327
     - 512 symbols, no error at every corner; characterisation 463, 427, 447, 460, 523 CPU-s
   * - model
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 642, 608, 614, 567, 633
     - 16 lanes trained at every corner; characterisation 583, 555, 557, 511, 573 CPU-s
   * - driver
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 229, 222, 224, 243, 222
     - the three impedances within 36 to 44 ohm at every corner
   * - slicer
     - ss_hot, ss_cold
     - 435, 437
     - offset after trim 3.52 and 3.40 mV
   * - frontend
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 166, 141, 148, 158, 183
     - kick 2.23, 1.79, 1.90, 2.55, 2.65 mV
   * - strobe
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 67, 67, 74, 67, 77
     - first and last delay positions
   * - amp
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 64, 53, 56, 60, 54
     - DC gain -1.07 to -2.42 dB
   * - clocks
     - ss_cold, ff_hot
     - 345, 389
     - no bit error, every slack row met
   * - logic
     - no corner
     - about 870 (the sum of the model runs it printed; it prints no cpu_s, and the Icarus reset test is not counted)
     - 0 failures in 20 cases, no unknown output after reset
   * - channel
     - tt
     - 1
     - finished

About 300 CPU-minutes in all. The whole run of de214b2 an hour earlier, with the same benches and
the same figures (only the model's DFE sweep differs), took 66.4 minutes and about 480
CPU-minutes, with every bench 1.4 to 1.9 times dearer in CPU on the same idle machine. The
difference was not traced; both runs had the machine to themselves. The characterisation inside
the model and lane benches holds the ZQ front end's decks, and it costs 2 to 3 times more under
the run's load than alone (196 CPU-s at tt for ``make params``). The 8 cores ran ten lane decks,
the model benches and the logic bench's two model runs at once for most of the run, so the whole
run is bound by throughput.

Transistor lane decks
---------------------

The lane bench splits its 512 compared symbols over two decks that run side by side from power-up,
each with a 48-symbol run-in and a 16-symbol tail, and the first with the 24-symbol steady block.
The time points follow the maximum step. The table is from the whole run of 58726c2, whose decks
are the same; ngspice's "Total analysis time" of these decks is elapsed time, longer than their
CPU under load, so the table gives the bench's own CPU.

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

This run took 42.4 minutes, inside the 60 minutes set for a whole run on 8 cores and the 120 of a
CI run. The run of de214b2 with the same benches took 66.4 minutes, so the margin to 60 minutes
depends on the machine's speed on the day. Since the run of 58726c2 the driver bench (five
corners), the slicer bench (two corners) and the ZQ front end's characterisation in every model and
lane bench have joined it.

The specification aims at 30 minutes for CI, and that aim is missed (``ci_time_aim`` in
``signoff/pending``): about 300 CPU-minutes of benches cannot end in 30 minutes on 8 cores, and the
plan still adds the flow and fault benches.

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
     - throughput, with the lane split over two decks and a helper's runs on the machine
   * - de214b2
     - 66.4
     - throughput, with the driver and slicer benches added; every bench 1.4 to 1.9 times dearer
       in CPU than in the run of a488655
   * - a488655
     - 42.4
     - throughput (this page)
