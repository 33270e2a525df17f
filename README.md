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
whole `signoff run signoff/lane.toml` of commit 07d4f62, run through `.ci/run` on a clean clone
with an empty HOME (8 cores, 08:35:10 to 09:47:53 UTC, exit 0, verdict `SIGNOFF OPEN`, 22 of 32
spec items passed), unless a row names another run. A short run proves
no low error rate: the lane compares 528 symbols at each corner, so a count of zero errors bounds
nothing below about 1e-3. Rates from the model are estimates with its 1 mV rms noise and 0.3 ps
rms jitter.

| Row | Limit | Corners | Figure | Met |
|---|---|---|---|---|
| Symbol errors, aggressors switching, typical | 0 | tt | 0 of 528 | yes |
| Symbol errors, aggressors switching | 0 | every corner | 0 of 528 at tt, ss_hot, ss_cold, ff_cold and ff_hot | yes |
| Symbols compared | >= 512 | every corner | 528 at every corner | yes |
| Eye height, upper and lower, at the best phase | >= 30 mV | ss_hot, ss_cold | 83.84 / 86.48 mV, 77.12 / 78.95 mV | yes |
| Eye width, upper and lower | >= 0.30 UI | ss_hot, ss_cold | 0.656 / 0.641 UI, 0.609 / 0.609 UI | yes |
| Level-mismatch ratio | >= 0.90 | ss_hot, ss_cold | 0.958, 0.971 | yes |
| Model against transistors | <= 20% | every corner | 64.2% (tt), 43.7% (ss_hot), 35.0% (ss_cold), 38.2% (ff_cold), 71.4% (ff_hot) | no |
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
| Energy (stretch) | <= 1.0 pJ/bit | tt | 0.376 pJ/bit (driver 0.033, receiver 0.343) | stretch |
| Eye-height loss from the aggressors (stretch, model) | <= 20% | ss_hot, ss_cold | 48.4%, 44.3% at the worst skew | stretch, missed |

The table above and the per-corner tables below are from the slicer that kicked amp_out. The
receiver front end has since changed: each slicer input drives its own buffer, so the kick stays off
amp_out, and the model and the lane's reading take each slicer's trip points and decision delay from
the in-situ front-end bench (design notes). The lane now compares its 512 symbols over two decks run
side by side. The runs of the new front end so far, on the schematic and outside CI:

| Run | Corner | Figure |
|---|---|---|
| front-end bench, final slicer, 2026-12-21 14:37 to 14:46 UTC | tt, ff_cold | kick 2.19 mV, 3.06 mV (limit 5 mV) |
| front-end bench, slicer with 4:16 buffer loads, 13:54 to 14:03 UTC | tt, ss_hot, ss_cold, ff_cold, ff_hot | kick 3.49, 3.39, 3.72, 4.02, 3.50 mV |
| lane bench, slicer with 4:16 buffer loads, 13:40 to 14:06 UTC | ss_cold | 0 errors in 512, eyes 109.5 / 95.8 mV, least margin at the decision instants 33.5 mV, model error 9.6%, 2,248 CPU-s |
| the same | ff_hot | 0 errors in 512, eyes 63.6 / 74.3 mV, least margin 16.7 mV, model error 43.9% (le margin), 2,528 CPU-s |
| amplifier bench, DC gain that tracks, 12:27 to 12:32 UTC | tt, ss_hot, ss_cold, ff_cold, ff_hot | DC gain -1.52, -1.37, -1.07, -1.93, -2.42 dB (row -3 to 0 dB) |
| `make cells`, lean controller | no corner | 46,501 ASAP7 cells, 10,984 flip-flops (about 25,000 planned, `logic_size` in `signoff/pending`) |

The lane runs on transistors at the codes that the logic trains on the model at the same corner:
the ZQ codes zp and zn, lane 0's boost, delay and threshold codes (ue/le/uo/lo), and the aggressors
at the model's worst skew at the far pads. The eyes at the slicers' own instants are read at the
clock edge plus the slicer's aperture, and the margin is the least over the four slicers, against
each one's DAC output plus its characterised offset. The model's eyes come from the same codes and
symbols. The model error is given as height and margin error; the row takes the worse.

