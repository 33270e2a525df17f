Controller logic
================

The controller ``dq_ctrl`` is synthesisable SystemVerilog for 16 lanes (parameter ``LANES``). It
calibrates the driver impedance, trains the receiver of every lane, sends the slice's own transmit
words and delivers the received words of all lanes aligned to one another. The core runs on
``clk`` at 500 MHz. Each lane assembles and checks its symbols on its own 2 GHz clock
(``rx_clk2g``), eight symbols a cycle. Only the lane's results cross to the core, by handshake,
and its received words cross through a 4-entry elastic buffer.

Training is done by one update datapath in the core. It visits the lanes one a cycle, updates the
four thresholds of the visited lane from that lane's last measurement, and sends the lane its
next measurement at once, so the lanes' measurement windows are staggered by one cycle each and
the visits add no time to training.

The sources are in ``rtl/``, one module a file. You can check them with these targets:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target
     - What it does
   * - ``make rtl``
     - Reads the sources into Yosys with ``read_slang``, synthesises ``dq_ctrl`` with the generic
       library and fails on any warning other than ABC's note that a cone holds no flip-flop.
   * - ``make cells``
     - Maps ``dq_ctrl`` onto the ASAP7 cells in the steps of the stock flow's synthesis and
       prints the cell, flip-flop and latch counts (see `Cell count`_).
   * - ``make reset-test``
     - The reset test in Icarus (see `Reset test`_).
   * - ``make logic``
     - The self-checking logic bench on the model, then the reset test (see `Logic bench`_).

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
     - Core clock, 500 MHz. Every core output is driven from core flip-flops and changes after
       its rising edge.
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
     - Strobe delay, Gray code, registered.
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
running. Each lane releases its own reset two ``rx_clk2g`` edges after ``rst_n`` rises and
starts its chunk counter there. The lane and core clocks have the same frequency (a lane's word
rate and ``clk``), while their phase is arbitrary and may differ from lane to lane.

Every flip-flop that can reach an output has a reset, except the storage of the elastic buffers,
the ring of training records and the transmit generator's state, which are covered by other
means: an entry of the buffer reaches ``rx_word`` only through a read select that is reset, a
ring record is written in each stage before that stage reads it (and a read of ``ZERO_CODE`` or
of the eye height shows a constant until its field is written), and the generator stands at
zero while the middle symbol is sent, which is the case in reset while ``clk`` runs.

Each lane runs on one clock. Its flip-flops take ``rx_clk2g`` or a copy of it gated by a clock
gate, so a lane needs no generated clock. The core has its own clock gates on the per-lane code
registers, on each register of the register block and on the ring. Every clock gate is written in
RTL as a latch that holds its enable while the clock is low and an AND of the clock with the
latched enable (``clock_gate``), which Yosys maps onto a ``DLLx1`` latch and an ``AND2x2`` cell.
The stock flow lists the kit's ``ICG`` cells as cells not to use, so no ``ICG`` cell is placed. The
gates of the code registers and of the register block stay open while reset is asserted, and their
flip-flops then load their reset values from the shared load data, so they need no reset or hold
multiplexer of their own. They are reset on the first ``clk`` edge after ``rst_n`` falls rather
than at once.

Clock domains
-------------

The core clock and the 16 lane clocks are asynchronous to one another. Besides the two-flop
synchronisers of each lane's request and acknowledge and of the lanes' started flags, the
following signals cross between them, and each is stable when it is sampled, so its paths are
false paths for timing:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Signal
     - Why it is stable
   * - ``lane_op``, ``lane_words``, ``lane_goal_a``, ``lane_goal_b``
     - The core changes them only while no lane has a measurement outstanding, and every lane
       reads them from its request to its acknowledge.
   * - ``WINDOW[19:16]``, the ``MEASURE`` mask
     - A register, which you must not write while a ``MEASURE`` runs.
   * - lane decisions, count and flag
     - Held by the lane from its acknowledge until its next request, and read by the core after
       the acknowledge has crossed.
   * - entries of the elastic buffer, to ``rx_word``
     - An entry is read from 2 to 6 ns after its last chunk was written and 2 ns or more
       before its next write begins (see `Received words`_).

