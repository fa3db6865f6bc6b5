# =============================================================================
# Makefile
# Build, tests and benches of the VCO macro
# =============================================================================

PYTHON ?= python3
CONFIG := signoff/baftank.toml
CORNER ?= tt

include Makefile.coil

.PHONY: build test startup sim signoff

# =============================================================================
# Build and tests
# =============================================================================

# The coil netlist and the sizing tables are regenerated and must equal the
# committed ones.
build:
	mkdir -p build
	$(PYTHON) -m baftank.coil tests/cases/coil_octagon.toml -o build/coil.sp
	cmp build/coil.sp circuits/coil.sp
	$(MAKE) -B -f sizing/Makefile.sizing tables
	git diff --exit-code --stat sizing/tables

test:
	$(PYTHON) -m pytest -q

# =============================================================================
# Benches
# =============================================================================

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# =============================================================================
# Records outside CI
# =============================================================================

# Wake-up with reltol tightened tenfold, to show that it does not rest on
# solver error.
reltol:
	mkdir -p build
	sed 's/reltol=1e-4/reltol=1e-5/' $(CONFIG) > build/reltol.toml
	signoff sim build/reltol.toml startup --corner $(CORNER) --out build/signoff/reltol
