Controller logic
================

The controller ``dq_ctrl`` is synthesisable SystemVerilog for 16 lanes (parameter ``LANES``). It
calibrates the driver impedance, trains the receiver of every lane, sends the slice's own transmit
words and delivers the received words of all lanes aligned to one another. The core runs on
``clk`` at 500 MHz. Each lane assembles and checks its words on its own 2 GHz clock
(``rx_clk2g``) and a divide-by-4 of it, and only the checker results and the received words
cross to the core, by handshake and by an asynchronous FIFO with Gray pointers.

The sources are in ``rtl/``, one module a file. ``make rtl`` reads them into Yosys with
``read_slang`` and synthesises ``dq_ctrl`` with the generic library, and ``make reset-test`` runs
the reset test in Icarus.

Ports
-----

Every lane occupies a fixed slice of each bus. In the table, ``l`` is the lane (0 to 15) and
``s`` the slicer: 0 upper even (ue), 1 lower even (le), 2 upper odd (uo), 3 lower odd (lo).

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Port
     - Dir
     - Use
   * - ``clk``
     - in
     - Core clock, 500 MHz. Every core output changes on its rising edge.
   * - ``rst_n``
     - in
     - Asynchronous reset, active low. It is released synchronously inside each clock domain.
   * - ``reg_addr[7:0]``, ``reg_wdata[31:0]``, ``reg_we``
     - in
     - Register bus, sampled on the rising ``clk``. ``reg_addr`` is a register index.
   * - ``reg_rdata[31:0]``
     - out
     - Register read data, registered: it shows the register at the ``reg_addr`` of the
       previous cycle.
   * - ``rx_clk2g[l]``
     - in
     - Lane clock from the lane's divider, 2 GHz, any phase against ``clk``.
   * - ``rx_bits[16*l + 4*s + k]``
     - in
     - Decision ``k`` (0 the earliest) of slicer ``s`` in one ``rx_clk2g[l]`` cycle, sampled on
       its rising edge.
   * - ``delay_code[6*l +: 6]``
     - out
     - Strobe delay, Gray code.
   * - ``boost_code[3*l +: 3]``
     - out
     - Amplifier peaking code.
   * - ``thr_code[28*l + 7*s +: 7]``
     - out
     - Threshold DAC code of slicer ``s``.
   * - ``zq_cmp``
     - in
     - ZQ comparator output, 1 while the selected leg is weaker than its reference. It must
       be valid within 3 ``clk`` cycles of the rising ``zq_clk`` and held until the next one.
   * - ``zq_clk``
     - out
     - ZQ comparator clock. One pulse of two ``clk`` cycles for each comparison.
   * - ``zq_null``, ``zq_sel_pu``, ``zq_trim[6:0]``
     - out
     - Comparator input short, leg select (1 pull-up) and comparator trim code.
   * - ``zp_code[5:0]``, ``zn_code[5:0]``
     - out
     - Driver pull-up and pull-down codes.
   * - ``tx_word[64*l +: 64]``
     - out
     - Transmit word of lane ``l`` for one ``clk`` cycle, 32 symbols.
   * - ``rx_word[64*l +: 64]``
     - out
     - Received word of lane ``l``. All lanes hold words sent in the same cycle.
   * - ``rx_valid``
     - out
     - ``rx_word`` holds a new set of received words.
   * - ``status[7:0]``
     - out
     - Status code, the same as the low byte of ``STATUS``.

Symbol ``i`` of a 64-bit word is bits ``[2i+1:2i]``, symbol 0 the earliest, in thermometer code
``{upper, lower}``: +1 is ``2'b11``, 0 is ``2'b01`` and -1 is ``2'b00``. A received ``2'b10`` is
a bubble and counts as an error on the slicer that is wrong.

Clocks and reset
----------------

