Controller logic
================

The logic of the slice is synthesisable SystemVerilog for 16 lanes (parameter ``LANES``) in two
blocks that go through the OpenROAD flow on their own. ``lane_rx`` is one lane's block, hardened
once and placed in each DQ slice beside its demux. It assembles, checks and counts the lane's
symbols, holds the lane's codes, sends the lane's transmit words and delivers its received words.
``dq_ctrl`` runs on the 500 MHz core clock only. It holds the register block, the sequencer with
its time-outs, the ZQ loop and the read training that the lanes share, and it talks to the lanes
over one broadcast command bus and a few result bits from each lane. ``dq_logic`` joins the two
with wires alone and has the ports that the slice model and the memory controller see.

Training is done by one update datapath in the core. It visits the lanes one a cycle, updates the
four thresholds of the visited lane from that lane's last measurement and sends the lane its next
measurement at once, so the lanes' measurement windows are staggered by one cycle each and the
visits add no time to training.

The sources are in ``rtl/``, one module a file. You can check them with these targets:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target
     - What it does
   * - ``make rtl``
     - Reads the sources into Yosys with ``read_slang``, synthesises ``dq_logic`` with the generic
       library and fails on any warning other than ABC's note that a cone holds no flip-flop.
   * - ``make cells``
     - Maps ``lane_rx`` and ``dq_ctrl`` onto the ASAP7 cells in the steps of the stock flow's
       synthesis and prints the cell, flip-flop and latch counts (see `Cell count`_).
   * - ``make reset-test``
     - The reset test in Icarus (see `Reset test`_).
   * - ``make logic``
     - The self-checking logic bench on the model, then the reset test (see `Logic bench`_).
   * - ``make flow``, ``make flow-lane``
     - ``dq_ctrl`` or ``lane_rx`` through the stock OpenROAD flow (see ``doc/flow.rst``).

Ports
-----

The ports of ``dq_logic`` are those of the slice. In the table, ``l`` is the lane (0 to 15) and
``s`` the slicer: 0 upper even (ue), 1 lower even (le), 2 upper odd (uo), 3 lower odd (lo).

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Port
     - Dir
     - Use
   * - ``clk``
     - in
     - Core clock, 500 MHz. Every output except ``rx_clk2g``'s own results changes after its
       rising edge.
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
     - Amplifier peaking code, registered.
   * - ``thr_code[28*l + 7*s +: 7]``
     - out
     - Threshold DAC code of slicer ``s``, registered.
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
     - Transmit word of lane ``l`` for one ``clk`` cycle, 32 symbols, from a register of its
       lane block.
   * - ``rx_word[64*l +: 64]``
     - out
     - Received word of lane ``l``, from a register of its lane block. All lanes hold words sent
       in the same cycle.
   * - ``rx_valid``
     - out
     - ``rx_word`` holds a new set of received words.
   * - ``status[7:0]``
     - out
     - Status code, the same as the low byte of ``STATUS``.

Symbol ``i`` of a 64-bit word is bits ``[2i+1:2i]``, symbol 0 the earliest, in thermometer code
``{upper, lower}``: +1 is ``2'b11``, 0 is ``2'b01`` and -1 is ``2'b00``. A received ``2'b10`` is
a bubble and counts as an error on the slicer that is wrong.

