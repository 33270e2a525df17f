Crossed corners
===============

The five locked corners move the IP's own resistors and capacitors together with the transistors
(rscale and cscale are 1.15 at the slow corners and 0.85 at the fast ones) and put the low supply
only at the slow corners. The specification allows any combination inside its ranges (0.7 V ±5%,
-10 to 110 °C, ±15% on resistors and capacitors), so the amplifier, driver and slicer benches were
run once each at the five crossings below, to show whether each block still works when the passives
move against the transistors or the supply moves against the process. Every bench figure on this page
comes from the schematic (kind models, no layout exists), from one run of one bench. None of these
runs is part of ``signoff run`` or CI, and none of them is a sign-off.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Base corner
     - Changed from the base corner
     - What it crosses
   * - X1
     - ss_cold (ss, -10 °C, 0.665 V)
     - rscale = cscale = 0.85
     - slow transistors, fast passives
   * - X2
     - ff_hot (ff, 110 °C, rscale = cscale = 0.85)
     - vdd = 0.665 V
     - fast transistors, low supply
   * - X3a
     - tt (tt, 25 °C, 0.70 V)
     - rscale = cscale = 0.85
     - typical transistors, fast passives
   * - X3b
     - tt
     - rscale = cscale = 1.15
     - typical transistors, slow passives
   * - X4
     - ff_cold (ff, -10 °C, 0.735 V)
     - rscale = cscale = 1.15
     - fast transistors, slow passives

How the runs were made
----------------------

The amplifier bench is in ``signoff/lane.toml``, so it was run as configured, with the corner
changed by ``--at``. The option can be given more than once, and a comma inside one option makes a
sweep, so rscale and cscale need one ``--at`` each. Under ``--at`` signoff writes the changed
values into the header (``.param vdd``, ``rscale`` and ``cscale``) and into ``SIGNOFF_VDD``,
``SIGNOFF_RSCALE`` and ``SIGNOFF_CSCALE``, so no variable was set by hand. The header of every run
was read back to confirm the values.

The driver and slicer benches (``benches/driver.py`` and ``benches/slicer.py``) take their corner
only from the ``SIGNOFF_*`` variables and have no corner option, and neither is in
``signoff/lane.toml``. They were run through ``signoff sim`` on a scratch configuration outside the
project (``/tmp/crossed/crossed.toml``), so that signoff wrote their header and netlist exactly as it
does for the configured benches. It contains the following and nothing else:

.. code-block:: toml

   include = "signoff/lane.toml"

   [[bench]]
   name = "driver"
   command = "python3 benches/driver.py --calibrated"
   cell = ["pam3_driver", "rx_term"]
   minutes = 30

   [[bench]]
   name = "slicer"
   command = "python3 benches/slicer.py"
   cell = ["slicer", "trim_dac"]
   minutes = 30

The driver bench has since lost ``--calibrated`` and its own code search, and now takes its codes
from the logic's ZQ loop on the model, so the driver figures below belong to the bench as it stood
for these runs. The driver ran without ``--stream``, its short mode. With ``--calibrated`` it reports the three
state impedances at the code pair that its own bisection finds at the crossing, which takes the same
simulations as the default mode (the held tt codes 17 and 18 would not be calibrated at a crossing).
The slicer bench has one mode, eight fixed mismatch draws (``slicer_sample_00`` to
``slicer_sample_07``).

Every run used ``-j 1`` and one simulation at a time. Each command below also carried
``--out /tmp/crossed/out/BENCH_CROSSING`` (``amp_c1``, ``driver_c3b`` and so on), a scratch folder, so
that no other run's folder was emptied. The circuits are those of the working tree at commit 6d3fa5b, which
includes the staged, uncommitted change to ``spice/eq_amp.sp``. No circuit or bench was changed.

The parameters reach different elements in each bench. In the amplifier bench rscale and cscale
scale the resistors and capacitors of ``eq_amp``, ``trim_dac`` and ``rx_term``, and also the bench's
40 Ω source and 180 fF pad. In the driver bench rscale scales the leg resistors of ``pam3_driver``
and the termination resistor, and cscale reaches no element, because the pad capacitance is a fixed
180 fF and the impedances are read from settled levels. In the slicer bench both scale the resistors
and capacitors of ``trim_dac``, while the amplifier stand-in at the slicer input (700 Ω, 4 fF) is
fixed.