Received words
--------------

Each lane's received words cross to the core through a 4-entry elastic buffer of 64 bits an
entry, without flow control, because both clocks run at 500 MHz. The lane writes each 16-bit
quarter of an entry straight from its slipped symbols, through a clock gate of its own, so the
buffer needs no word register in front of it and no multiplexer at its inputs. Its 16 gates
each load one quarter; a write to one entry therefore goes through four gates, one a lane cycle.

At the end of alignment every lane is armed. The first chunk of the single marker that the core
then sends starts the lane's writes at entry 0, and the marker's second chunk raises the lane's
started flag. The lane keeps writing one entry a word in a circle. The core synchronises the
16 started flags with two flip-flops and, in the cycle in which all of them have arrived, reads
entry 0 of every lane, then one entry a cycle in the same circle. From then on the read pointer
runs a fixed lag behind every write pointer, so no pointer is synchronised back. ``rx_valid``
is high in every cycle from the first read on, and the first word that it marks on every lane is
the marker.

The lag follows from the timing of the flag. The flag rises with the second chunk, 1.0 ns before
the entry is complete. The core reads entry 0 in a window that starts 2 to 4 ns after the flag
rises and lasts 2 ns, so its read begins at least 1.0 ns after the last lane has completed the
entry, and ends at least 1.5 ns, less the skew between lanes, before the first lane writes the
entry again, 8 ns after it began it. The lanes start their words on the same marker and differ
only by the phase of their lane clocks, less than 0.5 ns. The loop from ``tx_word`` through the
channel to the lanes must be shorter than 32 ``clk`` cycles, because the core sends the middle
symbol for 32 cycles before it arms the lanes, so that no marker of the frame is still in
flight.

The buffer has no flow control, so it has no overflow to report. It relies on the two clocks
having the same frequency, as they do when the strobe comes from the same source as ``clk``.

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
       bit) mapped three bits to two symbols, 48 bits a word. Each time the PRBS begins, lane 0
       starts from the seed ``0x7FFF`` and every other lane runs a fixed number of bits ahead of
       it (see below), so neighbouring lanes send different data.
   * - 2
     - Marker frame: the marker word followed by three words of the middle symbol.
   * - 3
     - ``TX_PATTERN`` twice in each word.
   * - 4 to 7
     - As 0.

The marker word holds +1 in symbols 0 to 14, the middle symbol in symbol 15 and -1 in symbols 16
to 31. With an even run of each level, a marker that starts on an odd symbol would read the same
in either slicer order, so the marker search could settle on the wrong one; the single middle
symbol makes it differ under the wrong order wherever it starts. The mapping of three bits to two
symbols is that of the datasheet, with the first bit of the three as the most significant.

One generator of 15 flip-flops serves all lanes, with no word register. Its sequence is
extended over a window of 228 bits and mapped to symbols once, and lane ``l`` takes the 32
symbols that start ``8 * SLOT[l]`` symbols into the window, so it runs ``12 * SLOT[l]`` bits ahead
of lane 0. For lanes 0 to 15, ``SLOT`` is 0, 14, 8, 5, 2, 12, 7, 4, 13, 10, 1, 6, 11, 15, 3 and 9,
which keeps a lane's neighbours, and the lanes two away from it, at least 24 symbols apart along
the sequence. Every lane therefore sends the same PRBS-15 at a phase of its own, and its checker
locks to it as to any other phase.

The generator stands at zero while another pattern is sent, and zero maps to no symbol bit, so
that pattern, which is common to all lanes, is simply ORed onto the mapped bits. ``tx_word``
follows a change of pattern one cycle later, and the first PRBS word after a change is the
seed's.

Registers
---------

