# ==============================================================================
# Makefile : lastemp-guard build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/lastemp_guard.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff

.PHONY: all setup tables core trip trip-edge-check powerup test unit signoff crossings extracted clean layout layout-png

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk==1.0.2
	@for tool in ngspice $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing PDK: PDK_ROOT/ihp-sg13g2"; exit 1; }

# ------------------------------------------------------------------------------
# Sizing tables and block runs
# ------------------------------------------------------------------------------

tables: setup
	$(PYTHON) tools/gmid_tables.py --out build/tables --summary doc/sizing_tables.rst --jobs 2

core: setup
	$(SIGNOFF) sim benches/blocks.toml core core_margins --corner tt,slow,fast,cross -j 2 \
	  --out build/core

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout: setup
	$(PYTHON) layout/lastemp_core.py --out build/gds/lastemp_core.gds

layout-png: layout
	$(PYTHON) layout/plot.py --gds build/gds/lastemp_core.gds --out doc/layout.png

# ------------------------------------------------------------------------------
# Main job: trip points at the typical corner
# ------------------------------------------------------------------------------

trip: layout
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 0

# Outside CI: every trimmed edge of one typical run swept again in 0.05 C steps
EDGE_RUN := build/signoff/edge_check
trip-edge-check: layout
	rm -rf $(EDGE_RUN)
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 0 --at vdd=1.2 --out $(EDGE_RUN)
	$(PYTHON) benches/trip.py --edge-check $(EDGE_RUN)/spec/trip/tt_vdd_1.2

powerup: layout
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and a verdict other than PASS or OPEN
# fails the target after all of them have run.
signoff: layout
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff.$$name.log; \
	  tail -n 1 build/signoff.$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: unit signoff

# Crossings of the specification's ranges, outside CI: every block bench at
# the corners of benches/crossings.toml. Results are recorded in
# doc/crossings.rst.
CROSSINGS := slow_cold,fast_low,ff_wcs,ss_bcs

crossings: setup
	$(SIGNOFF) sim benches/crossings.toml core comp ready xor --corner $(CROSSINGS) -j 2 \
	  --out build/crossings

# Whole-circuit benches on the extracted core, outside CI. Results are
# recorded in doc/failures.rst (bench failures).
extracted: layout
	$(SIGNOFF) sim benches/extracted.toml trip powerup --corner tt --samples 0 -j 2 \
	  --out build/extracted

clean:
	rm -rf build