.. list-table:: Runs (all on 2026-12-20, times in UTC, ``signoff sim`` from the project root)
   :header-rows: 1
   :widths: 6 64 10 10 10

   * - Run
     - Command
     - Start
     - End
     - Exit
   * - A1
     - ``signoff sim signoff/lane.toml amp --corner ss_cold --at rscale=0.85 --at cscale=0.85 -j 1``
     - 14:55:20
     - 14:58:04
     - 0
   * - A2
     - ``signoff sim signoff/lane.toml amp --corner ff_hot --at vdd=0.665 -j 1``
     - 14:58:04
     - 15:00:17
     - 0
   * - A3a
     - ``signoff sim signoff/lane.toml amp --corner tt --at rscale=0.85 --at cscale=0.85 -j 1``
     - 15:00:17
     - 15:02:53
     - 0
   * - A3b
     - ``signoff sim signoff/lane.toml amp --corner tt --at rscale=1.15 --at cscale=1.15 -j 1``
     - 15:02:53
     - 15:04:55
     - 0
   * - A4
     - ``signoff sim signoff/lane.toml amp --corner ff_cold --at rscale=1.15 --at cscale=1.15 -j 1``
     - 15:04:55
     - 15:07:19
     - 0
   * - D1
     - ``signoff sim /tmp/crossed/crossed.toml driver --corner ss_cold --at rscale=0.85 --at cscale=0.85 -j 1``
     - 15:07:19
     - 15:07:48
     - 1 (z_mid_ohm missed)
   * - S1
     - ``signoff sim /tmp/crossed/crossed.toml slicer --corner ss_cold --at rscale=0.85 --at cscale=0.85 -j 1``
     - 15:07:48
     - 15:09:45
     - 0
   * - D2
     - ``signoff sim /tmp/crossed/crossed.toml driver --corner ff_hot --at vdd=0.665 -j 1``
     - 15:09:45
     - 15:10:09
     - 0
   * - S2
     - ``signoff sim /tmp/crossed/crossed.toml slicer --corner ff_hot --at vdd=0.665 -j 1``
     - 15:10:09
     - 15:11:54
     - 0
   * - D3a
     - ``signoff sim /tmp/crossed/crossed.toml driver --corner tt --at rscale=0.85 --at cscale=0.85 -j 1``
     - 15:11:54
     - 15:12:25
     - 0
   * - S3a
     - ``signoff sim /tmp/crossed/crossed.toml slicer --corner tt --at rscale=0.85 --at cscale=0.85 -j 1``
     - 15:12:25
     - 15:14:24
     - 0
   * - D3b
     - ``signoff sim /tmp/crossed/crossed.toml driver --corner tt --at rscale=1.15 --at cscale=1.15 -j 1``
     - 15:14:24
     - 15:14:53
     - 0
   * - S3b
     - ``signoff sim /tmp/crossed/crossed.toml slicer --corner tt --at rscale=1.15 --at cscale=1.15 -j 1``
     - 15:14:53
     - 15:16:42
     - 1 (bench stopped)
   * - S3b'
     - the same command as S3b, on 2026-12-21 with the mended trip search
     - 05:18:26
     - 05:20:30
     - 0
   * - D4
     - ``signoff sim /tmp/crossed/crossed.toml driver --corner ff_cold --at rscale=1.15 --at cscale=1.15 -j 1``
     - 15:16:42
     - 15:17:16
     - 0
   * - S4
     - ``signoff sim /tmp/crossed/crossed.toml slicer --corner ff_cold --at rscale=1.15 --at cscale=1.15 -j 1``
     - 15:17:16
     - 15:19:20
     - 0

Amplifier
---------

The limits held here are the amplifier's design targets: peaking at 8 GHz over DC of at least 6 dB at
code 7, DC gain from -3 to 0 dB, and compression of the outer steady levels of at most 5%. The bench
prints compression as a signed figure, where a negative value is expansion, and takes the worst code
by magnitude. An expansion larger than 5% distorts the level spacing as much as a compression would,
so it is counted as a miss here. The amplifier works at every crossing: it biases, peaks and keeps its
output middle level within 5.1 mV of vbias.

