# inula-rx

inula-rx is the controller-side DQ slice of a GDDR-style memory interface. It sends and receives
one single-ended data bit as PAM3 at 16 GBd (24 Gb/s, three bits on two symbols) over a 40 ohm
package and board channel, with a forwarded 8 GHz strobe, on ASAP7 at 0.7 V. The receiver is
DC-coupled and carries an inductorless equalising amplifier: six inverter transconductors with
diode-connected inverter loads, interleaved active feedback, and a peaking resistor in the feedback
path switched by a 3-bit boost code. Every analog block is a hand-written SPICE subcircuit on the
kit's BSIM-CMG devices. The logic is two blocks routed by the kit's stock OpenROAD flow: `lane_rx`,
one in each lane beside its demux, which checks and counts the lane's symbols, holds its codes
and sends and receives its words, and `dq_ctrl`, which calibrates the driver against a reference
resistor and trains every lane's strobe delay, boost code and slicer thresholds. A real-number
SystemVerilog model of the blocks, characterised from ngspice at each corner, closes both loops
around the logic. The analog blocks are pre-layout designs on predictive models.

```
 bench PRBS -> pam3_driver -pad-+  victim and two aggressor lines  +-pad-> rx_term (40 ohm to vdd)
 (a, b, 8 legs,                 +-- coupled RLGC ladder + T line --+      |
  6-bit ZQ code)                    180 fF at each end                    +-> eq_amp: divider, 6 gm/gm stages,
                                                                               IAFB, 3-bit R_h --+-> slicer x4 <- trim_dac x4
 bench strobe -pad-> strobe_rx -> delay_line (Gray code) -> clk_div -- ck, ckb, ck4, ck4q, ck2 --+-> demux_1to4 x4 -> 16 bits at 2 GHz
                                                                                                         |
 16 x lane_rx (2 GHz gearbox, word-clock checker and counter, elastic buffer, codes, TX generator) <-----+-> rx_word, tx_word
   ^ command and code bus    | results, count chain
 dq_ctrl (500 MHz): registers, training sequencer, ZQ loop, read training over a ring of 16 lane records
```

## Results

Figures come from the schematics (transistors in ngspice, no layout) and from the model, from the
whole `signoff run signoff/lane.toml` of commit de214b2, run through `.ci/run` on a clean clone
with an empty HOME (8 cores, 2026-12-21 19:38:20 to 20:44:46 UTC, exit 0, verdict `SIGNOFF OPEN`,
29 of 35 spec items passed), unless a row names another run. The whole run of commit a488655, which
only widened the model's DFE sweep (20:56:39 to 21:39:01 UTC, exit 0, `SIGNOFF OPEN`, 29 of 35),
gave the same figures. A short run proves no low error rate:
the lane compares 512 symbols at each corner, so a count of zero errors bounds nothing below about
2e-3. Rates from the model are estimates with its 1 mV rms noise and 0.3 ps rms jitter.

| Row | Limit | Corners | Figure | Met |
|---|---|---|---|---|
| Symbol errors, aggressors switching | 0 | every corner | 0 of 512 at tt, ss_hot, ss_cold, ff_hot and ff_cold | yes |
| Symbols compared | >= 512 | every corner | 512 at every corner | yes |
| Eye height, upper and lower, at the best phase | >= 30 mV | ss_hot, ss_cold | 101.8 / 92.1 mV, 103.3 / 89.5 mV | yes |
| Eye width, upper and lower | >= 0.30 UI | ss_hot, ss_cold | 0.594 / 0.547 UI, 0.594 / 0.562 UI | yes |
| Level-mismatch ratio | >= 0.90 | ss_hot, ss_cold | 0.957, 0.968 | yes |
| Model against transistors | <= 20% | every corner | 25.0% (tt), 23.3% (ss_hot), 9.7% (ss_cold), 19.2% (ff_hot), 20.2% (ff_cold) | no |
| Least margin at the decision instants (own row) | >= 10 mV | every corner | 21.6, 28.8, 32.1, 15.8, 19.3 mV | yes |
| Slicer kick on amp_out (own row) | <= 5 mV | every corner | 2.23, 1.79, 1.90, 2.55, 2.65 mV | yes |
| Amplifier DC gain (own row) | -3 to 0 dB | every corner | -1.52, -1.37, -1.07, -2.42, -1.93 dB | yes |
| Amplifier peaking at 8 GHz over DC, code 7 | >= 6 dB | ss_hot, ss_cold | 8.04 dB, 8.68 dB | yes |
| Strobe delay span | >= 125 ps | every corner | 139.5 ps (ff_cold) to 160.7 ps (ss_hot) | yes |
| Channel loss at 8 GHz, trace alone | 7.0 to 7.5 dB | tt | 7.26 dB | yes |
| Far-end crosstalk from each neighbour | 2.0 to 2.5% | tt | 2.25% | yes |
| Read training of 16 bits, aggressors switching (model) | <= 50 us | ss_hot, ss_cold | 34.29 us, 34.22 us | yes |
| Bits trained and error-free after training (model) | 16 | every corner | 16 at every corner | yes |
| Logic bench failures, cases, unknowns after reset | 0, >= 8, 0 | tt | 0, 20, 0 | yes |
| Slicer offset after trim, worst of 16 draws | <= 10 mV | ss_hot, ss_cold | 3.52 mV, 3.40 mV | yes |
| Driver impedance after calibration, high / low / middle | 36 to 44 ohm | every corner | 38.68 / 41.33 / 41.72 (tt), 39.36 / 40.44 / 40.61 (ss_hot), 39.18 / 40.49 / 40.61 (ss_cold), 36.99 / 42.34 / 42.24 (ff_hot), 37.17 / 42.50 / 42.61 ohm (ff_cold) | yes |
| Flow violations and slack | 0, >= 0 ns | tt | the flow is not built yet | no |
| Energy (stretch) | <= 1.0 pJ/bit | tt | 0.405 pJ/bit (driver 0.031, receiver 0.375) | stretch |
| Eye-height loss from the aggressors (stretch, model) | <= 20% | ss_hot, ss_cold | 35.3%, 38.9% at the worst skew | stretch, missed |

