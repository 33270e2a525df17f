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

Figures come from the schematics (transistors in ngspice, no layout), from the model and from the
routed logic, from the whole `signoff run signoff/lane.toml` of commit 9d04181, run through
`.ci/run` on a clean clone with an empty HOME (8 cores, 2026-12-22 from 04:18:24 UTC, verdict
`SIGNOFF OPEN`, 39 of 40 spec items passed), unless a row names another run. A short run proves no
low error rate: the lane compares 512 symbols at each corner, so a count of zero errors bounds
nothing below about 2e-3. Rates from the model are estimates with its 1 mV rms noise and 0.3 ps
rms jitter.

| Row | Limit | Corners | Figure | Met |
|---|---|---|---|---|
| Symbol errors, aggressors switching | 0 | every corner | 0 of 512 at tt, ss_hot, ss_cold, ff_hot and ff_cold | yes |
| Symbols compared | >= 512 | every corner | 512 at every corner | yes |
| Eye height, upper and lower, at the best phase | >= 30 mV | ss_hot, ss_cold | 104.3 / 95.4 mV, 103.3 / 89.5 mV | yes |
| Eye width, upper and lower | >= 0.30 UI | ss_hot, ss_cold | 0.594 / 0.547 UI, 0.594 / 0.562 UI | yes |
| Level-mismatch ratio | >= 0.90 | ss_hot, ss_cold | 0.956, 0.968 | yes |
| Model against transistors | <= 20% | every corner | 9.4% (tt), 17.5% (ss_hot), 9.6% (ss_cold), 54.1% (ff_hot), 39.4% (ff_cold) | no |
| Least margin at the decision instants (own row) | >= 10 mV | every corner | 31.94, 32.84, 26.16, 11.42, 15.06 mV | yes |
| Slicer kick on amp_out (own row) | <= 5 mV | every corner | 2.23, 1.79, 1.90, 2.55, 2.65 mV | yes |
| Amplifier DC gain (own row) | -3 to 0 dB | every corner | -1.52, -1.37, -1.07, -2.42, -1.93 dB | yes |
| Amplifier peaking at 8 GHz over DC, code 7 | >= 6 dB | ss_hot, ss_cold | 8.04 dB, 8.68 dB | yes |
| Strobe delay span | >= 125 ps | every corner | 139.5 ps (ff_cold) to 160.7 ps (ss_hot) | yes |
| Channel loss at 8 GHz, trace alone | 7.0 to 7.5 dB | tt | 7.26 dB | yes |
| Far-end crosstalk from each neighbour | 2.0 to 2.5% | tt | 2.25% | yes |
| Read training of 16 bits, aggressors switching (model) | <= 50 us | ss_hot, ss_cold | 38.27 us, 38.38 us | yes |
| Bits trained and error-free after training (model) | 16 | every corner | 16 at every corner | yes |
| Logic bench failures, cases, unknowns after reset | 0, >= 8, 0 | tt | 0, 23, 0 | yes |
| Slicer offset after trim, worst of 16 draws | <= 10 mV | ss_hot, ss_cold | 3.52 mV, 3.40 mV | yes |
| Driver impedance after calibration, high / low / middle | 36 to 44 ohm | every corner | 38.68 / 41.33 / 41.72 (tt), 39.36 / 40.44 / 40.61 (ss_hot), 39.18 / 40.49 / 40.61 (ss_cold), 36.99 / 42.34 / 42.24 (ff_hot), 37.17 / 42.50 / 42.61 ohm (ff_cold) | yes |
| `dq_ctrl` after the flow: violations; setup slack slow, fast; hold slack slow, fast | 0; >= 0 ns | Liberty SS and FF | 0; 0.0185, 0.3072; 0.0215, 0.0086 ns (routed layout, extracted) | yes |
| `lane_rx` after the flow, the same (own rows) | 0; >= 0 ns | Liberty SS and FF | 0; 0.0315, 0.1593; 0.0118, 0.0135 ns (routed layout, extracted) | yes |
| Energy (stretch) | <= 1.0 pJ/bit | tt | 0.402 pJ/bit (driver 0.031, receiver 0.371) | stretch |
| Eye-height loss from the aggressors (stretch, model) | <= 20% | ss_hot, ss_cold | 37.8%, 41.7% at the worst skew | stretch, missed |