The two blocks meet over these buses, every one of them driven from core-clock registers except
where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Bus
     - From
     - Use
   * - ``cmd_valid``, ``cmd_lane[3:0]``, ``cmd_op[2:0]``, ``cmd_words[7:0]``, ``cmd_mask[3:0]``
     - ``dq_ctrl``
     - A measurement for lane ``cmd_lane``: its kind (see `Lane measurements`_), its window in
       words and the slicers whose errors it counts. The lane keeps the fields until its
       acknowledge.
   * - ``code_valid``, ``code_target[5:0]``, ``code_boost[2:0]``, ``code_thr[27:0]``
     - ``dq_ctrl``
     - New codes for lane ``cmd_lane``.
   * - ``tx_prbs``, ``tx_common[63:0]``
     - ``dq_ctrl``
     - The transmit pattern, a few gates after registers (see `Transmit words`_).
   * - ``rd_start``, ``read_lane[3:0]``
     - ``dq_ctrl``
     - The first read of the elastic buffers, a few gates after registers; the lane whose count
       the register window reads.
   * - ``lane_ack``, ``lane_decision[3:0]``, ``lane_flag``, ``lane_slip``
     - each lane
     - The acknowledge of its last measurement (a level that toggles once for each request),
       its four decisions, whether its alignment verified, and its sticky buffer flag.
   * - ``lane_started``
     - each lane
     - Set by a word-clock register when the lane has written the marker; ``dq_ctrl``
       synchronises it with two flip-flops.
   * - ``count_in[13:0]``, ``count[13:0]``
     - lane to lane
     - The counts pass through one register a lane from lane 0 to lane 15 and on to ``dq_ctrl``;
       the lane that ``read_lane`` names puts in its own count.
   * - ``lane_index[3:0]``
     - tied at the top
     - The lane's number, which sets its transmit seed and the commands it takes.

Clocks and reset
----------------

You must hold ``rst_n`` low for at least 8 ``clk`` cycles with ``clk`` and every ``rx_clk2g``
running. The core releases its reset two ``clk`` edges after ``rst_n`` rises, and each lane
releases its 2 GHz domain two ``rx_clk2g`` edges after it and its word domain two word-clock edges
after that. The lane and core clocks have the same word rate, while their phase is arbitrary and
may differ from lane to lane.

A lane has three clocks. Only its 16-bit input register, the symbol slip and the 1:4 gearbox run
at 2 GHz. The word clock is the 2 GHz clock divided by 4 in the lane; its divider flip-flop runs on
the falling edge, so the word clock rises half a lane cycle after the gearbox has taken the
fourth chunk of a word and before any gearbox flip-flop changes again, and its generated clock is
defined on the inverter ``u_word_clock`` after the divider. The checker, the counter, the lane's
sequencer, the marker search and the writes of the elastic buffer run on the word clock. The codes,
the delay walk, the results, the transmit generator and the reads of the elastic buffer run on
the core clock. The word domain's slip and order controls reach the gearbox through 2 GHz copies,
and the word domain waits two words for the gearbox to settle after it changes them.

Every flip-flop that can reach an output has a reset, except those in ``rtl/reset_free.txt``,
each with the reason it needs none (see `Reset list`_). The clock gates are the platform's ICG
cell in the flow (``OPENROAD_CLKGATE``) and a latch with an AND gate in simulation
(``clock_gate``). The gates of ``dq_ctrl``'s register block and of a lane's code registers stay
open while reset is asserted, and their flip-flops then load their reset values from the shared
load data, so they need no reset or hold multiplexer of their own.

Clock domains
-------------

Every crossing between the core clock and a lane's clocks is inside ``lane_rx``, except the
started flags, which ``dq_ctrl`` synchronises. Besides the two-flop synchronisers of each lane's
request and acknowledge, of its count of written words and of the started flags, these signals
cross, each stable when it is sampled. The flow bounds their paths by their data delay (``doc/flow.rst``).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Signal
     - Why it is stable
   * - Command fields, core to word clock
     - The lane loads them when its command arrives and holds them until its acknowledge, and the
       request follows them through a two-flop synchroniser.
   * - Decisions, count and flag, word to core clock
     - Held by the word side from its acknowledge until its next request, and loaded into the
       core-clock result registers when the synchronised acknowledge changes.
   * - Entries of the elastic buffer, to ``rx_word``
     - An entry is read 4 to 6.5 ns after it was written and 1.5 ns or more before its next
       write (see `Received words`_).

Received words
--------------

Each lane's received words cross to the core through a 4-entry elastic buffer of 64 bits an
entry, without flow control, because both clocks run at the same word rate. Each entry is loaded
through a clock gate of its own from the word register that the checker also reads.