Corners are in the order tt, ss_hot, ss_cold, ff_hot, ff_cold where a row lists five figures.
`make cells` maps the controller to 39,530 ASAP7 cells and 10,167 flip-flops against about 25,000
planned (`logic_size` in `signoff/pending`, `doc/logic.rst`).
The threshold DAC's reach against the outer eye edge plus 3 sigma of slicer offset, a check of the
plan and not a row, misses by 82.4 mV at ss_cold and 93.7 mV at ss_hot (slicer bench, same run) and
by 57.1 mV at tt (slicer bench outside CI), because the slicer's input buffers lose gain at the
outer levels (`budget_dac_reach` in `signoff/pending`, design notes).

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
| tt | 0 of 512 | 80.8 mV, 0.609 UI | 83.6 mV, 0.609 UI | 0.962 | 20, 15 | 5, 42, 94/39/83/43 | +0.4375 | 45.1 / 67.3 / 60.5 / 53.2 mV | 21.62 mV | 45.3 / 57.6 / 58.5 / 43.2 mV | 18.7%, 25.0% | 3206 s |
| ss_hot | 0 of 512 | 101.8 mV, 0.594 UI | 92.1 mV, 0.547 UI | 0.957 | 57, 45 | 4, 14, 85/31/76/37 | -0.5000 | 92.5 / 90.7 / 92.4 / 77.3 mV | 28.81 mV | 101.1 / 91.9 / 89.6 / 84.5 mV | 9.3%, 23.3% | 2914 s |
| ss_cold | 0 of 512 | 103.3 mV, 0.594 UI | 89.5 mV, 0.562 UI | 0.968 | 44, 36 | 5, 53, 90/32/79/37 | -0.5000 | 85.7 / 75.3 / 91.0 / 73.7 mV | 32.13 mV | 79.8 / 76.3 / 95.4 / 76.7 mV | 7.0%, 9.7% | 2960 s |
| ff_hot | 0 of 512 | 67.6 mV, 0.641 UI | 73.6 mV, 0.625 UI | 0.897 | 11, 6 | 5, 51, 90/47/81/51 | -0.5000 | 40.1 / 44.7 / 48.8 / 62.4 mV | 15.78 mV | 44.5 / 36.1 / 54.0 / 53.5 mV | 19.2%, 14.6% | 3346 s |
| ff_cold | 0 of 512 | 54.5 mV, 0.609 UI | 53.2 mV, 0.625 UI | 0.971 | 7, 3 | 2, 37, 90/51/79/57 | +0.5000 | 55.7 / 54.2 / 46.2 / 60.8 mV | 19.25 mV | 59.3 / 51.2 / 52.4 / 57.8 mV | 13.4%, 20.2% | 3761 s |

The model misses at tt (25.0%), ss_hot (23.3%) and ff_cold (20.2%), each time on the margin of a
lower slicer, and meets at ss_cold and ff_hot in this run. Each slicer's eye in the model now takes only the symbols that the slicer
decides, which removed the lower-eye gap of the fast corners. What is left comes from falling
transitions, after which the transistor samples lie 2 to 6 mV higher than the model's
(`doc/attempts/model_agreement_3.rst`). The figure moves with the trained codes: lane runs of the
previous commit's model, outside CI, gave 16.1, 12.2, 9.8, 21.8 and 20.4% (same attempt file).
Training on the model with the real logic (model bench, same run) took 34.27, 34.29, 34.22, 34.38
and 34.38 us at tt, ss_hot, ss_cold, ff_hot and ff_cold, with 16 lanes trained at each. The level
ratio at ff_hot is 0.897, under the 0.90 that the specification sets at the slow corners only.

