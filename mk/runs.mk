# Long runs outside CI, whose results are recorded in doc/design_notes.rst

CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_3v0 ff_wcs_3v0 ss_bcs_3v6
CROSSING_BENCHES := block schmitt startup powerup
CODE_CROSSINGS := ff_wcs_3v0 ss_bcs_3v6
MISMATCH_CORNERS := tt slow fast
MISMATCH_SAMPLES := 100
TRIM_SAMPLES := 5

# Run each block's shortest bench once at every crossing, and the codes bench
# at the crossings of passives against transistors
.PHONY: crossings
crossings: build/trim_sar_cosim.vvp extract
	@mkdir -p build/crossings
	@rm -f build/crossings/summary.txt build/crossings/failed.txt
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner" >> build/crossings/failed.txt; \
	    grep -E "^$$bench " build/crossings/$$bench.$$corner.log >> build/crossings/summary.txt \
	      || echo "$$bench $$corner: no figures" >> build/crossings/summary.txt; \
	  done; \
	done
	@for corner in $(CODE_CROSSINGS); do \
	  echo "crossings: codes at $$corner"; \
	  signoff sim $(CROSSINGS) codes --corner $$corner --out build/crossings/codes.$$corner \
	    > build/crossings/codes.$$corner.log 2>&1 || echo "codes at $$corner" >> build/crossings/failed.txt; \
	  grep -E "^codes " build/crossings/codes.$$corner.log >> build/crossings/summary.txt \
	    || echo "codes $$corner: no figures" >> build/crossings/summary.txt; \
	done
	@cat build/crossings/summary.txt
	@! test -s build/crossings/failed.txt || { echo "crossings: runs that failed:"; cat build/crossings/failed.txt; exit 1; }

# Run the midcode and codes benches over mismatch at every corner, and the
# trim bench on a few mismatched dies at tt
.PHONY: mismatch mismatch-sweeps mismatch-trim
mismatch: mismatch-sweeps mismatch-trim

mismatch-sweeps: build/trim_sar_cosim.vvp extract
	@mkdir -p build/mismatch
	@rm -f build/mismatch/sweeps.txt build/mismatch/sweeps_failed.txt
	@for corner in $(MISMATCH_CORNERS); do \
	  for bench in midcode codes; do \
	    echo "mismatch: $$bench at $$corner, $(MISMATCH_SAMPLES) samples"; \
	    signoff sim signoff/gunlek.toml $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) \
	      --out build/mismatch/$$bench.$$corner > build/mismatch/$$bench.$$corner.log 2>&1 \
	      || echo "$$bench at $$corner" >> build/mismatch/sweeps_failed.txt; \
	    grep -E "^$$bench " build/mismatch/$$bench.$$corner.log >> build/mismatch/sweeps.txt \
	      || echo "$$bench $$corner: no figures" >> build/mismatch/sweeps.txt; \
	  done; \
	done
	@cat build/mismatch/sweeps.txt
	@! test -s build/mismatch/sweeps_failed.txt || { echo "mismatch: runs that failed:"; cat build/mismatch/sweeps_failed.txt; exit 1; }

mismatch-trim: build/trim_sar_cosim.vvp extract
	@mkdir -p build/mismatch
	@echo "mismatch: trim at tt, $(TRIM_SAMPLES) samples"
	@signoff sim signoff/gunlek.toml trim --corner tt --samples $(TRIM_SAMPLES) --at temp=150 \
	  --out build/mismatch/trim.tt > build/mismatch/trim.tt.log 2>&1 \
	  || { echo "mismatch: the trim run failed, see build/mismatch/trim.tt.log"; exit 1; }
	@grep -E "^trim " build/mismatch/trim.tt.log || { echo "mismatch: the trim run printed no figures"; exit 1; }
