Design notes
============

Each entry records a design or bench failure met while building the slice, its cause and the fix.

Behavioural delay line stalled the strobe-path run
--------------------------------------------------
The first behavioural stand-in of ``delay_line`` chained binary-weighted lossless T lines with a
behavioural multiplexer behind each. Together with the XSPICE gates of the stand-in dividers, the
time step stopped advancing at 273 ps and the strobe-path run never finished.
Cause: a 2 ps T line next to event-driven gates with sub-picosecond delays.
Fix: the stand-in became an RC stage whose resistance grows with the code, followed by a
comparator. The transistor delay line has no such element.

Channel subcircuit dropped the strobe line
------------------------------------------
The sign-off tool copies each listed cell with the subcircuits that it calls. A separate
``strobe_line`` subcircuit in ``channel.sp`` was not reached from ``channel`` and was left out of
the bench's netlist.
Cause: the strobe line was a second top-level subcircuit in a cell file.
Fix: the strobe line is a fourth, uncoupled line inside ``channel``.

Operating point of the whole receiver did not converge
------------------------------------------------------
The strobe-path deck of the lane bench (the whole ``rx_slice`` with the pad at the middle level)
stopped at the first time point with "timestep too small, trouble with node dq" after two
minutes of gmin stepping (tt, lane bench).
Cause: the latches of the slicers, dividers and demultiplexers have several stable states and
some nodes float until a clock edge, so the operating point has no unique solution.
Fix: the lane decks set ``.option rshunt=1e9``, 1 Gohm from every node to ground, which is far
above any resistance in the slice. The same deck then converged and ran.

Boost code not monotonic in peaking
-----------------------------------
The ``amp`` bench at ss_hot gives 9.1 dB of peaking at code 3 and 6.7 dB at code 4, and the other
codes rise with the code (schematic, ``signoff sim ... amp --corner ss_hot``).
Cause: not isolated yet. The likely one is that each R_h bank is binary weighted and the five
loops peak at different frequencies, so that bit 2 alone moves the peak away from 8 GHz; this has
not been simulated bit by bit.
Fix: the final sizing of ``eq_amp`` replaced that candidate. Its R_h segments place the MSB at the
tap end, so the switch capacitance sits behind the larger resistance as the code grows, and its peaking rises with the code at both slow
corners: -0.3, 1.6, 3.9, 5.0, 7.6, 8.1, 8.9 and 9.2 dB for codes 0 to 7 at ss_hot, and 0.0 to
10.2 dB at ss_cold, with 3.8 and 3.3% compression (schematic, amplifier bench run outside
signoff at both slow corners on the committed netlist). Read training still ranks the codes by
eye edges (DR-11), which needs no monotonic code.

