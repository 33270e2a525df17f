CI time
=======

The figures below come from the whole ``.ci/run`` of commit 07d4f62 on a clean clone with an
empty HOME, on a machine with 8 cores. It ran from 08:35:10 to 09:47:53 UTC (72.7 minutes,
exit 0, verdict ``SIGNOFF OPEN``, 22 of 32 spec items passed, ``spec`` check 3923 s).
From 08:39 a ``make lane`` at tt on another fresh clone shared the machine, one core for its lane deck after a Verilator build of 8 jobs that ran beside the CI's own, and for the first 4 minutes the ff_cold lane of an earlier CI run was still running, so every CPU figure below carries that load. Before the sign-off, the model build with Verilator, the unit tests and the Yosys read of
the logic took about 5 minutes in the run of f4f4255, the last two side by side. Each bench prints ``cpu_s``, the CPU time
of its own process and of every ngspice or model run it waited for. No deck stopped on the time
step and no deck ran twice: every clocked deck takes its maximum step from its corner's fastest
clock edge (design notes).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - 3136, 2803, 2898, 3213, 3709
     - finished, 528 symbols compared with no error at every corner; characterisation 385 to 458
       CPU-s of each
   * - model
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 432, 394, 407, 542, 493
     - finished; characterisation 345 to 476 CPU-s, training on the model about 50 CPU-s
   * - strobe
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 149, 136, 146, 152, 142
     - finished; first and last delay positions only
   * - clocks
     - ss_cold, ff_hot
     - 794, 887
     - finished; least setup and hold slack 47.9 and 33.2 ps at ss_cold, no bit error
   * - amp
     - ss_hot, ss_cold
     - 131, 135
     - finished
   * - logic
     - no corner
     - 531 (the sum of its 17 model runs; the bench prints no cpu_s, and the Icarus reset
       test is not counted)
     - finished: 0 failures in 12 cases, no unknown output after reset
   * - channel
     - tt
     - 1
     - finished

The five lane benches ran side by side from the start of the sign-off, so the ff_cold lane, the
most costly, set the wall clock. The strobe bench now costs about 1.5 CPU-minutes a corner instead
of about 18, because only the two end positions are simulated in CI; ``make strobe-sweep`` runs the
64-position sweep outside CI (``doc/strobe_sweep.rst``).

Transistor lane deck
--------------------

ngspice's own accounting (``rusage all``) of the transistor lane deck in this run, 688 symbols:

.. list-table::
   :header-rows: 1

   * - Corner
     - Maximum step (ps)
     - Accepted points
     - Analysis CPU (s)
   * - tt
     - 1.77
     - 26,632
     - 2,812
   * - ss_hot
     - 2.00
     - 23,633
     - 2,524
   * - ss_cold
     - 2.00
     - 23,624
     - 2,607
   * - ff_hot
     - 1.70
     - 27,464
     - 2,897
   * - ff_cold
     - 1.43
     - 32,154
     - 3,337

The points follow the maximum step, so the deck's cost grows as the step shrinks at tt and the fast
corners. Every deck is above the 20 CPU-minutes of the plan at ss_cold (``lane_cpu_budget`` in
``signoff/pending``, ``doc/attempts/lane_cost_1.rst`` and ``lane_cost_2.rst``).

Lane decks side by side
-----------------------

Since commit 37b8707 the lane bench splits its 512 compared symbols over two decks that run side by
side from power-up (344 and 320 symbols with the 48-symbol run-in, the steady block and the 16-symbol
tail), where one deck of 688 symbols ran before. Outside CI, with two other lane benches and two
helpers' runs on the machine (2026-12-21 13:40 to 14:06 UTC), the lane bench took 2,248 CPU-s at
ss_cold (characterisation 484 s, decks 902 and 832 s) and 2,528 CPU-s at ff_hot (511 s, 1,014 and
974 s), against 2,898 and 3,213 CPU-s in the run of 07d4f62 above, and about 26 minutes of wall clock
each. The characterisation now holds the in-situ front-end decks (about 190 CPU-s) in place of the
stand-in offset decks, which only the ZQ comparator still uses.

Note that CPU seconds grow with the load on this machine: the clock bench at ss_cold took 426 CPU-s
alone (2026-12-21 12:38 to 12:46 UTC) and 794 CPU-s in the whole run of 07d4f62, so a whole run is
bound by the machine's throughput and not by its longest bench once the lane decks are split.

The whole ``.ci/run`` of commit 58726c2 on a clean clone with an empty HOME ran from 15:14:31 to
16:14:43 UTC (3,612 s, 60.2 minutes), exit 0, verdict ``SIGNOFF OPEN``, 25 of 35 spec items passed.
A helper's runs shared the machine during it until they were stopped, so it is not an idle timing,
and it is 12 s over the 60 minutes set for a whole run. Bench CPU in it: lane 2,259 (ss_hot) to
3,105 CPU-s (ff_cold), front end 215 to 284, clocks 534 and 575, amplifier 100 to 109, strobe 108
to 128 CPU-s a corner. Every lane compared 512 symbols with no error, with a least margin at the
decision instants of 16.9 mV (ff_hot) to 36.8 mV (ss_hot) and a kick of 1.79 to 2.65 mV.

Against the plan
----------------

This run took 72.7 minutes, past the 60 minutes set for a whole run on 8 cores, while a sixth lane
deck shared the machine. The run of commit f4f4255 had the machine to itself and took 54.4 minutes
with the same lane, model, clock and amplifier benches. It failed on the strobe bench at ss_hot,
whose end runs have changed since and now cost about 2.5 CPU-minutes a corner. A green run timed on
an otherwise idle machine has not been made. Both runs stay inside the 120 minutes of a CI run.

The specification aims at 30 minutes for CI, and that aim is missed (``ci_time_aim`` in
``signoff/pending``). The five transistor lanes are the reason: each runs on one core at 40 to 62
CPU-minutes, so the longest of them alone sets the wall clock, and the plan still adds the
front-end, driver, slicer, flow and fault benches. A run pinned to 2 cores has not been made. At
about 354 CPU-minutes in all it would take about 177 minutes, past the 120-minute limit of a CI run.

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
     - the ff_cold lane; the strobe bench stopped at ss_hot (design notes), so that run failed
   * - 07d4f62
     - 72.7
     - the ff_cold lane, with a ``make lane`` run sharing the machine (this page)
