# inula-rx: PAM3 DQ slice on ASAP7
PYTHON ?= python3
CORNER ?= tt
SIM = signoff sim signoff/lane.toml
LANE_RUN = build/signoff/lane.sim.lane/spec/lane/$(CORNER)

.PHONY: all setup lane dr1 amp strobe channel frontend budget plots test unit signoff clean

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# lane at CORNER, trained on the model, and its eye plot
# The eye is drawn whenever the deck wrote its waveform, so a run that misses a row still shows
# its eye; the target then exits with the run's own status.
lane: setup model
	@status=0; $(SIM) lane --corner $(CORNER) || status=$$?; \
	if [ -f $(LANE_RUN)/lane_0.txt ] && [ -f $(LANE_RUN)/lane_1.txt ]; then \
		$(PYTHON) scripts/plot_eye.py $(LANE_RUN) doc/img/eye_$(CORNER).png || exit 1; \
	else \
		echo "lane: no waveform in $(LANE_RUN), so no eye was drawn" >&2; \
	fi; \
	if [ $$status -ne 0 ]; then \
		echo "lane: signoff sim exited $$status; its last lines name each row that was missed" >&2; \
	fi; \
	exit $$status

# lanes that start on a long run of +1 and of -1
dr1: setup model
	LANE_START=plus $(SIM) lane --corner tt
	LANE_START=minus $(SIM) lane --corner tt

amp strobe channel frontend: setup
	$(SIM) $@ --corner $(CORNER)

# full delay-code sweep with its step and monotonic checks at every corner, three at a time
# The sweep bench is written to a configuration of its own under build/, so CI never runs it.
STROBE_SWEEP = build/strobe_sweep
STROBE_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot
SWEEP_JOBS ?= 3
.PHONY: strobe-sweep
strobe-sweep: setup
	mkdir -p $(STROBE_SWEEP)
	printf '%s\n' 'include = "signoff/lane.toml"' '' '[[bench]]' 'name = "strobe_sweep"' \
		'command = "python3 benches/strobe.py --sweep"' \
		'cell = ["strobe_rx", "delay_line", "clk_div", "rx_term"]' 'minutes = 60' \
		> $(STROBE_SWEEP)/strobe_sweep.toml
	printf '%s\n' $(STROBE_CORNERS) | xargs -P $(SWEEP_JOBS) -I{} \
		signoff sim $(STROBE_SWEEP)/strobe_sweep.toml strobe_sweep --corner {} -j 1 --out $(STROBE_SWEEP)/{}

# every bench with the estimated wire loads doubled, at the corners of each row, outside CI
# The logic bench is left out: it runs on the committed tt parameter set and has no wires.
WIRE_RUN = build/wscale2
WIRE_BENCHES ?= lane model amp frontend slicer driver strobe clocks channel
WIRE_JOBS ?= 4
.PHONY: wires
wires: setup model
	signoff sim signoff/lane.toml $(WIRE_BENCHES) --at wscale=2 -j $(WIRE_JOBS) --out $(WIRE_RUN)

# margin scan and bathtub of lane 0 on the model at ss_cold, from the model bench's parameter file
BATHTUB_RUN = build/signoff/lane.sim.model/spec/model/ss_cold
.PHONY: bathtub
bathtub: setup model
	$(SIM) model --corner ss_cold
	$(PYTHON) scripts/plot_margin_scan.py $(BATHTUB_RUN)/params_ss_cold.txt doc/img/bathtub_ss_cold.png ss_cold

budget: setup
	$(PYTHON) budget/budget.py

plots: setup
	$(PYTHON) budget/plot_channel.py doc/img/channel_loss.png

unit: setup model
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml

# unit tests and the Yosys read run side by side, then the whole sign-off
test:
	$(MAKE) -j 2 unit rtl
	$(MAKE) signoff

clean:
	rm -rf build spec

# real-number model around the logic, built once by Verilator
MODEL_DIR = build/model
MODEL_SOURCES = model/model_pkg.sv $(filter-out model/model_pkg.sv,$(wildcard model/*.sv)) $(wildcard rtl/*.sv) tb/bench_top.sv
VERILATOR_FLAGS = --binary --timing --assert -O2 -CFLAGS -O2 -j 8 --timescale 1ps/1fs \
	--x-assign unique --x-initial unique -Wno-fatal --top-module bench_top

.PHONY: model logic

model: $(MODEL_DIR)/Vbench_top

$(MODEL_DIR)/Vbench_top: $(MODEL_SOURCES)
	@command -v verilator >/dev/null || { echo "model: verilator is not installed" >&2; exit 1; }
	mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_FLAGS) --Mdir $(MODEL_DIR) -o Vbench_top $(MODEL_SOURCES)

# self-checking logic bench on the model
logic: model
	@$(PYTHON) benches/logic.py

# one case of the logic bench alone, such as make logic-case CASE=marker_twice_dr42
.PHONY: logic-case
logic-case: model
	@$(PYTHON) benches/logic.py --case $(CASE)

# controller logic: generic synthesis, the ASAP7 cell count and the Icarus reset test
.PHONY: rtl cells reset-test

rtl:
	@scripts/rtl_check.sh

cells:
	@scripts/rtl_check.sh --cells

reset-test:
	@scripts/reset_test.sh

# every flip-flop without a reset in lane_rx and dq_ctrl, against the list in rtl/reset_free.txt
.PHONY: reset-list
reset-list:
	@$(PYTHON) scripts/reset_list.py

# parameter set of the logic bench, from the characterisation at tt under a digest of its sources
PARAMS_RUN = build/params/model_tt
.PHONY: params

params: model
	mkdir -p $(dir $(PARAMS_RUN))
	$(PYTHON) -m meas.provenance digest > $(PARAMS_RUN).sha256
	$(SIM) model --corner tt -j 1 --out $(PARAMS_RUN) || echo "params: the model bench failed; its parameter file is checked next"
	$(PYTHON) -m meas.provenance stamp $(PARAMS_RUN) tb/params_tt.txt --before $$(cat $(PARAMS_RUN).sha256)

# OpenROAD flow of the logic blocks on ASAP7: the flow bench's figures, then the layout plot
# The bench writes under build/flow/BLOCK; FLOW_THREADS is the OpenROAD thread count.
FLOW_THREADS ?= 4
PYTHON_EXE ?= python3
.PHONY: flow flow-lane

flow:
	$(PYTHON) benches/flow.py dq_ctrl --threads $(FLOW_THREADS)
	$(PYTHON_EXE) scripts/plot_layout.py dq_ctrl

flow-lane:
	$(PYTHON) benches/flow.py lane_rx --threads $(FLOW_THREADS)
	$(PYTHON_EXE) scripts/plot_layout.py lane_rx