Strobe-path sweep decks failed at ss_hot, ss_cold and ff_cold
-------------------------------------------------------------
In the first whole ``signoff run``, the lane bench stopped in its delay-code sweep at three
corners. At ss_cold (code 21) and ss_hot (code 26) the deck found no operating point ("trouble
with node dq") even with ``rshunt``; at ff_cold the deck of code 63 stopped on the time step at 0.58 ns ("trouble with node
b0"). The boost and DAC sweeps ran at all three corners, and tt and ff_hot went on.
The whole run of commit 19166c0 stopped in the same decks at the same three corners (at ss_hot
the node named was ``xrx.xdl.n2``, inside the delay line).
Cause: not isolated yet. The decks hold the whole ``rx_slice`` with its latches at power-up, and
the divider and demultiplexer benches met the same two failures (see the clock divider entries).
Fix: every transient deck of the lane now starts from zero. The supplies and the high code pins
ramp up in 100 ps and the run uses ``uic``, so no operating point is solved and reset sets the
latches. The strobe-path decks then ran at ss_cold, ss_hot and ff_cold (lane bench runs outside
signoff, 14:55 to 15:31 UTC), and the ss_cold and ss_hot lanes compared 528 symbols with no error.

Lane stopped on the time step at the far pad at ff_cold
-------------------------------------------------------
With the bench sources turned into behavioural functions of time (to drop their breakpoints), the
ff_cold lane deck stopped at 11.62 ns with "timestep too small, trouble with node dq", with
trapezoidal and with Gear integration (lane bench outside signoff, and a 200-symbol copy of its
deck). The failure time is 6 ps before a symbol boundary, where a 12 ps edge of the victim's
driver inputs begins.
Cause: a corner of the driver's input waveform that the solver does not know about. The fast
predriver at ff_cold turns it into a sharp edge at the pad, and the step control at the channel's
far end collapses. A larger maximum step (3 or 4 ps) fails the same way at tt.
Fix: the victim's driver inputs are PWL voltage sources again, so their corners are breakpoints.
The aggressors and the strobe stay behavioural. The 200-symbol ff_cold deck then ran to its end,
and at tt the change cost 4% more time points and no more CPU.

Channel and budget
------------------

L-section ladder reflected too much
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first ladder put each section's series branch ahead of its shunt branch. With the delay
taken out of the fit, a section's resistance is close to its reactance, and the lopsided sections
gave the magnitude of S11 of -12 dB at the near end and -10 dB at the far end (numpy ABCD model of one trace).

Fix: pi sections, with half of a section's capacitance and dielectric branches at each end node.
The magnitude of S11 of the trace without pads is now below -18.4 dB up to 20 GHz (ngspice ac).

A larger dielectric resistor raised the loss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the loss at 8 GHz was 0.05 dB high and the 32 GHz dielectric branch was raised from 37 to
39 ohm to cut it. Below its corner a series R-C branch conducts about (wC)^2 R, so the loss rose to
7.35 dB instead.

Fix: the branch went the other way, to 35 ohm (7.256 dB on the victim, ngspice ac at 8 GHz).

Incomplete inductance matrix
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: only victim-to-neighbour couplings were written, and ngspice printed a note for every
section that the set of K couplings was incomplete.

Fix: the neighbours are coupled to each other with K = 0.05 (two pitches apart). The coupling
capacitors were retuned from 12.4 to 12.2 fF to bring the crosstalk back to 2.25%.

Skew search near one phase picked the wrong worst case
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: to save time the statistical eye searched the aggressor skews over the phases near the best
peak-distortion phase only. Crosstalk can split the eye into two lobes, and at the stand-in's code 7
the search left the real worst skews for a pair whose eye at the full set of phases was 50 mV
against 31 mV.

Fix: the search scores every phase of the UI. The cost stays near 7 CPU-s a code after the
characteristic functions of every cursor set were tabulated once per code and crosstalk level.

Statistical eye too slow for three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first statistical eye recomputed each characteristic function with complex exponentials
for every phase, jitter tap and skew pair, which took 577 CPU-s for the typical corner alone.

Fix: real cosine products for the symmetric PAM3 shares, tables of the victim's and each aggressor's
functions, and vectorised quantiles. The three corners now take about 5 CPU-min.

Eye budget below 30 mV at the slow corners with 2.5% crosstalk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: with both aggressors at their worst skew, the peak-distortion eye of the budget script
through the first-order stand-in equaliser is 28.0 mV at code 7 at ss_hot and ss_cold with 2.5%
crosstalk, and 38.4 mV with 2.0%. The plan's 45 mV counted the residual ISI on one side of the eye
only, and each 0.5% of crosstalk costs about 11 mV after 7 dB of peaking.

Fix: none in the channel, whose loss and crosstalk are fixed by the specification. The margin must
come from the equaliser (less noise gain above 10 GHz, more peaking at 8 GHz) and is judged by the
lane's eye rows on transistors.

Strobe receiver and delay line
------------------------------

First stage driven straight from a 2/3 divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   The first version fed the divider (ratio 2/3) into a plain slvt inverter whose trip point
   is 0.475 vdd, not 0.5 vdd. The divider put the input 17 mV above the trip point, so the
   inverter clipped its output one-sidedly and the high phase lost 8 ps. The output of the
   receiver carried a 4 ps duty-cycle error at tt (scratch run ``rx_proto`` in
   build/strobe).

Fix
   The divider ratio is 0.633 (11 kohm over 19 kohm), which maps 0.75 vdd onto the slvt trip
   point at every corner within 2 mV. The first stage is loaded by a diode-connected inverter,
   so it stays linear (gain about 1.4), and the gain stages after it are self-biased behind
   coupling capacitors. The error fell below 1.2 ps at all five corners in the same scratch
   bench.

Self-biased chain idling at mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   With no strobe, every self-biased stage sits at its trip point, so the receiver output and
   all 24 stages of the delay line behind it rest at mid-rail. The operating point of the
   combined deck did not converge ("timestep too small" at the initial time point, tt), and a
   quiet pad would burn crowbar current in the delay line and the divider.

Fix
   A 1 Mohm resistor from the input of the last self-biased stage to vss lifts its output by
   about 7 mV, so a quiet pad leaves the receiver output high. The offset moves the duty cycle
   by less than 0.1 ps because that stage already swings 0.5 V.

Switched capacitors as delay loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   An NMOS switch in series with an ideal capacitor gave a unit step 2.2 times larger at
   ss_hot than at ff_cold: the capacitor follows cscale (1.15 against 0.85) and the driver is
   weaker at the slow corner. A span of 125 ps at ff_cold then needs steps above 5 ps at
   ss_hot (scratch run ``unit.py swcap``).

Fix
   Each unit load is a MOS varactor with its gate on the chain and its channel tied to an
   enable line. The varactor inverts only above its threshold, which is higher at the slow
   corners, so its charge falls where the driver weakens. The unit step varies by 15% over
   the five corners.

Pulse shrinking in a heavily loaded chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   Sixteen loaded nodes with four units each did not settle within a half period at ss_hot.
   A node that did not reach the rail narrowed the next pulse further, the high phase shrank
   from 63 ps to 38 ps over twelve stages, and the clock died at code 63 (scratch run
   ``drift.py``, ss_hot). Equal P and N fins made it worse because the slvt P is the weaker.

Fix
   The chain has 22 loaded nodes with at most three units each, and the stage P has one fin
   more than its N (4 and 3 fins). In the full code sweep at ss_hot the shortest half period
   at the output is 54 ps, transitions included.

Units that depended on the path holding their enable line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   In the first decode, the unit gate drove the varactor's enable line itself. The varactor's
   channel charge moved that line by about 50 mV on every chain edge, and how far it moved
   depended on how many transistors of the gate held it, which changes with the code. At each
   row boundary (codes 32, 40, 48, 56) some twenty units lost one of their two holding paths
   at once, their loads fell, and the delay dropped by up to 4.5 ps while the new unit added
   2.5 ps. The line was not monotonic at ss_hot (full code sweep of ``benches/strobe.py``).

Fix
   Every unit has its own enable inverter (4 fins on the holding side), so the enable line is
   held through the same transistor at every code. A static run at codes 39 and 40 then
   showed the delay change only on the node of the new unit.

Row crossings decoded through the binary low bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   The column lines first came from the low three bits converted to binary through the
   parity of the high three, five XOR gates in series. At a row crossing (code 39 to 40) all
   seven column lines fell about 150 ps after the new row line rose, so the units of the next
   row were on for some 200 ps. Edges in flight saw up to 6 ps more delay, and the code took
   300 ps to settle at ss_hot (step run from code 39 to 40, scratch ``step.py``).

Fix
   The columns are decoded from the low Gray bits alone, with the same gates as the rows, and
   odd rows take their columns in reverse (serpentine order). A row crossing then moves only
   one row line, a step inside a row moves one column line, and exactly one enable line
   changes for each Gray step. In the same step run the new unit's enable settled within
   50 ps and no other enable line moved.

Odd number of loaded nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause
   With 21 loaded nodes the top code put 33 units on odd nodes and 30 on even ones. Because an
   N varactor loads a falling node more than a rising one, the surplus shifted the duty cycle
   of the output.

Fix
   22 loaded nodes keep the odd and even loads within one unit of each other at every code.

Time step of the sweep
~~~~~~~~~~~~~~~~~~~~~~
Cause
   A 4 ps limit on the time step moved the measured code steps by up to 0.7 ps, which hides a
   real step pattern of 1.3 ps and 3.0 ps.

Fix
   The bench limits the step to 2 ps. Against a 1 ps limit the steps agree within 0.05 ps and
   the run takes 35% less CPU time.

Clock divider and demultiplexer
-------------------------------


The divider flop did not toggle
   Cause: the output NOR of the toggle flop drove the transmission gate of the splitter and its
   cross-coupled inverters, and could not pull the slave node to the rails.
   Fix: the flop's slave node and output feed small cross-coupled buffer pairs; nothing heavy
   hangs on the storage nodes.

The slicer clock period alternated by 0.8 ps
   Cause: the divider was clocked from the slicer delay chain, and its state-dependent gate load
   moved every other ck edge.
   Fix: the divider has its own branch from ``in``. The period now varies by less than 0.2 ps.

ck was high for 67 ps instead of 62.5
   Cause: a cross-coupled pair on the splitter's inner nodes fought the stage that drives the
   splitter, harder on its rising edge because the n-channel devices are stronger.
   Fix: the inner pair was removed and the first chain inverter sized 4n/3p. The high time is
   now within 0.9 ps of the input's at every corner.

The system deck had no operating point
   Cause: the cross-coupled pairs and latches gave ngspice no convergent operating point (NaN).
   Fix: the bench ramps the supplies from zero and starts the transient with ``uic``; the reset
   sets every divider state.

ck2 moved by 2.5 ps with the data
   Cause: a 4-fin ck2 driver against 24 flops whose gate load depends on their data.
   Fix: 6-fin ck2 drivers.

The first-level flop needed 16 to 18 ps of setup at tt
   Cause: 1-fin master gate and inverter against a slow slicer output.
   Fix: 2-fin master transmission gate and inverter. The setup time is now 15.8 ps at tt.

The flop characterisation called failures passes
   Cause: the pattern ignored the stand-in's delay, a failed capture left the next test without
   a settled q, and the rising and falling data edges have different windows.
   Fix: the stand-in delay is taken off the pattern, tests run on every other clock edge, and
   each data edge gets its own window, the worse of the two being the flop's.

The ff_cold characterisation stopped on the time step
   Cause: ngspice's trapezoidal integration failed at the strobe input node at 0.73 ns.
   Fix: the bench runs a deck that stops on the time step once more with Gear integration.

Slicer and threshold DAC
------------------------


NAND SR latch on the StrongARM outputs
   Cause: with a NAND latch on ``x`` and ``y``, the load on each node depended
   on the state of ``q``. With inputs alternating by 5 mV the slicer kept its
   previous decision.
   Fix: inverters buffer ``x`` and ``y``; ``q`` is set and cleared by separate
   drivers with a weak keeper.

Wrong decisions from unequal input impedances
   Cause: the slicer draws 0.19 to 0.25 fC from each input at every rising
   edge. With ``inp`` driven through 1 kohm and 1 fF and ``inn`` held by 100 fF,
   the dip on ``inp`` at the decision was larger than 5 mV.
   Fix: none in the slicer. The bench drives ``inp`` like the amplifier output
   (700 ohm, 4 fF) and measures clock to q 5 mV either side of the trimmed trip
   point. The systematic offset (+6 to +10 mV) is trimmed out.

Kickback cancellation
   Cause: PMOS capacitors from ``clk`` to each input cut the charge drawn before
   the decision by half but not the peak, which comes from the input pair's
   gate-drain charge as ``p`` and ``r`` fall. Capacitors from ``xb`` and ``yb``
   to the inputs did not reduce the ripple either. The PMOS capacitors with
   source and drain on one node also made gmin stepping report singular
   matrices.
   Fix: both were removed; the DAC's 150 fF holds ``out``.

Resistor-string DAC with a tree decoder
   Cause: exact and monotonic, but 500 devices per DAC. Eight copies took 310 s
   for 2 ns of transient.
   Fix: binary-weighted legs driven by the bit buffers.

DAC centred on vdd/2 instead of ref
   Cause: legs driven to the rails centre the output on ``vdd/2``. A passive
   link to ``ref`` moves the centre by only 0.39 of ``ref - vdd/2`` and loads
   ``ref`` with about 0.25 mS per DAC.
   Fix: the complementary network and the centring amplifier.

Centring amplifier gain
   Cause: with single devices the amplifier's gain was 11 at ss_hot, so the
   midpoint missed ``ref`` by up to 10 mV.
   Fix: stacked loads and inputs, and an injection stack that mirrors the load
   stack three to one, so that ``tb`` sits near ``ta`` at balance. The midpoint
   is now within 0.4 mV of ``ref`` at every corner.

Smaller holding capacitor
   Cause: 100 fF with 2.4 kohm halved the DAC power, but the first kick after
   an idle spell moved ``out`` by 1.9 mV at tt and about 2.4 mV at ff.
   Fix: 150 fF with 1.6 kohm.

DNL from the header tolerance
   Cause: at ``reltol=1e-3`` the operating point of ``out`` is off by up to
   0.35 mV, which showed as a 5% step error at one code.
   Fix: the bench sets ``reltol=1e-4``.

Time step collapse at a code change
   Cause: with trapezoidal integration the transient stopped with "timestep too
   small" at ff_cold when all seven code pins switched at once.
   Fix: the bench and the scratch runs use ``method=gear``.

Operating point of many slicers
   Cause: direct Newton never converges on these decks. 48 slicers in one deck
   failed gmin and source stepping. Holding ``q`` with ``.ic`` made gmin
   stepping fail on eight. One operating point with eight DACs costs 5 to 7 s.
   Fix: the bench runs eight instances per deck, skips the first Newton pass,
   accepts source stepping when gmin stepping fails, and starts later decks
   from node sets of the first.

Equalising amplifier
--------------------
The committed ``spice/eq_amp.sp`` is an intermediate candidate of the amplifier's sizing search,
taken for the first lane because the lane runs had to start. The entries below were met during
that search. The committed candidate already has the five loops; the later fixes (556 ohm of
degeneration, the MSB segment at the tap end, C_h) belong to the final sizing, which has not been run in the lane yet and is not
committed.


Figures below come from the schematic in ngspice. Scratch figures were taken with an ideal
40 ohm termination and 7 fF on the output; the final figures come from the ``amp`` bench run by
``signoff sim`` with ``rx_term`` at the pad.

Published topology compressed the outer levels by 17%
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first version followed the published chain: six lvt g_m/g_m stages with gains near 1.3 and
three interleaved loops (n3 into n1, n4 into n2, n5 into n3). The outer levels compressed by 17.5%
and 16.1% at ss_cold and by 16.4% and 19.5% at ss_hot, against 5%.

Cause: at 0.665 V the trip point is near 0.33 V, and +-110 mV at the first transconductor's gate
and at the output leaves the inverter's linear range. Once one device turns off, the other
carries the current alone at its velocity-saturated slope. In a g_m/g_m stage the
transconductor's drain also moves against its gate, so its output conductance rises at both ends,
while the diode load sees its own gate voltage on its drain. The two curves therefore do not
cancel, and a pair of unity stages still compressed by 11 to 13% at every corner.

Fix: two more loops. The feedback inverter from n2 into the divider node makes the input a
shunt-feedback node, so the first transconductor sees about +-45 mV instead of +-110 mV, and the
loop from out into n4 linearises the output stage. With five loops the compression is 3.3% at
ss_cold and 3.8% at ss_hot.

Stacked transconductors and mixed flavours did not linearise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: two-high transconductors cut the output conductance, but a pair of unity stages only went
from 11.7% to 7.7% at ss_cold and from 12.9% to 11.7% at ss_hot, for half the transconductance per
fin. An rvt transconductor on an lvt load was meant to predistort, but the same stage expanded by
33% at ss_cold and compressed by 9.5% at ss_hot, and the 10 mV between the two trip points moved
every node.

Fix: neither was kept; the feedback loops above do the linearising.

Attenuating first stage alone was not enough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: stage gains of 0.5, 1, 1, 1, 1 and 2 keep the middle nodes small, but the first stage
still has the full +-110 mV at its gate and compressed by about 6% by itself, about 10% for the
chain.

Fix: the input loop into the divider node.

DC gain of the input loop followed gm times R
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: with a plain feedback inverter into the divider node, the loop gain is the inverter's
transconductance times the divider's 1.2 kohm. The transconductance doubles from ss to ff while
the resistor shrinks by 26%, and the DC gain fell from -1.9 dB at ss_cold to -4.1 dB at tt and
-5.5 dB at ff_cold.

Fix: 556 ohm of source degeneration on both sides of that inverter (32:40 fins). Its
transconductance approaches 1/556 ohm, which follows rscale like the divider, and the DC gain now
spans -1.3 dB (ss_cold) to -4.4 dB (ff_hot).

Degeneration scaled per fin moved the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first degenerated inverter had resistors of R/n on the NMOS and R/p on the PMOS. Both
carry the same current at the trip point, so the drops differed and the output middle level moved
15 to 37 mV away from vbias.

Fix: equal resistors on both sides.

High-gain output stage amplified trip-point differences
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: a random search over fin counts met the slow-corner targets with a 2-fin load under a
28-fin transconductor (stage gain 14) and a different p:n ratio in nearly every stage. Trip
points a few millivolts apart became 12 to 26 mV between out and vbias at tt and ff, and code 0
peaked by 5 dB at 40 GHz at ff_cold.

Fix: an output stage gain of about 3, three ratio classes only (5:4 in the chain, about 3:2 in the
output stage and its replica, 1:1 in the one-fin feedback inverters), and the fast corners in
the search.

Whole 4:5 units made the loops too strong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: building every inverter from whole 4:5 units keeps one trip point everywhere, but the
smallest feedback inverter then has 9 fins. The loop gains became too large, and code 0 peaked
by 8 to 12 dB between 25 and 42 GHz.

Fix: one-fin 1:1 feedback inverters. Their trip point sits about 9 mV below the 5:4 nodes, and a
one-fin inverter against a 4:5 load moves its node by about 1 mV.

Peaking fell from code 3 to code 4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the R_h bank had its LSB segment at the tap end. At code 3 the two smaller segments were in
circuit with three switch capacitances behind them, while at code 4 the larger segment had only
one behind it, so the feedback pole was lower at code 3. Peaking at ss_cold went 7.9 dB (code 3),
6.2 dB (code 4), 8.3 dB (code 5).

Fix: the MSB segment at the tap end and 1 fF of C_h at each feedback gate. Peaking now rises with
every code at both slow corners (-0.5 to 9.2 dB at ss_cold, -0.8 to 8.3 dB at ss_hot, caps
load). At ff_cold and ff_hot code 7 is still 0.2 dB below code 6, because the peak moves to 12 to
15 GHz there.

Received-word FIFO of 4 entries overflowed
------------------------------------------
With the planned 4-entry asynchronous FIFO per lane, every lane overflowed at the start of the
aligned word stream and ``rx_valid`` dropped (Icarus, loopback testbench outside the project).
Cause: each Gray pointer takes 2 to 3 core cycles to cross, and the earliest lane has to hold its
words until the latest lane's marker arrives, up to five words before the first read.
Fix: the FIFO has 8 entries. This adds about 4,100 flip-flops over 16 lanes against the plan.

Logic far above its planned size
--------------------------------
Generic synthesis of ``dq_ctrl`` in Yosys (``make rtl``) gives 115,118 cells, of which 24,928 are
flip-flops, against the 20,000 cells planned for the flow. The 16 lanes take about 53,000 cells and
``read_train`` about 37,000 before the repair below, which added the 1,792 flip-flops that hold the
thresholds of the three best codes and of the chosen one.
Cause: every lane carries its own four per-slicer error counters, checker and word assembly, and
``read_train`` keeps per-lane edge and centre state for all four thresholds so that they move
together.
Fix: none yet. Sharing the slicer datapath of ``read_train`` across lanes would save an estimated
12,000 to 15,000 cells, and reaching 20,000 needs a change of architecture. The flow's run time
depends on this, so it is taken up with the flow.

Training longer than planned
----------------------------
The logic's own sequence gives 36.6 us of planned training at 500 MHz, against the 23 us of the
plan (limit 50 us). A run on an ideal loopback outside the project took 18,136 core cycles
(36.3 us): ZQ 552, zero trim 227, coarse sweep 9,549, edge search 5,152, fine delay 2,357 and
alignment 298 cycles.
Cause: the plan's 60 ns coarse point left out the delay moves of one LSB each, with 4 words
discarded after every move, and the count handshake.
Fix: none needed against the limit. The training row is judged on the model.

Read training ended with no eye on an open eye
----------------------------------------------
On the model at tt, training ended in status 0x85 (no eye) after 32 us with 0 of 16 lanes
error-free, while at centred thresholds the logic's own checker counted no error on any lane
(``make logic`` on ``tb/params_tt.txt``).
Cause: the edge search and the fine centring each began with a fresh ones-density search. Inside
the eye every threshold gives the same ones count within about +-9 of the goal over a 20-word
window, so the bisection landed at a random point, often on an error edge. A slicer with errors at
its start point got no height, and a lane whose checker could not synchronise got none either.
Fix: the coarse ranking keeps the density thresholds with which each of the three best codes
counted its error-free run, and the edge search starts from those. The chosen code's middle
thresholds carry over to the fine delay sweep, which repeats the edge search and centres each
threshold between its edges. Training then ends done in 36.16 us with 16 lanes error-free, and
every bench case passes (logic bench, tt parameter set).

ZQ trim one code past its toggle
--------------------------------
With the ZQ comparator offset at +45 mV, the trim ended at code 52 with 4.4 mV left, where code 51
leaves 1.1 mV (logic bench, tt parameter set; budget 3 mV).
Cause: one comparison per code against 1 mV rms of comparator noise misread a code 1.1 mV from
the trip point. The pull-down and pull-up searches had the same weakness.
Fix: every code is compared until one answer has three readings, at most five. Of the two trim
codes around the trip point, the one with more dissenting readings is kept, because it lies
nearer the trip point. ZQ now takes about 1.75 us.

Lane sampled early in its eye at ss_hot
---------------------------------------
In the clean-clone run of commit 33c0521 the ss_hot lane compared 528 symbols with no error and
its eyes at the best phase were 81.0 and 82.4 mV, but at the slicers' own clock edges the eyes were
29.5 to 46.6 mV and the least threshold margin 3.7 mV (lower odd slicer). The delay sweep ended at
code 0.
Cause: not isolated yet. The bench's delay sweep aims a ck or ckb edge at the centre found in the
boost deck, whose timing differs from the whole lane's, and since the demultiplexer change the
divider branch loads the strobe path differently. The ss_cold eye plot shows the same offset
smaller (``doc/img/eye_ss_cold.png``).
Fix: the lane takes its delay and thresholds from training on the model, and its DACs start settled
(next note). In the clean-clone run of commit 90fdffc (schematic) the ss_hot lane ran at delay
code 52, and its least threshold margin at the sampling instants was 17.5 mV (lower even slicer),
with no error in 528 symbols. Part of the earlier 3.7 mV was the DACs' own drift during that run,
which those figures did not separate.

Thresholds still settling through the lane run
----------------------------------------------
The first lane runs at the codes trained on the model made 1 error at tt, 3 at ss_cold and 2 at
ff_hot in 528 symbols (``signoff sim ... lane`` at each corner, 19:52 UTC, schematic). Every error
was a -1 read as 0 by a lower slicer, all in the first 12 ns at tt and ss_cold and the first 5 ns
at ff_hot.
Cause: the four DAC outputs rose by 11 to 17 mV during the run. Each DAC's centring loop has a
200 fF dominant pole, and from the deck's cold start it took about 25 ns to settle at tt, about
10 ns at ff_hot, and longer than the 39.5 ns run at ss_cold. The characterisation and the model
use the settled DAC tables, so the thresholds in the first part of the run were that much lower
than the codes meant. The amplifier output matched a steady-state replica of the model to within
2 to 4 mV in every 4 ns window, so only the DACs were still settling.
Fix: a receiver's thresholds settle long before read data, so the lane deck now starts the four
DACs at their operating point at the lane's codes and draw (an ``op`` of the front end, DACs and
slicers with the pad at the middle level, turned into ``.ic`` lines). The DAC's compensation
capacitor goes to the supply, whose ramp lifts its node by vdd, so that node starts vdd below its
operating point. In a 3 ns check at tt the DAC outputs then came within 1.5 mV of their tables after
2 ns instead of 16 mV. Every other node still starts from zero, and reset sets the latches.

