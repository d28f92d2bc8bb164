CONFIG := signoff/roan_vref.toml
CONFIGS := $(wildcard signoff/*.toml)
PYTHON_EXE ?= python3

.PHONY: sim test pytest signoff clean doc crossings layout layout-png records records-doc mismatch-300 supply-sweep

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
	python3 doc/datasheet.py
	python3 doc/plots.py

# outside the sign-off run: each block's shortest bench at the crossings
crossings: layout
	python3 crossings/run.py

# the drawn core from its schematic, and its picture
layout:
	$(PYTHON_EXE) layout/vref_core.py build/gds/vref_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vref_core.gds doc/vref_core_layout.png

# LONGER RECORDS, outside CI: each signoff command's output, exit status and wall time under
# build/records/NAME, then doc/records.md from them (records/write.py). Each run takes two
# cores, so run these without make -j.
RECORDS := build/records
SUPPLY_CORNERS := tt ss_cold ff_hot
SUPPLY_VDD := 1.62,1.71,1.8,1.89,1.98

# $(1) record folder, $(2) signoff command; a failed command is kept in the folder, not raised
define record
	@rm -rf $(RECORDS)/$(1) && mkdir -p $(RECORDS)/$(1)
	@echo '$(2)' > $(RECORDS)/$(1)/command
	@echo '$(2)'
	@start=$$(date +%s); $(2) > $(RECORDS)/$(1)/signoff.log 2>&1; echo $$? > $(RECORDS)/$(1)/exit; \
		echo $$(( $$(date +%s) - start )) > $(RECORDS)/$(1)/seconds; \
		echo "exit $$(cat $(RECORDS)/$(1)/exit) after $$(cat $(RECORDS)/$(1)/seconds) s"
endef

records: mismatch-300 supply-sweep
	python3 records/write.py

# from the runs already under build/records
records-doc:
	python3 records/write.py

# VREF at tt, 27 C, low-power mode, 300 mismatch samples
mismatch-300: layout
	$(call record,mismatch-300,signoff sim $(CONFIG) mismatch --corner tt --samples 300 --at temp=27 --at mode=0 -j 2 --out $(RECORDS)/mismatch-300/signoff)

# VREF and supply current against VDDA at each corner, both modes
supply-sweep: $(addprefix supply-,$(SUPPLY_CORNERS))

supply-%: layout
	$(call record,supply-sweep/$*,signoff sim $(CONFIG) supply --corner $* --at vdd=$(SUPPLY_VDD) -j 2 --out $(RECORDS)/supply-sweep/$*/signoff)
