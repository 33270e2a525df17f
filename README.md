# inula-rx

inula-rx is the controller-side DQ slice of a GDDR-style memory interface. It sends and receives
one single-ended data bit as PAM3 at 16 GBd (24 Gb/s, three bits on two symbols) over a 40 ohm
package and board channel, with a forwarded 8 GHz strobe, on ASAP7 at 0.7 V. The receiver is
DC-coupled and carries an inductorless equalising amplifier: six inverter transconductors with
diode-connected inverter loads, interleaved active feedback, and a peaking resistor in the feedback
path switched by a 3-bit boost code. Every block is a hand-written SPICE subcircuit on the kit's
BSIM-CMG devices. It is a pre-layout design on predictive models.

```
 bench PRBS -> pam3_driver -pad-+  victim and two aggressor lines  +-pad-> rx_term (40 ohm to vdd)
 (a, b, 8 legs,                 +-- coupled RLGC ladder + T line --+      |
  6-bit ZQ code)                    180 fF at each end                    +-> eq_amp: divider, 6 gm/gm stages,
                                                                               IAFB, 3-bit R_h --+-> slicer x4 <- trim_dac x4
 bench strobe -pad-> strobe_rx -> delay_line (Gray code) -> clk_div -- ck, ckb, ck4, ck2 --------+-> demux_1to4 x4 -> 16 bits at 2 GHz
```

## Results

Figures come from the schematics (transistors in ngspice, no layout), from the whole
`signoff run signoff/lane.toml` of commit 19166c0, run through `.ci/run` on a clean clone with an
empty HOME (8 cores, 10:14 to 11:19 UTC, verdict `SIGNOFF OPEN`), unless a row names another run.
A short run proves no low error rate: the lane compares 528 symbols at each corner, so a count of
zero errors bounds nothing below about 1e-3.

| Row | Limit | Corners | Figure | Met |
|---|---|---|---|---|
| Symbol errors, aggressors switching, typical | 0 | tt | 0 of 528 | yes |
| Amplifier peaking at 8 GHz over DC, code 7 | >= 6 dB | ss_hot, ss_cold | 10.53 dB, 11.79 dB | yes |
| Strobe delay span | >= 125 ps | every corner | 139.5 ps (ff_cold) to 160.7 ps (ss_hot) | yes |
| Channel loss at 8 GHz, trace alone | 7.0 to 7.5 dB | tt | 7.26 dB | yes |
| Far-end crosstalk from each neighbour | 2.0 to 2.5% | tt | 2.25%, 2.25% | yes |
| Symbols compared | >= 512 | every corner | 528 at tt and ff_hot; none at ss_hot, ss_cold and ff_cold, where the lane bench stops in its strobe sweep | no |
| Symbol errors, aggressors switching | 0 | every corner | 0 at tt and ff_hot; no figure at ss_hot, ss_cold and ff_cold (bench stops) | no |
| Eye height, upper and lower | >= 30 mV | ss_hot, ss_cold | no figure (bench stops) | no |
| Eye width, upper and lower | >= 0.30 UI | ss_hot, ss_cold | no figure (bench stops) | no |
| Level-mismatch ratio | >= 0.90 | ss_hot, ss_cold | no figure (bench stops) | no |
| Energy (stretch) | <= 1.0 pJ/bit | tt | 0.652 pJ/bit, which still counts the aggressors' far-end terminations | stretch |

The lanes that finished run the driver at the held ZQ code 32/32 and the aggressors edge-aligned
at their sources, with codes from the bench's own block sweeps:

| Corner | Errors | Upper eye | Lower eye | Level-mismatch ratio | Boost, delay, DAC codes (upper/lower) | CPU |
|---|---|---|---|---|---|---|
| tt | 0 of 528 | 83.8 mV, 0.594 UI | 73.4 mV, 0.578 UI | 0.983 | 7, 28, 81/44 | 3849 s |
| ff_hot | 0 of 528 | 67.2 mV, 0.609 UI | 59.7 mV, 0.609 UI | 0.990 | 7, 39, 75/48 | 3819 s |

The two lanes at tt that start on a long run of +1 and of -1 (`make dr1`, runs of 05:19 UTC on the
block files of that time, the committed amplifier candidate, driver code 32/32, aggressors
edge-aligned) each compared 528 symbols from the first symbol after the run, with both aggressors
switching:

| Run | Symbol errors | Upper eye | Lower eye | Energy | CPU |
|---|---|---|---|---|---|
| tt, start on +1 | 0 of 528 | 73.2 mV, 0.578 UI | 77.3 mV, 0.578 UI | 0.63 pJ/bit | 4260 s |
| tt, start on -1 | 0 of 528 | 77.7 mV, 0.578 UI | 71.4 mV, 0.578 UI | 0.64 pJ/bit | 4320 s |

The eye at the slicer input of the PRBS lane at tt is `doc/img/eye_tt.png`, drawn by
`scripts/plot_eye.py` from the tt run folder of the sign-off run above. The rows of the logic, the
model, the flow and the calibrated driver are not built yet and stand in `signoff/pending`, as do
the cells and faults of the specification that do not exist yet.

## Using it

You need the tools of this machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`, Python 3.11, and `signoff`, the project's sign-off command. Only a run that
ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the transistor lane at tt with its code sweeps, and draws `doc/img/eye_tt.png` |
| `make test` | installs the Python packages, runs the measurement tests, then the whole `signoff run signoff/lane.toml` |
| `make dr1` | the two lanes at tt that start on a long run of +1 and of -1 |
| `make budget` | the loss and crosstalk budget with the amplifier's response at tt, ss_hot and ss_cold |
| `make amp`, `make strobe`, `make channel` | one block bench at `CORNER` (default tt) |

CI runs `.ci/run`, which installs what it uses and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `rx_slice.sp` and `tx_slice.sp` (instances and wire loads only), `channel.sp`, and the behavioural stand-ins the first lane was closed with |
| `benches/` | the command benches that `signoff` runs |
| `meas/` | PRBS, PAM3 mapping, symbol comparison, eye and waveform measurements |
| `budget/` | the loss and crosstalk budget and the channel plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, attempts and plots |
| `tests/` | measurement tests, with their inputs in `tests/cases/` |
