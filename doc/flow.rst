Logic flow
==========

The logic is two blocks, and each goes through the kit's stock flow on its own: Yosys and
OpenROAD-flow-scripts (ORFS, ``$FLOW_HOME``) on the ASAP7 platform, from the sources in ``rtl/`` to
a routed, filled and extracted layout. ``lane_rx`` is one lane's block, hardened once and placed
16 times beside the demuxes. ``dq_ctrl`` is the controller on the 500 MHz core clock. The
specification's rows ask for no violation after the flow and no negative setup or hold slack at
the slow and the fast Liberty corner, with a 5% derate.

Running the flow
----------------

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Command
     - What it does
   * - ``flow/run.sh BLOCK``
     - Takes ``lane_rx`` or ``dq_ctrl`` from the sources through synthesis, timing of the
       synthesised netlist, floorplan, placement, clock tree, routing, fill and extraction, then
       checks and times the routed block. Every file goes under ``build/flow/BLOCK``.
   * - ``flow/run.sh BLOCK --synth-only``
     - Stops after the timing of the synthesised netlist, in under a minute. Use it while you
       close the RTL's timing.
   * - ``make flow-lane``, ``make flow``
     - The flow bench on ``lane_rx`` or ``dq_ctrl``, then the plot of the routed block in
       ``doc/img/BLOCK_layout.png``.
   * - ``signoff sim signoff/lane.toml flow_lane``, the same with ``flow``
     - The flow bench as the sign-off runs it, in a folder of its own.

``flow/run.sh`` also takes ``--work DIR`` for another run folder, ``--threads N`` for OpenROAD
(4 by default) and ``--paths N`` for the number of paths reported in each path group (5). Each
stage prints its start, its wall time and its CPU time, and the script ends on the sum of both.
A stage that fails stops the script with a non-zero exit and names its log.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Stage
     - Tool
     - Output under ``build/flow/BLOCK``
   * - ``synth``
     - ORFS, Yosys with ``read_slang``
     - ``results/asap7/BLOCK/base/1_2_yosys.v`` and ``reports/.../synth_stat.txt``
   * - ``synth_timing``
     - OpenSTA, ``flow/synth_timing.tcl``
     - ``reports/.../synth_timing.rpt``: worst setup slack, total negative slack and the worst
       paths of every path group, at the slow Liberty corner with ideal clocks. The script
       prints it.
   * - ``layout``
     - ORFS, OpenROAD
     - ``6_final.odb``, ``6_final.v``, ``6_final.spef`` and ``6_final.gds`` in
       ``results/asap7/BLOCK/base``, and the router's ``reports/.../5_route_drc.rpt``
   * - ``layout_check``
     - OpenROAD, ``flow/layout_check.tcl``
     - ``reports/.../layout_check.rpt``: nets with antenna violations, signal nets without a
       wire, and the cells by kind
   * - ``final_timing_slow``, ``final_timing_fast``
     - OpenSTA, ``flow/final_timing.tcl``
     - ``reports/.../final_timing_CORNER.rpt``: the worst setup and hold paths of every path
       group, one Liberty corner loaded, propagated clocks, the extracted parasitics and the
       block's own SDC

Settings
--------

Both blocks share ``flow/common.mk``. Each block's ``flow/BLOCK/config.mk`` adds its floorplan.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Variable
     - Value
     - Why
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - The sources are SystemVerilog.
   * - ``VERILOG_DEFINES``
     - ``-D OPENROAD_CLKGATE -D ASAP7_CELLS``
     - The first makes ``clock_gate`` the platform's ``ICGx1`` cell through the flow's clock
       gate map; without it every gate becomes a wire. The second brings in the hand-placed
       inverter ``u_word_clock`` of ``lane_rx``, which carries the word clock.
   * - ``CORNER``
     - ``WC``
     - Synthesis maps at the slow corner. The platform's default is the fast one.
   * - ``CORNERS``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``slow fast``, the platform's WC and BC NLDM lists
     - The flow repairs setup and hold at both corners.
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 10 ps, 10 ps
     - The flow repairs with both corners in one session, and the figures come from one corner
       at a time, so a small margin covers the difference.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.50
     - The fastest of the timed runs T1 to T3 below.
   * - ``NUM_CORES`` (``--threads``)
     - 4 (8 in ``signoff/lane.toml``)
     - CI has 8 cores, shared with the ngspice benches. Two threads gave the same layout as
       four, in 73% more wall time and 16% more CPU time (T4 against T1). The flow benches of
       ``signoff/lane.toml`` take 8, because the flow of ``dq_ctrl`` sets the end of the sign-off,
       and gave the same slack and violation figures as with 4 (``doc/ci_time.rst``).
   * - ``CORE_ASPECT_RATIO``, ``CORE_MARGIN``
     - 1, 2 um
     - A square die with room for the pins.
   * - ``PRE_CTS_TCL`` (``lane_rx`` only)
     - ``flow/lane_rx/pre_cts.tcl``
     - See `Clock tree of lane_rx`_.

