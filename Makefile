# ---------------------------------------------------------------------------
# Makefile    decflash build and checks
# ---------------------------------------------------------------------------

.DEFAULT_GOAL := typical

include rtl/rules.mk
include benches/review.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical check check-tcl check-signoff

# ---------------------------------------------------------------------------
# Typical ramp
# ---------------------------------------------------------------------------

# Both mismatch samples of the typical rows, with the table that signoff
# leaves behind.
typical: cosim
	signoff sim signoff/decflash.toml ramp --corner tt
	cat build/signoff/decflash.sim.ramp/spec/table.md

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check-tcl:
	tclsh tests/all.tcl

# Every configuration is run whole; the d_cosim library must exist first.
check-signoff: cosim
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: check-tcl check-rtl check-cosim check-signoff
