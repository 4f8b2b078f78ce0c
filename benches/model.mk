# MODEL PARAMETER FILES
# The model bench's block runs at tt, ss_hot, ss_cold and ff_cold on the schematics, written to
# model/params/CORNER.txt (committed). About 5 CPU minutes a corner, two ngspice runs at a time.
PARAMS_CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: params params-sr4 bathtub-plot
params: venv
	for corner in $(PARAMS_CORNERS); do \
	  $(BIN)/python benches/model.py --corner $$corner --params model/params/$$corner.txt || exit 1; \
	done

# Thresholds and phase trained on the model at ss_cold, evaluated at ss_hot, and the reverse
params-sr4: venv
	$(BIN)/python benches/model.py --sr4

# Bathtub of the model at tt from model/params/tt.txt and a front-end run at tt
bathtub-plot: venv
	$(BIN)/python benches/plot_bathtub.py --corner tt --out doc/plots/bathtub_tt.png