Every other variable keeps the value of the ORFS installed under ``$FLOW_HOME``. You can
override ``CORE_UTILIZATION``, ``PLACE_DENSITY`` and the margins from the environment for a trial
run.

Timing constraints
------------------

The SDCs are ``flow/lane_rx/lane_rx.sdc`` and ``flow/dq_ctrl/dq_ctrl.sdc``, in ps and fF, the
units of the ASAP7 Liberty. Both set a clock uncertainty of 20 ps for setup and 10 ps for hold,
the 5% derate (``set_timing_derate -early 0.95 -late 1.05``), ``BUFx2`` as the driver of every
input and 2 fF on every output.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 16 14 16 54

   * - Clock
     - Block
     - Period
     - Source
   * - ``clk``
     - both
     - 2000 ps
     - port ``clk``, the core clock
   * - ``clk2g``
     - ``lane_rx``
     - 500 ps
     - port ``clk2g``, the lane clock, asynchronous to ``clk``
   * - ``word_clock``
     - ``lane_rx``
     - 2000 ps
     - generated on ``u_word_clock/Y`` from ``clk2g``, edges 2, 6 and 10, because the divider
       flop runs on the falling edge of ``clk2g``

Port budgets count from the clock's arrival at one register of the domain, the last flop of
its reset synchroniser (``-reference_pin``), so that a block's own clock tree is not spent from
the budget. The top level must then bring the clock to those registers of both blocks at the
same time. A net between the blocks is budgeted as follows, in ps of the 2000 ps period.

.. list-table:: Budgets of a net between blocks
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Net
     - Driving block uses
     - Receiving block uses
     - Left for the wire
     - Hold: old value kept for
   * - command, code and transmit buses and ``read_lane``, ``dq_ctrl`` to the lanes
     - 600 (output delay 1400)
     - 1000 (input delay 1000)
     - 400
     - 60
   * - ``rd_start``, a few gates after registers in ``dq_ctrl``
     - 1000 (output delay 1000)
     - 600 (input delay 1400)
     - 400
     - 60
   * - lane results (``ack``, ``decision``, ``flag``, ``slip``) to ``dq_ctrl``
     - 600 (output delay 1400)
     - 1000 (input delay 1000)
     - 400
     - 20
   * - count chain, ``count`` of one lane to ``count_in`` of the next, and of the last lane to
       ``lane_count`` of ``dq_ctrl``
     - 600 (output delay 1400)
     - 1000 (input delay 1000)
     - 400
     - 20

Outputs to the memory controller and to the analog slice (``rx_word``, ``tx_word``, the codes,
``reg_rdata``, the ZQ outputs, ``rx_valid``, ``status``) have an output delay of 1400 ps and a
hold of 20 ps. The register bus and ``zq_cmp`` into ``dq_ctrl`` have an input delay of 1000 ps and a
hold budget of 20 ps. The slicer bits into ``lane_rx`` have an input delay of 250 ps and a hold budget of
20 ps against ``clk2g``. The raw ``started`` flag leaves ``lane_rx`` with an output delay of 1400 ps against
the word clock.

