# Model of errors and noise

MODEL_CORNERS := tt slow fast
MODEL_SAMPLES := 100

# Fit the model at each corner and commit its parameters
.PHONY: model-params model-population
model-params: build/trim_sar_cosim.vvp extract
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  echo "model-params: fitting at $$corner"; \
	  rm -rf build/model/params.$$corner; \
	  signoff sim -j 1 signoff/gunlek.toml model --corner $$corner --out build/model/params.$$corner \
	    > build/model/params.$$corner.log 2>&1 || { echo "model-params: the run at $$corner failed, see build/model/params.$$corner.log"; exit 1; }; \
	  found=$$(find build/model/params.$$corner -name params.json); \
	  test "$$(echo "$$found" | grep -c .)" = 1 || { echo "model-params: no single params.json from the run at $$corner"; exit 1; }; \
	  cp "$$found" model/params/$$corner.json; \
	  echo "model-params: wrote model/params/$$corner.json"; \
	done

# Run the block runs over mismatch at tt, then the trim residual of the population
model-population: extract
	@mkdir -p build/model
	@rm -rf build/model/population
	@echo "model-population: block runs over $(MODEL_SAMPLES) mismatch samples at tt"
	@signoff sim -j 1 model/population.toml model_blocks --corner tt --samples $(MODEL_SAMPLES) \
	  --out build/model/population > build/model/population.log 2>&1 \
	  || { echo "model-population: the mismatch run failed, see build/model/population.log"; exit 1; }
	python3 -m model.spread build/model/population --samples $(MODEL_SAMPLES)