At the end of alignment every lane is armed. The first word that equals the marker, after the
single marker that the core then sends, is written to entry 0, raises the lane's started flag and
starts the writes, one entry a word in a circle. ``dq_ctrl`` synchronises the 16 started flags
with two flip-flops and, in the cycle in which all of them have arrived, raises ``rd_start``. Every
lane then reads entry 0 into its ``rx_word`` register at the next core edge and one entry a cycle
after it in the same circle. From then on the read pointer runs a fixed lag behind every write
pointer, so no pointer is synchronised back. ``rx_valid`` is high in every cycle from the first
read on, and the first word that it marks on every lane is the marker.

The lag follows from the timing of the flag. The read of entry 0 comes at the third core edge
after the last lane has written it, 4 to 6 ns later, and the lanes differ by less than 0.5 ns,
so every read falls 4 to 6.5 ns after its entry was written and 1.5 ns or more before its next
write, 8 ns after the last one. The loop from ``tx_word`` through the channel to the lanes must be
shorter than 32 ``clk`` cycles, because the core sends the middle symbol for 32 cycles before it
arms the lanes, so that no marker of the frame is still in flight. If a lane has not started 64
cycles after the marker was sent, the core arms every lane again and sends the marker once more; a
second miss ends training in ``NO_MARKER`` with the lanes that did not start named.

Each lane watches its buffer. It synchronises its count of written words to the core clock and
compares it, at every read, with the count of words read. The distance is 1 to 3 words while the
lag stays within its range, and a distance outside it raises the lane's sticky flag in ``SLIP``.
Because the synchroniser takes 2 to 4 ns, the flag rises for certain once the lag falls below 2 ns
or passes 10 ns, and never while it stays within 4 to 8 ns; the buffer loses words when the lag
leaves 0 to 8 ns. Arming the lane clears the flag.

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

Each lane has its own generator of 15 flip-flops, and ``dq_ctrl`` sends every lane the pattern
bits that are common to all (``tx_common``) and whether the PRBS runs (``tx_prbs``). A lane
seeds its generator from its lane number when the PRBS begins, with the state that lies
``12 * SLOT[l]`` bits ahead of ``0x7FFF``. For lanes 0 to 15, ``SLOT`` is 0, 14, 8, 5, 2, 12, 7, 4,
13, 10, 1, 6, 11, 15, 3 and 9, which keeps a lane's neighbours, and the lanes two away from it, at
least 24 symbols apart along the sequence. Every lane therefore sends the same PRBS-15 at a phase
of its own, and its checker locks to it as to any other phase. The generator stands at zero while
another pattern is sent, and zero maps to no symbol bit, so the common pattern is simply ORed
onto the mapped bits. ``tx_word`` follows a change of pattern one cycle later, and the first PRBS
word after a change is the seed's.

Registers
---------

All registers are 32 bits wide. Fields not listed read 0 and ignore writes. ``W1S`` marks a bit
that starts an action when you write 1 and always reads 0. The registers from 0x10 on form a
window onto the lane that ``LANE_SEL`` selects. Read and write them while ``STATUS`` is not busy
and at least 16 cycles after you write ``LANE_SEL``. The window's codes, ``ZERO_CODE`` and the eye
height come from the ring of training records, which turns to the selected lane one record a
cycle while no step runs, and ``COUNT`` comes along the chain of lane registers, one register a
lane. A write to ``LANE_OVR`` or ``THR_OVR`` lands in the selected lane's record and goes to the
lane on the code bus; a write during a training or a measurement, or before the ring has turned
to the lane, is ignored.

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
     - Codes of the lane: [5:0] delay target (binary), [10:8] boost, [23:16] eye height of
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
     - [5:0] delay target (binary), [10:8] boost. After a write the lane's delay walks to its
       new target
     - 0x0000_0020
     - RW
   * - 0x13
     - ``THR_OVR``
     - Thresholds in the ``LANE_THR`` layout. A write sets the lane's thresholds, and a read
       shows ``LANE_THR``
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
       slicers in ``WINDOW[19:16]``; after a ones count, its last part's ones less its goal,
       less 1 where the goal is a strict one
     - 0
     - RO
   * - 0x16
     - ``SLIP``
     - [15:0] lanes whose elastic buffer left its range since they were last armed (see
       `Received words`_)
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
       point. The codes hold the driver within 40 ohm +-10% at the temperature and supply where
       they were found. Rerun ZQ (``START`` with ``CTRL.RX_OVR`` set) after either changes.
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
       buffer from that word on, so all lanes deliver the same words in the same cycle. The state
       ends once every lane has started, after one more marker if a lane missed the first.
     - ``TO_ALIGN``

