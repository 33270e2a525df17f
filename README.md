# inula-rx

inula-rx is the controller-side DQ slice of a GDDR-style memory interface. It sends and receives
one single-ended data bit as PAM3 at 16 GBd (24 Gb/s, three bits on two symbols) over a 40 ohm
package and board channel, with a forwarded 8 GHz strobe, on ASAP7 at 0.7 V. The receiver is
DC-coupled and carries an inductorless equalising amplifier: six inverter transconductors with
diode-connected inverter loads, interleaved active feedback, and a peaking resistor in the feedback
path switched by a 3-bit boost code. Every analog block is a hand-written SPICE subcircuit on the
kit's BSIM-CMG devices. The controller logic (`dq_ctrl`, 16 lanes) calibrates the driver against a
reference resistor and trains every lane's strobe delay, boost code and slicer thresholds; a
real-number SystemVerilog model of the blocks, characterised from ngspice at each corner, closes
both loops around it. It is a pre-layout design on predictive models.

```
 bench PRBS -> pam3_driver -pad-+  victim and two aggressor lines  +-pad-> rx_term (40 ohm to vdd)
 (a, b, 8 legs,                 +-- coupled RLGC ladder + T line --+      |
  6-bit ZQ code)                    180 fF at each end                    +-> eq_amp: divider, 6 gm/gm stages,
                                                                               IAFB, 3-bit R_h --+-> slicer x4 <- trim_dac x4
 bench strobe -pad-> strobe_rx -> delay_line (Gray code) -> clk_div -- ck, ckb, ck4, ck4q, ck2 --+-> demux_1to4 x4 -> 16 bits at 2 GHz
                                                                                                         |
 dq_ctrl (SystemVerilog, 500 MHz): registers, training sequencer, ZQ loop, read training, 16 x lane_rx <-+-> rx_word
```

## Results

Figures come from the schematics (transistors in ngspice, no layout) and from the model, from the
whole `signoff run signoff/lane.toml` of commit 33c0521, run through `.ci/run` on a clean clone
with an empty HOME (8 cores, 16:56 to 18:19 UTC, exit 0, verdict `SIGNOFF OPEN`, 22 of 32
spec items passed), unless a row names another run. A short run proves
no low error rate: the lane compares 528 symbols at each corner, so a count of zero errors bounds
nothing below about 1e-3. Rates from the model are estimates with its 1 mV rms noise and 0.3 ps
rms jitter.

| Row | Limit | Corners | Figure | Met |
|---|---|---|---|---|
| Symbol errors, aggressors switching, typical | 0 | tt | 0 of 528 | yes |
| Symbol errors, aggressors switching | 0 | every corner | 0 of 528 at tt, ss_hot, ss_cold, ff_cold and ff_hot | yes |
| Symbols compared | >= 512 | every corner | 528 at every corner | yes |
| Eye height, upper and lower, at the best phase | >= 30 mV | ss_hot, ss_cold | 80.98 / 82.44 mV, 91.17 / 72.92 mV | yes |
| Eye width, upper and lower | >= 0.30 UI | ss_hot, ss_cold | 0.656 / 0.625 UI, 0.594 / 0.594 UI | yes |
| Level-mismatch ratio | >= 0.90 | ss_hot, ss_cold | 0.972, 0.988 | yes |
| Model against transistors | <= 20% | every corner | no figure: the lane does not run the model at its codes yet | no |
| Amplifier peaking at 8 GHz over DC, code 7 | >= 6 dB | ss_hot, ss_cold | 9.18 dB, 10.21 dB | yes |
| Strobe delay span | >= 125 ps | every corner | 139.5 ps (ff_cold) to 160.7 ps (ss_hot) | yes |
| Channel loss at 8 GHz, trace alone | 7.0 to 7.5 dB | tt | 7.26 dB | yes |
| Far-end crosstalk from each neighbour | 2.0 to 2.5% | tt | 2.25% | yes |
| Read training of 16 bits, aggressors switching (model) | <= 50 us | ss_hot, ss_cold | 35.51 us, 35.41 us | yes |
| Bits trained and error-free after training (model) | 16 | every corner | 16 at every corner | yes |
| Logic bench failures, cases, unknowns after reset | 0, >= 8, 0 | tt | 0, 12, 0 | yes |
| Slicer offset after trim | <= 10 mV | ss_hot, ss_cold | no bench in the configuration yet | no |
| Driver impedance after calibration | 36 to 44 ohm | every corner | no transistor ZQ front end yet | no |
| Flow violations and slack | 0, >= 0 ns | tt | the flow is not built yet | no |
| Energy (stretch) | <= 1.0 pJ/bit | tt | 0.399 pJ/bit (driver 0.039, receiver 0.361) | stretch |
| Eye-height loss from the aggressors (stretch, model) | <= 20% | ss_hot, ss_cold | 48.4%, 44.3% at the worst skew | stretch, missed |

The lane runs the driver at the held ZQ code 32/32 and the aggressors edge-aligned at their
sources, with codes from the bench's own block sweeps (not yet from training on the model):