Model pattern reader took x as a digit
--------------------------------------
The model's test of a garbled pattern file (``1 0 x`` on a symbol line) ran to the end instead of
stopping (``tests/test_modelrun.py``, built model).
Cause: ``$sscanf`` with ``%d`` takes x and z as four-state digits, so the line parsed as three
numbers.
Fix: a symbol line must hold only signs, decimal digits and white space before it is scanned.

Amplifier DC sweep fell short at the fast corners
-------------------------------------------------
The model bench stopped in its characterisation at ff_cold and ff_hot with "the sweep 0.3446..0.7533
V does not span 0.3307..0.7350 V" (``signoff sim ... model``, 16:23 UTC).
Cause: the pad is swept through 40 ohm against the termination, which is 34 ohm at the fast
corners, so the source's low end did not pull the pad down to 0.45 vdd.
Fix: the source now starts 0.2 V below the level that 40 ohm against 40 ohm would need. Both fast
corners then characterised and trained.

Slicer offset deck stopped on the time step at ff_cold
------------------------------------------------------
The first offset deck of the characterisation stopped at 63 ps with "timestep too small, trouble
with node vbias", with trapezoidal and with Gear integration and with KLU (copies of the deck run
by hand at ff_cold).
Cause: not isolated. The failure sits at the first clock edge after the operating point, at the
amplifier's replica bias, which all the DACs load.
Fix: a deck that stops on the time step after its Gear rerun runs once more with half the maximum
step (1 ps), which passed. The characterisation at ff_cold cost 605 CPU-s against about 420 at the
other corners.

