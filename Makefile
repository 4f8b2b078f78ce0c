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
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)
	mkdir -p doc/plots
	cp build/signoff/crux_ring.sim.lane/spec/lane/$(CORNER)/lane_eye.png doc/plots/lane_eye_$(CORNER).png

test: venv
	$(BIN)/python -m pytest -q

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build

-include benches/*.mk
