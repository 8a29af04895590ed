# Gunlek

CORNER ?= tt
BENCH ?= trim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/logic.mk
include mk/layout.mk
include mk/rules.mk
include mk/runs.mk
include mk/model.mk
include mk/plots.mk

.PHONY: all trim sim signoff test lock clean

all: build/trim_sar_cosim.vvp $(LOGIC_GATES) gds extract

# Run the trim search at one corner and show the code and trip point
trim: build/trim_sar_cosim.vvp extract
	signoff sim signoff/gunlek.toml trim --corner $(CORNER) | tee build/trim.$(CORNER).log
	@grep -E '^trim ' build/trim.$(CORNER).log | tr ' ,' '\n\n' | grep -E '^(code|trip_rise_c|trip_fall_c|hyst_c)='

# Run one bench at one corner
sim: build/trim_sar_cosim.vvp $(LOGIC_GATES) extract
	signoff sim signoff/gunlek.toml $(BENCH) --corner $(CORNER)

# Run the whole sign-off on every configuration
signoff: build/trim_sar_cosim.vvp $(LOGIC_GATES) gds extract
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending rows:"
	@cat signoff/pending

# Run the project's own tests, installing the plot script's matplotlib first
test: build/trim_sar_cosim.vvp
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	bash tests/run.sh

lock:
	signoff lock

clean:
	rm -rf build
