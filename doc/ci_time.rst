CI time
=======

The figures below come from the whole ``.ci/run`` of commit 90fdffc on a clean clone with an
empty HOME, on a machine with 8 cores. It ran from 22:08:57 to 23:48:38 UTC (99.7 minutes, exit 0,
verdict ``SIGNOFF OPEN``, 22 of 32 spec items passed, ``spec`` check 5542 s). For its first 25
minutes two lane runs outside CI (ff_hot and ff_cold) shared the machine. Each bench prints
``cpu_s``, the CPU time of its own process and of every ngspice or model run it waited for. Before
the sign-off, the run took about 3.5 minutes to build the model with Verilator, 65 s for the unit
tests and about 3 minutes for the Yosys read of the logic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold, ff_hot
     - 2799, 2687, 2800, 2792
     - finished, 528 symbols compared, no error; characterisation 410 to 430 CPU-s and the model
       runs about 58 CPU-s of each
   * - lane
     - ff_cold
     - 5151
     - finished, 528 symbols compared, no error; two offset decks of the characterisation and the
       lane deck stopped on the time step and reran (the lane deck with Gear), which set the run's
       wall clock
   * - strobe
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 1069, 1020, 1061, 1080, 1038
     - finished at every corner
   * - model
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 375, 425, 450, 534, 367
     - finished; characterisation 326 to 489 CPU-s, training on the model 37 to 56 CPU-s
   * - clocks
     - ss_cold, ff_hot
     - 642, 691
     - finished; least setup and hold slack 47.9 and 33.2 ps at ss_cold, no bit error
   * - amp
     - ss_hot, ss_cold
     - 144, 147
     - finished
   * - logic
     - no corner
     - 360 (the sum of its 17 model runs from its log; the Icarus reset test is not counted)
     - finished: 0 failures in 12 cases, no unknown output after reset
   * - channel
     - tt
     - 1
     - finished

