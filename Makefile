# crux-ring: the transistor lane, the tests and the sign-off run.

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)
CONFIG := signoff/crux_ring.toml
CORNER ?= tt

.PHONY: all lane test signoff venv clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

# MAIN JOB: THE WHOLE TRANSISTOR LANE AT ONE CORNER
# --at sets the stretch row's rate to the corner's own, so no 1.6 GBd lane starts beside this one.
# That row's line then reports this run, under the rate in its label, and the run folder carries
# the rate in its name. The plots are copied even when a row fails, and signoff's status is kept.
BAUD ?= 1.25e9
LANE_RUN = build/signoff/crux_ring.sim.lane/spec/lane
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER) --at baud=$(BAUD); status=$$?; \
	mkdir -p doc/plots; \
	cp $(LANE_RUN)/$(CORNER)_baud_*/lane_eye.png doc/plots/lane_eye_$(CORNER).png || status=1; \
	cp $(LANE_RUN)/$(CORNER)_baud_*/training_trace.png doc/plots/training_trace_$(CORNER).png || status=1; \
	exit $$status

test: venv
	$(BIN)/python -m pytest -q

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build

-include benches/*.mk
