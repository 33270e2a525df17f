Design review
=============

The plan of the slice was reviewed before design work by reviewers who had only the requirements
and the plan. Each finding below came with a failing case, and the plan was changed to remove it.
No limit of the specification was eased. DR-1 to DR-9 come from that review. DR-10 to DR-12 come
from a second reading of the plan and the specification, in which nothing was simulated; each was
checked against the plan before it was entered here. DR-13 to DR-23 come from a review of the
first transistor lane, its benches and a whole sign-off run of it, and of the parts of the plan
that changed with them. DR-24 to DR-39 come from a review of the trained lane at five corners and
of a whole sign-off run of it. DR-40 to DR-43 come from a review of the trimmed front end, the
calibrated driver and the controller, with a whole sign-off run, small runs of the reviewers' own
and a reading of the changed plan.

The last column names the test or run that covers the finding. Where that test belongs to a part
that is not built yet (the delay-step bench), the row says so, and the
part stands in ``signoff/pending``. The logic bench's cases are named as ``benches/logic.py``
prints them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - DR-1
     - high
     - An AC-coupled receiver (time constant of 10 ns or more) that starts on a run of +1 or -1
       symbols is still about 100 mV off centre at the first compared symbol. The mapped PRBS has a
       zero mean but an unbounded running sum, so baseline wander never settles for arbitrary data.
     - DC-coupled receiver. A resistive divider with a feed-forward capacitor maps the middle pad
       level onto the first stage's trip point in ``eq_amp`` and in ``strobe_rx``.
     - Two lane runs at tt (``make dr1``) that start on 32 symbols of +1 and of -1 and compare from
       the first symbol after them, and the logic bench's case ``long_runs_dr1`` (words of long
       runs of one symbol through the trained lanes to rx_word).
   * - DR-2
     - high
     - With default thresholds, a slicer 2 sigma off lies outside a 60 mV eye at every delay and
       boost code, so read training finds no window. At least one of 64 slicers does so with 95%
       probability.
     - Zero trim of every slicer first, with the far end on the middle symbol, then the delay and
       boost search, then fine centring of each threshold.
     - Logic bench cases ``slicer_offset_pairs_dr2`` (+-45 mV on two slicer pairs, training must
       still succeed) and ``slicer_out_of_eye`` (a slicer 300 mV off, training must end in a
       failure status naming its lane).
   * - DR-3
     - high
     - A 4-entry FIFO of 16-bit entries written at 2 GHz and read at 500 MHz overflows every
       cycle, so the checker never locks.
     - Each lane assembles 64-bit words and runs its checker in its own clock domain; only checker
       results cross to the core, by handshake.
     - Logic bench case ``core_phase_dr3``: the core clock at 8 phase offsets against the lane
       clocks, at least 10,000 words each, with no error and no lost result.
   * - DR-4
     - high
     - Crosstalk was counted once at DC gain. Far-end crosstalk closes both edges of each eye and
       the top boost code adds up to 6 dB at its frequencies, so the eye at the slow corners falls
       toward the limit. Edge-aligned aggressors can hide this.
     - The budget script computes the eye with both aggressors at their worst phase through the
       amplifier's response at each boost code; the amplifier rolls off above 10 GHz.
     - ``make budget`` (per-code eye table at tt, ss_hot and ss_cold), the model's skew sweep in
       1/16 UI steps at every corner, and the lane run at the model's worst skew (DR-17).
   * - DR-5
     - medium
     - A +-150 mV DAC about vdd/2 cannot reach the outer edge of an eye plus a 36 mV slicer offset,
       so the edge search clips.
     - 7-bit DAC centred on the amplifier's replica bias, range at least +-200 mV, LSB at most 3.5 mV.
     - The DAC tables of the characterisation at every corner, the slicer bench's
       ``dac_reach_margin_mv`` (in CI at the slow corners, which its row names, and at tt, ff_cold
       and ff_hot in runs outside CI; reach of the worst of 16 draws against the
       amplifier's outer eye edge plus 3 sigma of offset; missed at the slow corners and tt,
       ``budget_dac_reach`` in ``signoff/pending``), and the logic bench case
       ``eye_edge_beyond_dac_dr5`` (DAC ends inside the outer eyes; training must still succeed).
   * - DR-6
     - high
     - A 30 mV comparator offset moves each ZQ flip point by about 18%, and the pull-up,
       calibrated against that pull-down, ends near 34 ohm. A 5-bit code cannot give a 3% step
       across the FET spread of the corners.
     - Comparator trimmed with its inputs nulled before the search. 6-bit code on always-on base
       fins with a step of at most 3% at ff_cold. Reaching a code end without a flip is a failure.
     - Logic bench cases ``zq_no_flip`` (failure status within the ZQ time-out) and
       ``zq_comparator_plus45`` and ``zq_comparator_minus45`` (trim residual within 3 mV and both
       legs within 7% of 40 ohm), and the driver bench at every corner: the logic's ZQ loop on the
       model of the transistor ``zq_front`` with its comparator's mismatch draw, the rows
       ``driver_z_pullup``, ``driver_z_pulldown`` and ``driver_z_mid`` at those codes, and the
       impedances with comparator offsets at +-2 sigma, +-3 sigma and a forced +-45 mV, the
       half-step and the code step (3.14% at ff_cold, ``budget_zq_step`` in ``signoff/pending``).
   * - DR-7
     - medium
     - Steady levels of +-166 mV times the DC gain exceed the amplifier's linear range at ss, and
       a 20 mV output offset then gives a level-mismatch ratio of 0.88.
     - Overall DC gain -3 to 0 dB, compression of the outer levels at most 5%, middle level centred
       through the replica bias.
     - ``amp`` bench: DC transfer over +-250 mV at every boost code, printing the compression; the
       lane's level-mismatch row at the slow corners.
   * - DR-8
     - medium
     - Sweeping the delay code while the strobe runs compresses clock edges in flight below the
       slicers' 40 ps, and a binary carry with skewed bits does the same.
     - Gray-coded delay code moved one LSB per update, thermometer-decoded loads, four words
       discarded after each change.
     - ``strobe`` bench (range, step and monotonicity at every corner) and the logic bench case
       ``delay_jump_assertion_dr8`` (a delay code moved by more than one LSB must fire the
       model's assertion). The bench that steps the code during the strobe on transistors is not
       built yet (``delay_step_bench`` pending).
   * - DR-9
     - high
     - The plan counted only five lane runs, while the benches, the model and the flow need at
       least 260 CPU-minutes, past the CI time on two cores.
     - CPU budget per bench and corner, faults planted on short rows only, the model built once.
     - A timed whole ``signoff run`` with the CPU time of each bench at every corner, recorded in
       ``doc/ci_time.rst`` (run of commit 90fdffc on 8 cores: 99.7 minutes, about 430
       CPU-minutes). The run pinned to 2 cores has not been made, and the figures show it would
       pass 120 minutes.
   * - DR-10
     - high
     - After training, ordinary memory data has no way out of ``dq_ctrl``: only checker results
       cross to the core. Each lane has its own dividers, so two lanes can start their 32-symbol
       words up to 15 symbol pairs apart, and the self-synchronising checker hides the offset.
     - A received-word output with a valid flag, fed through a FIFO per lane into the core clock,
       and word starts aligned across lanes on a training marker.
     - Logic bench case ``aligned_words_dr10``: random words sent on all 16 lanes after training
       must arrive at rx_word unchanged and aligned across the lanes.
   * - DR-11
     - high
     - A 40 ns training point gives each half-rate slicer 320 decisions. With the upper threshold
       in its eye, 120 ones are expected with a sigma of 8.7, so a density window of about +-26
       also accepts a threshold that misreads a third of the 80 middle symbols. The density search
       hardly sees ISI and can rank an over-boosted code with a small eye above a good one.
     - Ones density only sets the starting thresholds. Boost codes are ranked by eye edges taken
       from checker symbol errors, one threshold moved at a time, over a longer window.
     - Logic bench case ``over_boost_dr11``: boost code 7 given 2.5 times its peaking, which
       widens the level spacing and shrinks the eye; training must not pick it on any lane.
   * - DR-12
     - high
     - The eye-height budget subtracted ISI from one side of each eye only. With ISI on both sides
       (2 x 22 mV), compression of 5.5 mV and crosstalk of 26.6 mV at the pad raised by up to
       1.33 at the crosstalk's frequencies, the eye at ss is about 25 mV, and about 16 mV at 2.5%
       crosstalk, not 45 mV.
     - ISI is counted on both sides of each eye. The budget script's peak-distortion eye at both
       slow corners with 2.5% crosstalk must exceed 30 mV before the amplifier's sizing is taken
       as final.
     - ``make budget`` prints the per-code eye with both-sided ISI, and a line on the 30 mV rule
       at both slow corners; the lane's eye rows at the slow corners.
   * - DR-13
     - high
     - The lane bench stopped in its strobe-path runs at ss_hot and ss_cold (no operating point)
       and at ff_cold (time step too small), so three corners compared no symbol.
     - Every transient deck of the lane starts from zero: the supplies and the high code pins
       ramp up in 100 ps and the run uses ``uic``, so reset sets the latches and dividers. A deck
       that stops on the time step ran once more with Gear integration, until DR-28 replaced the
       rerun with a maximum step for each corner.
     - The lane bench at all five corners in the whole ``signoff run`` (commit 33c0521: 528
       symbols compared with no error at every corner; at ff_cold after a Gear rerun).
   * - DR-14
     - high
     - One lane bench cost about 71 CPU-minutes at tt, against 20 planned. The deck kept every
       vector, its sources put about 6.5 breakpoints in each UI, reset lasted 1 ns and the DAC
       table took 128 operating points.
     - The deck saves only the vectors the bench reads. The bench sources are behavioural
       functions of time with the same edges, so they set no breakpoints. KLU, reset released at
       0.4 ns, and the codes from training on the model instead of transistor sweeps. No device,
       wire load or block was removed.
     - ngspice's own accounting (``rusage all``) in every lane deck log, and the CPU of every
       bench at every corner in ``doc/ci_time.rst``, before and after. The target of 20
       CPU-minutes for the transistor lane is not reached: attempts 1 and 2 in ``doc/attempts/``
       (a larger maximum step stops Newton on the receiver's clock edges).
   * - DR-15
     - high
     - Eyes were taken at the best phase with a free threshold, while the slicers decide at ck
       and ckb against their DAC outputs. A few ps of phase error and the slicer's kickback offset
       can leave less than 30 mV where the slicer decides, and no row would see it (estimate).
     - The lane saves ck, ckb and the four DAC outputs, and prints each slicer's eye height,
       width and threshold margin at its own clock edges, beside the best-phase figures.
     - Lane bench figures ``instant_eye_*`` and ``instant_margin_*`` (margins against each
       slicer's DAC output plus its characterised offset), the model's ``model_eye_*`` and
       ``model_margin_*`` at the same codes and skew, and ``model_error_pct`` (row at every
       corner); tests of ``meas.eye.instant_eye`` and ``meas.compare.model_error_pct``.
   * - DR-16
     - high
     - All four demultiplexers captured on the same ck4 edges. The ckb slicers had about 6.7 ps of
       setup slack at tt before skew, and the ck slicers a hold race at ff_hot (estimates).
     - The first rank of each demultiplexer is clocked near the middle of its slicer's 125 ps
       output window, for both phases.
     - Clock bench rows of the project's configuration: setup and hold slack of both phases at
       ss_cold and ff_hot, at least 15 ps, with the slicer's clock-to-q at a 5 mV input, and no
       bit error through the demultiplexers. The divider now gives ck4q, half a strobe period
       after ck4, for the demultiplexers of the ck slicers.
   * - DR-17
     - high
     - The aggressors were launched edge-aligned at the bench sources, ahead of the victim's
       predrivers, so their crosstalk landed at an uncontrolled phase at each corner, at tt on the
       victim's transitions, the least harmful place.
     - The aggressors are launched at the skew that the model finds worst within +-0.5 UI, referred
       to the victim's transitions at the far pad.
     - The model bench sweeps the skew in 1/16 UI steps at every corner and prints the worst
       (``worst_skew_ui``) with the eye there. The lane bench trains on the model at its corner,
       launches the aggressor sources that skew plus the driver's characterised delay after the
       victim's inputs, and prints ``aggressor_skew_ui`` and ``aggressor_launch_ps``.
   * - DR-18
     - high
     - The lane held the driver at ZQ code 32/32, stronger than 40 ohm at tt, so every eye, level
       and energy figure came from a larger swing than a calibrated driver gives.
     - The driver runs at the code that the logic's ZQ loop finds on the model at that corner.
     - The model bench and the lane bench print the zp and zn that the logic's ZQ loop finds on
       the model at every corner, and the lane runs its transistor driver at them. The logic
       bench's ZQ cases check the loop against 40 ohm. The ZQ front end is still taken from the
       driver tables (``zq_front`` pending).
   * - DR-19
     - medium
     - The neighbours' far-end terminations returned to the receiver supply whose current was
       integrated, so about 0.25 pJ/bit of the printed 0.63 pJ/bit was theirs (estimate).
     - The neighbours' terminations have their own supply, and the lane prints energy per supply.
     - Lane figures ``energy_tx_pj_per_bit``, ``energy_rx_pj_per_bit`` and
       ``energy_neighbour_terminations_pj_per_bit``; the energy row takes the first two.
   * - DR-20
     - medium
     - The committed amplifier was an intermediate candidate whose peaking fell from 9.1 dB at
       code 3 to 6.7 dB at code 4 at ss_hot.
     - The final sizing is committed. Its peaking rises with the code at both slow corners.
     - Amplifier bench at both slow corners, which prints the peaking of every code.
   * - DR-21
     - high
     - The CI sum left out the received-word FIFOs (about 20,000 cells more) and costed faults and
       blocks low. Recomputed, CI needs about 300 CPU-minutes, about 150 minutes on 2 cores.
     - FIFOs of 4 entries, the logic planned at 20,000 cells, faults on rows with two corners or
       none, and CPU tracked per bench.
     - ``doc/ci_time.rst`` from a timed whole run. The received-word FIFOs have 8 entries, not 4,
       because 4 overflowed (design notes), and generic synthesis gives 115,118 cells
       (``logic_size`` pending). The flow's own cell count comes with the flow.
   * - DR-22
     - high
     - A 640-symbol training point left no time for settling and the count handshake, moving one
       threshold at a time needed about 43 us, and 640 symbols sample the joint worst case of ISI
       and crosstalk too rarely to find a true edge.
     - Error counts per slicer so that all thresholds move together, edge points of 2,560 symbols
       for the three best codes only, and a training budget of 23 us.
     - The model bench's training time at every corner (row at both slow corners), and the logic
       bench's over-boost case. The logic's own sequence comes to about 36 us, not 23 us, because
       each delay move discards 4 words (see the design notes).
   * - DR-23
     - medium
     - A clocked latch has no DC trip point, so slicer offsets from operating points miss latch
       mismatch and kickback, and 128 loaded operating points cost at least 8.5 CPU-minutes.
     - Slicer offsets by clocked transients at three DAC codes and DACs by a few operating points
       with their slicer load, within 8 CPU-minutes a corner.
     - ``char_cpu_s`` printed by the model and lane benches at every corner (about 7.5
       CPU-minutes at ss_cold).
   * - DR-24
     - high
     - The four slicers kick the amplifier output that they share. At tt with all four clocked,
       amp_out moves by -19.6 mV 3 ps after each clock edge and by +15 mV 9 ps after it, so the
       kick acts as a threshold error that depends on the pattern. The least margin at ff_hot was
       4.4 mV where the slicers decide.
     - The slicer is changed so that its kick on amp_out stays within 5 mV from 5 ps before to
       10 ps after each edge at every corner, with all four clocked.
     - The front-end bench (``benches/frontend.py``) prints ``kick_mv``, clocked against held
       clocks at the same input, at every corner, with the row ``frontend_kick`` of the project's
       own, and ``tests/test_frontend.py`` checks the measurement on waveforms with a known kick.
   * - DR-25
     - high
     - ``model_error_pct`` read amp_out 7.4 ps after the clock crossing, inside the kick, and
       added the model's own slicer offsets to the transistor thresholds, so a wrong slicer model
       cancelled out of the figure.
     - The model and the transistor reading both use the crossing plus each slicer's measured
       decision delay, and the transistor trip points come from the in-situ bench.
     - ``test_a_model_offset_moved_10_mv_moves_the_model_error`` (``tests/test_modelrun.py``) and
       ``test_a_transistor_trip_point_moved_10_mv_moves_the_model_error``
       (``tests/test_lane_figures.py``). The lane bench prints each slicer's height and margin
       errors and the quiet point 5 ps before the crossing as a diagnostic. Each slicer's eye in the
       model takes only the symbols of the parity it decides, which the lane bench checks against
       its transistor slicers (``test_each_phase_takes_only_the_symbols_it_decides``).
   * - DR-26
     - medium
     - The model used one slicer offset averaged over DAC codes 32, 64 and 96, while the offset
       moves with the code by up to 17 mV, so it was 3 to 6 mV wrong at the trained codes.
     - Offsets against the threshold, interpolated, from the in-situ bench.
     - ``test_offset_is_interpolated_at_the_dac_output`` (model) and
       ``test_offset_is_interpolated_at_the_threshold`` (lane reading), and the lane bench's
       model errors per slicer.
   * - DR-27
     - medium
     - The slicers' decision instant was never measured on transistors. The model assumed a
       sample 7 ps after the crossing, while the amp_out eye at ss_cold is open from 5 ps before
       to 37 ps after it.
     - Each slicer's decision delay from the in-situ bench at the corner, used by the model and
       by the lane's reading.
     - The front-end bench's ``delay_<slicer>_ps`` at every corner, ``test_each_slicer_samples_at_its_own_delay``
       (model) and ``test_each_slicer_decides_at_its_own_delay`` (lane reading), and the lane's
       margins at the decision instants.
   * - DR-28
     - high
     - A whole CI run took 99.7 of its 120 minutes before the driver, slicer-offset, flow and
       fault benches exist. The strobe bench spent about 18 CPU-minutes a corner on 64 codes for a
       row that needs two, and the ff_cold lane deck reran with Gear, which doubled the critical
       path.
     - The strobe bench in CI measures the first and last delay positions, and ``make
       strobe-sweep`` runs the whole sweep outside CI. Every transient deck of the lane, the
       characterisation and the clock bench takes its maximum step from the fastest clock edge at
       its corner, and a deck that stops on the time step fails instead of rerunning.
     - The strobe bench at every corner in the whole ``signoff run``, ``doc/strobe_sweep.rst``,
       the design note on the maximum step, and ``doc/ci_time.rst`` from a timed whole run with
       no rerun in its logs.
   * - DR-29
     - high
     - The logic maps to about 140,000 ASAP7 cells (115,118 generic), so the flow can't route it
       inside a CI run.
     - A counted budget of about 25,000 ASAP7 cells: 4-entry elastic buffers without flow
       control, tx_word from the generators' state, one update datapath a lane stepped over the
       16 lanes, and a lane-select window in the register map.
     - ``make cells`` and its counts per module in ``doc/logic.rst`` (``tests/test_cells.py``
       for the count's reader). It gives 39,530 cells, so ``logic_size`` stays pending
       (``doc/attempts/logic_size_1.rst`` and ``logic_size_2.rst``).
   * - DR-30
     - high
     - Leaving RX_OVR moved the delay code from 10 to 32 in one update, which can glitch the
       strobe.
     - The delay walks one step per update in every mode, and training starts only when the
       applied code equals its own.
     - Logic bench case ``leave_override_dr30``, which leaves RX_OVR with the model's delay-step
       assertion armed.
   * - DR-31
     - high
     - Alignment in RX_OVR never tried the other slicer order, and the model always gave order 0,
       so no case ran it.
     - Alignment tries both orders inside its time-out, and a model option gives order 1.
     - Logic bench cases ``slicer_order1_training_dr31`` and ``slicer_order1_override_dr31``
       (model option ``+slicer_order=1``), which found the marker that read the same under both
       orders (design notes).
   * - DR-32
     - medium
     - ``core_phase_dr3`` released reset on a core edge, so its 8 offsets gave only 2 lane-to-core
       phases, and it counted 3,200 words a phase without checking rx_word.
     - Reset is released apart from the core clock, the core clock is shifted in 8 steps after
       it, and each phase counts 10,000 words and checks rx_word.
     - Logic bench case ``core_phase_dr3``, which prints the 8 phases it measured, counts 10,000
       words at each and checks rx_word. The word count takes the least over the phases, with a
       unit test (DR-37).
   * - DR-33
     - medium
     - The Icarus reset test passed with the reset removed from a lane flip-flop, because it
       checked the outputs only from 8 cycles after release, with no register write or START.
     - Every output is checked from the first edge after release, and a short START and MEASURE
       runs through the register bus.
     - The Icarus reset test (``make reset-test``, reset_x in the logic bench) and
       ``tests/test_reset_fault.py``, which applies ``tests/faults/lane_count_reset.patch`` to a
       copy and expects unknowns on the lane's count flops.
   * - DR-34
     - medium
     - The default state time-outs add up to 64.6 us, so a training slower than the 50 us limit
       still ended DONE.
     - A whole-training time-out of 50 us, set in a register, ends in a failure status.
     - Logic bench case ``training_timeout_dr34``, with a model whose strobe stops 2 us of every
       4 us, ending in status 0x98 at 50 us.
   * - DR-35
     - high
     - The logic bench ran on a parameter set whose header named a bench that does not exist and
       which predated changes to clk_div, rx_slice and the characterisation.
     - ``make params`` generates the set from the characterisation at tt, and its header names
       the target and a digest of the files it came from.
     - A unit test that fails when those files no longer match the digest.
   * - DR-36
     - high
     - The amplifier bench put an ideal resistor, ideal sources or a capacitor in place of a
       missing rx_term, trim_dac or slicer and still printed its peaking, and the strobe bench did
       the same with its termination and clock.
     - Both benches stop with an error that names the missing cell. The clock bench lost its
       reuse cache, and the driver bench its held default codes.
     - Unit tests that build each deck without a cell.
   * - DR-37
     - medium
     - Row figures came from untested code: the channel's loss and crosstalk, the lane's energy,
       the ck and ckb mapping of the instant eyes, and the logic bench's word count, which kept
       the last phase's count.
     - Known-answer tests, both orders where a worst is picked, and a garbled input for each.
     - Those unit tests.
   * - DR-38
     - low
     - A test marked xfail with strict=False passed, so the mark hid nothing and could hide a
       training fault.
     - The test passes on the committed logic (training ends DONE on that channel), so its mark
       is removed and a training fault there fails the unit tests.
     - ``tests/test_modelrun.py::test_training_on_the_hand_made_channel``.
   * - DR-39
     - medium
     - The fast corners have the least eye and margin (37.6 / 40.1 mV at ff_cold against
       77.1 / 79.0 mV at ss_cold), and the amplifier's DC gain falls to -4.3 dB at ff_hot
       against the plan's -3 to 0 dB.
     - Find the cause of the ff_cold eye, and hold the DC gain within -3 to 0 dB at every corner
       by setting it from ratios that track.
     - The amplifier bench's DC gain at every corner with the row ``amp_dc_gain`` (design notes),
       and the lane's least margin at the decision instants at every corner with the row
       ``decision_margin``, given per corner in the README.
   * - DR-40
     - high
     - The lane logic ran entirely on the 2 GHz clock: the path from the 16-bit popcount through
       the 14-bit count to the goal compare took 1.88 ns at the slow ASAP7 corner against 0.5 ns,
       the latch-and-AND clock gates missed their gating checks, and the core's read_train path
       took 3.14 ns against 2 ns, so no lane could count errors in silicon.
     - Only the input register, the symbol slip and the gearbox run at 2 GHz; the checker,
       counter, sequencer and marker search run on the lane's word clock with the word's ones
       registered before the count; the core's visit starts from registered results, a
       registered start of the edge search and registered bit masks; clock gates are the
       platform's ICG cell.
     - The flow benches ``flow`` (``dq_ctrl``) and ``flow_lane`` (``lane_rx``): setup and hold
       slack at the slow and fast Liberty corners with a 5% derate; OpenSTA on the synthesised
       netlists at the slow corner before routing (``doc/flow.rst``).
   * - DR-41
     - high
     - The controller mapped to 39,530 ASAP7 cells as one block, which the flow could not route
       within a CI run.
     - Two blocks through the flow on their own: ``lane_rx``, hardened once and placed in each
       slice, holding the lane's codes, counting state, transmit generator and output registers
       with a sticky flag for its elastic buffer, and ``dq_ctrl`` on the core clock with a
       broadcast command bus, a few result bits a lane and a chain of count registers.
     - ``make cells`` per block (``doc/logic.rst``; the budgets are missed, ``logic_size`` in
       ``signoff/pending``); the flow benches' figures per block; ``buffer_slip_dr41`` in the
       logic bench; the flow's CPU in ``doc/ci_time.rst``.
   * - DR-42
     - medium
     - DONE was raised in the step that sent the only marker, so one wrong symbol in a lane's
       marker left that lane armed for ever while ``STATUS`` read DONE.
     - DONE waits until every lane has started on the marker; after 64 cycles the lanes are armed
       again and the marker is sent once more; a second miss ends in ``NO_MARKER`` naming the
       lanes.
     - Logic bench cases ``marker_once_dr42`` and ``marker_twice_dr42``.
   * - DR-43
     - medium
     - The Icarus reset test passed with the reset removed from read_train's ``start_held``,
       because Icarus takes ``if (x)`` as false.
     - A list from Yosys of every flip-flop without a reset, compared with the committed list
       ``rtl/reset_free.txt`` of those written before they are read, each with its reason.
     - The reset list check in the logic bench, and its planted patch
       ``tests/faults/start_held_reset.patch`` on a copy, which it must catch.
   * - DR-44
     - high
     - The slicer's input buffers lose gain away from the middle level, so the trim DAC cannot
       reach the lower outer eye edge plus 3 sigma of raw offset for 5 of 16 draws at ss_cold.
     - Buffers biased for each slicer's own threshold and each DAC's range shifted toward its
       outer level; THR_CLAMP for an edge the DAC cannot reach.
     - Not built. The first attempt, run on the slicer bench at ss_cold only, is in
       ``doc/attempts/dac_reach_1.rst``, and the row stands in ``signoff/pending`` as
       ``budget_dac_reach``.