With ``CTRL.ZQ_OVR`` set, training skips the ZQ state and the driver takes the ``ZQ_OVR``
codes. With ``CTRL.RX_OVR`` set, training runs ZQ and then goes straight to ALIGN, and every lane
keeps the codes last written through ``LANE_OVR`` and ``THR_OVR`` (or left by the last
training). The override writes go to the same training records and lane registers that
training writes, so there is no second set of codes, and a training started after you clear
``RX_OVR`` begins from the written codes.

Update datapath
~~~~~~~~~~~~~~~

One datapath updates a lane's four thresholds in one cycle. It visits lane 0 to 15 in turn; a
visit waits for the lane's last count, applies it, writes the lane's new codes and sends the lane
its next request at once on the command and code buses. The next lane is visited in the next
cycle, so the lanes' windows run one cycle apart and each lane is visited again as soon as its
own count returns. One pass over the 16 lanes is one step of the search: a bisection bit, a
coarse point, an edge point. Each lane keeps the fields of its request, so lanes can count
different kinds of window at once.

The visit starts from registers, to fit the core's 2 ns at the slow corner. The visited lane's
acknowledge, decisions and flag, the starting thresholds of the edge search (computed from the
record that comes to the head) and the bisection's bit masks are registered in the cycle before
the visit. A visit therefore waits one cycle after each step change, which adds about 0.5 us to a
training. The four thresholds of a lane share one adder a slicer for every step.

The state that only the datapath needs (zero-trim codes, the three best codes, the run and
fine-sweep progress, the upper edges during the edge search, the chosen code, its height and its
centred thresholds) is kept in a ring of 16 records of 171 bits, which turns by one record a
visit, so the visited lane's record is always at its head and no multiplexer selects it. While
no step runs, the ring turns one record a cycle until the record of the lane in ``LANE_SEL`` is
at its head, which is where the register window reads it, and a start waits until lane 0's
record is back at the head (at most 15 cycles). Each record also holds the lane's codes
(37 bits), the working copy that the datapath reads; the lane holds the codes that it drives, and
takes each new set from the code bus. A record whose codes were never written carries the reset
codes into the head, so only the head has a reset.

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

The checker works on the word of 32 symbols that the lane's gearbox delivers each word-clock
cycle. It counts the upper slicer against symbol = +1 and the lower one against symbol >= 0, by
slicer phase, so the four thresholds of a lane move together. Each word's ones or errors of each
slicer are added up and registered, and the count takes them a word later. A ones count adds
each word's ones less the goal's share of a word and passes its goal when the sum ends above
zero, so only its sign is compared. The checker seeds itself from the last 15 bits of one
received word and then runs free, so a threshold moved out of its eye during the edge search cannot disturb the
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

Every lane block walks its delay one code toward its target every fourth cycle, in every mode,
whether the target was set by training or written through ``LANE_OVR``. The lane holds a request
until its delay has reached the target, so every count is taken at the code its step asked for and
training starts only when the applied code equals its own. A training started after you clear
``RX_OVR`` walks each delay from the written code to the training's own code the same way. The lane
discards 4 words after every request, so the request follows the last step of a walk at once.

Training time
-------------