Model build failed on a clean clone
-----------------------------------
The first two ``.ci/run`` starts of this change stopped within minutes: the unit tests ran before
the model existed, and Verilator could not write into ``build/model``, which a clean clone lacks.
Cause: the work tree had a model binary from earlier builds, so neither showed there.
Fix: ``make unit`` builds the model first, and the model rule makes its folder.

Clocked decks stopped on the time step at ff_cold
-------------------------------------------------
At ff_cold and a 2 ps maximum step, the lane deck stopped on the time step at 15.87 ns and at
32.1 ns in the whole runs of commits 33c0521 and 90fdffc, two offset decks of the characterisation
stopped in the run of 90fdffc, and the clock bench stopped at its strobe buffer. The benches ran
such a deck again with Gear integration and then with half the step, so the ff_cold lane bench of
90fdffc cost 5151 CPU-s against about 2800 at the other corners.
Cause: BSIM-CMG runs through OSDI without voltage limiting, so a step that is long against a clock
edge can send Newton's iterates away, and ngspice retries from the runaway iterate
(``doc/attempts/lane_cost_2.rst``). The fastest clock edge is the falling edge of ckb at the
slicers' clock pins. At ff_cold it spans 2.15 steps of 2 ps, while at tt a 3 ps step (1.8 steps)
stopped and 2 ps (2.65 steps) ran.
Fix: every clocked deck (the lane deck, the offset and strobe decks of the characterisation, and
the three decks of the clock bench) takes its maximum step from ``lanelib.max_step``: a third of
the corner's fastest clock edge, at most 2 ps. A deck that still stops on the time step fails its
bench with the deck, the corner and the step, and no deck is run again. This replaces the Gear and
half-step reruns of the entries above. The channel and driver decks hold no clock and keep their
steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest ckb edge, 10-90% (ps)
     - 20-80% (ps)
     - Maximum step (ps)
   * - tt
     - 5.31
     - 3.59
     - 1.77
   * - ss_hot
     - 7.28
     - 4.91
     - 2.00
   * - ss_cold
     - 6.16
     - 4.19
     - 2.00
   * - ff_cold
     - 4.30
     - 2.89
     - 1.43
   * - ff_hot
     - 5.07
     - 3.39
     - 1.70

