CI time
=======

The figures below come from the whole ``.ci/run`` of commit 9d04181 on a clean clone with an empty
HOME, on a machine with 8 cores. It ran from 04:18:24 to 05:43:42 UTC on 2026-12-22 (85.3
minutes), exit 0, verdict ``SIGNOFF OPEN``, 39 of 40 spec items passed, with the unit tests
(738) and the Yosys read before the sign-off. For its first 15 minutes a run of the lane flow
outside CI (4 threads) shared the machine. Each bench prints ``cpu_s``, the CPU time of its own
process and of every ngspice, model or OpenROAD run it waited for. No deck stopped on the time
step and no deck ran twice.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 2110, 1872, 1920, 2134, 2432
     - 512 symbols, no error at every corner
   * - model
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 634, 629, 629, 594, 656
     - 16 lanes trained at every corner, 38.16 to 38.66 us
   * - flow (``dq_ctrl``)
     - no corner
     - 4,594 (1,755 s wall, 4 threads)
     - routed with no violation, every slack row met
   * - flow_lane (``lane_rx``)
     - no corner
     - 1,863 (752 s wall, 4 threads)
     - routed with no violation, every slack row met
   * - driver
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 260, 257, 255, 263, 257
     - the three impedances within 36 to 44 ohm at every corner
   * - slicer
     - ss_hot, ss_cold
     - 523, 531
     - offset after trim 3.52 and 3.40 mV
   * - frontend
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 174, 151, 147, 165, 193
     - kick 1.79 to 2.65 mV
   * - strobe
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 83, 80, 73, 78, 74
     - first and last delay positions
   * - amp
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 70, 68, 73, 65, 63
     - DC gain -1.07 to -2.42 dB
   * - clocks
     - ss_cold, ff_hot
     - 357, 422
     - no bit error, every slack row met
   * - logic
     - no corner
     - about 1,400 (a run of ``make logic`` alone took 23.3 CPU-minutes; the bench prints no
       ``cpu_s``)
     - 0 failures in 23 cases, no unknown output after reset, reset list matched
   * - channel
     - tt
     - 1
     - finished
   * - faults
     - ``align_done_any_lane``, ``lane_layout_bits_budget``
     - 670 s of wall time for both (the faults print no CPU figure)
     - both caught: the marker case ends ``DONE`` on the patched logic, and the patched lane
       flow misses ``flow_lane_setup_slack_fast``

About 420 CPU-minutes of benches in all, of which the two flows take 108. The sign-off's checks of
the specification ended 69 minutes after it began (4,134 s), and the two planted faults took the
rest. The sign-off started the benches that run at corners first, so the flow of ``dq_ctrl`` began
only when the lanes had ended and set the end of the run: it took 29
minutes of wall time under the load of the other benches, against 22 alone. Moving the two flow benches
next to the lane bench in ``signoff/lane.toml`` did not start them earlier: in a run of that order,
started at 05:44 UTC, the sign-off started the lane, amplifier, driver and slicer benches first
and no flow after 9 minutes, so the order was put back.

A machine with 2 cores would run the same 420 CPU-minutes in at least 210 minutes, beyond the
120 minutes that CI allows, and each flow's 4 OpenROAD threads would share those cores too.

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
allows 120. This run took 85.3 minutes. The specification aims at 30 minutes for CI, and that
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
     - the flow of ``dq_ctrl``, started last (this page)
