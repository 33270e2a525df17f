inula-rx datasheet
==================

The slice sends and receives one single-ended DQ bit as PAM3 at 16 GBd (24 Gb/s, three bits on
two symbols) with a forwarded 8 GHz strobe, on ASAP7 at 0.7 V +-5% from -10 to 110 C. All figures
here come from ngspice runs of the hand-written schematics (no layout exists), and each names the
run that made it. Only a ``signoff run`` that ends in ``SIGNOFF PASS`` is signed off; the rows
that are not met yet stand in ``signoff/pending``.

Signalling
----------

Three bits map onto two symbols by the table below, which leaves out (0, 0). The driver is
pseudo-open-drain into 40 ohm to vdd at the far pad, so the DC pad levels are vdd, 0.75 vdd and
0.5 vdd for +1, 0 and -1.

.. list-table::
   :header-rows: 1

   * - bits
     - 000
     - 001
     - 010
     - 011
     - 100
     - 101
     - 110
     - 111
   * - symbols
     - -1 -1
     - -1 0
     - -1 +1
     - 0 -1
     - 0 +1
     - +1 -1
     - +1 0
     - +1 +1

The bench drives the driver's inputs with ``a = b = 1`` for +1, ``a = 1, b = 0`` for 0 and
``a = b = 0`` for -1. The PRBS is PRBS-15 (x^15 + x^14 + 1, not inverted) through the table, with
the named seeds of ``meas/prbs.py``.

Blocks
------

Each block is one file under ``spice/``. ``tx_slice.sp`` and ``rx_slice.sp`` hold only instances
and the 1 fF x wscale wire load of every net between blocks; every internal net carries
0.15 fF x wscale. Resistors and capacitors are ideal elements scaled by rscale and cscale, because
the kit has no resistor or capacitor device.

.. list-table::
   :header-rows: 1
   :widths: 14 34 52

   * - Block
     - Ports
     - Design
   * - pam3_driver
     - a b oe zp0..zp5 zn0..zn5 pad vdd vss
     - Eight identical legs of 320 ohm, each an ideal resistor in series with always-on base fins
       and binary-weighted fins gated by the 6-bit ZQ code. Legs 0 to 3 follow a, legs 4 to 7
       follow b. The logic's ZQ loop sets zp and zn against ``zq_front``, and the lane runs at the
       codes that it finds on the model.
   * - zq_front
     - zp0..zp5 zn0..zn5 sel_pu null rzq inp inn vdd vss
     - A replica pull-down leg (one driver leg) against the bench's 320 ohm reference at rzq, then
       a replica pull-up leg against a second pull-down replica at the calibrated code, and inn at
       vdd/2 from two equal resistors. Transmission gates put inp on rzq, on the pull-up node or,
       with null, on inn. The comparator is the project's slicer with its own trim_dac, both
       instantiated beside the block.
   * - rx_term
     - pad en vdd vss
     - 40 ohm to vdd through a PMOS enable (en high terminates).
   * - eq_amp
     - in out vbias b0 b1 b2 vdd vss
     - DC-coupled divider with a feed-forward capacitor, six inverter transconductors each
       loaded by a diode-connected inverter, interleaved active feedback by inverters, and the
       peaking resistor R_h in series with each feedback inverter's input as a 3-bit switched
       bank. vbias is a replica trip point for the DACs.
   * - trim_dac
     - d0..d6 ref out vdd vss
     - 7-bit threshold centred on ref, held by a decoupling capacitor against kickback.
   * - slicer
     - inp inn clk q qb vdd vss
     - Each input drives its own inverter buffer with a diode-connected load, and a StrongARM
       latch with an SR latch behind it compares the two buffer outputs, so the latch's kick stays
       off the shared amplifier output; q is high when inp is above inn at the rising clk edge.
   * - strobe_rx
     - in out vdd vss
     - The same DC-coupled divider as the amplifier, then self-biased inverter stages to a
       rail-to-rail clock.
   * - delay_line
     - in out g0..g5 vdd vss
     - Inverter chain with MOS-varactor loads switched by a thermometer decode of a 6-bit Gray
       code.
   * - clk_div
     - in rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd vss
     - Phase splitter to ck and ckb, and static CMOS divide-by-2 (ck4) and divide-by-4 (ck2). The
       divider branch runs four inverters behind the slicer clock, and a second divide-by-2 flop
       on the opposite strobe edge gives ck4q, half a strobe period after ck4. The demultiplexers
       of the ckb slicers run on ck4 and those of the ck slicers on ck4q, so that each first rank
       samples near the middle of its slicer's 125 ps output window.
   * - demux_1to4
     - d ck4 ck4b ck2 ck2b q0..q3 vdd vss
     - One slicer's 8 Gb/s decisions to four 2 Gb/s bits, q0 the oldest, retimed on ck2.

