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
whole `signoff run signoff/lane.toml` of commit 58726c2, run through `.ci/run` on a clean clone
with an empty HOME (8 cores, 2026-12-21 15:14:31 to 16:14:43 UTC, exit 0, verdict `SIGNOFF OPEN`,
25 of 35 spec items passed), unless a row names another run. A short run proves no low error rate:
the lane compares 512 symbols at each corner, so a count of zero errors bounds nothing below about
2e-3. Rates from the model are estimates with its 1 mV rms noise and 0.3 ps rms jitter.

| Row | Limit | Corners | Figure | Met |
|---|---|---|---|---|
| Symbol errors, aggressors switching | 0 | every corner | 0 of 512 at tt, ss_hot, ss_cold, ff_hot and ff_cold | yes |
| Symbols compared | >= 512 | every corner | 512 at every corner | yes |
| Eye height, upper and lower, at the best phase | >= 30 mV | ss_hot, ss_cold | 102.0 / 91.4 mV, 103.4 / 91.0 mV | yes |
| Eye width, upper and lower | >= 0.30 UI | ss_hot, ss_cold | 0.594 / 0.547 UI, 0.578 / 0.547 UI | yes |
| Level-mismatch ratio | >= 0.90 | ss_hot, ss_cold | 0.960, 0.970 | yes |
| Model against transistors | <= 20% | every corner | 21.5% (tt), 7.8% (ss_hot), 17.3% (ss_cold), 30.4% (ff_hot), 33.6% (ff_cold) | no |
| Least margin at the decision instants (own row) | >= 10 mV | every corner | 27.4, 36.8, 26.0, 16.9, 19.5 mV | yes |
| Slicer kick on amp_out (own row) | <= 5 mV | every corner | 2.23, 1.79, 1.90, 2.55, 2.65 mV | yes |
| Amplifier DC gain (own row) | -3 to 0 dB | every corner | -1.52, -1.37, -1.07, -2.42, -1.93 dB | yes |
| Amplifier peaking at 8 GHz over DC, code 7 | >= 6 dB | ss_hot, ss_cold | 8.04 dB, 8.68 dB | yes |
| Strobe delay span | >= 125 ps | every corner | 139.5 ps (ff_cold) to 160.7 ps (ss_hot) | yes |
| Channel loss at 8 GHz, trace alone | 7.0 to 7.5 dB | tt | 7.26 dB | yes |
| Far-end crosstalk from each neighbour | 2.0 to 2.5% | tt | 2.25% | yes |
| Read training of 16 bits, aggressors switching (model) | <= 50 us | ss_hot, ss_cold | 34.36 us, 34.13 us | yes |
| Bits trained and error-free after training (model) | 16 | every corner | 16 at every corner | yes |
| Logic bench failures, cases, unknowns after reset | 0, >= 8, 0 | tt | 0, 20, 0 | yes |
| Slicer offset after trim | <= 10 mV | ss_hot, ss_cold | no bench in the configuration yet | no |
| Driver impedance after calibration | 36 to 44 ohm | every corner | no transistor ZQ front end yet | no |
| Flow violations and slack | 0, >= 0 ns | tt | the flow is not built yet | no |
| Energy (stretch) | <= 1.0 pJ/bit | tt | 0.401 pJ/bit (driver 0.030, receiver 0.370) | stretch |
| Eye-height loss from the aggressors (stretch, model) | <= 20% | ss_hot, ss_cold | 35.0%, 48.0% at the worst skew | stretch, missed |

Corners are in the order tt, ss_hot, ss_cold, ff_hot, ff_cold where a row lists five figures.
`make cells` maps the controller to 39,530 ASAP7 cells and 10,167 flip-flops against about 25,000
planned (`logic_size` in `signoff/pending`, `doc/logic.rst`).

The lane runs on transistors at the codes that the logic trains on the model at the same corner:
the ZQ codes zp and zn, lane 0's boost, delay and threshold codes (ue/le/uo/lo), and the aggressors
at the model's worst skew at the far pads. Its 512 compared symbols are split over two decks that
run side by side from power-up. Each slicer's eye and margin are read at its clock crossing plus its
own decision delay, against its own trip points, both from the in-situ front-end run inside the
lane bench; the model reads its eyes at the same instants from the same characterisation. The
least margin is taken over the four slicers, and the model error is the worse of the height and
margin errors.

