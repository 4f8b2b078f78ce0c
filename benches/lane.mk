# LANE WITH A SUPPLY STEP
# The whole lane at one corner with vdd dropping 50 mV in 1 ns, 40 symbols into the counted
# window. About 45 CPU minutes; the figures go to build/lane/CORNER_step/lane.txt.
STEP_CORNER ?= tt

.PHONY: lane-step
lane-step: venv
	$(BIN)/python benches/lane.py --corner $(STEP_CORNER) --supply-step
