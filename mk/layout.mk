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