The model bench also trains a one-tap decision-feedback equaliser beside the plain receiver, its
tap swept from -100 to +100 mV. At the trained codes the tap is negative, because the peaking
leaves a negative first post-cursor: -16.0 mV at ss_cold, where the eyes open from 94.2 / 86.7 mV to
118.9 / 107.0 mV, and -9.5 mV at ss_hot, from 100.6 / 96.2 mV to 114.2 / 111.1 mV (model, upper /
lower, aggressors at the worst skew; model bench of the whole run of a488655).

The eyes at the slicer input of the PRBS lane at ss_cold and tt, over both decks, with the slicers'
clock crossings and thresholds marked, are `doc/img/eye_ss_cold.png` and `doc/img/eye_tt.png`, drawn
by `scripts/plot_eye.py` from those corners' run folders of the same run (transistors).
Lane 0's codes through training on the model at ss_cold, with the error counts that each decision
was made on, are `doc/img/training_trace.png`, drawn by `scripts/plot_training.py` on the parameter
file of a model bench run at ss_cold on commit c96cac7 (model, 2026-12-22 02:37 to 02:49 UTC, 38.4 us).
`doc/crossed_corners.rst` gives the blocks at the crossings of the corners' ranges, outside CI. The
rows not met stand in `signoff/pending`, as do the cells, runs and faults that do not exist yet.

## Using it

You need the tools of this machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model under
`$PDK_ROOT/asap7`, Python 3.11, Verilator, Icarus Verilog, Yosys (with `read_slang` built in),
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off
command. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the model, characterises the blocks and trains on the model at `CORNER` (default tt), runs the transistor lane at the trained codes, and draws `doc/img/eye_CORNER.png` whenever the deck wrote its waveform. It ends with the status of `signoff sim`: 0 when every row at that corner is met, and 1 (make reports `Error 1`) when a row is missed. The last lines of the run name the missed row, and a row that stands in `signoff/pending`, such as the model agreement, still counts as missed here |
| `make test` | installs the Python packages, builds the model, runs the unit tests, reads the logic into Yosys, then the whole `signoff run signoff/lane.toml` |
| `make model` | builds the real-number model around the logic with Verilator, once, into `build/model` |
| `make logic` | the self-checking logic bench on the model and the Icarus reset test |
| `make rtl`, `make reset-test` | generic synthesis of the logic in Yosys (prints the cell count), and the reset test alone |
| `make cells` | maps `lane_rx` and `dq_ctrl` onto the ASAP7 cells with Yosys and prints each block's cell and flip-flop counts, flat and per module, and with the flow's port buffers |
| `make flow`, `make flow-lane` | `dq_ctrl` or `lane_rx` through the stock OpenROAD flow, routed, with its violations and slacks (`doc/flow.rst`) |
| `make dr1` | the two lanes at tt that start on a long run of +1 and of -1 |
| `make budget` | the loss and crosstalk budget with the amplifier's response at tt, ss_hot and ss_cold |
| `make amp`, `make strobe`, `make channel`, `make frontend` | one block bench at `CORNER` (default tt) |
| `signoff sim signoff/lane.toml slicer --corner C`, the same with `driver` | the slicer offset bench (16 mismatch draws, trim, DAC reach) and the driver bench (ZQ loop on the model of the transistor `zq_front`, then the three impedances) at one corner |
| `make wires` | every bench with the wire loads doubled, at the corners of its rows, outside CI (`doc/doubled_wires.rst`) |
| `make bathtub` | the model bench at ss_cold, then the margin scan and bathtub of lane 0, `doc/img/bathtub_ss_cold.png` |
| `python3 scripts/plot_training.py PARAMS OUT.png CORNER` | lane 0's codes and the error counts behind each decision through training on the model, from a parameter file that the model bench wrote |

CI runs `.ci/run`, which installs what it uses, checks that every tool is there, and runs
`make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `rx_slice.sp` and `tx_slice.sp` (instances and wire loads only), `channel.sp`, and the behavioural stand-ins the first lane was closed with |
| `rtl/` | the logic, one module a file, and the list of its flip-flops without a reset |
| `flow/` | the OpenROAD flow of the two logic blocks: a configuration and SDC each, and the script |
| `model/` | the real-number model, one module a block with the SPICE names, and the slice top |
| `tb/` | the logic bench top, the Icarus reset test and the generated tt parameter set |
| `benches/` | the command benches that `signoff` runs, the block characterisation and the model runner |
| `meas/` | PRBS, PAM3 mapping, symbol comparison, eye and waveform measurements |
| `budget/` | the loss and crosstalk budget and the channel plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet (with `logic.rst`), design review, design notes, crossed corners, doubled wire loads, CI time, attempts and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
