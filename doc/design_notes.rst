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