All registers are 32 bits wide. Fields not listed read 0 and ignore writes. ``W1S`` marks a bit
that starts an action when you write 1 and always reads 0. The registers from 0x10 on form a
window onto the lane that ``LANE_SEL`` selects. Read and write them while ``STATUS`` is not busy,
because during a training or a measurement the window shares its multiplexers with the update
datapath, and a write to ``LANE_OVR`` or ``THR_OVR`` is then ignored. ``ZERO_CODE`` and the eye
height in ``LANE_CODE`` come from the ring of training records, which turns to the selected lane
one record a cycle, so read them at least 16 cycles after you write ``LANE_SEL``.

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
       training and keep the lane codes, which you set through ``LANE_OVR`` and ``THR_OVR``.
       [6:4] ``TX_MODE``, the transmit pattern outside training
     - 0x0000_0000
     - RW
   * - 0x01
     - ``STATUS``
     - [7:0] status code. [8] busy. [9] training done and passed. [10] failed. [31:16] lane
       mask of the failure, where it names lanes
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
     - [7:0] words of a coarse point and of each part of a ones count. [15:8] words of an edge
       point and of a ``MEASURE``. [19:16] slicers whose errors a ``MEASURE`` counts, bit
       ``s`` for slicer ``s``
     - 0x000F_5014
     - RW
   * - 0x07
     - ``LANE_SEL``
     - [3:0] lane shown in the window from 0x10 on and written through it
     - 0
     - RW
   * - 0x08
     - ``TO_ZQ``
     - [19:0] time-out of the ZQ state in ``clk`` cycles
     - 1,500
     - RW
   * - 0x09
     - ``TO_ZERO``
     - [19:0] time-out of zero trim
     - 1,600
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
   * - 0x0F
     - ``TO_TRAIN``
     - [19:0] time-out of the whole training, from ``START``
     - 25,000
     - RW
   * - 0x10
     - ``LANE_CODE``
     - Codes in use on the lane: [5:0] delay (binary), [10:8] boost, [23:16] eye height of
       the chosen boost code in DAC codes (the smallest of its four slicers), 0 until a training
       has reached the edge search
     - 0x0000_0020
     - RO
   * - 0x11
     - ``LANE_THR``
     - Thresholds on ``thr_code`` of the lane, set by training or by ``THR_OVR``: [6:0] ue,
       [14:8] le, [22:16] uo, [30:24] lo
     - 0x4040_4040
     - RO
   * - 0x12
     - ``LANE_OVR``
     - [5:0] delay target (binary), [10:8] boost. A write sets the lane's codes at once, and the
       delay walks to its new target
     - 0x0000_0020
     - RW
   * - 0x13
     - ``THR_OVR``
     - Thresholds in the ``LANE_THR`` layout. A write sets the lane's thresholds at once, and a
       read shows ``LANE_THR``
     - 0x4040_4040
     - RW
   * - 0x14
     - ``ZERO_CODE``
     - Zero-trim result of the lane in the ``LANE_THR`` layout, 0x4040_4040 until a zero trim has
       ended
     - 0x4040_4040
     - RO
   * - 0x15
     - ``COUNT``
     - [13:0] the lane's count from its last measurement: after a ``MEASURE``, the errors of the
       slicers in ``WINDOW[19:16]``; after a ones count, the ones of its last part
     - 0
     - RO

The delay code is written and read as a binary number in the registers and leaves the controller
Gray-coded on ``delay_code``. To read the error count of each slicer apart, run one ``MEASURE``
for each with a single bit set in ``WINDOW[19:16]``.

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
     - A lane did not find the marker at any of its 32 word offsets in either slicer order.
       ``STATUS[31:16]`` names the lanes.
   * - 0x91 to 0x97
     - time-out
     - State ``code - 0x90`` ran longer than its ``TO_`` register.
   * - 0x98
     - ``TRAIN_TIMEOUT``
     - The training as a whole ran longer than ``TO_TRAIN``, whatever its states' own time-outs.

A failure ends training at once and leaves the codes of that moment on the outputs.

Training
--------