The edges come from short copies of the lane deck (schematic, 48 symbols at the codes of the run of
90fdffc, every node saved, 0.5 ps maximum step, run outside signoff on 2026-12-21 from 05:19 to
05:37 UTC). Copies at 0.25 ps gave the same edges within 0.03 ps at tt and ff_cold, and the clock
bench's calibration deck gave the same ckb edges within 0.02 ps at every corner. Outside signoff,
the first offset deck at ff_cold stopped at 0.188 ns with a 2 ps step and ran at 1.72 and 1.43 ps,
and the clock bench at ff_cold stopped at 0.49 ns with a 2 ps step. With the new steps no deck
stopped in ``signoff sim signoff/lane.toml BENCH --corner CORNER`` runs of the lane at tt, ff_hot
and ff_cold, the model at ff_cold and the clock bench at every corner but ss_hot (06:09 to
07:31 UTC, schematic). The ff_cold lane compared 528 symbols with no error in 2857 CPU-s, and its
least margin at the sampling instants was 10.6 mV.

At 1.70 ps the clock bench's flop sweep at ff_hot found a passing offset inside its failing window,
because falling data leaves the flop 10% later than rising data (17.8 against 16.2 ps) and both
were judged against one clock-to-q. Each data edge is now judged against its own clock-to-q. The
ss_cold figures did not move (least setup and hold slack 47.9 and 33.2 ps).

