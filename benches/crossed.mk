# CROSSED CORNERS
# Every block testbench at ss_cold_hv, ff_hot_lv, ss_lowrc and ff_highrc into doc/crossed_corners.md,
# two ngspice runs at a time. CROSSED_LOCKED=1 adds tt, ss_hot, ss_cold and ff_cold for comparison.
.PHONY: crossed-corners
crossed-corners: venv
	$(BIN)/python benches/blocks/crossed_corners.py --out doc/crossed_corners.md $(if $(CROSSED_LOCKED),--locked)
