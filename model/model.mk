# model.mk: full conversions of the timed core model over temperature. Included by the top
# Makefile; run from the repository root.

CORNER       ?= tt
MODEL_CONFIG ?= signoff/kavel_therm.toml
MODEL_SWEEP  ?= build/model_sweep/$(CORNER)

.PHONY: model-sweep model-test

# The model bench fits the parameters from the block benches at CORNER; the sweep then runs
# one conversion a degree from 0 to 85 degC and writes model_sweep_$(CORNER).csv beside the run.
model-sweep: layout
	signoff sim $(MODEL_CONFIG) model --corner $(CORNER) --out $(MODEL_SWEEP)
	python3 model/model_sweep.py $(MODEL_SWEEP) $(CORNER)

# The tests of the model bench's readers, fits and reading; make test runs them too.
test: model-test
model-test:
	python3 tests/test_model.py

# Refit the parameters at every corner and commit them under model/params: the RTL bench's
# conversions on the model read them, so that logic simulation needs no circuit simulation.
MODEL_CORNERS ?= tt ss ff sf fs
.PHONY: model-params
model-params: layout
	for c in $(MODEL_CORNERS); do \
	  signoff sim $(MODEL_CONFIG) model --corner $$c --out build/model_params/$$c || exit 1; \
	  mkdir -p model/params/$$c || exit 1; \
	  cp build/model_params/$$c/spec/model/$$c/kt_model_params.svh model/params/$$c/ || exit 1; \
	done
