CI time
=======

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
