# inula-rx: PAM3 DQ slice on ASAP7
PYTHON ?= python3
CORNER ?= tt
SIM = signoff sim signoff/lane.toml
LANE_RUN = build/signoff/lane.sim.lane/spec/lane/$(CORNER)

.PHONY: all setup lane dr1 amp strobe channel budget plots test unit signoff clean

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# lane at CORNER, trained on the model, and its eye plot
lane: setup model
	$(SIM) lane --corner $(CORNER)
	$(PYTHON) scripts/plot_eye.py $(LANE_RUN) doc/img/eye_$(CORNER).png

# lanes that start on a long run of +1 and of -1
dr1: setup model
	LANE_START=plus $(SIM) lane --corner tt
	LANE_START=minus $(SIM) lane --corner tt

amp strobe channel: setup
	$(SIM) $@ --corner $(CORNER)

budget: setup
	$(PYTHON) budget/budget.py

plots: setup
	$(PYTHON) budget/plot_channel.py doc/img/channel_loss.png

unit: setup model
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml

test: unit rtl signoff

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

# controller logic: generic synthesis and the Icarus reset test
.PHONY: rtl reset-test

rtl:
	@scripts/rtl_check.sh

reset-test:
	@scripts/reset_test.sh