.. list-table:: Exceptions
   :header-rows: 1
   :widths: 40 60

   * - Exception
     - Reason
   * - ``set_max_delay -ignore_clock_latency 1000`` from ``clk2g`` or ``word_clock`` to ``clk``,
       with ``set_false_path -hold``
     - The lane-to-core crossings inside ``lane_rx`` (elastic buffer to ``rx_word``, results, the
       Gray write pointer, the acknowledge) are bounded by their datapath alone.
       ``-ignore_clock_latency`` is OpenSTA's name for a datapath-only bound.
   * - ``set_max_delay -ignore_clock_latency 2000`` from ``clk`` to ``clk2g`` or ``word_clock``,
       with ``set_false_path -hold``
     - The core-to-lane crossings are the command fields and the request. The fields are held
       from before the request toggles until after the acknowledge, and the request takes two
       word-clock cycles through its synchroniser, so they get a word cycle. The path from the
       command register ``op`` through the counter's increment logic takes about 1,500 ps.
   * - ``set_false_path`` from ``rst_n`` into ``u_rst2g``, and from ``clk2g`` into ``u_rstw``,
       at their flops' reset pins
     - Reset synchronisers take their reset asynchronously and release it on their own clock.
   * - ``set_multicycle_path -setup 2`` (``-hold 1``) from ``word_clock`` to the 2 GHz copies
       ``slip_2g``, ``order_2g`` and ``swallow_copy``
     - The copies are used only after the word domain has waited two words for the gearbox.
   * - ``set_multicycle_path -hold 1`` from ``clk2g`` to ``word_clock``
     - Nothing that the word clock takes from the gearbox changes until one and a half lane
       cycles after its edge: the first chunk alternates between two registers, and the word's
       select moves with the second chunk.
   * - ``set_false_path`` from ``lane_started[*]`` into ``u_started_sync.meta`` and from
       ``zq_cmp`` into ``u_zq.u_cmp_sync.meta`` (``dq_ctrl``)
     - Both are asynchronous, and these are the first flops of their two-flop synchronisers.

Clock tree of lane_rx
---------------------

``flow/lane_rx/pre_cts.tcl`` runs before the clock tree and keeps ``u_word_clock`` untouched. The
flow's clock-inverter repair would otherwise clone that inverter next to its loads, and the tree
builder then stops with a segmentation fault on the generated clock whose pin is gone (run R1).

With both corners in one session, the word clock takes the slow corner's latency up to its
divider at the fast corner too. After the tree of run D1, it reached ``word`` 412 ps after its
source edge at the fast corner in a session with both corners, against 246 ps with the fast
Liberty alone, so the flow saw a hold miss of 61 ps where the fast corner alone has 105 ps to
spare, and its repair inserted 830 hold buffers and stopped on its buffer limit (RSZ-0060).
``pre_cts.tcl`` therefore also drops the hold of the paths from ``clk2g`` into the word domain in
the flow's own session; the timing after routing reads ``lane_rx.sdc``, one corner at a time,
and checks them. Since the gearbox got its second register for the first chunk (0317c91), those
paths are checked against the second lane edge after the word clock. Run R7, without the
exception in ``pre_cts.tcl``, repaired them itself and met both hold rows, so the exception is no
longer needed; the committed flow, which run L1 used, still carries it.

Flow bench
----------

``benches/flow.py BLOCK`` runs ``flow/run.sh`` in ``$SIGNOFF_DIR/BLOCK``, or in ``build/flow/BLOCK``
outside the sign-off, and prints the figures below. It fails, and prints no figure, when the
script fails or when a report is missing, holds a line that it cannot read, lacks a section or
names another block or corner.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``violations``
     - The markers in the detailed router's last DRC report (checked against the last count in
       its log), plus the nets that ``check_antennas`` finds on the routed wires, plus the signal
       nets with two or more pins and no wire
   * - ``setup_slack_slow_ns``, ``hold_slack_slow_ns``
     - Worst setup and hold slack of all path groups (recovery and removal included) at the slow
       Liberty corner, OpenSTA on the routed netlist and its parasitics, propagated clocks, 5%
       derate, the block's SDC
   * - ``setup_slack_fast_ns``, ``hold_slack_fast_ns``
     - The same at the fast Liberty corner, in a session of its own
   * - ``cells``
     - Instances of standard cells in the routed block, clock-tree, hold and port buffers and tie
       cells included. Fill, decap and tap cells are left out.
   * - ``cpu_s``
     - CPU seconds of the script and all that it ran

The sign-off runs the bench on ``dq_ctrl`` as ``flow``, for the locked rows, and on ``lane_rx`` as
``flow_lane``, for rows of the project's own with the same limits. The kit's KLayout DRC deck is
not part of the figure (see `Limits`_). ``tests/test_flow.py`` reads known report excerpts from
``tests/cases/flow_*``: the worst slack in both orders, the time unit, a report of the wrong
corner or block, garbled, truncated and missing reports, router reports that disagree with
their log, and a failed script.

