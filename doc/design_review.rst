Design review
=============

The plan of the slice was reviewed before design work by reviewers who had only the requirements
and the plan. Each finding below came with a failing case, and the plan was changed to remove it.
No limit of the specification was eased. DR-1 to DR-9 come from that review. DR-10 to DR-12 come
from a second reading of the plan and the specification, in which nothing was simulated; each was
checked against the plan before it was entered here. DR-13 to DR-23 come from a review of the
first transistor lane, its benches and a whole sign-off run of it, and of the parts of the plan
that changed with them.

The last column names the test or run that covers the finding. Where that test belongs to a part
that is not built yet (the transistor ZQ front end, the delay-step bench), the row says so, and the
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
     - The DAC tables of the characterisation at every corner, the slicer bench's reach figures,
       and the logic bench case ``eye_edge_beyond_dac_dr5`` (DAC ends inside the outer eyes;
       training must still succeed).
   * - DR-6
     - high
     - A 30 mV comparator offset moves each ZQ flip point by about 18%, and the pull-up,
       calibrated against that pull-down, ends near 34 ohm. A 5-bit code cannot give a 3% step
       across the FET spread of the corners.
     - Comparator trimmed with its inputs nulled before the search. 6-bit code on always-on base
       fins with a step of at most 3% at ff_cold. Reaching a code end without a flip is a failure.
     - Logic bench cases ``zq_no_flip`` (failure status within the ZQ time-out) and
       ``zq_comparator_plus45`` and ``zq_comparator_minus45`` (trim residual within 3 mV and both
       legs within 7% of 40 ohm). The driver bench with comparator draws on a transistor
       ``zq_front`` is not built yet (``zq_front`` pending). The driver's code step is measured by
       ``benches/driver.py``.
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
       that stops on the time step runs once more with Gear integration.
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