You start training by writing 1 to ``CTRL.START``. ``STATUS`` then counts through the states
below and ends at ``DONE`` (0x10) or at a failure code. Writing ``START`` again restarts from
reset values of the search. Each state has its own time-out counter, loaded from its ``TO_``
register when the state begins, and it ends training with status ``0x90 + state`` when it runs
out. The whole training also ends, with status 0x98, when ``TRAIN_TIME`` reaches ``TO_TRAIN``
(25,000 cycles, the 50 us of the specification), because the states' own time-outs add up to
more than that.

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
       half of its decisions are ones, all 64 slicers in parallel. The first count of a training
       also makes every lane forget its slicer order.
     - ``TO_ZERO``
   * - 3
     - COARSE
     - With the PRBS on every lane and each boost code in turn: sets the starting thresholds
       from ones density by bisection of their distance from the zero-trim code, one distance
       for both upper slicers (6/16 of their decisions ones) and one for both lower slicers
       (10/16), then sweeps the delay over the 16 coarse codes 2, 6, ... 62 and counts the
       error-free points of each lane. The three codes with the largest error-free area are
       kept for every lane with their distances and their longest error-free run, the lower
       code first on a tie.
     - ``TO_COARSE``
   * - 4
     - EDGE
     - For each of a lane's three codes: moves to the centre of its error-free run, sets the
       thresholds from the code's distances and bisects every threshold to its upper and lower
       error edge over ``WINDOW[15:8]`` words. The density search is not repeated here, because
       inside the eye every threshold gives the same ones count, so the search could end on an
       eye edge, while the kept thresholds were error-free along the run. A slicer's height is
       the distance between the two edges it finds. The code with the largest eye height (the
       smallest height of its four slicers) is chosen, a tie goes to the earlier of the three,
       which has the larger coarse area, and the middle between the edges of every slicer at
       that code is kept.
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
       a received word equals the marker, over its 32 offsets in one slicer order and then in
       the other. It then sends one marker after the middle symbol, and every lane writes its
       buffer from that word on, so all lanes deliver the same words in the same cycle.
     - ``TO_ALIGN``

With ``CTRL.ZQ_OVR`` set, training skips the ZQ state and the driver takes the ``ZQ_OVR``
codes. With ``CTRL.RX_OVR`` set, training runs ZQ and then goes straight to ALIGN, and every lane
keeps the codes last written through ``LANE_OVR`` and ``THR_OVR`` (or left by the last
training). The override writes go to the same per-lane registers that training writes, so there
is no second set of codes, and a training started after you clear ``RX_OVR`` begins from the
written codes.

Update datapath
~~~~~~~~~~~~~~~

One datapath updates a lane's four thresholds in one cycle. It visits lane 0 to 15 in turn; a
visit waits for the lane's last count, applies it, writes the lane's new codes and sends the lane
its next request at once. The next lane is visited in the next cycle, so the lanes' windows run
one cycle apart and each lane is visited again as soon as its own count returns. One pass over
the 16 lanes is one step of the search: a bisection bit, a coarse point, an edge point. A visit
that would change the request's kind or window waits until no lane has a count outstanding,
because the lanes read both while they count.

The state that only the datapath needs (zero-trim codes, the three best codes, the run and
fine-sweep progress, the upper edges during the edge search, the chosen code, its height and its
centred thresholds) is kept in a ring of 16 records of 171 bits, which turns by one record a
visit, so the visited lane's record is always at its head and no multiplexer selects it. While
no step runs, the ring turns one record a cycle until the record of the lane in ``LANE_SEL`` is
at its head, which is where the register window reads it, and a start waits until lane 0's
record is back at the head (at most 15 cycles). The codes on the outputs are kept in per-lane
registers, loaded through one clock gate a lane, by a visit or by a write to ``LANE_OVR`` or
``THR_OVR``.

A bisection keeps only the code it tried. The distance from the start point is the code less
the start point, and its bits below the trial bit are zero. A code clamped at a DAC end still
yields the bits above the trial bit, and its trial bit then reads 0, so a clamped trial is
rejected like one that erred.

Lane measurements
~~~~~~~~~~~~~~~~~

Every measurement is a handshake with one lane. The core sends the kind of count and the number
of words. The lane discards 4 words, checks pair alignment where it counts errors, counts, and
returns four decision bits and a count. One counter serves the slicers in turn: a ones count runs
one window of ``WINDOW[7:0]`` words for each slicer (one for each pair of upper or lower slicers in
a density count) and keeps whether its ones passed their goal; an error count keeps whether each
slicer erred, and counts the errors of the slicers in the ``MEASURE`` mask.

