Strobe delay-line sweep
=======================

The delay_line sets the strobe delay in 64 positions. Its code pins g5..g0 carry the position as
a Gray word, so a one-position move changes one pin, and a thermometer decode switches one more
load onto the chain at each position. The last position, 63, is the Gray word 100000. The word
111111 decodes to position 42. The architecture requires a span of at least 125 ps at every corner,
a step of at most 5 ps and a delay that rises with every position.

Only the span is a row of the specification (``strobe_delay_range``, figure ``strobe.range_ps``).
In CI, ``benches/strobe.py`` therefore measures the first and last positions alone, each held from
the start of its own transient. A step from 0 to 63 inside one transient would move the delay by
about one strobe period, so the edge pairing could not tell it from a lost edge. The end runs send
their marker period at 1.56 ns, after the receiver's coupling capacitors have settled, with both its
high and its low phase 25 ps long, and measure from 2.4 ns. The sweep keeps its marker at 0.81 ns
with only the high phase stretched by 30 ps. The step and monotonic requirements are checked by the
full sweep, which you run with ``make strobe-sweep``.

Running the sweep
-----------------

``make strobe-sweep`` writes ``build/strobe_sweep/strobe_sweep.toml``, which includes
``signoff/lane.toml`` and adds the bench ``strobe_sweep`` with the command
``python3 benches/strobe.py --sweep`` and the same cells as the bench ``strobe``. It then runs
``signoff sim`` on that bench at every corner, three corners at a time, each in
``build/strobe_sweep/CORNER``. ``STROBE_CORNERS`` and ``SWEEP_JOBS`` change the corners and the
number of runs at a time. Because the sweep bench is not in ``signoff/lane.toml``, CI never runs it.

The sweep steps through positions 0 to 63 in one transient, one pin a step, with the same 2 ps
maximum time step as the CI bench. Every position's rising and falling delays are written to
``sweep.csv`` in the run folder. The script exits non-zero when the largest step exceeds 5 ps or
either edge's delay fails to rise at some step. ``--codes N`` sweeps the first N positions only, for a short trial.

.. list-table:: Figures of the sweep
   :header-rows: 1

   * - Figure
     - Meaning
   * - range_ps
     - Delay at position 63 less the delay at position 0, the lesser of the rising and falling
       edges
   * - step_max_ps
     - Largest change of either edge's delay between neighbouring positions
   * - monotonic
     - 1 when both edges' delays rise at every step, else 0

Results
-------

The figures below come from the schematic (no layout exists), from one run of
``make strobe-sweep`` on 21 December 2026 from 05:23:48 to 05:53:57 UTC (exit 0), on the work tree
of commit f000602 with the two-position bench described here. CPU is the bench's own figure ``cpu_s``,
the script and its ngspice runs.

.. list-table:: Full sweep, positions 0 to 63
   :header-rows: 1

   * - Corner
     - Span (ps)
     - Largest step (ps)
     - Monotonic
     - CPU (s)
     - Run (UTC)
   * - tt
     - 144.80
     - 3.40
     - yes
     - 969
     - 05:23:54 to 05:41:01
   * - ss_hot
     - 160.73
     - 3.71
     - yes
     - 879
     - 05:23:54 to 05:39:29
   * - ss_cold
     - 146.04
     - 3.51
     - yes
     - 932
     - 05:23:54 to 05:40:27
   * - ff_cold
     - 139.51
     - 3.44
     - yes
     - 829
     - 05:39:31 to 05:53:20
   * - ff_hot
     - 153.82
     - 3.50
     - yes
     - 808
     - 05:40:29 to 05:53:57

Every corner met the span, step and monotonic requirements, and no run failed.

The CI form of the bench, with its end runs as described above, was run once at every corner with
``signoff sim signoff/lane.toml strobe --corner CORNER -j 1`` on 21 December 2026 (schematic, exit 0
each), while a whole CI run was still using five cores. Its span agrees with the sweep's within
0.04 ps.

.. list-table:: First and last positions only (CI form)
   :header-rows: 1

   * - Corner
     - Span (ps)
     - CPU (s)
     - Run (UTC)
   * - tt
     - 144.80
     - 126
     - 08:31:36 to 08:33:43
   * - ss_hot
     - 160.69
     - 101
     - 08:29:10 to 08:30:51
   * - ss_cold
     - 146.05
     - 108
     - 08:31:36 to 08:33:24
   * - ff_cold
     - 139.51
     - 124
     - 08:31:36 to 08:33:40
   * - ff_hot
     - 153.82
     - 137
     - 08:31:36 to 08:33:54
