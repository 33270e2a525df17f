# inula-rx: PAM3 DQ slice on ASAP7
PYTHON ?= python3
CORNER ?= tt
SIM = signoff sim signoff/lane.toml
LANE_RUN = build/signoff/lane.sim.lane/spec/lane/$(CORNER)

.PHONY: all setup lane dr1 amp strobe channel budget plots test unit signoff clean

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# typical-corner lane and its eye plot
lane: setup
	$(SIM) lane --corner $(CORNER)
	$(PYTHON) scripts/plot_eye.py $(LANE_RUN) doc/img/eye_$(CORNER).png

# lanes that start on a long run of +1 and of -1
dr1: setup
	LANE_START=plus $(SIM) lane --corner tt
	LANE_START=minus $(SIM) lane --corner tt

amp strobe channel: setup
	$(SIM) $@ --corner $(CORNER)

budget: setup
	$(PYTHON) budget/budget.py

plots: setup
	$(PYTHON) budget/plot_channel.py doc/img/channel_loss.png

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml

test: unit signoff

clean:
	rm -rf build spec
