Transistor lane cost, attempt 1
===============================

Target: the transistor lane deck at most 20 CPU-minutes at ss_cold, the whole lane bench at most
30 CPU-minutes a corner, with no device, wire load or block removed.

What was tried
--------------
ngspice's own accounting (``rusage all``) of a 104-symbol lane deck at tt showed 4,555 accepted
time points (44 a UI) and 3.7 Newton iterations a point, with the matrix load, that is the
evaluation of about 2,200 BSIM-CMG devices, taking 86% of the time. The time steps clustered
around the bench sources' edges: the aggressors' (at 12.5 ps either side of a boundary) and the
strobe's (10 ps) were breakpoints after which ngspice restarts with a tiny step.

The following were measured on that deck, one at a time (tt, 40 compared symbols, 8 cores
shared):

.. list-table::
   :header-rows: 1

   * - Change
     - Accepted points
     - Analysis CPU (s)
   * - as committed before (PWL sources, SPARSE, every vector kept)
     - 4,555
     - 518
   * - KLU and only the read vectors saved
     - 4,555
     - 437
   * - strobe edges of 12 ps, sharing the data's breakpoints
     - 4,412
     - 421
   * - sources as behavioural functions of time (no breakpoints), SPARSE
     - 3,274
     - 370
   * - the same with KLU
     - 3,274
     - 320
   * - maximum step 3 ps or 4 ps instead of 2 ps
     - stopped
     - time step too small at the receiver pad, with trapezoidal and with Gear integration,
       and with the T lines' breakpoint tolerance raised from 10 to 1000

The lane bench now uses the behavioural sources, KLU, saved vectors only, a 0.4 ns reset and a
DAC table from a coarse run and the codes near each target.

Figure
------
Lane bench at ss_cold, run outside signoff on the committed decks (8 cores shared with other runs,
15:00 to 15:31 UTC): the transistor lane deck took 2,186 CPU-s (36 CPU-minutes, 19,775 accepted
points for 632 symbols, 4.1 iterations a point) and the whole bench 2,548 CPU-s (42 CPU-minutes).
At ss_hot the deck took 2,065 CPU-s and the bench 2,513 CPU-s. In the whole ``.ci/run`` of commit
33c0521 (8 cores, all benches at once) the ss_cold deck took 2,435 CPU-s (21,643 points) and the
bench 3,004 CPU-s, and at ff_cold the deck stopped on the time step and its Gear rerun took
2,594 CPU-s more (``doc/ci_time.rst``).

Why it fell short
-----------------
The steps now sit at the 2 ps maximum (31 a UI), so the cost is about 0.11 s a time point for the
evaluation of every device. A larger maximum step stops on the time step at the receiver pad. The
remaining levers are the number of simulated symbols (528 compared of the 512 required, 32
settling, 24 steady and 48 tail) and the cause of the failure at the pad with larger steps, which
is not found yet.