Runs
----

Every run below used OpenROAD 26Q2, Yosys 0.69 and OpenSTA 3.1.0 with the ORFS flow folder of
this machine, on 8 cores, on 2026-12-22. The trial runs T1 to T4 came before the two blocks were
committed. They ran on a stand-in, the ``lane_rx`` of commit 50bd0be (one 2 GHz clock, 1,674
cells after synthesis), with ``clock_gate`` changed in that throwaway copy to use the ICG cell and
a trial SDC outside the project with the lane clock at 2000 ps. They set the floorplan and the
thread count. R1 ran in the work tree, and the other runs in clones of the project at the commit
named. R7 and F2 used the flow files as they stand here with two differences: the plan's bound of
1000 ps from the core clock into the lane clocks, and ``pre_cts.tcl`` without its hold exception.
R2 to R6 used the plan's bound and ``pre_cts.tcl`` as it stands, an SDC without the hold
multicycle from ``clk2g`` to the word clock, and differ further as each row says. R7 and F2 shared
the machine with a whole sign-off run in another folder, which lengthened their wall times.

.. list-table::
   :header-rows: 1
   :widths: 7 33 20 40

   * - Run
     - Command
     - Time (UTC)
     - Sources and settings
   * - T1
     - ``flow/run.sh lane_rx`` in the trial copy
     - 01:42:28 to 01:49:10
     - stand-in, 40%, 0.50, 4 threads
   * - T2
     - the same
     - 01:50:59 to 02:00:04
     - stand-in, 50%, 0.60, 4 threads; K1 shared the machine for its last 3 minutes
   * - T3
     - the same
     - 02:05:04 to 02:12:29
     - stand-in, 30%, 0.40, 4 threads
   * - T4
     - the same with ``--threads 2``
     - 02:13:43 to 02:25:19
     - stand-in, 40%, 0.50, 2 threads
   * - K1
     - ``klayout -zz -rd in_gds=... -r $FLOW_HOME/platforms/asap7/drc/asap7.lydrc``
     - 01:57 to 02:04
     - the final GDS of T1
   * - R1
     - ``python3 benches/flow.py lane_rx``
     - 02:25:50 to 02:27:51
     - the work tree at a42f068, without ``pre_cts.tcl`` and with an earlier ``lane_rx.sdc`` (a
       2000 ps bound from the core clock into the lane clocks); stopped in the clock tree
   * - D1
     - ORFS ``do-4_1_cts`` with ``SKIP_CTS_REPAIR_TIMING=1`` on a copy of R1's run folder, then
       OpenROAD on its ``4_1_cts.odb``
     - 02:34
     - R1's placed block, with the first step of ``pre_cts.tcl``; the hold of ``word[2]`` timed
       with both corners, with the fast and with the slow Liberty alone
   * - R2
     - ``python3 benches/flow.py lane_rx``
     - 02:35:18 to 02:48:27
     - 8aaba31, with a hold margin of 20 ps, a hold budget of 20 ps on the lanes' inputs from
       ``dq_ctrl`` and no false paths into the reset synchronisers
   * - R3
     - the same
     - 02:49:45 to 03:02:03
     - 8ec40d4 (the RTL of 8aaba31), before ``count_in`` and ``read_lane`` had hold budgets of
       their own
   * - K2
     - the same as K1
     - 03:04 to 03:19
     - the final GDS of R3
   * - R4
     - ``python3 benches/flow.py dq_ctrl``
     - 03:03:40 to 03:24:43
     - 8a92d76 (the RTL of 8ec40d4), the flow files of R3; K2 shared the machine
   * - F1
     - ``python3 benches/flow.py lane_rx``
     - 03:24:49 to 03:36:24
     - 8ec40d4 with ``tests/faults/lane_layout_bits_budget.patch`` applied, the flow files of R3
   * - R5
     - ``signoff sim signoff/lane.toml flow_lane``
     - 03:37:55 to 03:48:49
     - 6775367
   * - R6
     - ``signoff sim signoff/lane.toml flow``
     - 03:50:05 to 04:12:12
     - 6775367 (the RTL of 8a92d76)
   * - R7
     - ``signoff sim signoff/lane.toml flow_lane``
     - 04:16:57 to 04:33:02
     - dfc28ce (the RTL of 0317c91)
   * - L1
     - ``python3 benches/flow.py lane_rx --threads 4``
     - 03:43:20 to 03:53:01
     - a copy of the work tree with the RTL of 0317c91 and the flow files of 9d04181: a bound of
       2000 ps from the core clock into the lane clocks, and the hold exception of ``pre_cts.tcl``
   * - F2
     - ``signoff sim signoff/lane.toml flow_lane``
     - 04:34:00 to 04:46:16
     - dfc28ce with ``tests/faults/lane_layout_bits_budget.patch`` applied