Slicer bench stopped on a trip point in its last bisection step
----------------------------------------------------------------
At tt with rscale = cscale = 1.15 the slicer bench stopped with "the trip point lies outside" its
window, although the trip point lay inside it, in the top bisection interval.
Cause: the bench took an end of the bisection that never moved as proof that the trip point was
outside the window.
Fix: the bench decides once at each end of the window before it bisects and stops only when the
ends do not bracket the trip point (``tests/test_slicer.py``). The crossing then met every figure
(``doc/crossed_corners.rst``, run S3b').

MEASURE after a code override counted every symbol as an error
--------------------------------------------------------------
With the tt parameter set regenerated at the 1.77 ps step, nominal training chose delay code 58
instead of 36, and the logic bench's ``core_phase_dr3`` case, which writes those codes through the
override registers and then runs MEASURE, counted 1.53 million errors in 10,000 words at every core
phase. The model's own decisions at the same codes had no error in 2,000 words.
Cause: a synchronising count (``OP_ERR_SYNC``) kept the lane's slip and slicer order from reset and
never searched, so at a delay where the odd slicer's decision leads, every word was compared in
the wrong order. Training always runs aligning counts first, so it never showed there.
Fix: ``lane_rx`` lets a synchronising count search the four slip and order choices until an order
has verified, as an aligning count does. At delay code 58 the case then counted no error in 10,000
words at phase 0 (model, ``build/model/Vbench_top`` run by hand), and the whole logic bench gave
0 failures in 12 cases and reset_x = 0 (``benches/logic.py``, 2026-12-21 07:39 to 07:41 UTC). Relearning the order at each training (the review's DR-30 and DR-31) comes with the lean
controller.

Strobe end run at ss_hot lost an edge after its marker
------------------------------------------------------
In the whole CI run of commit f4f4255 the strobe bench stopped at ss_hot with "delay jumps 130.9 ps,
an edge was lost or added" in its run at position 63. The two-position form had been run only at tt
and ff_cold before.
Cause: the marker stretched one high phase by 30 ps. The AC-coupled strobe_rx followed it with a
high phase of only 58 ps, and the delay line at position 63 at ss_hot swallowed that pulse, so every
later edge was paired one period off. A marker sent before the receiver settled did the same.
Fix: the end runs send their marker after the receiver has settled (period 12, 1.56 ns), stretch its
high and low phases by 25 ps each so that its mean stays at the clock's, and measure from 2.4 ns.
The span at ss_hot is then 160.69 ps, within 0.04 ps of the full sweep. Note that the line at
position 63 at ss_hot did not pass a 58 ps high phase, so a strobe whose duty-cycle error reaches
about 4 ps may lose edges there (an estimate from this one run, against the 2 ps of the budget).

Transistor lane set the length of the whole CI run
--------------------------------------------------
A clean-clone CI run of commit 2edfc40 took 65 minutes against 60, and the one lane deck at ff_cold
(688 symbols at a 1.43 ps step, 3,337 CPU-s) alone set its wall clock, while the other cores stood
idle for its last 25 minutes.
Cause: the deck's cost is fixed by its time points (every point sits at the maximum step, and 92% of
the time is the evaluation of about 2,200 BSIM-CMG devices). Looser Newton tolerances (vntol 1e-4 V,
abstol 1e-9 A) saved only 6% of the iterations of a short tt deck, so they were not taken.
Fix: the lane bench splits its 512 compared symbols over two decks that run side by side, each from
power-up, and the eyes, margins and errors are taken over both windows together
(``eye.eye_openings_over``, ``eye.slicer_eyes_over``). The second deck starts 48 symbols ahead of its
window on the same stream, so the symbols before each window are those of the whole stream. The
run-in fell from 104 to 48 symbols and the tail from 32 to 16: in a short tt deck the thresholds came
within 2 mV of their value at 8 ns by 2.5 ns and then crept by about 0.2 mV a nanosecond.

Amplifier DC gain moved 3.1 dB over the corners
-----------------------------------------------
The amplifier bench read a DC gain of -1.28 dB at ss_cold and -4.36 dB at ff_hot, and -3.51 and
-3.65 dB at the crossings X2 and X4, against -3 to 0 dB (schematic, commit 9e0b366).
Cause: the loop 0 transconductor was meant to take its transconductance from its 556 ohm source
resistors, but they carried only 39 to 52% of its resistance, so its loop gain rose from 1.6 at
ss_hot to 2.0 at ff_cold and widened the spread. Beside that, the gm/gds of one lvt fin halves from
ss_cold to ff_hot, and each diode-loaded stage lost about 5% of its gain, the output stage 11%.
Fix: the loop 0 transconductor is slvt, 32:41 fins on 900 ohm, so the resistors carry 54 to 66% and
its loop gain stays within 1.4 to 1.6. The transconductors of stages 1, 4 and 5 are stacks of two
devices with twice the fins, which raises their output resistance and keeps their gm. The amplifier
bench then read -1.52 (tt), -1.37 (ss_hot), -1.07 (ss_cold), -1.93 (ff_cold) and -2.42 dB (ff_hot),
-2.12 dB at X2 and -2.25 dB at X4, with peaking at code 7 of 8.72 dB or more and compression of
4.26% or less at the slow corners (schematic, 2026-12-21 12:27 to 12:32 UTC).
Stacking stages 2 and 3 as well held the gain within 1 dB but cut the budget's eye at ss_cold with
2.5% crosstalk from 24.5 to 17.5 mV, and a stacked output stage cost 3 dB of peaking at ss_cold.
Note that the stacks roll the response off harder above 8 GHz (8 to 10 dB less at 30 GHz at code
7), so the budget's peak-distortion eye with 2.5% crosstalk rose at the slow corners (27.7 to 30.5
mV at ss_hot, 24.5 to 27.1 mV at ss_cold) and fell at tt (28.0 to 20.2 mV).

Training marker read the same under both slicer orders
------------------------------------------------------
With the model option that delivers slicer order 1, alignment locked on the wrong order whenever the
marker started on an odd symbol.
Cause: the marker's symbols were symmetric under a swap of the even and odd decisions from that
phase, so both orders matched it.
Fix: symbol 15 of the marker is the middle symbol, which breaks the symmetry. The logic bench trains
with order 1 in both modes (``slicer_order1_*`` cases).

Core changed a request while a lane was still counting
------------------------------------------------------
With one update datapath stepping over the lanes, the core could change a request's operation and
goals while a lane was still counting its last window.
Cause: the next request was issued when the stepped lane finished, not when every lane was idle.
Fix: a visit waits until every lane is idle before the request changes.

Zero trim overran its state time-out
------------------------------------
With the one-step delay walk, the zero trim plus the walk overran the TO_ZERO default of 800 core
cycles. Fix: the default is 1,600 cycles; the whole-training time-out (TO_TRAIN, 50 µs) still bounds
training.

Gated flip-flops missed their reset in the model
------------------------------------------------
In Verilator, flip-flops behind the elastic buffer's clock gates kept unknown values through reset.
Cause: the gates were closed during reset, so no clock edge reached the flops.
Fix: the gates stay open while reset is asserted.

First read of the elastic buffer came too late
----------------------------------------------
The read pointer's fixed lag left the first word unread for one extra cycle, so the lanes did not
deliver the marker in the same core cycle.
Fix: the started flag rises on the marker's second chunk and the first read does not wait an extra
cycle.