The lane bench now characterises the blocks and trains on the model before its transistor run, in
place of its own boost, threshold and delay sweeps, and its deck runs 688 symbols instead of 632
(104 run-in symbols while the DACs recover from the clocks' start).

Transistor lane deck
--------------------

ngspice's own accounting (``rusage all``) of the transistor lane deck in this run, 688 symbols:

.. list-table::
   :header-rows: 1

   * - Corner
     - Accepted points
     - Analysis CPU (s)
   * - tt
     - 23,623
     - 2,550
   * - ss_hot
     - 23,649
     - 2,453
   * - ss_cold
     - 23,626
     - 2,559
   * - ff_hot
     - 23,624
     - 2,540
   * - ff_cold, first attempt
     - 17,514 (stopped at 32.1 ns on the time step)
     - 1,979
   * - ff_cold, Gear rerun
     - 23,882
     - 2,706

The same decks cost about 1,660 CPU-s each at 632 symbols when five of them ran alone on the
machine (20:48 to 21:34 UTC, 21,640 points each), so about a third of each figure above comes from
the load of a whole sign-off on 8 cores. Both are above the 20 CPU-minutes of the plan
(``lane_cpu_budget`` in ``signoff/pending``, ``doc/attempts/lane_cost_1.rst`` and
``lane_cost_2.rst``).

Against the plan
----------------

The plan gives 5 lane benches 145 CPU-minutes, 5 model benches 50 and the blocks 33. In this run
the lane benches took about 46 CPU-minutes each, and 86 at ff_cold with its reruns, the model
benches about 7, the strobe benches about 18 and the clock benches about 11. On 8 cores the wall
clock is set by the ff_cold lane with its reruns. A run pinned to 2 cores has not been made, and
it would need about 215 minutes (about 430 CPU-minutes in all), past the 120-minute limit of a CI
run.

Earlier runs
------------

In the run of commit 33c0521 the lane took its codes from its own sweeps. Its figures come from the whole ``.ci/run`` of commit 33c0521 on a clean clone with an empty
HOME, on a machine with 8 cores and nothing else running. It ran from 16:56:48 to 18:18:54 UTC
(82.1 minutes, exit 0, verdict ``SIGNOFF OPEN``, 22 of 32 spec items passed, ``spec`` check
4495 s). Each bench prints
``cpu_s``, the CPU time of its own process and of every ngspice or model run it waited for; a bench
that stops prints the same figure in its log. Before the sign-off, the run took about 2 minutes to
build the model with Verilator, 55 s for the unit tests and 3 minutes for the Yosys read of the
logic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Outcome
   * - lane
     - tt, ss_hot, ss_cold
     - 2952, 3037, 3004
     - finished, 528 symbols compared, no error
   * - lane
     - ff_hot
     - 3231
     - finished, 528 symbols compared, no error
   * - lane
     - ff_cold
     - 4369
     - finished, 528 symbols compared, no error; the lane deck stopped on the time step at
       15.87 ns and its Gear rerun finished, which set the run's wall clock
   * - strobe
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 1080, 1065, 1111, 1165, 1156
     - finished at every corner
   * - model
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 476, 472, 474, 661, 470
     - finished; characterisation 413 to 605 CPU-s, training on the model 53 to 59 CPU-s
   * - clocks
     - ss_cold, ff_hot
     - 750, 773
     - finished; least setup and hold slack 47.9 and 33.2 ps at ss_cold, no bit error
   * - amp
     - ss_hot, ss_cold
     - 137, 143
     - finished
   * - logic
     - no corner
     - 461 (the sum of its 17 model runs from its log; the bench prints no cpu_s, and the Icarus
       reset test is not counted)
     - finished: 0 failures in 12 cases, no unknown output after reset, 17:49 to 17:55 UTC
   * - channel
     - tt
     - 2
     - finished

Transistor lane before and after, commit 33c0521
------------------------------------------------

ngspice's own accounting (``rusage all``) of the transistor lane deck, 632 symbols:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Accepted points
     - Newton iterations
     - Analysis CPU (s)
   * - commit 310873d (before), whole ``.ci/run``
     - tt
     - about 28,800
     - not recorded
     - about 3,400 (the lane deck's share of 4155 CPU-s)
   * - commit 33c0521 (after), this run
     - tt
     - 21,640
     - 89,583
     - 2,442
   * - commit 33c0521, this run
     - ss_hot
     - 21,649
     - 84,898
     - 2,378
   * - commit 33c0521, this run
     - ss_cold
     - 21,643
     - 88,676
     - 2,435
   * - commit 33c0521, this run
     - ff_hot
     - 21,641
     - 89,965
     - 2,479
   * - commit 33c0521, this run, first attempt
     - ff_cold
     - 8,500 (stopped at 15.87 ns on the time step at the pad)
     - 73,510
     - 1,006
   * - commit 33c0521, this run, Gear rerun
     - ff_cold
     - 21,862
     - 96,228
     - 2,594

The lane deck now steps at its 2 ps maximum nearly everywhere (about 34 points a UI), so its cost
is the evaluation of about 2,200 devices at every point. It is still above the 20 CPU-minutes of the
plan (``lane_cpu_budget`` in ``signoff/pending``, ``doc/attempts/lane_cost_1.rst``).

Run of commit 19166c0
---------------------

The figures below come from one whole ``.ci/run`` of commit 19166c0 on a clean clone with an
empty HOME, on a machine with 8 cores and nothing else running. It started at 10:14:21 UTC and
ended at 11:19:02 UTC (64.7 minutes, exit 0, verdict ``SIGNOFF OPEN``). The measurement tests took
5 s and the ``spec`` check 3862 s. Each bench prints ``cpu_s``, the CPU time of its own process and
of every ngspice run it waited for; a bench that stops prints the same figure in its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall clock (UTC)
     - Outcome
   * - lane
     - tt
     - 3849
     - 10:14 to 11:19
     - finished, 528 symbols compared
   * - lane
     - ff_hot
     - 3819
     - 10:14 to 11:18
     - finished, 528 symbols compared
   * - lane
     - ss_hot
     - 839
     - 10:14 to 10:28
     - stopped in the strobe sweep at code 26 (no operating point)
   * - lane
     - ss_cold
     - 637
     - 10:14 to 10:25
     - stopped in the strobe sweep at code 21 (no operating point)
   * - lane
     - ff_cold
     - 648
     - 10:14 to 10:25
     - stopped in the strobe sweep at code 63 (time step too small)
   * - strobe
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - 929, 858, 913, 905, 874
     - about 15 minutes each
     - finished at every corner
   * - amp
     - ss_hot, ss_cold
     - 159, 168
     - 10:14 to 10:17
     - finished
   * - channel
     - tt
     - 2
     - 10:28
     - finished

The run used about 14,600 CPU-s (243 CPU-minutes): 163 for the lane benches, 75 for the strobe
benches, 5.5 for the amplifier and a few seconds for the channel. The wall clock is set by the
lane at tt, whose single ngspice run of the whole lane (528 compared symbols) takes about
50 minutes of its 64.

Against the plan
----------------

Each finished lane bench costs about 64 CPU-minutes against the 20 CPU-minutes that the plan gives
the transistor lane, and each strobe bench about 15 CPU-minutes against 1. If the three lane benches
that stop cost as much as the finished ones, they would add about 160 CPU-minutes (an estimate),
so the whole run is well past the 45 minutes planned on 8 cores. A run pinned to 2 cores has not been made. From the figures
above it would need at least 122 minutes (243 CPU-minutes on 2 cores), which is past the
120-minute limit of a CI run, so the lane and strobe benches must be made cheaper before anything
is added to the configuration.

A second whole ``.ci/run`` on a clean clone, of commit 310873d (the same circuits and benches,
with the CPU accounting tidied), ran from 11:27:57 to 12:38:14 UTC (70.3 minutes, exit 0,
``SIGNOFF OPEN``) and gave the same row figures. Its lane benches took 4155 CPU-s at tt and
4168 CPU-s at ff_hot, and stopped after 908, 667 and 671 CPU-s at ss_hot, ss_cold and ff_cold. Its
strobe benches took 930 to 1087 CPU-s a corner and its amplifier benches 149 and 159 CPU-s.
