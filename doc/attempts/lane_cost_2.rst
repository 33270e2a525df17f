Transistor lane cost, attempt 2
===============================

Target
------
The transistor lane deck must cost at most 20 CPU-minutes at ss_cold, with no device, wire load or
block removed or simplified. Its time points sit at the 2 ps maximum step (31 a UI), so this attempt
looked for the reason why a maximum step of 3 or 4 ps stops the transient, and for a way past it
that keeps the deck and its accuracy.

What was tried
--------------
Every run here is a short transistor deck (schematic): the first 100 symbols (6.25 ns) of a lane deck from the CI run of
commit 33c0521, with the same blocks, codes, sources, KLU and reltol 1e-3. The decks were run outside
signoff with one ngspice thread while other runs shared the machine. A waveform is compared at
v(xrx.amp_out) on a 0.25 ps grid after 0.5 ns, and its eye is taken over the 38 compared symbols
inside the run (symbols 56 to 93).

With a 4 ps maximum step the short tt deck stops at 0.454 ns. The failing step holds the first edge
of the sampling clocks after reset (ck and ckb cross mid-rail in it), and Newton does not converge
on it. BSIM-CMG is loaded through OSDI and has no voltage limiting, so the iterates run away. After
the stop, ``show`` gives n.xrx.xdm_uo.xe1.nmk3 a gate current of -4.7e5 A, a gate charge of
-6.9e4 C and NaN derivatives, and 1,686 of the 1,745 receiver transistors it lists are at similarly
absurd biases. KLU finds no pivot in a NaN column and reports a singular matrix.

ngspice then divides the step by 8 and tries again, but it does not go back to the last accepted
solution. An OSDI device is evaluated at the last Newton iterate in every mode, and the failed
factorisation leaves that iterate as it was, so every retry meets the same matrix. Once the step has
fallen below the minimum (1e-11 of the maximum step), the run stops with "Timestep too small".
The node named in that message (dq) is left over from an earlier iteration and plays no part. With
SPARSE the deck stops at the same instant, each retry running 100 iterations without converging. A
single Newton failure therefore ends the run, where a retry from the last accepted solution would
cost one rejected step.

The step meets such an edge at its maximum because the truncation-error control does not see the
chip. With chgtol at its default of 1e-14 C, the charge that an on-chip node moves (a few fF at
0.7 V, about 1e-15 C) stays below the tolerance, so the step stays at the maximum across clock edges
of 6 to 7 ps (ckb, 10 to 90%, at tt). Only the maximum step keeps Newton close enough to the next
solution. The margin at 2 ps is small too. The ff_cold lane deck of the same CI run stopped at
15.87 ns with the same signature (a singular matrix in the delay line, then a step of 2.5e-24 s), and
the bench's Gear rerun covered it.

Each change below was made alone on the short tt deck with a 4 ps maximum step and trapezoidal
integration, unless the row says otherwise:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - none
     - stopped at 0.454 ns
   * - T lines replaced by lossless LTRA lines of the same impedance and delay
     - stopped at 0.452 ns
   * - inductive coupling removed (a check, not a remedy)
     - stopped at 0.250 ns, at an earlier clock edge
   * - SPARSE instead of KLU
     - stopped at 0.454 ns
   * - itl4=100
     - stopped at 0.454 ns, because ngspice already allows at least 100 iterations
   * - method=gear
     - stopped at 0.756 ns
   * - trtol=1
     - stopped at 0.625 ns
   * - xmu=0.2
     - stopped at 0.549 ns
   * - reltol=1e-4
     - stopped at 0.451 ns
   * - chgtol=1e-16
     - stopped at 3.80 ns, after 1,693 accepted and 532 rejected points and 178 CPU-s, which is more
       than the 2 ps deck spends on the same 3.8 ns
   * - cshunt=1e-18 (1 aF at each of 1,265 nodes)
     - stopped at 0.454 ns
   * - a 0 V source with corners 5 ps ahead of every ck and ckb edge of the 2 ps run
     - stopped at 0.686 ns, at an edge that had moved 3 ps from the 2 ps run
   * - maximum step 3 ps
     - stopped at 5.94 ns
   * - maximum step 3 ps, Gear
     - stopped at 0.452 ns
   * - maximum step 2.5 ps
     - completed
   * - maximum step 2.5 ps, Gear
     - completed, with 79 rejected points

