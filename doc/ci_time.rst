CI time
=======

The figures below come from the whole ``.ci/run`` of commit 63807fe on a clean clone with an empty
HOME, on a machine with 8 cores. It ran from 05:13:27 to 07:20:02 UTC on 2026-12-23 (126.6
minutes), exit 0, verdict ``SIGNOFF OPEN``, 39 of 40 spec items passed, with the unit tests (738)
and the Yosys read before the sign-off. Nothing else ran on the machine. Each bench prints
``cpu_s``, the CPU time of its own process and of every ngspice, model or OpenROAD run it waited
for. No deck stopped on the time step and no deck ran twice. The circuits, benches and logic are
those of 9d04181 (85.3 minutes), yet every bench cost about 1.4 to 2 times its CPU in the run of
9d04181, so this machine ran the same work more slowly. The run of 805a0b9 just before, with the
same code, took 126.7 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 3168, 2824, 2871, 3321, 3783
     - 512 symbols, no error at every corner
   * - model
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 1085, 1016, 1033, 1095, 1187
     - 16 lanes trained at every corner
   * - flow (``dq_ctrl``)
     - no corner
     - 8,690 (53 minutes wall, 4 threads)
     - routed with no violation, every slack row met
   * - flow_lane (``lane_rx``)
     - no corner
     - 3,735 (24 minutes wall, 4 threads)
     - routed with no violation, every slack row met
   * - driver
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 400, 461, 474, 514, 491
     - the three impedances within 36 to 44 ohm at every corner
   * - slicer
     - ss_hot, ss_cold
     - 763, 790
     - offset after trim within its row
   * - frontend
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 247, 234, 239, 263, 299
     - kick within its row
   * - strobe
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 131, 121, 126, 120, 128
     - first and last delay positions
   * - amp
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 137, 108, 110, 112, 113
     - DC gain within its row
   * - clocks
     - ss_cold, ff_hot
     - 606, 665
     - no bit error, every slack row met
   * - logic
     - no corner
     - not printed (31 minutes wall; the bench prints no ``cpu_s``)
     - every logic row met
   * - channel
     - tt
     - 1
     - finished
   * - faults
     - ``align_done_any_lane``, ``lane_layout_bits_budget``
     - 1,084 s of wall time for both (the faults print no CPU figure)
     - both caught

About 690 CPU-minutes of benches with a figure, of which the two flows take 207. The sign-off's
checks of the specification ended 102 minutes after it began (6,142 s), and the two planted faults
took the rest. The flow of ``dq_ctrl`` began at 06:08, when the lanes and the model had ended, and
set the end of the checks at 07:01. In the run of 9d04181 (85.3 minutes) the same flow took 29 minutes
of wall time under the load of the other benches, against 22 alone. Moving the two flow benches
next to the lane bench in ``signoff/lane.toml`` did not start them earlier: in a run of that order,
started at 05:44 UTC on 2026-12-22, the sign-off started the lane, amplifier, driver and slicer
benches first and no flow after 9 minutes, so the order was put back.

A machine with 2 cores would run the 420 CPU-minutes of the run of 9d04181 in at least 210
minutes, beyond the 120 minutes that CI allows, and each flow's 4 OpenROAD threads would share those cores too.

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

The plan put the whole run at about 420 CPU-minutes and at most 90 minutes on 8 cores, and CI
allows 120. The run of 63807fe took 126.6 minutes and that of 805a0b9 126.7, over those 120,
and the run of 9d04181 of the same circuits and logic took 85.3; the difference is the machine's speed, not the work. The specification aims at 30 minutes for CI, and that
aim is missed (``ci_time_aim`` in ``signoff/pending``): five transistor lanes, two routed blocks and
the faults cannot end in 30 minutes on 8 cores.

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
     - throughput
   * - 9d04181
     - 85.3
     - the flow of ``dq_ctrl``, started last
   * - 805a0b9
     - 126.7
     - the flow of ``dq_ctrl``, started last, on a machine that ran every bench 1.4 to 2.1
       times dearer in CPU
   * - 63807fe
     - 126.6
     - the same as 805a0b9 (this page)