You must hold ``rst_n`` low for at least 8 ``clk`` cycles with ``clk`` and every ``rx_clk2g``
running. Every flip-flop that can reach an output has an asynchronous reset, so no output is
unknown after the release. Each lane releases its own reset two ``rx_clk2g`` edges after
``rst_n`` rises and starts its divide-by-4 there. The lane and core clocks have the same
frequency (a lane's 500 MHz clock and ``clk``), while their phase is arbitrary and may differ from
lane to lane.

The slicers of a lane deliver the symbols interleaved: the even slicers sample on ck and the odd
ones on ckb, so decision ``k`` of an odd slicer lies either just after or just before decision
``k`` of the even slicer. The lane does not need to know which: its pair alignment tries both
orders and both pair phases, and marker alignment then sets the word boundary.

Clock domains
-------------

Each lane has two clocks of its own: ``rx_clk2g[l]`` and its divide-by-4, taken from the
divider flip-flop ``phase_count[1]`` in ``lane_rx``, which a timing constraint must declare as a
generated clock. The core clock and the 16 lane clock pairs are asynchronous to one another.
Besides the two-flop synchronisers, the following signals cross between them, and each is
stable when it is sampled, so its paths are false paths for timing:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Why it is stable
   * - ``lane_op``, ``lane_words``
     - Set by the core in the cycle of the request toggle and read by the lane two cycles after
       the toggle has crossed.
   * - lane counts and flags
     - Held by the lane from its acknowledge until the next request, and read by the core after
       the acknowledge has crossed.
   * - slip and order of a lane
     - Move from the divided clock to the 2 GHz clock of the same lane only while words are
       discarded.
   * - FIFO storage
     - An entry is read only after the write pointer that covers it has crossed.

Synthesis and reset
-------------------

The figures below come from ``make rtl`` (Yosys 0.69, ``read_slang`` and ``synth -top dq_ctrl``
with the generic cell library) and ``make reset-test`` (Icarus Verilog 13.0), run on the sources
as they stand here. ``make rtl`` fails on any warning other than ABC's note that a cone it was
given holds no flip-flop. ``make reset-test`` holds ``rst_n`` low for 20 cycles with every clock
running, releases it, and counts the output bits that are unknown or floating at any time over
the following 400 cycles. ``scripts/reset_test.sh --planted`` repeats the test on a copy of the
sources whose status register has lost its reset, and fails unless the test sees it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Note
   * - Generic cells
     - 115,118
     - Plan 20,000
   * - Flip-flops among them
     - 24,928
     - 8,192 in the FIFOs
   * - Yosys warnings
     - 0
     -
   * - ``reset_x``
     - 0
     - of 2,703 output bits
   * - ``reset_x`` with the planted fault
     - 8
     - the status code

The cell count is more than five times the plan. The received-word FIFOs alone hold 8,192
flip-flops, and the read-training datapath keeps a bisection step, an adder and a comparator for
each of the 64 slicers, which makes about a third of the total.

Registers
---------

All registers are 32 bits wide. Fields not listed read 0 and ignore writes. ``W1S`` marks a bit
that starts an action when you write 1 and always reads 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 50 16 12

   * - Index
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - ``CTRL``
     - [0] ``START`` training (W1S). [1] ``MEASURE`` one error count on every lane (W1S).
       [2] ``ZQ_OVR``: skip the ZQ loop and drive ``ZQ_OVR`` codes. [3] ``RX_OVR``: skip read
       training and drive ``LANE_OVR`` and ``THR_OVR`` codes. [6:4] ``TX_MODE``, the transmit
       pattern outside training
     - 0x0000_0000
     - RW
   * - 0x01
     - ``STATUS``
     - [7:0] status code. [8] busy. [9] training done and passed. [10] failed. [11] a lane
       FIFO overflowed since marker alignment. [31:16] lane mask of the failure, where it names
       lanes
     - 0x0000_0000
     - RO
   * - 0x02
     - ``TRAIN_TIME``
     - [19:0] ``clk`` cycles from ``START`` to the final status of the last training
     - 0
     - RO
   * - 0x03
     - ``ZQ_CODE``
     - Codes in use: [5:0] ``zn_code``, [13:8] ``zp_code``, [22:16] ``zq_trim``
     - 0x0040_2020
     - RO
   * - 0x04
     - ``ZQ_OVR``
     - Same fields as ``ZQ_CODE``, driven while ``CTRL.ZQ_OVR`` is set
     - 0x0040_2020
     - RW
   * - 0x05
     - ``TX_PATTERN``
     - 16 symbols sent twice in each word in ``TX_MODE`` 3, symbol 0 in [1:0]
     - 0x5555_5555
     - RW
   * - 0x06
     - ``WINDOW``
     - [7:0] words counted at a coarse point. [15:8] words counted at an edge point
     - 0x0000_5014
     - RW
   * - 0x08
     - ``TO_ZQ``
     - [19:0] time-out of the ZQ state in ``clk`` cycles
     - 1,500
     - RW
   * - 0x09
     - ``TO_ZERO``
     - [19:0] time-out of zero trim
     - 800
     - RW
   * - 0x0A
     - ``TO_COARSE``
     - [19:0] time-out of the coarse sweep
     - 16,000
     - RW
   * - 0x0B
     - ``TO_EDGE``
     - [19:0] time-out of the edge search
     - 9,000
     - RW
   * - 0x0C
     - ``TO_FINE``
     - [19:0] time-out of the fine sweep and centring
     - 4,000
     - RW
   * - 0x0D
     - ``TO_ALIGN``
     - [19:0] time-out of marker alignment
     - 1,000
     - RW
   * - 0x0E
     - ``TO_MEASURE``
     - [19:0] time-out of a ``MEASURE``
     - 600
     - RW
   * - 0x20 + l
     - ``LANE_CODE``
     - Codes in use on lane ``l``: [5:0] delay (binary), [10:8] boost, [23:16] eye height of
       the chosen boost code in DAC codes (the smallest of its four slicers)
     - 0x0000_0020
     - RO
   * - 0x30 + l
     - ``LANE_THR``
     - Thresholds in use on lane ``l``: [6:0] ue, [14:8] le, [22:16] uo, [30:24] lo
     - 0x4040_4040
     - RO
   * - 0x40 + l
     - ``LANE_OVR``
     - [5:0] delay (binary), [10:8] boost, driven while ``CTRL.RX_OVR`` is set
     - 0x0000_0020
     - RW
   * - 0x50 + l
     - ``THR_OVR``
     - Thresholds in the ``LANE_THR`` layout, driven while ``CTRL.RX_OVR`` is set
     - 0x4040_4040
     - RW
   * - 0x60 + l
     - ``ZERO_CODE``
     - Zero-trim result of lane ``l`` in the ``LANE_THR`` layout
     - 0x4040_4040
     - RO
   * - 0x80 + 4l + s
     - ``COUNT``
     - [11:0] count of slicer ``s`` of lane ``l`` from the last measurement (errors, or ones
       during zero trim and density search)
     - 0
     - RO

The delay code is written and read as a binary number in the registers and leaves the controller
Gray-coded on ``delay_code``. ``LANE_CODE`` and ``LANE_THR`` show the codes on the outputs, so
during training they follow the search.

Status codes
------------

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Code
     - Name
     - Meaning
   * - 0x00
     - ``IDLE``
     - Nothing run since reset.
   * - 0x01 to 0x07
     - busy
     - Training in the state of that number in the sequence table, or a ``MEASURE`` (0x07).
   * - 0x10
     - ``DONE``
     - Training passed on every lane and the received words are aligned.
   * - 0x11
     - ``MEASURED``
     - A ``MEASURE`` finished, its counts are in ``COUNT``.
   * - 0x81
     - ``ZQ_TRIM_END``
     - The comparator gives the same output at trim codes 0 and 127, so it has no toggle point.
   * - 0x82
     - ``ZQ_PD_END``
     - ``zn_code`` 0 and 63 give the same comparator output, so the flip lies beyond a code end.
   * - 0x83
     - ``ZQ_PU_END``
     - The same for ``zp_code``.
   * - 0x84
     - ``ZERO_END``
     - The toggle point of a slicer lies at a DAC end. ``STATUS[31:16]`` names the lanes.
   * - 0x85
     - ``NO_EYE``
     - A lane has no error-free point at any boost code, or no eye height after the edge search.
       ``STATUS[31:16]`` names the lanes.
   * - 0x86
     - ``NO_MARKER``
     - A lane did not find the marker at any of its 32 word offsets. ``STATUS[31:16]`` names
       the lanes.
   * - 0x91 to 0x97
     - time-out
     - State ``code - 0x90`` ran longer than its ``TO_`` register.

A failure ends training at once and leaves the codes of that moment on the outputs.

Transmit words
--------------

During training, ``tx_word`` carries the middle symbol on every lane for zero trim, then a
ternary PRBS, and the marker frame for word alignment at the end. Outside training it carries the
pattern that ``CTRL.TX_MODE`` selects.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - ``TX_MODE``
     - Pattern on every lane
   * - 0
     - Middle symbol (0) in every symbol.
   * - 1
     - Ternary PRBS: PRBS-15 (x^15 + x^14 + 1, not inverted, shifted out from its most significant
       bit) mapped three bits to two symbols, 48 bits a word. Lane ``l`` starts from the seed
       ``0x7FFF ^ (l << 11)`` at every ``START``, so neighbouring lanes send different data.
   * - 2
     - Marker frame: the marker word followed by three words of the middle symbol.
   * - 3
     - ``TX_PATTERN`` twice in each word.
   * - 4 to 7
     - As 0.

The marker word holds +1 in symbols 0 to 15 and -1 in symbols 16 to 31. The mapping of three
bits to two symbols is that of the datasheet, with the first bit of the three as the most
significant.

Training
--------

You start training by writing 1 to ``CTRL.START``. ``STATUS`` then counts through the states
below and ends at ``DONE`` (0x10) or at a failure code. Writing ``START`` again restarts from
reset values of the search. Each state has its own time-out counter, loaded from its ``TO_``
register when the state begins, and it ends training with status ``0x90 + state`` when it runs
out.

.. list-table::
   :header-rows: 1
   :widths: 6 12 62 20

   * - State
     - Name
     - What it does
     - Time-out
   * - 1
     - ZQ
     - Trims the comparator with ``zq_null`` asserted by bisection between trim codes 0 and 127,
       then bisects ``zn_code`` for the flip with ``zq_sel_pu`` = 0, then ``zp_code`` with
       ``zq_sel_pu`` = 1. Each code waits 16 cycles for the replica to settle, then pulses
       ``zq_clk`` and reads ``zq_cmp`` through a synchroniser until one answer has 3 readings,
       at most 5 times, because a single reading near the trip point is upset by the
       comparator's noise. For ``zn_code`` and ``zp_code`` the code kept is the lowest one that
       is not weaker than its reference. For the trim, of the two codes around the trip point
       the one with more readings against its answer is kept, because it lies nearer the trip
       point.
     - ``TO_ZQ``
   * - 2
     - ZERO
     - With the middle symbol on every lane, bisects every slicer's threshold to the code where
       half of its decisions are ones, all 64 slicers in parallel.
     - ``TO_ZERO``
   * - 3
     - COARSE
     - With the PRBS on every lane and each boost code in turn: sets the starting thresholds
       from ones density (6/16 of the symbols above the upper threshold, 10/16 above the lower
       one) by bisection of their distance from the zero-trim code, then sweeps the delay over
       the 16 coarse codes 2, 6, ... 62 and counts the error-free points of each lane. The three
       codes with the largest error-free area are kept for every lane with the thresholds
       they were swept with, the lower code first on a tie.
     - ``TO_COARSE``
   * - 4
     - EDGE
     - For each of a lane's three codes: moves to the centre of its error-free run, sets the
       thresholds that the coarse sweep kept for that code and bisects every threshold to its
       upper and lower error edge over ``WINDOW[15:8]`` words. The density search is not
       repeated here, because inside the eye every threshold gives the same ones count, so the
       search can end on an eye edge, while the kept thresholds were error-free along the run.
       A slicer's height is the distance between the two edges it finds, so a start that lies
       just outside the eye still gives a height, while a start at which the checker cannot
       synchronise gives none. The code with the largest eye height (the
       smallest height of its four slicers) is chosen, a tie goes to the larger coarse area, and
       the middle between the edges of every slicer at that code is kept.
     - ``TO_EDGE``
   * - 5
     - FINE
     - At the chosen code and the thresholds kept from EDGE, steps the delay one code at a time
       outward from both ends of the error-free run to its error edges, at most five points on
       each side, and moves to their middle. It then repeats the edge search from the kept
       thresholds and sets every threshold to the middle between its edges, which removes the
       slicer offset.
     - ``TO_FINE``
   * - 6
     - ALIGN
     - Sends the marker frame, and every lane slips its word boundary one symbol at a time until
       a received word equals the marker. It then sends one marker after the middle symbol, and
       every lane writes its FIFO from that word on, so all lanes deliver the same words in the
       same cycle.
     - ``TO_ALIGN``

With ``CTRL.ZQ_OVR`` set, training skips the ZQ state and the driver takes the ``ZQ_OVR``
codes. With ``CTRL.RX_OVR`` set, training runs ZQ and then goes straight to ALIGN, and every lane
takes its ``LANE_OVR`` and ``THR_OVR`` codes. An override delay is walked to its new value one
code every four cycles, as in training.

Every measurement is a handshake with all lanes at once. The core sends the number of words and
the kind of count. The lane discards 4 words, checks pair alignment where the delay has moved,
synchronises its PRBS checker, counts, and returns the four counts of its slicers. The checker
counts the upper slicer against symbol = +1 and the lower one against symbol >= 0, by slicer
phase, so the four thresholds of every lane move together. It seeds itself from the last 15 bits
of one received word and then runs free, so a threshold moved out of its eye during the edge
search cannot disturb the count of another slicer.

The delay code moves one code per update, in serpentine order across the boost codes, and the
core waits 4 words after every update before the next. The lane checks pair alignment before
every count that follows a delay change: it seeds the checker and compares the next word with
the prediction, and on a mismatch tries the next of its four choices of pair phase and slicer
order. The first choice that verifies is kept. When none does, the point is counted with the
choice it started from and shows as errors. Once a choice has verified, the slicer order is known
and only the pair phase is tried again.

At the end of alignment the core sends the middle symbol for 32 cycles before it arms the lanes,
so that no marker of the frame is still in flight. The loop from ``tx_word`` through the channel
to the lanes must therefore be shorter than 32 ``clk`` cycles. Each lane then writes its received
words into an 8-entry FIFO from the single marker on, and the core reads all FIFOs in the same
cycle once every lane holds a word. Eight entries are needed because each Gray pointer takes two
to three cycles to cross, so at the first read the earliest lane already holds up to five
words. ``rx_valid`` is then high in every cycle, and the first word that it marks on every lane is
the marker.

``CTRL.MEASURE`` counts errors over ``WINDOW[15:8]`` words on every lane with the alignment of
the last training, and expects ``TX_MODE`` = 1. The result is in the ``COUNT`` registers, which
you should read only while ``STATUS`` is not busy.

Training time
-------------

The planned time below counts ``clk`` cycles at 500 MHz. Around every count come about 3 cycles
for the request to cross, 4 discarded words, 3 cycles for the checker to seed and verify, and
3 cycles for the acknowledge to return. A delay move costs 4 cycles a code, and a point at which
the checker does not verify costs up to 15 more cycles for the other pair phase and the retry.

.. list-table::
   :header-rows: 1
   :widths: 14 56 15 15

   * - State
     - Work
     - Cycles
     - Time
   * - ZQ
     - 25 codes of 3 to 5 comparisons, 34 to 46 cycles
     - 1,150
     - 2.3 us
   * - ZERO
     - 7 points of 20 words
     - 230
     - 0.5 us
   * - COARSE
     - 8 codes × (6 density points, 16 delay points of 20 words, 60 delay updates)
     - 9,600
     - 19.2 us
   * - EDGE
     - 3 codes × (delay move, 15 edge points of 80 words)
     - 4,700
     - 9.4 us
   * - FINE
     - up to 10 fine points, moves, 15 edge points
     - 2,000
     - 4.0 us
   * - ALIGN
     - marker search, 32 cycles of middle symbol, arming, one marker
     - 300
     - 0.6 us
   * - Total
     -
     - 18,000
     - 36.0 us

The total is planned against the 50 us limit of the specification and leaves 14 us for points
that need the full alignment search. ``TRAIN_TIME`` gives the measured figure of every run, and
the time-out registers bound each state at about 1.5 to 3 times its planned time.