.. list-table:: Amplifier, schematic, with four transistor slicers and their trim DACs as load
   :header-rows: 1

   * - Crossing
     - Run
     - Peaking, code 7 (dB)
     - DC gain (dB)
     - Worst compression (%)
     - Outer levels (mV)
     - Power (mW)
     - Limits
   * - X1
     - A1
     - 7.80
     - -0.54
     - 5.08 (lower level)
     - +155.5, -148.4
     - 0.24
     - compression missed
   * - X2
     - A2
     - 8.46
     - -3.51
     - 3.88 (lower level)
     - +108.2, -106.6
     - 0.63
     - DC gain missed
   * - X3a
     - A3a
     - 8.73
     - -2.20
     - -2.49 (upper level)
     - +139.2, -133.3
     - 0.50
     - met
   * - X3b
     - A3b
     - 11.16
     - -2.85
     - -2.77 (upper level)
     - +129.6, -124.4
     - 0.49
     - met
   * - X4
     - A4
     - 11.93
     - -3.65
     - -6.93 (upper level)
     - +129.1, -118.0
     - 0.75
     - DC gain and compression missed

The compression is the same at every code to within 0.001%, because the code only switches the
feedback resistors that set the peaking.

The table above is for the amplifier before its DC gain was made to track (design notes). With the
stacked transconductors, X2 reads -2.12 dB and X4 -2.25 dB, so both now meet -3 to 0 dB, and the
worst outer levels move by 4.62% at X2 (lower level) and 7.26% at X4 (upper level, an expansion)
(schematic, ``signoff sim signoff/lane.toml amp --corner ff_hot --at vdd=0.665`` and ``--corner
ff_cold --at rscale=1.15 --at cscale=1.15``, 2026-12-21 12:27 to 12:32 UTC). X1 was not rerun on the
bench.

.. list-table:: Amplifier peaking at 8 GHz over DC by boost code (dB), schematic, same runs
   :header-rows: 1

   * - Crossing
     - Run
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - X1
     - A1
     - -0.21
     - 1.11
     - 2.84
     - 3.78
     - 6.01
     - 6.48
     - 7.53
     - 7.80
   * - X2
     - A2
     - 0.26
     - 1.43
     - 3.73
     - 4.25
     - 7.25
     - 7.46
     - 8.49
     - 8.46
   * - X3a
     - A3a
     - 0.36
     - 1.50
     - 3.75
     - 4.36
     - 7.30
     - 7.59
     - 8.67
     - 8.73
   * - X3b
     - A3b
     - 0.71
     - 2.65
     - 5.64
     - 6.58
     - 9.63
     - 10.07
     - 11.01
     - 11.16
   * - X4
     - A4
     - 0.94
     - 2.83
     - 6.45
     - 7.09
     - 10.72
     - 11.02
     - 11.98
     - 11.93

At X2 and X4 code 6 peaks 0.04 and 0.05 dB more than code 7. Read training does not rely on the
peaking rising with the code, so this is not a failure. The response peaks at 12.6 GHz (X2, X3a),
11.7 GHz (X3b) and 13.6 GHz (X4), above the 8 GHz at which the peaking is read.

Driver
------

The limit is 40 Ω ±10% (36 to 44 Ω) in each state after calibration, which the bench stands in for
by a bisection over the pull-up and pull-down codes. The termination has no limit of its own and is
listed for reference. The driver works at every crossing, and the search finds its code well inside
the 64-code range, at least 8 codes from either end. The termination follows rscale and the
process, from 34.7 Ω (X2) to 45.0 Ω (X3b).

.. list-table:: Driver impedance at the code pair found by the bench's search, schematic
   :header-rows: 1

   * - Crossing
     - Run
     - Codes zp, zn
     - High (Ω)
     - Middle (Ω)
     - Low (Ω)
     - Code step (%)
     - Codes to range end
     - Termination, large signal (Ω)
     - Limits
   * - X1
     - D1
     - 14, 17
     - 39.84
     - 44.24
     - 40.07
     - 1.61
     - 14
     - 36.70 to 37.15
     - middle state missed
   * - X2
     - D2
     - 8, 10
     - 39.97
     - 42.82
     - 39.90
     - 2.02
     - 8
     - 34.74 to 34.93
     - met
   * - X3a
     - D3a
     - 9, 12
     - 40.18
     - 43.41
     - 39.74
     - 1.94
     - 9
     - 35.12 to 35.37
     - met
   * - X3b
     - D3b
     - 30, 31
     - 40.06
     - 40.63
     - 39.91
     - 0.52
     - 30
     - 44.72 to 44.97
     - met
   * - X4
     - D4
     - 19, 21
     - 40.10
     - 40.53
     - 39.90
     - 0.66
     - 19
     - 42.73 to 42.84
     - met

Slicer
------