The times below come from the status trace of lane 0 in one training on the model at tt
(tb/params_tt.txt, the nominal case's model run with ``+trace`` added), run on the sources of
commit 8aaba31 at 02:33 UTC on 2026-12-22 in 56 CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - State
     - Time
     - ``clk`` cycles
     - Time-out (cycles)
     - Work
   * - ZQ
     - 1.74 us
     - 870
     - 1,500
     - 25 codes of 3 to 5 comparisons
   * - ZERO
     - 1.62 us
     - 809
     - 1,600
     - 7 points of four ones windows of 20 words
   * - COARSE
     - 20.47 us
     - 10,233
     - 16,000
     - 8 codes of 6 density points, 16 delay points of 20 words and 60 delay steps
   * - EDGE
     - 9.49 us
     - 4,746
     - 9,000
     - 3 codes of a delay move and 15 edge points of 80 words
   * - FINE
     - 4.20 us
     - 2,102
     - 4,000
     - up to 10 fine points, a move and 15 edge points
   * - ALIGN
     - 0.62 us
     - 312
     - 1,000
     - marker search, 32 cycles of middle symbol, arming, one marker and the wait for every
       lane to start
   * - Total
     - 38.16 us
     - 19,080
     - 25,000
     - the run's training time

A count costs about 4 cycles for the request to reach the lane's word clock, 4 discarded words,
2 words to seed and verify the checker, the window, 2 words for the last sum and the
acknowledge, and 4 cycles for the acknowledge and the results to reach the datapath. A point at
which the checker does not verify costs up to 12 words (24 ns) more for the other pair phase and
the retry. A delay move costs 4 cycles a code.

The model bench at ss_cold, a slow corner of the specification's training row (model only, the
corner's own characterisation; ``signoff sim signoff/lane.toml model --corner ss_cold -j 1`` on
commit c96cac7, run from 02:37 to 02:47 UTC on 2026-12-22), trained all 16 lanes error-free in
38.38 us, against the 50 us of the specification. ``doc/img/training_trace.png`` shows lane 0
through that training, drawn by ``scripts/plot_training.py`` from that run's parameter file on the
same sources (model, 02:49 UTC).

Cell count
----------

