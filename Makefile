CONFIG := signoff/roan_vref.toml
CONFIGS := $(wildcard signoff/*.toml)
PYTHON_EXE ?= python3

.PHONY: sim test pytest signoff clean doc crossings layout layout-png

sim: layout
	signoff sim $(CONFIG) enable --corner tt

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/ except the included limits
signoff: layout
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build

# after a signoff run: README table and plots
doc:
	python3 doc/results.py
	python3 doc/plots.py

# outside the sign-off run: each block's shortest bench at the crossings
crossings: layout
	python3 crossings/run.py

# the drawn core from its schematic, and its picture
layout:
	$(PYTHON_EXE) layout/vref_core.py build/gds/vref_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vref_core.gds doc/vref_core_layout.png
