# long runs of the real-number model, outside CI; results in doc/model.md.
# The parameters are those that the model bench fits at MODEL_CORNER.

MODEL_CORNER ?= tt
MODEL_DIR    := build/model
MODEL_PARAMS := build/signoff/trabrok.sim.model/spec/model/$(MODEL_CORNER)/model.params

.PHONY: model-fit model-sweep model-train model-builtin

model-fit: ctrl extract
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER)

model-sweep:
	$(PYTHON) benches/model_runs.py sweep $(MODEL_PARAMS) $(MODEL_DIR)/$(MODEL_CORNER)

model-train:
	$(PYTHON) benches/model_runs.py train $(MODEL_PARAMS) $(MODEL_DIR)/$(MODEL_CORNER)

# the model's built-in set, typed from the fit at tt; MODEL_RUN names that run
# and its view for the comment above the set
model-builtin:
	@test "$(MODEL_CORNER)" = tt || { echo "the built-in set is the fit at tt"; exit 1; }
	@test -n "$(MODEL_RUN)" || { echo "give MODEL_RUN, the run and view of $(MODEL_PARAMS)"; exit 1; }
	$(PYTHON) benches/model_builtin.py $(MODEL_PARAMS) "$(MODEL_RUN)"
