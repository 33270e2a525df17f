Logic size, attempt 2
=====================

Target: dq_ctrl maps to about 25,000 ASAP7 cells (``make cells``), with every function kept.

What was tried
--------------
Starting from the 46,501 cells of attempt 1, every change was measured with the flat mapping of
``make cells`` and kept only when it saved cells:

- One transmit generator for all lanes instead of 16. Each lane first took the XOR of two taps of
  its sequence (46,164 cells), then a slice of one window of 228 bits that is mapped to symbols
  once, with the slices placed so that neighbouring lanes run at least 24 symbols apart.
- ``LANE_OVR`` and ``THR_OVR`` write the lanes' code registers directly, which removes the 592
  override flip-flops and the 496 output multiplexers (43,383 cells).
- The register window reads the ring record at the ring's head, and the idle ring turns to the
  lane in ``LANE_SEL``, which removes a 16-to-1 selection of 36 bits (40,782 cells with the
  slices).
- The code registers and the register block are loaded through clock gates and take their
  reset values from the shared load data, so their flip-flops need no reset or hold
  multiplexer of their own (39,586 cells).
- The transmit window is extended by ``prbs15_ext`` and the time-outs are held in registers of
  their own, with no change of function (39,530 cells, the figure below).

Measured on one lane mapped alone (1,624 cells) and not kept, because each added cells:
synchronous resets (1,764), latches for the buffer storage (1,655), a 12-bit count (1,641), a
clock gate on the counter (1,753), the odd-slip slicer swap moved into the counter (1,632) and no
reset on the sequencer's working flip-flops (1,663).

Figure
------
``make cells`` gives 39,530 cells and 10,167 flip-flops flat (run from 19:09 to 19:12 UTC on
2026-12-21), 1.58 times the target. Kept apart, lane_rx takes 22,221 cells for 16 instances,
pam3_prbs_chk 4,448 for 16, read_train 9,814, dq_ctrl's own logic 3,135, dq_regs 1,171,
train_seq 864 and zq_loop 652. The logic bench (``make logic``, model at tt) passed all 20 cases
on these sources, with a ``reset_x`` of 0 (see doc/logic.rst).

Why it fell short
-----------------
The 16 lanes alone take 25,984 cells (1,624 each mapped alone). Of a lane, the elastic buffer
that the plan fixes takes 470 cells, the symbol slip 171, the checker 262, the counter 256 and the
sequencer with the marker detection about 465. Each lane needs its own checker and counter,
because the lanes measure in parallel to keep training under 50 us. The flow's adder map and
reset flip-flops add inverters (about 2,270 of the 4,551 in the flat netlist of the 39,586-cell
step), and ABC's fanout buffering adds 2,467 buffers. Reaching 25,000 needs a lane of well under
1,000 cells with its buffer, or fewer lanes for each controller.