.. list-table:: Trial runs on the stand-in
   :header-rows: 1
   :widths: 8 20 12 14 14 16 16

   * - Run
     - Utilisation, density, threads
     - Die (um)
     - Wall (s)
     - CPU (s)
     - Detailed routing (s)
     - Cells, violations
   * - T1
     - 40%, 0.50, 4
     - 30.2
     - 401
     - 1,023
     - 249
     - 2,250, 0
   * - T2
     - 50%, 0.60, 4
     - 27.5
     - 544
     - 1,355
     - 359
     - 2,235, 0
   * - T3
     - 30%, 0.40, 4
     - 34.3
     - 443
     - 1,069
     - 257
     - 2,259, 0
   * - T4
     - 40%, 0.50, 2
     - 30.2
     - 695
     - 1,182
     - 481
     - 2,250, 0

Every trial met its trial SDC. Detailed routing takes most of the time, and the denser
floorplan of T2 routed slowest.

Results
-------

The figures below come from L1 (``lane_rx`` with the committed flow files) and R6
(``dq_ctrl``, the same RTL and flow files as committed), both on the schematic logic's routed
layout with extracted parasitics.

.. list-table:: Routed blocks
   :header-rows: 1
   :widths: 40 16 22 22

   * - Figure
     - Limit
     - ``lane_rx`` (L1)
     - ``dq_ctrl`` (R6)
   * - ``violations``
     - 0
     - 0
     - 0
   * - ``setup_slack_slow_ns``
     - >= 0
     - 0.0315
     - 0.0185
   * - ``setup_slack_fast_ns``
     - >= 0
     - 0.1593
     - 0.3072
   * - ``hold_slack_slow_ns``
     - >= 0
     - 0.0118
     - 0.0215
   * - ``hold_slack_fast_ns``
     - >= 0
     - 0.0135
     - 0.0086
   * - ``cells`` (routed, without fill, decap and tap)
     - 3,000 and 10,000 planned
     - 3,959
     - 10,990
   * - cells after synthesis (``synth_stat.txt``)
     -
     - 3,308
     - 9,766
   * - worst setup slack after synthesis, slow corner, ideal clocks
     -
     - -53.4 ps
     - -72.2 ps
   * - die
     -
     - 40.9 x 40.9 um
     - 75.1 x 75.1 um
   * - wall time, CPU time (``cpu_s``)
     -
     - 581 s, 1,585 s
     - 1,326 s, 4,102 s

In R7 and R6, most of the routed cells beyond synthesis are the flow's port buffers (350 in
``lane_rx``, 374 in ``dq_ctrl``), tie cells (150 and 391, most of them one for the unused set input of each flop
with an asynchronous reset), clock-tree buffers (107 and 260) and hold buffers (115 and 272).
``doc/img/lane_rx_layout.png`` and ``doc/img/dq_ctrl_layout.png`` show the metals of the two
routed blocks, drawn by ``scripts/plot_layout.py`` from the final GDS of L1 and R6, with fill,
decap and tap cells left out.

``dq_ctrl`` meets every row. R4, on the same RTL with the flow files of R3, gave the same netlist
and figures. Its worst setup path at the slow corner runs from the sequencer's state register
``u_seq.state`` through the pattern selection to the output ``tx_common``, which leaves the
block without a register of its own, and keeps 18.5 ps of the 600 ps that its budget gives the
block. Its worst hold at the fast corner is 8.6 ps, on the paths from ``u_regs.tx_pattern`` to
``tx_common``.

``lane_rx`` meets every row. Its worst setup path at the slow corner is the symbol slip, from
``slip_2g`` into the first chunk of the gearbox, with 31.5 ps of the 500 ps lane cycle left. The
command register ``op`` on the core clock reaches the counter's ``increment_q`` on the word clock
in about 1,500 ps, within the 2000 ps bound of the core-to-lane crossings; under a bound of 1000 ps
for those too, run R7 missed setup there by 509.8 ps.