The suspects in the channel are ruled out by these runs. The T line limits the step only to its delay
less the step (150 ps less 4 ps), and the LTRA form stops in the same way. The ladders and the
coupled inductors are linear and damped, and the deck stops without the coupling too. Whatever the
channel form and the options, the stop falls on a receiver clock edge.

The completed short decks were compared with a 1 ps run at the same corner:

.. list-table::
   :header-rows: 1

   * - Short deck
     - Accepted points
     - Analysis CPU (s)
     - Largest difference at amp_out (mV)
     - Largest ck or ckb edge shift (ps)
     - Eye upper / lower (mV)
   * - tt, 1 ps
     - 6,395
     - 440
     - reference
     - reference
     - 133.7 / 94.3
   * - tt, 2 ps (as committed)
     - 3,273
     - 254
     - 17.0
     - 1.1
     - 131.3 / 91.4
   * - tt, 2 ps, Gear
     - 3,283
     - 293
     - 38.3
     - 3.4
     - 126.4 / 84.7
   * - tt, 2.5 ps
     - 2,654
     - 224
     - 24.5
     - 1.8
     - 130.8 / 90.0
   * - tt, 2.5 ps, Gear
     - 2,692
     - 229
     - 46.1
     - 4.8
     - 123.5 / 82.4
   * - ss_cold, 1 ps
     - 6,397
     - 483
     - reference
     - reference
     - 165.0 / 108.4
   * - ss_cold, 2 ps (as committed)
     - 3,273
     - 265
     - 15.3
     - 0.9
     - 162.5 / 106.9
   * - ss_cold, 2.5 ps
     - 2,656
     - 206
     - 20.8
     - 1.6
     - 160.5 / 105.4
   * - ff_cold, 2 ps (as committed)
     - 3,273
     - 258
     - not compared
     - not compared
     - not compared
   * - ff_cold, 2.5 ps
     - stopped at 0.491 ns
     -
     -
     -
     -

Note that the committed 2 ps step already moves the clock edges by about 1 ps and closes each eye by
1.5 to 3 mV against 1 ps, and that Gear at 2 ps, which the bench runs after a stop on the time step,
closes the tt eye by another 5 to 7 mV.

Figure
------
The target is not met, and no remedy for the larger step was found among the simulator options and
equivalent channel forms above. The only larger step that completed was 2.5 ps. On the short decks it
cuts the analysis CPU by 12% at tt (254 to 224 CPU-s) and by 22% at ss_cold (265 to 206 CPU-s), for
about 0.7 ps more clock edge error and 0.5 to 2 mV less eye than 2 ps. It stopped at ff_cold, so it
cannot replace 2 ps, and scaled to the full ss_cold deck it would still cost about 1,900 CPU-s. No
full-length deck was run with it.

Why it fell short
-----------------
A larger step fails because the receiver's clock edges (6 to 7 ps) defeat Newton at steps of 2.5 ps
and more without limiting, and because ngspice retries a failed OSDI step from the runaway iterate
rather than from the last accepted solution. Neither can be changed by a deck option. Two routes
remain, both outside the project's files and neither tried here: a BSIM-CMG build with voltage
limiting (``$limit`` on its terminal voltages, which leaves every converged solution as it is), or an
ngspice that restores the last accepted solution before it retries a step. Even with either one, the
receiver switches on every UI (a clock edge each half strobe period, then the divider, demux and
slicer edges), so the step could grow only between those edges. The number of simulated symbols and
the iterations a point (4.1 at ss_cold) remain the other levers.
