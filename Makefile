CONFIG := signoff/roan_vref.toml

.PHONY: sim test pytest signoff clean doc crossings

sim:
	signoff sim $(CONFIG) enable --corner tt

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

# after a signoff run: README table and plots
doc:
	python3 doc/results.py
	python3 doc/plots.py

# outside the sign-off run: each block's shortest bench at the crossings
crossings:
	python3 crossings/run.py