Before the gearbox got its second register for the first chunk (0317c91), ``lane_rx`` also
missed hold at the slow corner, by 67.8 ps in R3 and 67.5 ps in R5, from ``gear`` on ``clk2g``
into ``word`` on the word clock. The word clock reached ``word`` 516 ps after its source edge,
through the divider flop, ``u_word_clock`` and its own tree, while ``clk2g`` reached ``gear``
after 140 ps: 376 ps between them, more than the half lane cycle of 250 ps by which the word
clock's edge led the next write of the gearbox. R5's other figures: 0 violations, 4,009 cells,
setup -0.4956 ns at the slow corner and 0.1583 ns at the fast one, hold 0.0090 ns at the fast
corner, 651 s and 1,722 CPU-s.

The synthesised ``lane_rx`` already has 3,308 cells against the 3,000 planned, and the routed
``dq_ctrl`` has 10,990 against 10,000.

Planted layout fault
--------------------

``tests/faults/lane_layout_bits_budget.patch`` is a deliberate test bug for the ``flow_lane``
bench, declared as a ``[[fault]]`` in ``signoff/lane.toml`` with ``fails =
"spec:flow_lane_setup_slack_fast"``. It copies the core inputs' budget, 1000 ps, into the input
delay of the slicer bits, which are timed against ``clk2g`` at 500 ps, as a slip in editing the
SDC would. The sign-off applies it to a copy of the project. F2 applied it to a clone of dfc28ce
and ran the bench there through ``signoff sim``; F1 did the same on 8ec40d4 with the patch as it
stood for the flow files of R3, which changes the same line.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - R7, clean
     - F2, patched
     - R3, clean
     - F1, patched
   * - ``setup_slack_fast_ns``
     - 0.1601
     - -0.5773
     - 0.1568
     - -0.5772
   * - ``setup_slack_slow_ns``
     - -0.5098
     - -0.6372
     - -0.5075
     - -0.6375
   * - ``hold_slack_slow_ns``
     - 0.0177
     - -0.0095
     - -0.0678
     - -0.0663
   * - ``hold_slack_fast_ns``
     - 0.0128
     - 0.0007
     - 0.0118
     - 0.0018
   * - ``violations``, ``cells``
     - 0, 4,076
     - 0, 4,058
     - 0, 3,936
     - 0, 3,916
   * - wall time, CPU time
     - 963 s, 2,713 s
     - 734 s, 1,873 s
     - 737 s, 1,938 s
     - 695 s, 1,914 s

The row ``flow_lane_setup_slack_fast`` passes on the clean block and fails with the patch, on
the paths from ``bits`` into ``chunk``, in both pairs. The slow corner's setup row fails on
the clean block too, so it cannot show the fault. With the patch the flow also leaves
``bits`` into ``chunk`` 9.5 ps short of hold at the slow corner, because it adds no hold delay
to a path that already misses setup.

Limits
------

* The figure ``violations`` counts what the flow itself checks: the detailed router's DRC,
  ``check_antennas`` and unrouted nets. The kit's KLayout deck (``platforms/asap7/drc/asap7.lydrc``,
  ORFS target ``drc``) is not run by the bench. On the final GDS it found 87 markers of T1 in
  482 s (K1) and 168 of R3 in 883 s (K2), the most on ``M4.S.5`` (58 in R3), ``V1.S.4`` (16),
  ``M1.S.6`` (15) and on the front-end layers inside the kit's cells (``LIG``, ``LISD``, ``V0``).
  Which of them are real was not examined.
* The flow's ``make lvs`` fails as installed and is not used, so nothing compares the GDS with
  the netlist.
* The port budgets count from one register's clock in each domain. The figures hold for the
  blocks side by side only if the top level brings the core clock to those registers of
  ``dq_ctrl`` and of every lane at the same time.
* The flow repairs timing with both corners in one session, where a divided clock mixes their
  latencies (see `Clock tree of lane_rx`_). Only the timing after routing, one corner at a time,
  gives the figures.
* ``set_max_delay -datapath_only`` has no such option in OpenSTA; the SDCs use
  ``-ignore_clock_latency`` with ``set_false_path -hold``, which bound the same path.