Changes from the published amplifier
------------------------------------

The amplifier follows the equalising main amplifier of "Design and Implementation of a Linear
Optical Receiver" (sections 2.4 to 2.6 and 4), which was published in 65 nm CMOS. Three things
changed in this process. Fin-quantised sizing replaces the 2.5 PMOS-to-NMOS width ratio, because
an ASAP7 device comes in whole fins and the lvt PMOS and NMOS drive nearly alike here; the ratio
is set per stage by the fin counts in ``spice/eq_amp.sp``. The chain is single-ended rather than
pseudo-differential, because the DQ line is single-ended and the DC-coupled divider centres the
signal on the first stage's trip point. The peaking resistor becomes a 3-bit switched code,
because the channel and the corner set how much peaking the eye needs, and read training picks
the code.

Lane bench
----------

The ``lane`` bench runs the slice's own driver through the channel into its own receiver, at the
codes that the real logic finds on the model at the same corner:

1. It characterises the blocks as the ``model`` bench does (``benches/characterise.py``) and
   trains all 16 lanes on the model. Training must end in status 0x10.
2. It takes lane 0's boost, delay and threshold codes and the ZQ codes (zp, zn) that the logic's
   loops found, and the aggressor skew within +-0.5 UI (1/16 UI steps) that the model finds worst
   for lane 0's eye. Both lines have the victim's delay, so the skew at the far pads is the skew
   at the channel's near end. The aggressor sources are launched that skew plus the driver's
   characterised delay after the victim's driver inputs, and the bench prints both.
3. It runs the model once more at those codes with the aggressors at that skew, for the
   figures that the transistor lane is compared with.
4. It puts the lane's mismatch draw (named seed ``lane_draw``, the same draw that the
   characterisation measured) on every device of the four slicers and their trim DACs, by
   ``alter`` lines ahead of the transient.
5. It starts the four threshold DACs at their operating point at those codes and that draw, from
   an ``op`` of the front end with the pad at the middle level, because their centring loops take
   10 to 40 ns to settle from a cold start (design notes).

Apart from the DACs, every node of the lane deck starts from zero. The supplies and the high code
pins ramp up in 100 ps and the run uses ``uic``, so that reset (released at 0.4 ns) and not an
operating point sets the latches and dividers, and the PRBS runs from time zero. The maximum step
is a third of the corner's fastest clock edge, at most 2 ps (1.77 ps at tt, 1.43 ps at ff_cold and
1.70 ps at ff_hot), and a deck that stops on the time step fails the bench. Each deck saves only the vectors that the
bench reads and prints ngspice's own accounting (``rusage all``) in its log. The aggressors and the
strobe are behavioural functions of time with the same linear edges as a PWL source, so they add
no breakpoints; the victim's driver inputs are PWL sources (see the design notes). The aggressors'
far-end terminations have a supply of their own.

