# RING OSCILLATOR SWEEP
# Every code of ring_osc started at ss_cold, and a frequency table at each corner, into
# doc/ring_sweep.md. About 50 CPU minutes, two ngspice runs at a time.
.PHONY: ring-sweep
ring-sweep: venv
	$(BIN)/python benches/blocks/ring_sweep.py --out doc/ring_sweep.md
