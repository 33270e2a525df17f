CI time
=======

The figures below come from the whole ``.ci/run`` of commit efad8cb on a clean clone with an empty
HOME, on a machine with 8 cores. It ran from 18:28:28 to 19:42:07 UTC on 2026-12-23 (73.7
minutes), exit 0, verdict ``SIGNOFF OPEN``, 39 of 40 spec items passed, with the unit tests (741)
and the Yosys read before the sign-off. Nothing else ran on the machine. Each bench prints
``cpu_s``, the CPU time of its own process and of every ngspice, model or OpenROAD run it waited
for. No deck stopped on the time step and no deck ran twice.

The lane bench characterises the blocks at its corner and keeps the parameter file, and the model
bench at the same corner reuses it (``doc/datasheet.rst``), so the model bench only trains. Both
flows take 8 OpenROAD threads, which gave the same slack and violation figures as 4. The logic
bench runs four model runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 2136, 1948, 1953, 2228, 2611
     - 512 symbols on transistors, no error at every corner; characterisation 606, 584, 591, 632, 694 CPU-s
   * - model
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 66, 75, 65, 64, 65
     - 16 lanes trained on the model at every corner, on the lane bench's parameter files
   * - flow (``dq_ctrl``)
     - no corner
     - 5,523 (34 minutes wall, 8 threads)
     - routed with no violation, every slack row met
   * - flow_lane (``lane_rx``)
     - no corner
     - 2,378 (13 minutes wall, 8 threads)
     - routed with no violation, every slack row met
   * - logic
     - no corner
     - 1,472 (18 minutes wall, 4 jobs)
     - every logic row met
   * - driver
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 302, 286, 285, 308, 268
     - the three impedances within 36 to 44 ohm at every corner
   * - slicer
     - ss_hot, ss_cold
     - 608, 628
     - offset after trim within its row
   * - frontend
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 214, 177, 187, 222, 260
     - kick within its row
   * - clocks
     - ss_cold, ff_hot
     - 374, 539
     - no bit error, every slack row met
   * - strobe
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 85, 79, 97, 88, 101
     - first and last delay positions
   * - amp
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 77, 83, 80, 81, 73
     - DC gain within its row
   * - channel
     - tt
     - 1
     - finished
   * - faults
     - ``align_done_any_lane``, ``lane_layout_bits_budget``
     - 633 s of wall time for both (the faults print no CPU figure)
     - both caught

About 435 CPU-minutes of benches, of which the two flows take 132. The sign-off began at 18:34 and
its checks of the specification ended after 3,420 s. The flow of ``dq_ctrl`` began at 18:55, after
the model benches, and ended at 19:30; the ff_cold lane and the ``lane_rx`` flow ended at 19:20 and
19:31. The two planted faults took the rest, and the patched lane flow set their end. A machine with
2 cores would run these 435 CPU-minutes in at least 217 minutes, beyond the 120 that CI allows.

The benches start in the order of the rows of the locked limits, so the flows start after the lane,
driver, strobe and model benches whatever their place in ``signoff/lane.toml``. The logic bench
starts with the flows and runs beside them and the lane benches: alone it takes 7.4 minutes
(``doc/logic.rst``), here 18 minutes with four jobs (21 in the run of 73cc345), and in the run of
b80e041 on this machine 23 minutes with two. In the run of 88de702 it took 39 of the 40 minutes it then had. The CI run of
b80e041 on CI's machine failed its spec check after 6,424 s (107.1 minutes); the part of that run's
output on record does not name the failing row. The logic bench now has 60 minutes, and so has the
model bench, which characterises the blocks itself where the lane bench's parameter file is not
there yet when it starts.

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
allows 120. The run of efad8cb took 73.7 minutes. Other machines ran the benches dearer in CPU:
the lane bench at tt cost 2,784 CPU-s in the run of 88de702 (97.5 minutes) against 2,136 here, and
the runs of 805a0b9 and 63807fe, before the reuse, took 126.7 and 126.6 minutes on a machine
dearer still, so on the slowest of them the margin to the 120 is small. The specification aims at 30 minutes for CI, and that aim is missed (``ci_time_aim`` in
``signoff/pending``): five transistor lanes, two routed blocks and the faults cannot end in 30
minutes on 8 cores.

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
     - the same as 805a0b9
   * - 88de702
     - 97.5
     - the flow of ``dq_ctrl``, started 29 minutes into the sign-off
   * - b80e041
     - 107.1
     - on CI's machine; its spec check failed, on a row that the output on record does not name
   * - b80e041
     - 60.6
     - on this page's machine, green, with the logic bench at two jobs (23 minutes)
   * - 73cc345
     - 70.1
     - the flow of ``dq_ctrl``, started 17 minutes into the sign-off
   * - efad8cb
     - 73.7
     - the flow of ``dq_ctrl``, started 21 minutes into the sign-off (this page)
