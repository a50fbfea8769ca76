# ==============================================================================
# Makefile : lastemp-guard build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/lastemp_guard.toml
SIGNOFF := signoff

.PHONY: all setup tables core trip powerup test unit signoff crossings clean layout layout-png

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@for tool in ngspice $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing PDK: PDK_ROOT/ihp-sg13g2"; exit 1; }

# ------------------------------------------------------------------------------
# Sizing tables and block runs
# ------------------------------------------------------------------------------

tables: setup
	$(PYTHON) tools/gmid_tables.py --out build/tables --summary doc/sizing_tables.rst --jobs 2

core: setup
	$(SIGNOFF) sim benches/blocks.toml core --corner tt
	$(SIGNOFF) sim benches/blocks.toml core --corner slow
	$(SIGNOFF) sim benches/blocks.toml core --corner fast

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) layout/lastemp_core.py --out build/gds/lastemp_core.gds

layout-png: layout
	$(PYTHON) layout/plot.py --gds build/gds/lastemp_core.gds --out doc/layout.png

# ------------------------------------------------------------------------------
# Main job: trip points at the typical corner
# ------------------------------------------------------------------------------

trip: setup
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 0

powerup: setup
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@echo "== open items (signoff/pending)"; cat signoff/pending
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log; \
	  tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

test: unit signoff

# Crossings of the specification's ranges, outside CI: slow and cold, fast and
# hot at low supply. Results are recorded in doc/crossings.rst.
crossings: setup
	$(SIGNOFF) sim $(CONFIG) powerup --corner slow --samples 0 --at temp=-40 --at vdd=1.08
	$(SIGNOFF) sim $(CONFIG) powerup --corner fast --samples 0 --at temp=125 --at vdd=1.08
	$(SIGNOFF) sim $(CONFIG) trip --corner fast --samples 0 --at vdd=1.08

clean:
	rm -rf build