``make cells`` maps ``lane_rx`` and ``dq_ctrl`` onto the ASAP7 cells of the flow platform
(``$FLOW_HOME/platforms/asap7/lib/NLDM``, RVT, the SS Liberty of the flow's ``CORNER = WC``) in
the steps of the stock flow's synthesis, with the flow's defines (the platform's ICG cell and the
word clock's inverter): Yosys synthesis, full adders to ``FAx1`` and ``HAxp5`` through the
platform's adder map, latches through its latch map, flip-flops by ``dfflibmap``, then ABC with
the flow's area script, the flow's list of cells not to use, driver ``BUFx2`` and load 3.898 fF,
and tie cells. It maps each block twice: flat, as the flow does, for its total, and with the
modules of the table kept apart, for the count of each; keeping them apart costs cells at their
edges. The flow also buffers every port bit but the clocks, one cell each, and ``make cells``
prints that sum as well.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Module
     - Cells
     - Flip-flops
     - Holds
   * - ``pam3_prbs_chk``
     - 673
     - 15
     - the word checker
   * - ``lane_rx`` (its own)
     - 2,647
     - 782
     - input register, slip and gearbox; counter and sequencer; elastic buffer; codes and delay
       walk; transmit generator; buffer reads
   * - ``lane_rx`` flat
     - 3,261
     - 797
     - one lane; 3,611 with its 350 port buffers
   * - ``read_train``
     - 7,855
     - 3,536
     - the ring of 16 training records (2,736 flip-flops) and their codes (592), the update
       datapath
   * - ``dq_regs``
     - 1,103
     - 274
     - the register block
   * - ``train_seq``
     - 904
     - 73
     - the sequencer and its time-outs
   * - ``zq_loop``
     - 651
     - 75
     - the ZQ loop
   * - ``dq_ctrl`` (its own)
     - 277
     - 37
     - started synchronisers, buffer reads, transmit pattern
   * - ``dq_ctrl`` flat
     - 10,212
     - 3,995
     - 10,588 with its 376 port buffers

The figures come from ``make cells`` on the sources of commit 0317c91 (Yosys 0.69, ORFS flow
folder of this machine), run at 03:43 UTC on 2026-12-22 in 41 CPU-seconds. The 16 lanes and the
controller take 62,388 cells together, against 39,530 for the single block of commit 50bd0be,
because each lane now has its own transmit generator, core-clock output registers, command
registers, codes and word register. Both blocks are above the budgets of the plan, 3,000 cells for
the lane and 10,000 with port buffers for the controller (``logic_size`` in ``signoff/pending``,
``doc/attempts/logic_size_3.rst``).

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
count and decision flops of ``lane_rx``'s word domain. It fails unless the copy shows unknown
outputs.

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
13.0) on the sources of 8ec40d4 with the test bench of c2db396, run between 02:48 and 03:02 UTC
on 2026-12-22. ``tests/test_reset_fault.py`` runs the planted test and expects it to see the fault.

Reset list
----------

Icarus takes ``if (x)`` as false, so a flip-flop without a reset can pass the reset test and still
wake up in silicon as a 1 that starts something nobody asked for. ``make reset-list``
(``scripts/reset_list.py``, also run by the logic bench) therefore has Yosys list every flip-flop
of ``lane_rx`` and ``dq_ctrl`` that has no asynchronous reset or set after generic synthesis, and
compares the list with ``rtl/reset_free.txt``, which names each such register with the reason it
needs none: loaded on every edge in reset, loaded through a gate that is open in reset, or read
only after a write. A register without a reset that the file does not name fails, and so does a
line of the file that names no such register. ``tests/test_reset_list.py`` applies
``tests/faults/start_held_reset.patch``, a deliberate test bug that removes the reset of
``read_train``'s ``start_held``, to a copy and expects the check to name it.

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
     - 38.16 us, 16 lanes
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
     - +1.1 and +1.2 mV, -1.2 and +0.3 %
   * - ``slicer_offset_pairs_dr2``
     - Slicers shifted by 45 mV in both signs train, and every shifted slicer ends within 10 mV
       of the centre of its eye (the DAC distance to the model's centred code)
     - 38.36 us, residuals 0.0 to 3.3 mV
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
     - 38.16 us, 16 lanes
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
     - ``DONE`` in 36.04 us, no assertion
   * - ``slicer_order1_training_dr31``
     - The model's odd slicers decide one UI ahead of the even ones (``+slicer_order=1``); training
       ends ``DONE``
     - 38.23 us, 16 lanes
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
   * - ``buffer_slip_dr41``
     - After a training, lane 3's clock slows against the core clock by 4 ps a word; its bit in
       ``SLIP`` must rise, and no other
     - 0x0008 after 1,436 ps of drift, still set 256 cycles later
   * - ``marker_once_dr42``
     - One symbol of lane 6's marker is wrong the first time the marker ends alignment; training
       ends ``DONE`` on the marker sent again
     - 38.36 us, 16 lanes, 1,000 words right
   * - ``marker_twice_dr42``
     - The same symbol is wrong in the first two markers; training ends in ``NO_MARKER`` naming
       lane 6 alone
     - 0x86, lanes 0x0040

The results are those of the ``logic`` bench in the whole sign-off run of commit 9d04181 (from
04:18 UTC on 2026-12-22), with ``reset_x`` = 0, 23 cases, no failure and no mismatch in the reset
list. The bench runs four cases at a time. A run of ``make logic`` on the sources of b80e041 with
four jobs and nothing else on the machine's 8 cores took 7.4 minutes and printed ``cpu_s`` = 1246
(2026-12-23). The cases run the model at tt on
``tb/params_tt.txt``. ``make logic-case CASE=NAME`` runs one case alone.
``tests/test_logic.py`` tests the clock-phase case's judgement, the density control's reading of
the trace and the new cases' judgements with known answers. It also runs the logic in Icarus
with ``TX_MODE`` 1 for 12 words and checks that every lane sends the PRBS-15 from the seed's word
on, each lane at a lead of its own and the lanes one and two apart at least 24 symbols apart, and
that its lead search rejects a word with one symbol changed.