The limit held here is the slicer's design target, that it resolves a 5 mV input within 40 ps (clock to q, worst over
the eight draws and both signs). The offset after trim is also judged against the specification's
10 mV, although that row is specified at the slow corners only.

.. list-table:: Slicer with its trim DAC, eight mismatch draws, schematic
   :header-rows: 1

   * - Crossing
     - Run
     - Clock to q, 5 mV (ps)
     - Offset after trim (mV)
     - Raw offset sigma (mV)
     - DAC step (mV)
     - DAC reach (mV)
     - Kickback (mV)
     - Limits
   * - X1
     - S1
     - 27.93
     - 2.872
     - 12.63
     - 3.157
     - 195.4
     - 1.173
     - met
   * - X2
     - S2
     - 22.93
     - 1.921
     - 16.36
     - 3.161
     - 196.6
     - 1.525
     - met
   * - X3a
     - S3a
     - 22.80
     - 3.573
     - 13.90
     - 3.327
     - 206.4
     - 1.409
     - met
   * - X3b
     - S3b'
     - 22.93
     - 3.861
     - 13.87
     - 3.332
     - 206.7
     - 1.104
     - met
   * - X4
     - S4
     - 19.00
     - 3.000
     - 13.32
     - 3.502
     - 217.7
     - 1.299
     - met

The X3b figures come from run S3b', made after the bench's window check was mended (see below). The raw
offset sigma at X2 is 16.4 mV from eight draws, above the 15 mV planned for the slicer. No limit of
the specification applies to it, and eight draws give the sigma only to about 27% (one standard error).

Strobe path and clocks
----------------------

The strobe and clock benches are in ``signoff/lane.toml``, so they ran as configured, each with the
corner changed by ``--at``, three at a time, on the working tree of commit 5cea1e4 (both benches
and every circuit are unchanged since commit 6d6a68e). Runs T1, T2, T3a, T3b and T4 are the strobe bench at the crossing of the same
number, K1 to K4 the clock bench (``signoff sim signoff/lane.toml strobe --corner ss_cold --at rscale=0.85 --at
cscale=0.85 -j 1`` and so on), all on 2026-12-20 between 20:48 and 21:34 UTC. The limit held for the
strobe path is the specification's 125 ps of delay span, with a monotonic delay. The clock bench's
limits are the project's own: at least 15 ps of setup and hold slack for both phases, and no bit
error through the demultiplexers.

.. list-table:: Strobe path, schematic of strobe_rx, delay_line, clk_div and rx_term
   :header-rows: 1

   * - Crossing
     - Run
     - Span (ps)
     - Largest step (ps)
     - Monotonic
     - Duty-cycle error at strobe_rx (ps)
     - Duty-cycle error after the line (ps)
     - Limits
   * - X1
     - T1
     - 146.5
     - 3.54
     - yes
     - 0.44
     - 1.74
     - met
   * - X2
     - T2
     - 157.3
     - 3.56
     - yes
     - 0.16
     - 1.62
     - met
   * - X3a
     - T3a
     - 145.0
     - 3.45
     - yes
     - 0.20
     - 1.75
     - met
   * - X3b
     - T3b
     - 144.4
     - 3.37
     - yes
     - 0.58
     - 2.26
     - met
   * - X4
     - T4
     - 138.9
     - 3.43
     - yes
     - 0.21
     - 1.64
     - met

.. list-table:: Demultiplexer capture, schematic of clk_div, demux_1to4 and slicer
   :header-rows: 1

   * - Crossing
     - Run
     - Setup slack, ck / ckb (ps)
     - Hold slack, ck / ckb (ps)
     - Bit errors
     - Limits
   * - X1
     - K1
     - 55.3 / 47.9
     - 33.2 / 37.9
     - 0
     - met
   * - X2
     - K2
     - 57.6 / 51.4
     - 41.2 / 43.5
     - 0
     - met
   * - X3a
     - K3a
     - 57.7 / 51.7
     - 41.0 / 42.9
     - 0
     - met
   * - X3b
     - K3b
     - 57.7 / 51.7
     - 41.0 / 42.9
     - 0
     - met
   * - X4
     - K4'
     - 56.8 / 53.8
     - 46.4 / 47.6
     - 0
     - met