.. list-table::
   :header-rows: 1
   :widths: 6 16 78

   * - Op
     - Name
     - What the lane does
   * - 0
     - ``ONES``
     - Four windows, slicer 0 to 3; decision ``s`` is 1 when slicer ``s`` had more ones than
       half of its decisions.
   * - 6
     - ``ONES_FIRST``
     - As ``ONES``, and the lane forgets its slicer order.
   * - 7
     - ``DENS``
     - Two windows: decision 0 is 1 when the two upper slicers had more ones than 6/16 of their
       decisions, decision 1 when the two lower slicers had at least 10/16.
   * - 1
     - ``ERR_ALIGN``
     - Seeds the checker and verifies pair alignment, trying the other pair phase and slicer
       order on a mismatch, then counts errors.
   * - 2
     - ``ERR_SYNC``
     - As ``ERR_ALIGN``; used by ``MEASURE``.
   * - 3
     - ``ERR_KEEP``
     - Counts errors with the checker running free from its last seed.
   * - 4
     - ``MARKER``
     - Slips the word boundary until a word equals the marker.
   * - 5
     - ``ARM``
     - Arms the lane's buffer for the next marker.

The checker works on the chunk of 8 symbols that the lane receives each cycle. It counts the upper
slicer against symbol = +1 and the lower one against symbol >= 0, by slicer phase, so the four
thresholds of a lane move together. It seeds itself from the last 15 bits of two received chunks
and then runs free, so a threshold moved out of its eye during the edge search cannot disturb the
count of another slicer. To verify pair alignment, the lane seeds the checker and compares the
next word with the prediction; on a mismatch it tries the next of its four choices of pair phase
and slicer order. The first choice that verifies is kept. When none does, the point is counted
with the choice it started from and shows as errors. Once a choice has verified in a training,
the slicer order is known and only the pair phase is tried again; the first count of every
training makes the lane forget the order, so it is learned again each time. The marker search
tries both orders in every mode, so alignment under ``RX_OVR``, which runs no error count, finds
the marker whichever slicer decides first.

Delay walk
~~~~~~~~~~

Every lane's delay walks one code toward its target every fourth cycle, in every mode, whether the
target was set by training or written through ``LANE_OVR``. A request to a lane goes out only once
its delay has reached the target, so every count is taken at the code its step asked for and
training starts only when the applied code equals its own. A training started after you clear
``RX_OVR`` walks each delay from the written code to the training's own code the same way. The lane
discards 4 words after every request, so the request follows the last step of a walk at once.

Training time
-------------

The times below come from the status trace of lane 0 in one training on the model at tt
(tb/params_tt.txt, the nominal case's model run with ``+trace`` added), run on the sources as they
stand here at 19:09 UTC on 2026-12-21 in 65 CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - State
     - Time
     - ``clk`` cycles
     - Time-out (cycles)
     - Work
   * - ZQ
     - 1.73 us
     - 864
     - 1,500
     - 25 codes of 3 to 5 comparisons
   * - ZERO
     - 1.31 us
     - 655
     - 1,600
     - 7 points of four ones windows of 20 words
   * - COARSE
     - 17.67 us
     - 8,835
     - 16,000
     - 8 codes of 6 density points, 16 delay points of 20 words and 60 delay steps
   * - EDGE
     - 8.99 us
     - 4,495
     - 9,000
     - 3 codes of a delay move and 15 edge points of 80 words
   * - FINE
     - 4.00 us
     - 2,002
     - 4,000
     - up to 10 fine points, a move and 15 edge points
   * - ALIGN
     - 0.52 us
     - 261
     - 1,000
     - marker search, 32 cycles of middle symbol, arming, one marker
   * - Total
     - 34.23 us
     - 17,113
     - 25,000
     - ``TRAIN_TIME`` of the same run

A count costs about 2 cycles for the request to cross, 4 discarded words, 4 to 8 lane cycles to
seed and verify the checker, the window, and 2 to 3 cycles for the acknowledge to return. A
point at which the checker does not verify costs up to 16 lane cycles (8 ns) more for the other
pair phase and the retry. A delay move costs 4 cycles a code.

The model bench at the slow corners of the specification's training row (model only, each
corner's own characterisation; ``signoff sim signoff/lane.toml model --corner ss_cold -j 1`` and
the same at ss_hot, both run on the sources as they stand here from 19:12 to 19:16 UTC on
2026-12-21, 3.7 and 3.8 CPU-minutes) trained all 16 lanes error-free in 34.16 us at ss_cold and
34.22 us at ss_hot, against the 50 us of the specification. ``doc/img/training_trace.png`` shows
lane 0 through training at ss_cold, drawn by ``scripts/plot_training.py`` on the sources as they
stand here, from the parameter file of a model bench run at ss_cold (19:01 UTC on 2026-12-21,
model).