| Corner | Errors | Upper eye | Lower eye | RLM | zp, zn | Boost, delay, DAC codes | Skew (UI) | Eyes at the instants, ue / le / uo / lo | Least margin there | Model's eyes | Model error | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 of 528 | 69.6 mV, 0.594 UI | 75.0 mV, 0.609 UI | 0.946 | 19, 15 | 5, 58, 82/39/87/43 | +0.3750 | 44.3 / 27.4 / 33.7 / 41.3 mV | 4.35 mV | 36.9 / 27.1 / 36.7 / 27.0 mV | 34.7%, 64.2% | 3136 s |
| ss_hot | 0 of 528 | 83.8 mV, 0.656 UI | 86.5 mV, 0.641 UI | 0.958 | 58, 47 | 5, 52, 77/33/81/38 | -0.5000 | 61.3 / 52.6 / 61.5 / 54.3 mV | 17.47 mV | 60.8 / 58.8 / 61.8 / 60.2 mV | 11.9%, 43.7% | 2803 s |
| ss_cold | 0 of 528 | 77.1 mV, 0.609 UI | 79.0 mV, 0.609 UI | 0.971 | 39, 36 | 4, 11, 82/31/85/35 | +0.3125 | 70.8 / 62.3 / 75.8 / 57.1 mV | 17.11 mV | 74.5 / 66.7 / 74.0 / 66.2 mV | 15.8%, 35.0% | 2898 s |
| ff_hot | 0 of 528 | 59.6 mV, 0.609 UI | 72.2 mV, 0.594 UI | 0.943 | 11, 7 | 6, 17, 78/45/82/49 | -0.5000 | 37.1 / 40.8 / 33.5 / 30.3 mV | 6.84 mV | 38.5 / 27.2 / 38.3 / 26.9 mV | 33.3%, 71.4% | 3213 s |
| ff_cold | 0 of 528 | 35.7 mV, 0.641 UI | 40.3 mV, 0.656 UI | 0.991 | 8, 4 | 2, 32, 76/50/81/54 | -0.4375 | 41.5 / 41.0 / 34.0 / 49.7 mV | 10.64 mV | 33.9 / 31.4 / 33.8 / 31.3 mV | 37.0%, 38.2% | 3709 s |

No lane deck ran twice: each took the maximum step of its corner (1.43 ps at ff_cold to 2 ps at the
slow corners, see the design notes), so the ff_cold figures no longer come from a Gear rerun. At tt
the smaller step (1.77 ps) changed the characterisation enough that training chose boost 5 and
delay 58, where the previous run chose boost 2 and delay 36. The least margin at the sampling
instants is 4.35 mV at tt and 6.84 mV at ff_hot, below the 10 mV that the plan sets at the decision
instants (`lane_decision_margin` in `signoff/pending`). The slicers' kick on amp_out, which the
model does not hold, is the known cause of those margins and of the model error (design review,
DR-24 and DR-25).

Training on the model with the real logic (model bench, same run; eye of lane 0 at its trained
codes, from the model on its own random symbols with the aggressors at zero skew, and the loss at the
worst skew):

| Corner | Training | Lanes trained | zp, zn | Lane 0 boost, delay | Eye upper / lower | Loss from the aggressors | Characterisation CPU |
|---|---|---|---|---|---|---|---|
| tt | 36.38 us | 16 | 19, 15 | 5, 58 | 73.1 / 68.6 mV | 67.5% | 375 s |
| ss_hot | 35.51 us | 16 | 58, 47 | 5, 52 | 81.0 / 78.2 mV | 48.4% | 345 s |
| ss_cold | 35.41 us | 16 | 39, 36 | 4, 11 | 102.0 / 92.2 mV | 44.3% | 360 s |
| ff_cold | 35.77 us | 16 | 8, 4 | 2, 32 | 57.8 / 52.2 mV | 42.2% | 476 s |
| ff_hot | 36.05 us | 16 | 11, 7 | 6, 17 | 55.9 / 55.4 mV | 68.3% | 428 s |

The eye at the slicer input of the PRBS lane at ss_cold, with the slicers' sampling instants and
thresholds marked, is `doc/img/eye_ss_cold.png`, drawn by `scripts/plot_eye.py` from that corner's
run folder. Lane 0's codes through training on the model at ss_cold, with the error counts that each
decision was made on, are `doc/img/training_trace.png`, drawn by `scripts/plot_training.py` from the
parameter file that a model bench run at ss_cold wrote (`signoff sim ... model --corner ss_cold`,
2026-12-21 06:10 to 06:15 UTC, training done in 35.41 us on the model). `doc/crossed_corners.rst` gives the
amplifier, driver, slicer, strobe path and clocks at the crossings of the corners' ranges, outside CI. The rows not met
stand in `signoff/pending`, as do the cells, runs and faults that do not exist yet.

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
