Logic size, attempt 3
=====================

Target: the logic as two blocks, ``lane_rx`` at most 3,000 ASAP7 cells and ``dq_ctrl`` at most
10,000 with the flow's port buffers (``make cells``), with every function kept.

What was tried
--------------
The logic was split into the lane block and the controller. Each lane took its codes, delay walk,
transmit generator, command fields and core-clock output registers, and the controller kept the
ring of training records with a working copy of each lane's codes, so that it talks to the lanes
over a broadcast bus and a few result bits a lane. Each change below was measured with the flat
mapping of ``make cells`` and kept where it saved cells without a cost in timing:

- A lane's 16 COUNT bits reach the controller along a chain of lane registers instead of 224
  ports and a 16-to-1 selection of 14 bits (about 450 cells in ``read_train``).
- The records behind the ring's head carry the reset codes into it, so 592 code flip-flops lost
  their reset and hold multiplexers, and the head got a clock gate of its own (9,230 to 8,122
  cells in ``read_train``).
- One adder a slicer serves every step of the update datapath (8,037 to 7,914).
- Window writes land when the ring stands at the selected lane, with no held copy (7,914 to 7,852).
- The controller's transmit pattern leaves without registers, since the lanes register their words.
- In the lane: the buffer read through one-hot selects, the gearbox loaded through clock gates,
  the ones of each slicer counted by slicer class, and a ones count that adds each word's ones
  less the goal's share so that only the sign of the sum is read (3,458 to 3,154 mapped alone).

Tried and not kept: the ones of each slicer added as a tree, which cost 229 cells in the lane for
timing that the chain meets (the chain with the goal's share subtracted after the register leaves
284 ps of setup slack on the word clock at the slow corner before placement, and costs 51 cells
more than the chain with the share subtracted before the register, which left 41 ps).

Figure
------
``make cells`` on the sources of commit 0317c91 (03:43 UTC on 2026-12-22): ``lane_rx`` 3,261
cells and 797 flip-flops, 3,611 with its 350 port buffers; ``dq_ctrl`` 10,212 cells and 3,995
flip-flops, 10,588 with its 376 port buffers. The 16 lanes and the controller take 62,388 cells.
The last lane change, a second register for the gearbox's first chunk that gives the word clock's
capture hold room after routing, added 56 cells.

Why it fell short
-----------------
The lane is 7% over. Of its cells, the elastic buffer and its reads take about 540 (256 storage
flip-flops and a 4-to-1 read of 64 bits into the 64 ``rx_word`` flip-flops), the transmit generator
with its 64 output flip-flops about 520, the gearbox and word register 200, the checker 673 and
the counter about 250; 109 inverters follow the inverted outputs of reset flip-flops and about 170
the inverted outputs of the adder map's full and half adders. The controller is 6% over. Its
ring of training records holds 3,328 flip-flops (171 bits of state and 37 of codes for each of 16
lanes), the datapath about 4,300 cells, and the register block, sequencer and ZQ loop 2,660;
376 of its cells are port buffers. Reaching both budgets needs a record of about 150 bits or a
datapath of about 3,800 cells, and a lane without one of its registered 64-bit words.