Cell count
----------

``make cells`` maps ``dq_ctrl`` onto the ASAP7 cells of the flow platform
(``$FLOW_HOME/platforms/asap7/lib/NLDM``, RVT, the SS Liberty of the flow's ``CORNER = WC``) in
the steps of the stock flow's synthesis: Yosys synthesis, full adders to ``FAx1`` and ``HAxp5``
through the platform's adder map, latches through its latch map, flip-flops by ``dfflibmap``,
then ABC with the flow's area script (``ABC_AREA = 1``), the flow's list of cells not to use,
driver ``BUFx2`` and load 3.898 fF, and tie cells. It maps the design twice: flat, as the flow
does, for the total, and with the modules of the table kept apart, for the count of each; keeping
them apart costs cells at their edges. A module's row excludes the modules kept apart below it
and sums its instances.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 12 22

   * - Module
     - Instances
     - Cells
     - Flip-flops
     - Latches
     - Cells an instance
   * - ``lane_rx``
     - 16
     - 22,221
     - 5,824
     - 256
     - 1,389
   * - ``pam3_prbs_chk``
     - 16
     - 4,448
     - 240
     - 0
     - 278
   * - ``read_train``
     - 1
     - 9,814
     - 3,561
     - 17
     - 9,814
   * - ``dq_ctrl`` (its own: transmit generator and mapping, buffer reads)
     - 1
     - 3,135
     - 120
     - 0
     - 3,135
   * - ``dq_regs``
     - 1
     - 1,171
     - 274
     - 12
     - 1,171
   * - ``train_seq``
     - 1
     - 864
     - 73
     - 0
     - 864
   * - ``zq_loop``
     - 1
     - 652
     - 75
     - 0
     - 652
   * - Sum of the modules
     -
     - 42,305
     - 10,167
     - 285
     -
   * - ``dq_ctrl`` flat
     -
     - 39,530
     - 10,167
     - 285
     -

The figures come from ``make cells`` on the sources as they stand here (Yosys 0.69, ORFS flow
folder of this machine), run from 19:09 to 19:12 UTC on 2026-12-21 in 2.8 CPU-minutes. The flat
count, 39,530 cells, is 1.58 times the 25,000 cells of the plan, so the plan's figure is not met.
The generic synthesis of ``make rtl`` gives 44,742 cells.

Each change below was measured by the flat mapping of ``make cells`` (the same Yosys steps, run
on a copy of the sources of that step), in the order in which the changes were made.

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Change
     - Flat cells
     - Flip-flops
   * - Sources before these changes
     - 46,501
     - 10,984
   * - One generator for all lanes, each lane at its own phase by the XOR of two taps
     - 46,164
     - 10,759
   * - ``LANE_OVR`` and ``THR_OVR`` written into the lanes' code registers, with no second set
       of codes and no output multiplexers
     - 43,383
     - 10,167
   * - The taps replaced by slices of one mapped window, and the register window's ring
       record read at the ring's head
     - 40,782
     - 10,167
   * - Code registers and register block loaded through clock gates, with their reset values
       from the shared load data instead of resets and hold multiplexers of their own
     - 39,586
     - 10,167
   * - The transmit window extended by ``prbs15_ext`` and the time-outs held in registers of
       their own, with no change of function (the sources as they stand here)
     - 39,530
     - 10,167

The clock-gated loads took ``read_train`` from 10,278 to 9,806 cells and ``dq_regs`` from 1,731
to 1,057 (each mapped alone, flat). The changes that follow were measured on ``lane_rx`` mapped
alone, flat, where the lane as it stands takes 1,624 cells, and were not kept because they added
cells: synchronous resets in place of the lane's asynchronous ones (1,764), latches (``DHLx1``)
for the buffer storage (1,655), the count and its goal comparison narrowed to 12 bits (1,641),
the counter loaded through a clock gate of its own (1,753), the slicer swap of an odd slip moved
from the checker into the counter (1,632) and no reset on the sequencer's working flip-flops
(1,663).

The lanes set the floor. A lane mapped alone takes 1,624 cells, so the 16 lanes take 25,984
before any core logic. Removing one part at a time from a lane shows where they go: the elastic
buffer 470 cells (256 storage flip-flops, 16 clock gates, the enables and the 4-to-1 read
selection of 64 bits), the symbol slip with its second chunk register 171, the checker 262, the
counter with its goal comparison 256, and about 465 for the sequencer, the marker detection, the
input order and the synchronisers. In the flat mapping of the 39,586-cell step, 4,551 of the
cells are inverters and 2,467 are buffers. About 1,370 of the inverters follow the inverted
outputs of the ``HAxp5`` and ``FAx1`` cells that the flow's adder map places, and 899 follow the
``QN`` outputs of the flip-flops with a reset. Most buffers are ABC's fanout trees, such as those
of the read selects, each of which drives 64 bits in every lane. The 25,000 cells of the plan
therefore cannot hold 16 lanes that each receive, slip, check and count their own symbols, as
the 50 us training needs, together with the update datapath, the registers, the sequencer and
the ZQ loop.

Reset test
----------

``make reset-test`` (``scripts/reset_test.sh``, Icarus Verilog) holds ``rst_n`` low for 20 cycles
with every clock running, releases it between two core edges, and marks every output bit that is
unknown or floating at any core edge from the first one after the release on. It reads the lane
window of two lanes before anything has run, then runs a short training through the register bus
(ZQ skipped, windows of 2 and 4 words, the coarse sweep cut by a time-out of 150 cycles), a short
``MEASURE`` and a training with the ZQ loop, which fails on the constant comparator, and reads
back the lane window. It prints ``reset_x``, the number of output bits ever unknown, and fails
unless it is 0 and each run ended in the status expected of it (0x93, 0x11 and 0x81).

``scripts/reset_test.sh --planted`` runs the same test on a copy of ``rtl/`` to which it applies
``tests/faults/lane_count_reset.patch``, a deliberate test bug that removes the reset of the
count and decision flops of ``lane_rx``. It fails unless the copy shows unknown outputs.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure
     - Value
     - Note
   * - ``reset_x``
     - 0
     - of 2,703 output bits
   * - Statuses of the three runs
     - 0x93, 0x11, 0x81
     - as expected
   * - ``reset_x`` with the planted fault
     - 14
     - the ``COUNT`` reads of the lane window

The figures come from ``make reset-test`` and ``scripts/reset_test.sh --planted`` (Icarus Verilog
13.0) on the sources as they stand here, run at 19:17 UTC on 2026-12-21 in 17 CPU-seconds each.
``tests/test_reset_fault.py`` runs the planted test and expects it to see the fault.

Logic bench
-----------

``benches/logic.py`` (``make logic``, or the ``logic`` bench of ``signoff/lane.toml``) closes the
loops of the logic around the model on ``tb/params_tt.txt``. It prints ``failures``, ``cases`` and
``reset_x``. The cases are:

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Case
     - What it checks
     - Result
   * - ``nominal_training``
     - Training on the tt parameter set ends ``DONE``, every lane error-free over 2,000 words, within
       50 us
     - 34.24 us, 16 lanes
   * - ``aligned_words_dr10``, ``long_runs_dr1``
     - The bench's own random words and long runs of one symbol arrive on ``rx_word`` from the
       same cycle on every lane
     - 1,000 and 2,048 words, none wrong
   * - ``zq_no_flip``, ``zq_no_flip_bottom``
     - Pull-down legs 4 times too weak (flip beyond code 63) or 4 times too strong (flip below
       code 0) end in ``ZQ_PD_END`` within the ZQ time-out
     - 0x82 after 0.77 us, both
   * - ``zq_comparator_plus45``, ``zq_comparator_minus45``
     - A comparator offset of +45 or -45 mV is trimmed to within 3 mV and both legs land within
       7 % of 40 ohm
     - +1.1 and +1.0 mV, +0.7 and +0.3 %
   * - ``slicer_offset_pairs_dr2``
     - Slicers shifted by 45 mV in both signs train, and every shifted slicer ends within 10 mV
       of the centre of its eye (the DAC distance to the model's centred code)
     - 34.24 us, residuals 0.0 to 3.3 mV
   * - ``slicer_out_of_eye``
     - A slicer shifted by 300 mV ends training with its lane named
     - 0x84, lane 7
   * - ``no_eye_status``
     - 30 ps rms of strobe jitter closes every eye; training ends in ``NO_EYE`` with the lanes
       named
     - 0x85, all lanes
   * - ``eye_edge_beyond_dac_dr5``
     - The DACs end halfway between the outer eyes' centres and their outer edges; training
       still ends ``DONE``
     - 34.16 us, 16 lanes
   * - ``over_boost_dr11``
     - Boost code 7 with 2.5 times its peaking is never chosen
     - codes 2, 4 and 5 chosen
   * - ``density_control_dr11``
     - Control on the same run: ranked by the spread of their density thresholds, the codes
       would put the over-boosted code first
     - density picks 7
   * - ``core_phase_dr3``
     - Reset released apart from the core clock, which is then shifted by 250 ps a run over 8
       runs; each run aligns the words, counts 10,000 words with ``MEASURE`` and checks 1,000
       words at ``rx_word``; the 8 measured lane-to-core phases must differ by 100 ps or more
     - phases 1759, 9, 259, 509, 759, 1009, 1259, 1509 ps; no error
   * - ``delay_jump_assertion_dr8``
     - A delay code forced by 5 codes in one update trips the model's delay-step assertion
     - fires
   * - ``leave_override_dr30``
     - After a training, ``RX_OVR`` walks every delay to 10; one write then clears ``RX_OVR`` and
       starts a training, with the delay-step assertion armed throughout
     - ``DONE`` in 32.06 us, no assertion
   * - ``slicer_order1_training_dr31``
     - The model's odd slicers decide one UI ahead of the even ones (``+slicer_order=1``); training
       ends ``DONE``
     - 34.09 us, 16 lanes
   * - ``slicer_order1_override_dr31``
     - The same model under ``RX_OVR``: alignment finds the marker in the other order and
       ``rx_word`` carries the bench's words
     - ``DONE``, 1,000 words right
   * - ``training_timeout_dr34``
     - A slow far end, whose strobe stops for 2 us of every 4 us from 4 us on, with every state's
       time-out at its maximum, ends in ``TRAIN_TIMEOUT``
     - 0x98 at 50.00 us
   * - ``state_timeout``
     - ``TO_EDGE`` of 300 cycles ends training in that state's time-out
     - 0x94

The results are those of one run of ``make logic`` (``benches/logic.py`` with its default of two
jobs) on the sources as they stand here, from 18:56 to 19:08 UTC on 2026-12-21, which took 11.8
minutes and 20.6 CPU-minutes with ``reset_x`` = 0, 20 cases and no failure. The cases run the model
at tt on ``tb/params_tt.txt``. ``tests/test_logic.py`` tests the clock-phase case's judgement and
the density control's reading of the trace with known answers. It also runs ``dq_ctrl`` in Icarus
with ``TX_MODE`` 1 for 12 words and checks that every lane sends the PRBS-15 from the seed's word
on, each lane at a lead of its own and the lanes one and two apart at least 24 symbols apart, and
that its lead search rejects a word with one symbol changed.
