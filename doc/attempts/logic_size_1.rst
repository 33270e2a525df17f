Logic size, attempt 1
=====================

Target: dq_ctrl maps to about 25,000 ASAP7 cells (``make cells``), with every function kept.

What was tried
--------------
Each lane's received words cross to the core through a 4-entry elastic buffer without flow control,
loaded a 16-bit quarter at a time through latch-and-AND clock gates. tx_word is mapped from the
generators' state. One update datapath steps over the 16 lanes while their next windows run, and
per-lane state is read through a lane-select window. Generic synthesis fell from 115,118 to 51,412
cells.

Figure
------
``make cells`` (Yosys, the kit's SS RVT Liberty, ABC area script) gives 46,501 cells and 10,984
flip-flops flat: lane_rx 22,104 cells for 16 instances, read_train 11,847, dq_ctrl's own logic
6,560, pam3_prbs_chk 4,448 for 16, dq_regs 3,806, train_seq 864, zq_loop 651.

Why it fell short
-----------------
The parts that the plan fixes take about 32,500 cells before any training core or register:
16 elastic buffers (about 582 cells each, measured by removing one), 16 transmit generators with
their mapping (4,541) and 16 lane receivers with their checkers, counters and sequencers (about
1,170 each). Reaching 25,000 needs smaller buffers, fewer state registers per lane or fewer lanes
per controller.