| Corner | Errors | Upper eye | Lower eye | RLM | Boost, delay, DAC codes (upper/lower) | Eyes at the slicers' own instants, ue / le / uo / lo | Least threshold margin there | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0 of 528 | 92.3 mV, 0.594 UI | 84.9 mV, 0.594 UI | 0.999 | 6, 28, 83/40 | 101.6 / 86.0 / 92.4 / 85.0 mV | 30.0 mV | 2952 s |
| ss_hot | 0 of 528 | 81.0 mV, 0.656 UI | 82.4 mV, 0.625 UI | 0.972 | 4, 0, 79/40 | 37.2 / 29.5 / 46.6 / 30.8 mV | 3.7 mV | 3037 s |
| ss_cold | 0 of 528 | 91.2 mV, 0.594 UI | 72.9 mV, 0.594 UI | 0.988 | 6, 39, 86/34 | 92.5 / 74.6 / 83.8 / 64.5 mV | 18.1 mV | 3004 s |
| ff_hot | 0 of 528 | 72.1 mV, 0.641 UI | 66.0 mV, 0.625 UI | 0.974 | 4, 40, 76/47 | 77.3 / 70.2 / 72.8 / 69.1 mV | 28.1 mV | 3231 s |
| ff_cold | 0 of 528 | 93.3 mV, 0.609 UI | 83.7 mV, 0.609 UI | 0.993 | 4, 22, 82/42 | 73.1 / 68.0 / 83.6 / 63.4 mV | 23.0 mV | 4369 s |
At ff_cold the lane deck stopped on the time step at the receiver pad at 15.87 ns and ran again
with Gear integration, which finished; the CPU figure counts both. At ss_hot the delay sweep ends at code 0, and the eyes at the slicers' own clock edges are far
smaller than at the best phase: the least threshold margin there is 3.7 mV. This is the case that
the sampling-instant figures were added to show (DR-15); it is taken up with the trained codes.

Training on the model with the real logic (model bench, same run; eye of lane 0 at its trained
codes and the aggressors' worst skew, from the model):

| Corner | Training | Lanes trained | zp, zn | Lane 0 boost, delay | Eye upper / lower | Loss from the aggressors | Characterisation CPU |
|---|---|---|---|---|---|---|---|
| tt | 36.16 us | 16 | 19, 15 | 2, 36 | 73.8 / 68.8 mV | 42.1% | 419 s |
| ss_hot | 35.51 us | 16 | 58, 47 | 5, 52 | 81.0 / 78.2 mV | 48.4% | 413 s |
| ss_cold | 35.41 us | 16 | 39, 36 | 4, 11 | 102.0 / 92.2 mV | 44.3% | 421 s |
| ff_cold | 35.75 us | 16 | 8, 4 | 2, 32 | 56.9 / 52.0 mV | 42.6% | 605 s |
| ff_hot | 35.30 us | 16 | 9, 6 | 6, 17 | 55.5 / 53.9 mV | 69.6% | 415 s |

The eye at the slicer input of the PRBS lane at ss_cold, with the slicers' sampling instants and
thresholds marked, is `doc/img/eye_ss_cold.png`, drawn by `scripts/plot_eye.py` from that corner's
run folder. Lane 0's codes through training on the model at ss_cold are `doc/img/training_trace.png`,
drawn by `scripts/plot_training.py` from the parameter file that a model bench run at ss_cold wrote
(`signoff sim ... model --corner ss_cold`, 16:23 UTC). `doc/crossed_corners.rst` gives the
amplifier, driver and slicer at the crossings of the corners' ranges, outside CI. The rows not met
stand in `signoff/pending`, as do the cells, runs and faults that do not exist yet.

## Using it

You need the tools of this machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`, Python 3.11, Verilator, Icarus Verilog, Yosys (with `read_slang` built in), and
`signoff`, the project's sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the model, characterises the blocks and trains on the model at `CORNER` (default tt), runs the transistor lane at the trained codes, and draws `doc/img/eye_CORNER.png` |
| `make test` | installs the Python packages, builds the model, runs the unit tests, reads the logic into Yosys, then the whole `signoff run signoff/lane.toml` |
| `make model` | builds the real-number model around the logic with Verilator, once, into `build/model` |
| `make logic` | the self-checking logic bench on the model and the Icarus reset test |
| `make rtl`, `make reset-test` | generic synthesis of `dq_ctrl` in Yosys (prints the cell count), and the reset test alone |
| `make dr1` | the two lanes at tt that start on a long run of +1 and of -1 |
| `make budget` | the loss and crosstalk budget with the amplifier's response at tt, ss_hot and ss_cold |
| `make amp`, `make strobe`, `make channel` | one block bench at `CORNER` (default tt) |
| `python3 scripts/plot_training.py PARAMS OUT.png CORNER` | lane 0's codes through training on the model, from a parameter file that the model bench wrote |

CI runs `.ci/run`, which installs what it uses, checks that every tool is there, and runs
`make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `rx_slice.sp` and `tx_slice.sp` (instances and wire loads only), `channel.sp`, and the behavioural stand-ins the first lane was closed with |
| `rtl/` | the controller logic, one module a file |
| `model/` | the real-number model, one module a block with the SPICE names, and the slice top |
| `tb/` | the logic bench top, the Icarus reset test and the generated tt parameter set |
| `benches/` | the command benches that `signoff` runs, the block characterisation and the model runner |
| `meas/` | PRBS, PAM3 mapping, symbol comparison, eye and waveform measurements |
| `budget/` | the loss and crosstalk budget and the channel plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet (with `logic.rst`), design review, design notes, crossed corners, CI time, attempts and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
