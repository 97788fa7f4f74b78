CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
YIELD_JOBS ?= 7

.PHONY: chain test signoff check trim-table crossings yield plots clean layout

# conversion gain at typical, mid code, on the extracted cores
chain: layout
	signoff sim signoff/frontend.toml chain --corner tt

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# leaf cells drawn with klayout.db, written to build/gds
layout:
	$(PYTHON) layout/draw.py

check: test signoff

# the procedure's map from model runs of the process corners and mismatch samples at 27 C and 1.8 V
trim-table: layout
	$(PYTHON) scripts/make_trim_table.py

# trimmed mismatch samples at 1.62 V (200 typical, 50 slow, 50 fast) on the extracted cores, recorded in doc/yield.rst, outside CI
yield: layout
	$(PYTHON) scripts/yield_record.py -j $(YIELD_JOBS)

# each block's shortest testbench at the crossings outside the locked corners, into doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py

# the datasheet's plots from sweeps of the extracted cores and the model, into doc/plots (needs matplotlib)
plots: layout
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