The lane's 512 compared symbols, with both aggressors switching, are split over two decks that
run side by side, each from power-up with 48 symbols of the stream before its window and 16 after
it; the first deck also carries 8 steady symbols of each level before its window. The bench
samples the sixteen demux outputs 250 ps after each rising ck2,
rebuilds the symbols, and compares them with those sent over a latency search. The pair order
(whether the ck or the ckb slicer holds the earlier symbol of a pair) is taken from the
comparison, as the logic's bit-slip does. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``symbols``, ``symbol_errors``
     - symbols compared and symbol errors, in the better pair order
   * - ``eye_upper_mv``, ``eye_lower_mv``, ``eye_upper_ui``, ``eye_lower_ui``
     - eyes at the slicer input (the amplifier's output) at the best phase, from the compared symbols
   * - ``instant_eye_S_mv``, ``instant_eye_S_ui``, ``instant_margin_S_mv``
     - for each slicer S (ue, le, uo, lo): eye height and width at its decision instants (its
       clock crossing, ck for the even slicers and ckb for the odd ones, plus its decision delay),
       and the smaller distance of either side from its trip point at those instants; delays and
       trip points come from the in-situ front-end run inside the bench
   * - ``margin_least_mv``
     - the least of the four margins at the decision instants
   * - ``quiet_eye_S_mv``, ``quiet_margin_S_mv``
     - the same 5 ps before the clock crossing, a diagnostic only
   * - ``model_eye_S_mv``, ``model_margin_S_mv``
     - the same height and margin from the model, at the same codes and skew
   * - ``model_error_pct``
     - the worse of the height error (against the transistor eye's height) and the margin error
       (against half of that height, the largest margin the eye allows), over the four slicers;
       ``model_height_error_pct`` and ``model_margin_error_pct`` give each, and
       ``model_height_error_S_pct`` and ``model_margin_error_S_pct`` give them per slicer
   * - ``zp``, ``zn``, ``boost_code``, ``delay_code``, ``threshold_code_S``
     - the codes trained on the model and run on transistors
   * - ``aggressor_skew_ui``, ``aggressor_launch_ps``
     - the model's worst skew at the far pads, and the launch of the aggressor sources after the
       victim's driver inputs
   * - ``train_us``, ``lanes_trained``
     - the training on the model that gave the codes
   * - ``rlm``
     - level-mismatch ratio of the steady symbols at the amplifier output
   * - ``energy_pj_per_bit``
     - energy of the slice's own supplies (driver and receiver) over the compared symbols, at 24 Gb/s
   * - ``energy_tx_pj_per_bit``, ``energy_rx_pj_per_bit``, ``energy_neighbour_terminations_pj_per_bit``
     - the same per supply; the neighbours' terminations are not the slice's and are not counted
   * - ``cpu_s``, ``model_cpu_s``
     - CPU of the bench and of every ngspice and model run it waited for, and of the model runs alone

Results
-------

The README's tables hold the rows from the whole ``signoff run`` of commit de214b2 (schematic
and model, through ``.ci/run`` on a clean clone, started 19:38:20 UTC on 2026-12-21), with the lane
at the codes trained on the model. Amplifier figures from the same run, with the four buffered
slicers as load:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - Amplifier peaking at 8 GHz over DC, code 7 (dB)
     - 8.04
     - 8.68
   * - Amplifier DC gain, pad to out (dB)
     - -1.37
     - -1.07

The DC gain at tt, ff_hot and ff_cold is -1.52, -2.42 and -1.93 dB (same run). The front-end bench
gives the slicers' kick on amp_out at every corner: 2.23 (tt), 1.79 (ss_hot), 1.90 (ss_cold), 2.55
(ff_hot) and 2.65 mV (ff_cold), against 5 mV (same run).

The strobe path: the span from the same run, which measures the first and last delay positions
only, and the largest step from the full 64-position sweep of
``make strobe-sweep`` (``doc/strobe_sweep.rst``, 2026-12-21 05:23 to 05:53 UTC):

.. list-table::
   :header-rows: 1

   * - Corner
     - Span, positions 0 to 63 (ps)
     - Largest step (ps)
   * - tt
     - 144.8
     - 3.40
   * - ss_hot
     - 160.7
     - 3.71
   * - ss_cold
     - 146.0
     - 3.51
   * - ff_cold
     - 139.5
     - 3.44
   * - ff_hot
     - 153.8
     - 3.50

The delay rises with every position at every corner in the sweep. The channel gives 7.26 dB of trace loss at
8 GHz and 2.25% far-end crosstalk from each neighbour (tt).

The slicer bench draws 16 mismatch samples of the slicer and its trim DAC (threshold sigma of
25 mV over the square root of the fins), trims each with the logic's zero-trim search on clocked
decisions, and reads the residual offset by clocked transients. In the same run it gives 3.52 mV
(ss_hot) and 3.40 mV (ss_cold) for the worst draw, with a raw offset sigma of 9.8 and 8.3 mV at the
middle level. The raw sigma reaches 27 to 48 mV at the lower outer level, which the DAC cannot
cover (README and design notes). The driver bench calibrates through the logic's ZQ loop on the
model of ``zq_front`` and gives the impedances in the README's table. Its code step is 3.14% at
ff_cold and 0.42 to 2.62% elsewhere. The calibrated pull-up lies 7.1% below 40 ohm at ff_cold,
and with the comparator forced to -45 mV the pull-down ends at 43.83 ohm, 9.6% above, against the
7% of the ZQ budget (``budget_zq_step`` and ``budget_zq_accuracy`` in ``signoff/pending``).
The ZQ codes hold the driver within 40 ohm +-10% at the temperature and supply where they were
found, and do not follow either. Rerun ZQ (``START`` with
``CTRL.RX_OVR`` set, ``doc/logic.rst``) after either changes.

Demultiplexer capture
---------------------

The clock bench drives two slicers on each clock phase, one at +-5 mV and one at +-200 mV, into
their own demultiplexers from the transistor divider, and measures the setup and hold slack of
every demultiplexer flop against its clock (same run as above, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack, ck / ckb (ps)
     - Hold slack, ck / ckb (ps)
     - Bit errors
   * - ss_cold
     - 62.0 / 52.9
     - 32.6 / 37.6
     - 0
   * - ff_hot
     - 61.3 / 55.9
     - 44.1 / 45.8
     - 0

The project's rows ask for at least 15 ps of each at both corners.

Controller logic
----------------

The logic is synthesisable SystemVerilog under ``rtl/`` for 16 lanes, in two blocks that the
stock OpenROAD flow routes on their own: ``lane_rx``, one in each lane, and the controller
``dq_ctrl`` (``doc/flow.rst``). Their ports, register map, status codes and training sequence are
given in ``doc/logic.rst``, which is part of this datasheet. You start training by writing 0x11 to CTRL (address 0x00), poll STATUS (0x01)
until its busy bit clears, and expect status 0x10 and the training time in cycles in TRAIN_TIME
(0x02). Every state of the sequencer has a time-out register, and a time-out or a search that
reaches the end of its code ends in a failure status, never a hang.

``make rtl`` reads the sources into Yosys with ``read_slang`` and synthesises the logic with the
generic library, ``make cells`` maps each block onto the ASAP7 cells (``lane_rx`` 3,261 cells,
``dq_ctrl`` 10,212 and 10,588 with its port buffers, commit 0317c91), and ``make reset-test`` runs
the reset test in Icarus, which counts output bits that are unknown after reset. The routed blocks
meet every flow row: no violation, and setup and hold slack of 0.0185, 0.3072, 0.0215 and 0.0086 ns
for ``dq_ctrl`` and 0.0315, 0.1593, 0.0118 and 0.0135 ns for ``lane_rx`` at the slow and fast
Liberty corners (the whole run of 9d04181, routed layout with extracted parasitics).

Model
-----

The real-number model under ``model/`` has one module for each SPICE block, with the same name,
and a slice top that runs 16 lanes, each with its two neighbours as aggressors, around the real
logic (``dq_logic``). ``make model`` builds it once with Verilator, and every run reads its parameters from
a file at run time (``+params=FILE``), so no bench rebuilds it. The parameters come from
``benches/characterise.py``, which runs short ngspice decks of the blocks at the corner: the
channel's victim and crosstalk pulse responses at 1/64 UI, the driver's resistance against its
ZQ codes, its delay and edge, the amplifier's step response for every boost code and its DC
transfer, each DAC from operating points with its slicer as load, each slicer's trip points on
amp_out at three thresholds and its decision delay from the in-situ front-end decks (the amplifier
driving all four slicers with their DACs on the real clock path; ``benches/frontend.py``), and the
strobe path's delay against the delay code. The model's slicers trip at their DAC output plus the
offset interpolated at that threshold, and each samples amp_out at its own decision instant. The
ZQ front end is taken from ``spice/zq_front.sp`` at the corner: the comparator's input less its
reference at every pull-down code and every code pair of the pull-up phase, its nulled input, its
trim DAC and its offset with its own mismatch draw.

``make bathtub`` draws the margin scan of lane 0 at ss_cold (``doc/img/bathtub_ss_cold.png``,
``scripts/plot_margin_scan.py``): each slicer's least margin over the model's window at its trained
threshold as its instant moves by up to 1/2 UI, and the chance that the file's 1 mV rms noise
carries the worst symbol across the threshold. The jitter of 0.3 ps rms is not in the scan. From the
model bench's parameter file at ss_cold (commit b9479ac, 2026-12-21 19:01 UTC), the margins at the
trained instants are 53.7 (ue), 45.5 (le), 49.9 (uo) and 45.9 mV (lo), and every slicer's margin stays
above zero from -0.156 to +0.266 UI of its instant.

With ``+dfe`` the model adds a one-tap decision-feedback equaliser to each slicer's samples and
sweeps its tap from -100 to +100 mV in 0.5 mV steps for the widest smaller eye of both phases, at
the trained codes. The model bench prints the tap and the eyes with it at every corner. The tap
comes out negative, because the trained peaking leaves a negative first post-cursor, and it opens
the eyes at ss_cold from 94.2 / 86.7 to 118.9 / 107.0 mV (tap -16.0 mV) and at ss_hot from
100.6 / 96.2 to 114.2 / 111.1 mV (tap -9.5 mV) (model, the README names the run).
A transistor DFE in this half-rate receiver would have to correct a symbol with the decision made
one UI (62.5 ps) earlier by the other phase's slicers, which a latch, a multiplexer and a DAC cannot
do in that time at 0.7 V. It would be unrolled: three pairs of slicers a phase, at the thresholds
shifted by minus the tap, zero and plus the tap, with the other phase's last decision selecting one
pair before the demultiplexer. That is twelve slicers and twelve trim DACs instead of four, three
times the load and kick on amp_out, and a tap search in the read training.

The model works at symbol rate: each decision is the convolution of the symbol history with the
responses at the sampling instant. Noise of 1 mV rms at the slicer input and jitter of 0.3 ps rms
on the strobe are parameters of the file, drawn from named seeds, so any error rate the model
gives is an estimate with that noise and jitter. ``tb/params_tt.txt`` is a parameter set generated
at tt and committed with its generator (its first line names the command).

The ``model`` bench characterises the blocks at its corner, trains all 16 lanes on the model with
the real logic and prints the training time, the lanes trained and error-free afterwards, and the
eye-height loss from the aggressors at their worst skew within +-0.5 UI. The lane bench
characterises the same blocks at the same corner, so each characterisation keeps its parameter
file under ``build/characterised/``, named by the corner and a SHA-256 digest of the netlist (less
its comments), the header, the corner's settings and the sources that ``make params`` records in
``tb/params_tt.txt`` (the characterisation, every project module it imports, and the cells). The ``model`` bench reuses a file with its own digest, where one exists,
and otherwise simulates. The lane bench always simulates, because it also needs the in-situ
decision delays. The ``logic`` bench
closes both loops of the logic around the model on ``tb/params_tt.txt`` and prints its failures,
its cases and the reset test's unknown outputs.

Wire loads doubled
------------------

Every row with the estimated wire loads as drawn (``wscale = 1``, the whole ``signoff run`` of
commit de214b2) and doubled (``wscale = 2``, runs W1 to W3 of ``doc/doubled_wires.rst``, which
names each bench's run). Five figures are in the order tt, ss_hot, ss_cold, ff_hot, ff_cold. The
margin is the least distance from the limit with the wire loads doubled. All figures are from the
schematics, or from the model where the row says so. The logic and flow rows do not depend on the
analog wire loads and were not run with them doubled.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
     - wscale = 1
     - wscale = 2
     - Margin at 2
   * - Symbol errors
     - 0
     - every corner
     - 0 at every corner
     - 0 at tt, ff_hot, ff_cold; 155 at ss_cold; fails at ss_hot, where the divider stops
     - fails at ss_cold and ss_hot
   * - Eye height, upper / lower
     - >= 30 mV
     - ss_hot, ss_cold
     - 101.8 / 92.1, 103.3 / 89.5 mV
     - ss_cold 110.5 / 92.7 mV
     - +62.7 mV (ss_cold)
   * - Eye width, upper / lower
     - >= 0.30 UI
     - ss_hot, ss_cold
     - 0.594 / 0.547, 0.594 / 0.562 UI
     - ss_cold 0.547 / 0.516 UI
     - +0.216 UI (ss_cold)
   * - Level-mismatch ratio
     - >= 0.90
     - ss_hot, ss_cold
     - 0.957, 0.968
     - ss_cold 0.980
     - +0.080 (ss_cold)
   * - Model against transistors
     - <= 20%
     - every corner
     - 25.0, 23.3, 9.7, 19.2, 20.2%
     - 7.7 (tt), 19.3 (ss_cold), 23.8 (ff_hot), 21.8% (ff_cold)
     - -3.8% (ff_hot)
   * - Least margin at the decision instants
     - >= 10 mV
     - every corner
     - 21.6, 28.8, 32.1, 15.8, 19.3 mV
     - 18.0 (tt), 31.1 (ss_cold), 22.8 (ff_hot), 22.6 mV (ff_cold)
     - +8.0 mV (tt)
   * - Slicer kick on amp_out
     - <= 5 mV
     - every corner
     - 2.23, 1.79, 1.90, 2.55, 2.65 mV
     - 1.70, 1.53, 1.65, 1.87, 2.47 mV
     - +2.53 mV (ff_cold)
   * - Amplifier DC gain
     - -3 to 0 dB
     - every corner
     - -1.52, -1.37, -1.07, -2.42, -1.93 dB
     - the same to 0.01 dB
     - +0.58 dB (ff_hot)
   * - Amplifier peaking, code 7
     - >= 6 dB
     - ss_hot, ss_cold
     - 8.04, 8.68 dB
     - 7.55, 8.28 dB
     - +1.55 dB (ss_hot)
   * - Strobe delay span
     - >= 125 ps
     - every corner
     - 144.8, 160.7, 146.0, 153.8, 139.5 ps
     - 144.3, not measured, 145.3, 153.3, 139.3 ps
     - +14.3 ps (ff_cold)
   * - Channel loss, crosstalk
     - 7.0 to 7.5 dB, 2.0 to 2.5%
     - tt
     - 7.26 dB, 2.25%
     - the same (no wire parameter)
     - +0.24 dB, +0.25%
   * - Demux bit errors
     - 0
     - ss_cold, ff_hot
     - 0, 0
     - not measured (ss_cold), 0 (ff_hot)
     - fails at ss_cold
   * - Demux setup / hold slack, ck and ckb
     - >= 15 ps
     - ss_cold, ff_hot
     - 62.0 / 32.6 and 52.9 / 37.6 ps, 61.3 / 44.1 and 55.9 / 45.8 ps
     - not measured (ss_cold); 60.2 / 39.6 and 56.6 / 41.4 ps (ff_hot)
     - +24.6 ps (ff_hot)
   * - Read training time (model)
     - <= 50 us
     - ss_hot, ss_cold
     - 34.29, 34.22 us
     - not measured (ss_hot), 34.38 us (ss_cold)
     - +15.6 us (ss_cold)
   * - Bits trained (model)
     - 16
     - every corner
     - 16 at every corner
     - 16 at tt, ss_cold, ff_cold, ff_hot; not measured at ss_hot
     - 0
   * - Slicer offset after trim
     - <= 10 mV
     - ss_hot, ss_cold
     - 3.52, 3.40 mV
     - 3.36 mV (ss_hot); the bench stopped at ss_cold
     - +6.64 mV (ss_hot)
   * - Driver impedance, high
     - 36 to 44 ohm
     - every corner
     - 38.68, 39.36, 39.18, 36.99, 37.17 ohm
     - 38.68, 39.36, 39.18, 36.99, 37.17 ohm
     - +0.99 ohm (ff_hot)
   * - Driver impedance, low
     - 36 to 44 ohm
     - every corner
     - 41.33, 40.44, 40.49, 42.34, 42.50 ohm
     - 41.33, 40.44, 40.49, 42.34, 42.50 ohm
     - +1.50 ohm (ff_cold)
   * - Driver impedance, middle
     - 36 to 44 ohm
     - every corner
     - 41.72, 40.61, 40.61, 42.24, 42.61 ohm
     - 41.72, 40.61, 40.61, 42.24, 42.61 ohm
     - +1.39 ohm (ff_cold)
   * - Energy (stretch)
     - <= 1.0 pJ/bit
     - tt
     - 0.405 pJ/bit
     - 0.409 pJ/bit
     - +0.591 pJ/bit
   * - Crosstalk loss (stretch, model)
     - <= 20%
     - ss_hot, ss_cold
     - 35.3, 38.9%
     - not measured (ss_hot), 43.2% (ss_cold)
     - missed

With the wire loads doubled, two rows fail and one bench cannot give its figures. At both slow
corners ``clk_div``'s quadrature flip-flop stops toggling after reset while ck4 keeps dividing ck,
so the lane cannot work there. At ss_cold the lane decides 155 of 512 symbols wrongly although its
eyes and margins are open. At ss_hot the strobe path had not settled at code 63 within the 2 to
2.4 ns that its decks allow, so the lane, model and strobe benches stopped before giving a figure;
the divider's failure there was found in a transient of the whole ``rx_slice`` outside the
committed benches. The model misses at ff_cold and ff_hot, as it did at the
fast corners in the lane runs of its third attempt. ``doc/doubled_wires.rst`` gives each failure and its cause as far as it was found.