| Corner | Errors | Upper eye | Lower eye | RLM | zp, zn | Boost, delay, DAC codes | Skew (UI) | Eyes at the decision instants, ue / le / uo / lo | Least margin | Model's eyes there | Model error (height, margin) | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 of 512 | 56.4 mV, 0.438 UI | 61.6 mV, 0.469 UI | 0.993 | 19, 15 | 2, 17, 87/44/77/50 | -0.4375 | 76.9 / 63.6 / 58.7 / 62.0 mV | 27.37 mV | 65.7 / 59.8 / 65.8 / 58.4 mV | 14.5%, 21.5% | 2625 s |
| ss_hot | 0 of 512 | 102.0 mV, 0.594 UI | 91.4 mV, 0.547 UI | 0.960 | 52, 44 | 4, 13, 85/32/76/38 | -0.5000 | 100.5 / 96.3 / 94.8 / 83.8 mV | 36.76 mV | 94.4 / 89.2 / 94.9 / 90.2 mV | 7.6%, 7.8% | 2259 s |
| ss_cold | 0 of 512 | 103.4 mV, 0.578 UI | 91.0 mV, 0.547 UI | 0.970 | 41, 36 | 5, 54, 91/31/80/36 | -0.5000 | 81.7 / 66.4 / 87.6 / 70.6 mV | 26.03 mV | 75.3 / 69.4 / 72.5 / 64.3 mV | 17.3%, 5.4% | 2343 s |
| ff_hot | 0 of 512 | 74.1 mV, 0.656 UI | 82.2 mV, 0.641 UI | 0.905 | 10, 6 | 4, 25, 90/46/81/51 | -0.5000 | 54.9 / 68.0 / 52.5 / 54.2 mV | 16.92 mV | 57.1 / 47.3 / 57.2 / 46.7 mV | 30.4%, 21.8% | 2651 s |
| ff_cold | 0 of 512 | 53.6 mV, 0.594 UI | 53.8 mV, 0.609 UI | 0.971 | 7, 3 | 2, 38, 90/51/79/57 | +0.5000 | 55.9 / 54.6 / 46.9 / 60.9 mV | 19.47 mV | 53.5 / 40.0 / 53.2 / 40.4 mV | 33.6%, 29.9% | 3105 s |

The model still misses at tt and at the fast corners, where its lower eyes are up to 20 mV smaller
than the transistors' (`doc/attempts/model_agreement_2.rst`). Training on the model with the real
logic (model bench, same run) took 34.47, 34.36, 34.13, 34.45 and 34.92 us at tt, ss_hot, ss_cold,
ff_hot and ff_cold, with 16 lanes trained at each.

The eyes at the slicer input of the PRBS lane at ss_cold and tt, over both decks, with the slicers'
clock crossings and thresholds marked, are `doc/img/eye_ss_cold.png` and `doc/img/eye_tt.png`, drawn
by `scripts/plot_eye.py` from those corners' run folders of the same run (transistors).
Lane 0's codes through training on the model at ss_cold, with the error counts that each decision
was made on, are `doc/img/training_trace.png`, drawn by `scripts/plot_training.py` on the parameter
file of a model bench run at ss_cold (commit b9479ac, 2026-12-21 19:01 UTC) with the controller of
this commit (model, 2026-12-21 19:26 UTC, 34.2 us).
`doc/crossed_corners.rst` gives the blocks at the crossings of the corners' ranges, outside CI. The
rows not met stand in `signoff/pending`, as do the cells, runs and faults that do not exist yet.

## Using it

You need the tools of this machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`, Python 3.11, Verilator, Icarus Verilog, Yosys (with `read_slang` built in), and
`signoff`, the project's sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the model, characterises the blocks and trains on the model at `CORNER` (default tt), runs the transistor lane at the trained codes, and draws `doc/img/eye_CORNER.png` whenever the deck wrote its waveform. It ends with the status of `signoff sim`: 0 when every row at that corner is met, and 1 (make reports `Error 1`) when a row is missed. The last lines of the run name the missed row, and a row that stands in `signoff/pending`, such as the model agreement, still counts as missed here |
| `make test` | installs the Python packages, builds the model, runs the unit tests, reads the logic into Yosys, then the whole `signoff run signoff/lane.toml` |
| `make model` | builds the real-number model around the logic with Verilator, once, into `build/model` |
| `make logic` | the self-checking logic bench on the model and the Icarus reset test |
| `make rtl`, `make reset-test` | generic synthesis of `dq_ctrl` in Yosys (prints the cell count), and the reset test alone |
| `make cells` | maps `dq_ctrl` onto the ASAP7 cells with Yosys and prints the cell and flip-flop counts, flat and per module |
| `make dr1` | the two lanes at tt that start on a long run of +1 and of -1 |
| `make budget` | the loss and crosstalk budget with the amplifier's response at tt, ss_hot and ss_cold |
| `make amp`, `make strobe`, `make channel`, `make frontend` | one block bench at `CORNER` (default tt) |
| `python3 scripts/plot_training.py PARAMS OUT.png CORNER` | lane 0's codes and the error counts behind each decision through training on the model, from a parameter file that the model bench wrote |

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
