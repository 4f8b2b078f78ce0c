# LOCK RANGE BISECTION
# Both lock edges of the injection-locked ring from long trials (150 UI and six PRBS7 periods),
# appended to doc/lock_range.md. About 45 CPU minutes a corner, two ngspice runs at a time.
LOCK_CORNER ?= tt
LOCK_INJ ?= 15

.PHONY: lock-bisect
lock-bisect: venv
	$(BIN)/python benches/lock.py --bisect --corner $(LOCK_CORNER) --inj $(LOCK_INJ) --record doc/lock_range.md
