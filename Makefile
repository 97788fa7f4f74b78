CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: chain test signoff check trim-table clean layout

# conversion gain at typical, mid code
chain:
	signoff sim signoff/frontend.toml chain --corner tt

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# leaf cells drawn with klayout.db, written to build/gds
layout:
	$(PYTHON) layout/draw.py

check: layout test signoff

# the procedure's table from the typical lna and chain runs
trim-table:
	$(PYTHON) scripts/make_trim_table.py

clean:
	rm -rf build