Slicers kicked the shared amplifier output by 33 mV
---------------------------------------------------
With the amplifier driving all four slicers, each with its DAC, and the strobe path clocking them,
the front-end bench (``benches/frontend.py``) read a kick of 33.4 mV at tt, 28.1 mV at ss_hot,
33.7 mV at ss_cold, 34.6 mV at ff_cold and 29.5 mV at ff_hot, against 5 mV. The kick is amp_out
with the slicers clocked less amp_out with the clocks held, on the same input and codes, from 5 ps
before to 10 ps after each clock crossing (schematic, slicer and amplifier of commit 39c7083,
``signoff sim`` of an early form of the bench at each corner, 2026-12-21 13:28 to 13:48 UTC, its
kick window over 17 edges of PAM3 symbols and near-threshold levels). At ss_cold, ff_cold and ff_hot
that bench stopped afterwards, on the trip points or the decision delays, and the kick was read
from its decks with its own ``kick`` function. Near a trip point the decisions went back and forth
with the pattern, so at ss_cold and ff_cold no trip point could be given.
Cause: the input pair's channel charge switched with the clock. At the evaluation edge the tail
pulled s down and p and r fell from vdd, and at the precharge edge p and r were pulled back to vdd,
all through the gate on amp_out. At each edge one pair of slicers evaluates while the other
precharges, but the precharge step is faster and larger, so the two do not cancel. A series
resistor only delays that charge, because nothing holds it behind the resistor.
Tried, on short decks of the amplifier (before commit 39c7083), DACs and slicers with ideal 5 ps
clocks at tt, where the slicer of 39c7083 kicked by -36 to +19 mV and one pair alone by -12 mV at
2 ps on evaluation and +29 mV at 4 ps on precharge (means over the edges): a 4-fin input pair
(-4.5 to +11 mV, offset sigma near 18 mV), a slower precharge of p and r (-10.6 to +9.4 mV), the
clock switch moved above the input pair (+6.6 mV; with a 2-fin switch the pair sat in triode and
inputs 140 mV above the threshold were decided the wrong way), a bleeder that holds s low (no
change), and no precharge of p and r (-55 mV).
Fix: each slicer input drives a static inverter buffer (8:12 fins) with a diode-connected load
(3:14), and the StrongARM (16-fin pair and tail, 12-fin latch pair) compares the two buffer outputs,
each of which carries 2.5 fF. amp_out then sees a constant gate load of 1.0 to 1.4 fF a slicer over
the corners, and the latch's kick stays on the slicer's own buffer outputs. Both inputs have the same
buffer, so its level shift cancels and the DAC output still sets the trip point on amp_out. The load
is PMOS-heavy, so at a threshold of +105 mV the latch pair still sits at 0.26 V at ss_cold. The
kick then read 2.23 mV at tt, 1.79 mV at ss_hot, 1.90 mV at ss_cold, 2.65 mV at ff_cold and 2.55 mV
at ff_hot (same configuration with this slicer, the bench as committed, 2026-12-21 14:42 to 14:53
UTC). The slicer bench in its earlier form (``benches/slicer.py`` on a 700 ohm, 4 fF stand-in for the
amplifier, same time) resolves 5 mV in 20.5 ps at ss_cold and
22.6 ps at ss_hot, and 5 mV on either side of thresholds of -105 and +105 mV in at most 35.6 ps at
both slow corners (a short deck outside the project, one slicer without mismatch).
Note that the buffers draw a static 161 uA a slicer at tt (0.45 mW for the four, 0.89 mW at ff_hot),
and that a mismatch between the two buffers' gains moves the offset with the threshold (slicer uo:
+5, +15 and +28 mV at -100, 0 and +100 mV about vbias, tt), which the model takes from the bench's
trip points, interpolated. The offset sigma was found from each device's effect on the trip (one
10 mV threshold shift a device, an ideal clock, outside the project): 12.5 mV at the middle
threshold at tt, 11.7 to 17.9 mV at +-70 mV over the corners, 20.5 mV at +-100 mV at ss_cold and
24.2 mV at -100 mV at ss_hot, against 12.2 mV at the middle for the slicer it replaces. The last two
exceed the 20 mV that the DAC's reach allows for, and the slicer bench's reach check
later found them short (see the note on the buffered slicer's offset at the outer levels). Those effects, applied to the eight draws of that earlier bench, give its raw offsets within
1.7 mV.

Front-end decks started with drifting thresholds
------------------------------------------------
The first front-end decks started the DACs from their operating point with ``.ic`` under the
ramping supply, as the lane does, and their outputs then moved by 4 to 13 mV within the 1.5 ns of
a deck, so the trip points were read against a moving threshold (tt, schematic).
Cause: the supply ramp and the nodes left at zero inside the models disturbed the DACs at time
zero, and their centring loops take nanoseconds to recover.
Fix: the termination, amplifier and DACs run from their own supply, on from time zero, and the
transient starts from the operating point that ngspice finds with the slicers' and strobe path's
supply still at zero. The DAC outputs then moved by less than 0.5 mV through a deck.

Model eyes took every symbol at each slicer's instant
-----------------------------------------------------
At ff_cold the model's lower eyes were 40.0 mV (le) and 40.4 mV (lo) against 54.6 and 60.9 mV on
transistors at the same codes, skew and symbols, while the model's sample of each symbol at each
slicer's instant was within 3.5 mV rms of v(xrx.amp_out) at that instant (lane bench of commit
d7cb83b at ff_cold, 2026-12-21 17:36 UTC, 512 symbols, read against a Python copy of the model's
sum outside the project).
Cause: the model's eye scan took the worst case over all 512 symbols of the window at each slicer's
instant, but a slicer clocked at half rate decides only every other symbol, so each transistor eye
was taken over 256. Over the 256 symbols of its own parity the same model sample gave 51.7 mV (le)
and 58.1 mV (lo).
Fix: the eye scan takes each slicer's symbols of its own parity, from the symbol that its first
clock crossing decides, and prints that parity. The lane bench finds the parity that each
transistor slicer decides from its clock crossings and stops when the two differ.

ZQ replica legs still settling after a code change
--------------------------------------------------
With one-fin drivers on the replica legs' code gates, rzq still moved by 1.4 mV 400 ps after a code
change at ss_hot, so the driver bench's settling check stopped its code sweep (schematic,
``signoff sim signoff/lane.toml driver --corner ss_hot``, 2026-12-21).
Cause: the gate drivers were too weak for the 64 fins of the legs' binary segments.
Fix: the gate drivers are sized at about one fin for every ten fins they drive.

Code step over 3% at ff_cold
----------------------------
The ZQ loop balances the pull-down replica at zn 3 at ff_cold, where one code moves the leg from
43.83 to 42.50 ohm, a step of 3.14% against the 3% of the ZQ budget (driver bench, schematic,
2026-12-21 18:00 UTC). At ss_hot the balance is at zn 45 to 46 and the step is 0.42%.
Cause: with rscale at 0.85 the leg's resistor takes less of the 320 ohm, so the balance falls to a
low code, where one LSB (1.5 fins) is about 5% of the conducting fins. The leg was sized for a
balance near code 5.
Fix: not made yet. A smaller LSB needs a non-binary weighting or a seventh bit to still reach ss_hot.

ZQ error over 7% at the fast corners
------------------------------------
The calibrated pull-up is 7.1% below 40 ohm at ff_cold and 7.5% at ff_hot, and a comparator forced
to -45 mV leaves 9.6% at ff_cold, against the 7% of the ZQ budget; the 36 to 44 ohm rows are still
met (driver bench, schematic, 2026-12-21 18:00 to 18:07 UTC).
Cause: the replicas balance a large-signal resistance with vdd/2 across each leg, while the high
state's pull-up carries almost no current and has a lower small-signal impedance. The ZQ loop also
keeps the first code past the flip, so its quantisation error is one-sided and up to a full step.
Fix: not made yet. The loop can keep the nearer of the two codes around each flip, as the trim
search already does, and the pull-up replica can be biased as the high state uses it.

Buffered slicer's offset grows at the outer levels
--------------------------------------------------
The slicer bench (16 draws, schematic, 2026-12-21 17:57 to 18:15 UTC) finds a raw offset sigma of
8.3 to 10.6 mV at the middle level but 27 to 48 mV at the lower outer level, where 5, 6 and 2 of
the 16 draws at ss_cold, ss_hot and tt cannot be placed by the DAC at all. The DAC's reach against
the lower outer eye edge plus 3 sigma then misses by 82.4 mV at ss_cold and 93.7 mV at ss_hot.
Cause: the input buffers that keep the latch's kick off amp_out lose gain away from the middle
level (1.9 at 320 mV, 0.56 at 479 mV and 0.35 at 173 mV at ss_cold), so the offsets of the latch's
input and cross-coupled pairs, referred to the slicer input, grow by the inverse of that gain. Each
device's threshold was shifted once in scratch decks outside the project (one slicer, ideal clock,
ss_cold), which gave 47 mV at 173 mV against 12.1 mV at 320 mV.
Fix: not made yet. The buffer needs a gain that stays flat over the eye (degeneration, a resistive
load or a complementary input), or the latch pairs more fins. A DAC of about +-300 mV would need an
eighth bit to keep its LSB at 3.5 mV.
The same bench finds the amplifier's middle level 14.7 and 19.7 mV below vbias at ss_cold and
ss_hot and 17.6 and 11.4 mV above it at ff_cold and ff_hot (1.2 mV at tt), which adds to the reach
that the slow corners need, and the DAC's range 195.0 to 195.8 mV at the slow corners, because it
scales with vdd.

