# Layout rules of our own

RULES_GDS := build/gds/leak_dac.gds build/gds/mirror.gds build/gds/bias.gds

# Check the drawn blocks, after `make gds` has drawn them
.PHONY: rules
rules: gds
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@for gds in $(RULES_GDS); do \
	  test -f $$gds || { echo "rules: $$gds is missing, run make gds first"; exit 1; }; \
	done
	@status=0; \
	for gds in $(RULES_GDS); do \
	  echo "== rules on $$gds"; \
	  "$(PYTHON_EXE)" layout/rules.py $$gds || status=1; \
	done; \
	exit $$status
