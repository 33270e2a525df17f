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

RESULTS_TABLE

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
