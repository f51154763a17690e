# ----------------------------------------------------------------------
# Makefile   Build every cell and run the sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := primitives

.PHONY: all views fresh rings datasheets tables test

all: views

# committed SPICE and LEF, and the GDS they come from
views:
	$(PYTHON) -m brasc.build --gds build/gds --views views

# a second set of views for the [[rebuilt]] comparison
fresh:
	$(PYTHON) -m brasc.build --gds build/gds --views build/views

# guard-ring rule check on every built cell
rings: fresh
	$(PYTHON) -m brasc.rings build/gds/*.gds

# figure tables for the datasheets, from a fresh sign-off run
datasheets: fresh
	@for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml && $(PYTHON) -m brasc.datasheet $$config || exit 1; \
	done

# gm/ID and switch tables from the kit models, committed in benches/tables
tables:
	$(PYTHON) benches/gmid_sweep.py

# Every step runs even after a failure, so the pending list is always printed.
# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR.
test: fresh
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(PYTHON) -m brasc.rings build/gds/*.gds || status=1; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml || status=1; \
	    echo "signoff run signoff/$$config.toml took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status
