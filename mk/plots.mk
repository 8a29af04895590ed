# Datasheet plots

PLOT_RUNS := build/plots
PLOT_CORNERS := tt slow fast
PLOTS ?= flag_vs_temp trip_vs_code idd_vs_temp powerup
IDD_TEMPERATURES := -40,27,60,100,125,140

.PHONY: plots plot-runs idd-sweep

# Draw the plots into doc/ from the runs under build/plots
plots:
	python3 tools/plots.py --runs $(PLOT_RUNS) --out doc $(PLOTS)

# Run the model and trim benches at each corner, one run at a time
plot-runs: build/trim_sar_cosim.vvp extract
	@mkdir -p $(PLOT_RUNS)
	@for bench in model trim; do \
	  for corner in $(PLOT_CORNERS); do \
	    echo "plot-runs: $$bench at $$corner"; \
	    signoff sim -j 1 signoff/gunlek.toml $$bench --corner $$corner --out $(PLOT_RUNS)/$$bench.$$corner \
	      > $(PLOT_RUNS)/$$bench.$$corner.log 2>&1 \
	      || { echo "plot-runs: $$bench at $$corner failed, see $(PLOT_RUNS)/$$bench.$$corner.log"; exit 1; }; \
	  done; \
	done

# Run the idd bench over temperature at tt. Each point at low temperature
# takes over half an hour.
idd-sweep: $(LOGIC_GATES) extract
	@mkdir -p $(PLOT_RUNS)
	signoff sim -j 1 signoff/gunlek.toml idd --corner tt --at temp=$(IDD_TEMPERATURES) --out $(PLOT_RUNS)/idd.tt \
	  > $(PLOT_RUNS)/idd.tt.log 2>&1 || { echo "idd-sweep: the run failed, see $(PLOT_RUNS)/idd.tt.log"; exit 1; }
