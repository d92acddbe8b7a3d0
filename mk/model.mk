# long runs of the real-number model, outside CI; results in doc/model.md.
# The parameters are those that the model bench fits at MODEL_CORNER.

MODEL_CORNER ?= tt
MODEL_DIR    := build/model
MODEL_PARAMS := build/signoff/trabrok.sim.model/spec/model/$(MODEL_CORNER)/model.params

.PHONY: model-fit model-sweep model-train

model-fit: ctrl extract
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER)

model-sweep:
	$(PYTHON) benches/model_runs.py sweep $(MODEL_PARAMS) $(MODEL_DIR)/$(MODEL_CORNER)

model-train:
	$(PYTHON) benches/model_runs.py train $(MODEL_PARAMS) $(MODEL_DIR)/$(MODEL_CORNER)
