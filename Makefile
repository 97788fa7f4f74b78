CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: chain test signoff check trim-table crossings clean layout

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

# the procedure's table from the typical lna and chain runs
trim-table: layout
	$(PYTHON) scripts/make_trim_table.py

# each block's shortest testbench at the crossings outside the locked corners, into doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
