CONFIG := signoff/roan_vref.toml
PYTHON_EXE ?= python3

.PHONY: sim test pytest signoff clean doc layout layout-png

sim: layout
	signoff sim $(CONFIG) enable --corner tt

pytest:
	python3 -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

# after a signoff run: README table and plots
doc:
	python3 doc/results.py
	python3 doc/plots.py

# the drawn core from its schematic, and its picture
layout:
	$(PYTHON_EXE) layout/vref_core.py build/gds/vref_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vref_core.gds doc/vref_core_layout.png
