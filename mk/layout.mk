# Layouts of leak_dac, mirror and bias

PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/leak_dac.gds build/gds/mirror.gds build/gds/bias.gds

.PHONY: gds layout-clean
gds: $(LAYOUT_GDS)

# Draw the cells, and their pictures in doc/
$(LAYOUT_GDS) &: layout/draw.py
	@mkdir -p build/gds
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/draw.py build/gds doc

layout-clean:
	rm -rf build/gds

# Extract the cells, and merge their metal joins into wires for simulation
EXTRACTED := build/joined/leak_dac.spice build/joined/mirror.spice build/joined/bias.spice

.PHONY: extract
extract: $(EXTRACTED)

build/joined/%.spice: build/gds/%.gds layout/join.py signoff/%.toml cells/%.spice
	@mkdir -p build/joined
	signoff extract signoff/$*.toml $*
	python3 layout/join.py build/extracted/$*.spice $@

# Copy bias as extracted, because it has no metal join to merge
build/joined/bias.spice: build/gds/bias.gds signoff/bias.toml cells/bias.spice
	@mkdir -p build/joined
	signoff extract signoff/bias.toml bias
	cp build/extracted/bias.spice $@