Corners are in the order tt, ss_hot, ss_cold, ff_hot, ff_cold where a row lists five figures.
`make cells` maps `lane_rx` to 3,261 ASAP7 cells (3,611 with its port buffers) against 3,000 and
`dq_ctrl` to 10,588 with its port buffers against 10,000 (commit 0317c91; `logic_size` in
`signoff/pending`, `doc/logic.rst`); the flow routes them as 3,959 and 10,990 cells without fill,
decap and tap cells (`doc/flow.rst`, pictures in `doc/img/lane_rx_layout.png` and
`doc/img/dq_ctrl_layout.png`). The threshold DAC's reach against the outer eye edge plus 3 sigma of
slicer offset, a check of the plan and not a row, still misses at the slow corners (`budget_dac_reach`
in `signoff/pending`, design notes).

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
| tt | 0 of 512 | 77.5 mV, 0.609 UI | 84.8 mV, 0.609 UI | 0.965 | 20, 15 | 4, 11, 92/41/81/45 | +0.3125 | 81.4 / 82.6 / 65.2 / 80.7 mV | 31.94 mV | 82.1 / 78.2 / 71.0 / 76.6 mV | 8.9%, 9.4% | 2110 s |
| ss_hot | 0 of 512 | 104.3 mV, 0.594 UI | 95.4 mV, 0.547 UI | 0.956 | 57, 45 | 4, 39, 86/32/76/37 | -0.4375 | 90.6 / 73.0 / 93.8 / 91.7 mV | 32.84 mV | 88.1 / 80.9 / 98.9 / 90.6 mV | 10.8%, 17.5% | 1872 s |
| ss_cold | 0 of 512 | 103.3 mV, 0.594 UI | 89.5 mV, 0.562 UI | 0.968 | 44, 36 | 5, 54, 90/31/80/35 | -0.5000 | 80.9 / 67.0 / 87.0 / 71.1 mV | 26.16 mV | 74.6 / 70.1 / 89.5 / 73.3 mV | 7.8%, 9.6% | 1920 s |
| ff_hot | 0 of 512 | 48.9 mV, 0.578 UI | 52.0 mV, 0.594 UI | 0.983 | 11, 6 | 2, 27, 84/51/76/56 | +0.5000 | 50.3 / 53.5 / 43.8 / 56.4 mV | 11.42 mV | 52.8 / 50.6 / 48.2 / 54.3 mV | 10.0%, 54.1% | 2134 s |
| ff_cold | 0 of 512 | 62.5 mV, 0.578 UI | 73.9 mV, 0.578 UI | 0.971 | 7, 3 | 6, 59, 97/47/85/52 | +0.3125 | 35.8 / 55.6 / 44.3 / 43.2 mV | 15.06 mV | 46.5 / 46.0 / 56.9 / 38.5 mV | 30.1%, 39.4% | 2432 s |

The model misses at ff_hot (54.1%) and ff_cold (39.4%), each time on the margin of one slicer,
and meets at tt, ss_hot and ss_cold in this run. The trained codes moved with the two-block logic
(for example, ff_hot trained boost 2 and delay 27 here against boost 5 and delay 51 before), and
the fast corners' least margins fell to 11.42 and 15.06 mV, so the model's margin error there is a
large share of a small margin. What was left before comes from falling transitions, after which
the transistor samples lie 2 to 6 mV higher than the model's (`doc/attempts/model_agreement_3.rst`).
Training on the model with the real logic (model bench, same run) took 38.16, 38.27, 38.38, 38.29
and 38.66 us at tt, ss_hot, ss_cold, ff_hot and ff_cold, with 16 lanes trained at each.

The model bench also trains a one-tap decision-feedback equaliser beside the plain receiver, its
tap swept from -100 to +100 mV. At the trained codes the tap is negative, because the peaking
leaves a negative first post-cursor: -20.5 mV at ss_cold, where the eyes open from 90.3 / 77.6 mV to
115.1 / 106.9 mV, and -13.0 mV at ss_hot, from 96.5 / 90.2 mV to 114.2 / 110.3 mV (model, upper /
lower, aggressors at the worst skew; model bench of the same run).

The eyes at the slicer input of the PRBS lane at ss_cold and tt, over both decks, with the slicers'
clock crossings and thresholds marked, are `doc/img/eye_ss_cold.png` and `doc/img/eye_tt.png`, drawn
by `scripts/plot_eye.py` from those corners' run folders of the same run (transistors, drawn at 05:36 UTC).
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
| `make logic-case CASE=NAME`, `make reset-list` | one case of the logic bench alone; the list of flip-flops without a reset against `rtl/reset_free.txt` |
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