Quadrature divider stopped with the wire loads doubled
------------------------------------------------------
With ``wscale = 2`` at ss_cold, the clocks bench's calibration deck showed ck4 dividing ck
correctly while ck4q, the output of the quadrature flip-flop, rose once at 1.22 ns and stayed high
to the end of the deck at 2.1 ns, and the lane at ss_cold decided 155 of 512 symbols wrongly with eyes of 110 and 93 mV
(schematic, ``make wires``, 2026-12-21 18:10 to 18:51 UTC, doc/doubled_wires.rst). At ss_hot
ck4q also stops, in a transient of the whole rx_slice outside the committed benches (run S1 of
doc/doubled_wires.rst, schematic).
Cause: not isolated. The flip-flop's master and slave paths are single-fin devices whose nodes
carry twice the wire load at the slow corners.
Fix: not made yet.

Reset test stuck after the register block's clock gates
-------------------------------------------------------
With the code registers loaded through clock gates, the Icarus reset test ended in status 0x02
while Verilator ran the same sources to the end (``make reset-test``, 2026-12-21).
Cause: Icarus never re-evaluates a function called in a continuous ``assign`` when the function
reads module signals that are not among its arguments.
Fix: those signals are passed to the function as arguments.

Arrays written on several gated clocks
--------------------------------------
An unpacked array written from several ``always_ff`` blocks on different gated clocks stopped
Yosys with an assertion in ``mem.cc`` line 492, and the same pattern on a packed vector gave
Verilator's MULTIDRIVEN warning (``make cells`` and ``make model``, 2026-12-21).
Cause: both tools take such an array as one memory or one variable with several drivers.
Fix: one register a gated clock.

Strobe path unsettled at ss_hot with the wire loads doubled
-----------------------------------------------------------
With ``wscale = 2`` at ss_hot, successive ck edges at delay code 63 still differed by 0.76 ps in
the strobe characterisation of the lane and model benches and by 0.37 ps in the strobe bench, at the
end of the 2 to 2.4 ns that their decks give a code, so all three stopped (schematic, ``make
wires`` and its reruns, 2026-12-21 18:10 to 18:56 UTC, doc/doubled_wires.rst).
Cause: not examined; whether the delay line settles later or keeps drifting was not looked at.
Fix: not made yet. The decks were not lengthened, because that would cost every CI run.

Lane word domain took a mixed word in simulation
------------------------------------------------
The first two-block lane counted about half of every slicer's decisions as errors on the model
and its alignment never verified (model at tt, training ended ``NO_EYE`` at 26.1 us).
Cause: the word clock came from a divider flop on the rising ``clk2g`` edge, the same edge at
which the gearbox wrote the first chunk of the next word, so the word register took that chunk in
place of the current one.
Fix: the divider runs on the falling edge, half a lane cycle after the gearbox has taken the
fourth chunk and before any gearbox flop changes; the generated clock is defined with
``-edges {2 6 10}``.

Lane word domain never left reset in Icarus
-------------------------------------------
With the word domain's reset synchroniser on ``rst_n``, a lane testbench saw the word clock stand
still and the word domain stay unknown after reset (Icarus, ``lane_rx`` alone).
Cause: the divider is held in reset, so the word clock does not run there, and the word domain's
synchroniser only asserts on an edge of ``rst_n`` that the simulator may not see at time 0.
Fix: the word domain takes its reset from the 2 GHz domain's synchroniser, whose clock runs in
reset.

Gearbox to word register missed hold after routing
--------------------------------------------------
The routed lane missed hold at the slow corner by 67.8 ps from ``gear`` into ``word`` (flow runs
R3 and R5 of ``doc/flow.rst``).
Cause: the word clock reached ``word`` 516 ps after its edge, through the divider, its inverter
and its own tree, against 140 ps for ``clk2g`` at the gearbox, more than the 250 ps by which the
word clock led the next gearbox write.
Fix: the first chunk alternates between two registers and the word's select moves with the
second chunk, so nothing the word clock takes changes until one and a half lane cycles after it,
and the SDC checks that hold against the second lane edge (commit 0317c91; run L1 met hold).

Read training visit took 3.3 ns at the slow corner
--------------------------------------------------
OpenSTA on the synthesised ``dq_ctrl`` gave -1.34 ns of setup slack at the slow Liberty corner
with ideal clocks, on a path from the lane counter through the 16-to-1 selection of the visited
lane's decisions, the start of the edge search, the bisection, the heights and the choice of the
code into the ring.
Cause: a visit did all of it in one 2 ns cycle.
Fix: the visited lane's results, the start of the edge search and the bisection's masks are
registered a cycle ahead, the heights are compared in parallel, and the centre of the edges
takes one adder after the span; the slack became +0.14 ns before placement and +0.0185 ns after
routing.

Lane error flags formed a logic loop
------------------------------------
``make rtl`` failed with 64 warnings "found logic loop in module dq_logic", four a lane.
Cause: the error flag of each slicer was assigned through a computed index inside an
``always_comb`` with no default, which Yosys builds as a chain of multiplexers fed back into
itself.
Fix: each flag is assigned from its own class by a fixed index (commit c2db396).

Command fields missed the lane's crossing bound
-----------------------------------------------
The routed lane missed setup by 509.8 ps at the slow corner from the command register ``op`` on
the core clock into ``increment_q`` on the word clock (flow run R7).
Cause: the 1000 ps datapath bound set for the lane-to-core crossing was applied to the core-to-lane
paths as well, and the operation selects which decisions the counter adds, about 1,500 ps of
logic.
Fix: the command fields are held from before the request until the acknowledge, and the request
takes two word-clock cycles to cross, so those paths get a 2000 ps bound (run L1 met setup).

A sharply biased slicer buffer left 12 mV after trim
----------------------------------------------------
With each slicer's input buffers biased so that their gain peaked 55 mV above vbias (upper) and
75 mV below it (lower), the DAC reached the outer edge plus 4 sigma at ss_cold, but the offset
after trim came out at 12.0 mV (slicer bench on the schematic, ss_cold, 16 draws, 2026-12-22
07:33 UTC, branch work_circuit).
Cause: for a draw with a large raw offset, inp and inn sit on very different parts of the buffer's
gain curve, so one DAC step moves the trip by several LSB.
Fix, not yet landed: flattening the upper peak brought the trim to 4.4 mV, but left the lower
reach 18.4 mV short at 4 sigma (doc/attempts/dac_reach_1.rst).

Lighter buffer loads raised the kick
------------------------------------
The same design with diode loads of 1 n and 7 p fins, down from 3 and 14, gave 5.22 mV of kick on
amp_out at ff_cold against 5 mV (the frontend bench's kick computation rerun on its saved
waveforms, schematic, 2026-12-22 08:29 UTC, branch work_circuit; 2.65 mV before).
Cause: weaker loads let the latch pair's charge swing ap and an further, and the buffers' Miller
capacitance carries that back to amp_out.
Fix, not yet landed: more capacitance on ap and an, or the earlier loads with a smaller shift.
