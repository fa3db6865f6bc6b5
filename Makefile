# =============================================================================
# Makefile
# Build, tests and benches of the VCO macro
# =============================================================================

PYTHON ?= python3
CONFIG := signoff/baftank.toml
CORNER ?= tt

include Makefile.coil
include Makefile.layout
include Makefile.logic

.PHONY: deps build test startup sim signoff reltol step-check crossings mode-changes datasheet

# =============================================================================
# Build and tests
# =============================================================================

# Python packages the generators, tests and layout script import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt 2>/dev/null \
	    || $(PYTHON) -m pip install --quiet --disable-pip-version-check --break-system-packages -r requirements.txt

# The coil netlist and the sizing tables are regenerated and must equal the
# committed ones. The core's GDS is drawn into build/layout.
build: deps layout extract logic
	mkdir -p build
	$(PYTHON) -m baftank.coil tests/cases/coil_octagon.toml -o build/coil.sp
	cmp build/coil.sp circuits/coil.sp
	$(MAKE) -B -f sizing/Makefile.sizing tables
	git diff --exit-code --stat sizing/tables

test: deps
	$(PYTHON) -m pytest -q

# =============================================================================
# Benches
# =============================================================================

startup: deps layout extract
	signoff sim $(CONFIG) startup --corner $(CORNER)

sim: deps layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# =============================================================================
# Records outside CI
# =============================================================================

# Wake-up with reltol tightened tenfold, to show that it does not rest on
# solver error.
reltol: deps layout extract
	mkdir -p build
	sed 's/reltol=1e-4/reltol=1e-5/' $(CONFIG) > build/reltol.toml
	signoff sim build/reltol.toml startup --corner $(CORNER) --out build/signoff/reltol

# Steady frequency at codes 0 and 63 with the common step against half of
# it, the check behind the step that every frequency figure uses
step-check: deps layout extract
	mkdir -p build
	cp $(CONFIG) build/step_check.toml
	printf '%s\n' '' '[[bench]]' 'name    = "step_check"' 'command = "python3 -m baftank.step_check"' \
	    'cell    = ["pair", "tail", "bank", "cmlbuf", "divider"]' >> build/step_check.toml
	signoff sim build/step_check.toml step_check --corner $(CORNER) --out build/signoff/step_check

# Whole-macro mode changes read through the band-select logic's count window,
# one case at one corner, e.g. make mode-changes CASE=step_32_16 CORNER=ss_hot.
# Cases: step_32_16, step_18_17, release, reentry. SPAN (ns after the change)
# shortens a trial run; HOLD sets the re-entry's power-down time in ns, and
# KEEP_GOING=1 runs the re-entry even when its hold check fails (the bench
# still fails). A full case takes 30 CPU-minutes or more, so the bench may run
# for 240 minutes.
CASE ?= step_32_16
MODE_RUN := mode_changes_$(CASE)_$(CORNER)$(if $(SPAN),_$(SPAN)ns)
MODE_ARGS := $(CASE)$(if $(SPAN), --span $(SPAN))$(if $(HOLD), --hold $(HOLD))$(if $(KEEP_GOING), --keep-going)

mode-changes: deps layout extract
	mkdir -p build
	cp $(CONFIG) build/$(MODE_RUN).toml
	printf '%s\n' '' '[[bench]]' 'name    = "mode_changes"' 'command = "python3 -m baftank.mode_changes $(MODE_ARGS)"' \
	    'cell    = ["pair", "tail", "bank", "cmlbuf", "divider"]' 'minutes = 240' >> build/$(MODE_RUN).toml
	signoff sim build/$(MODE_RUN).toml mode_changes --corner $(CORNER) --out build/signoff/$(MODE_RUN)

# Shortest block benches at the crossings of the specification's ranges: slow
# and cold, fast and hot at low supply, and passives against transistors. The
# two passive corners are added to a copy of the configuration in build/.
CROSS_BENCHES := pair_block tail_block tail_release bank_block bank_recovery cmlbuf_block divider_block bias_loop

crossings: layout
	mkdir -p build
	cp $(CONFIG) build/crossings.toml
	printf '%s\n' '' '[[corner]]' 'name = "ss_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = 85' \
	    'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' '' '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' \
	    'vdd = 1.32' 'temp = -20' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' >> build/crossings.toml
	signoff sim build/crossings.toml $(CROSS_BENCHES) --corner ss_cold,ss_bcs,ff_wcs \
	    --out build/signoff/crossings | tee build/crossings.log
	signoff sim build/crossings.toml $(CROSS_BENCHES) --corner ff_hot --at vdd=1.08 \
	    --out build/signoff/crossings_low | tee build/crossings_low.log

# =============================================================================
# Datasheet
# =============================================================================

# Plots and results table of doc/datasheet.rst, from a finished sign-off run.
# Every caption names the run, e.g. RUN_NAME='sign-off run of commit abc1234'.
RUN ?= build/signoff/baftank

datasheet: deps core-plot
	@test -n "$(RUN_NAME)" || { echo "error: set RUN_NAME, e.g. RUN_NAME='sign-off run of commit abc1234'" >&2; exit 1; }
	$(PYTHON) -m baftank.datasheet $(RUN) --name '$(RUN_NAME)' --out doc
