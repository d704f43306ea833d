PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup tables layout extracted test pytest signoff chain level clean

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

tables: setup
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/core_table.py

# the core's GDS, which the sign-off runs extract
layout: setup
	$(PYTHON) tools/core_layout.py

# Magic's netlist of the core, with each bank's parallel varactors merged into one
# instance with m, which the receiver's benches simulate
extracted: layout
	signoff extract signoff/core.toml qvco_core --to build/magic
	$(PYTHON) tools/merge_varactors.py build/magic/qvco_core.spice build/extracted/qvco_core.merged.spice

# the typical chain transient, printing its figures
chain: setup extracted
	signoff sim signoff/astriq.toml chain --corner tt

# conversion gain, LO shift and input compression at tt, not part of CI
level: setup
	$(PYTHON) tools/level_sweep.py

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extracted
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
