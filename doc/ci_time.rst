CI time
=======

The first whole ``signoff run signoff/lane.toml`` ran on a clean clone of commit 33d091e through
``.ci/run``, on a machine with 8 cores that was also running five other simulations (load
average 10 to 13). The signoff run started at 05:58 UTC.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - What was seen
   * - lane
     - tt, ss_hot, ss_cold, ff_cold, ff_hot
     - Boost and DAC sweeps took about 10 minutes a corner and the strobe sweep about 2 minutes a
       code. The bench stopped in its strobe sweep at ss_hot and ss_cold (about 35 minutes in) and
       at ff_cold (about 29 minutes in). At the stop of this work the tt and ff_hot lanes had spent about 25 CPU-minutes each in the lane transient without finishing.
   * - amp
     - ss_hot, ss_cold
     - finished within the first 10 minutes
   * - strobe
     - every corner
     - ff_hot finished in 1055 CPU-s (sweep); tt, ss_hot, ss_cold and ff_cold were stopped by the bench's 20-minute cap
   * - channel
     - tt
     - seconds

The lane bench prints ``cpu_s`` where it finishes; the other benches do not
print their CPU time yet. A run pinned to 2 cores has not been made. The lane alone needs far
more than the 20 CPU-minutes a run that the plan gives it, so CI does not meet its 30-minute aim.
