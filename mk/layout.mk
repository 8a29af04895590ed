# Layouts of leak_dac and mirror

PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/leak_dac.gds build/gds/mirror.gds

.PHONY: gds layout-clean
gds: $(LAYOUT_GDS)

# Draw both cells, and their pictures in doc/
$(LAYOUT_GDS) &: layout/draw.py
	@mkdir -p build/gds
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/draw.py build/gds doc

layout-clean:
	rm -rf build/gds

# Extract both cells, and merge their metal joins into wires for simulation
EXTRACTED := build/joined/leak_dac.spice build/joined/mirror.spice

.PHONY: extract
extract: $(EXTRACTED)

build/joined/%.spice: build/gds/%.gds layout/join.py signoff/%.toml cells/%.spice
	@mkdir -p build/joined
	signoff extract signoff/$*.toml $*
	python3 layout/join.py build/extracted/$*.spice $@