rscale and cscale reach no element of the clock bench (its blocks have no IP resistors or
capacitors), so K1 repeats the locked ss_cold figures and K3a and K3b give the same figures as each
other. K4 stopped on the time step in its flop deck at 1.18 ns, also after its Gear rerun, as the
clock bench did at the locked ff_cold corner. Every clocked deck now takes its maximum step from the
corner's fastest clock edge (1.43 ps at ff_cold, see the design notes), and run K4' repeated K4 with
that change on 2026-12-21 from 07:21 to 07:31 UTC (exit 0). Its figures equal those of the locked
ff_cold corner in a run made just before it, because rscale and cscale reach no element of the bench.

Misses and their causes
-----------------------

Amplifier compression at X1 (run A1) is 5.08% on the lower level, against at most 5%. The DC gain
rises to -0.54 dB, so the outer levels reach +155 and -148 mV, where about ±110 mV was planned.
The likely cause is that the input loop's gain falls with its resistors (divider and 556 Ω
degeneration at 0.85 of nominal) while the slow, cold transconductors give little loop gain to
begin with, so the loop linearises less. This was not isolated by a separate run.

Amplifier DC gain at X2 (run A2, -3.51 dB) and X4 (run A4, -3.65 dB) is below -3 dB. Both have
fast transistors, whose larger transconductance raises the input loop's gain, and at X4 the 15%
larger resistors raise it further. The design notes give -4.4 dB at the locked ff_hot corner for an
earlier revision of the amplifier, so the fast end may miss this window without any crossing. The
locked fast corners were not rerun here.

Amplifier level distortion at X4 (run A4) is an expansion of 6.93% on the upper level (+129.1 mV
against -118.0 mV below the middle), more than 5% in magnitude. As a signed compression it meets
the limit. The cause was not identified from the bench's figures.

Driver middle-state impedance at X1 (run D1) is 44.24 Ω, 0.24 Ω over the 44 Ω limit, while the
high and low states are calibrated to 39.84 and 40.07 Ω. The bench calibrates only the high and low
states, and the middle state rises above them at every crossing (by 0.4 to 4.4 Ω). The rise is
largest where the leg resistors are small (215 Ω at 0.85, so 183 Ω of each 320 Ω leg) and the fins
are slow, because the fins then carry more of each leg, and their small-signal resistance rises
with the drain voltage in the middle state.

Slicer bench at X3b (run S3b) stopped with ``instance 1: the trip point lies outside
0.34519..0.34972 V``, so no figure of the slicer was measured at that crossing. The slicer itself
still works. The bench's trim search put instance 1 at code 59, where it decides 0 with its input
at the reference (0.34579 V), and at code 58 it decides 1. The trip point at code 59 is then found by
five bisection steps in a window from 0.6 mV below the reference to one DAC step (3.33 mV) plus
0.6 mV above it. The bench reports the trip point as outside the window whenever one end of the
bisection never moves. The saved decks of that run were rerun with ngspice on a copy of the run
folder (``ngspice -b`` on copies of ``010_below0.sp``, ``011_at0.sp``, ``012_trip0.sp`` to
``016_trip4.sp``, and of ``016_trip4.sp`` with the input ``Vin1`` moved, 2026-12-20 15:20 to
15:27 UTC, schematic). These are diagnostics, not bench figures. With
code 59 instance 1 decides 0 at 0.34958 V and 1 at 0.34965 V, so its trip point lies 3.79 to
3.86 mV above the reference. That is inside the window, in its top bisection interval, and every
midpoint fell below it, so the upper end never moved and the bench stopped. The cause is the bench's
end test, which can't tell a trip point in the last interval from one outside the window. The trip
point is near that end because it moves by more than 3.79 mV from code 58 to code 59, while the
DAC's output moves by 3.33 mV at the operating point (0.32410 to 0.32743 V). The DAC output moves by
about 1 mV of kickback during each decision, which may account for the difference. The bench now decides once at each end of the window before it bisects and stops only when an end
does not bracket the trip point (``tests/test_slicer.py``). Run S3b' repeated S3b with that change
and no other: every figure is met, and the worst offset after trim is 3.861 mV.

What was not run
----------------

The lane, channel and characterisation benches were not run at any crossing, so the eyes, symbol
errors, level-mismatch ratio and model parameters are not known there. The locked corners themselves were not rerun. The driver's symbol stream (``--stream``), and
with it edges, delay and supply current, was not run, nor the driver at its held codes. Each bench
ran once at each crossing, with no second mismatch draw. The wire loads stayed at wscale = 1, and no crossing of temperature against
process (slow transistors hot at high supply, for example) was run.
