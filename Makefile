# ---------------------------------------------------------------------------
# Makefile    decflash build and checks
# ---------------------------------------------------------------------------

.DEFAULT_GOAL := typical

include rtl/rules.mk
include benches/review.mk
include benches/crossings.mk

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
check-signoff: cosim layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: check-tcl check-rtl check-cosim check-signoff

# ---------------------------------------------------------------------------
# Slice layout
# ---------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-gds layout-png

layout-gds:
	mkdir -p build/layout
	rm -f build/layout/decflash_slice.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl < /dev/null
	test -s build/layout/decflash_slice.gds

# Magic writes every finger and dummy as its own instance, which doubled the
# ramp's run time, so the converter's benches read the extraction with its
# parallel fingers merged and its dummies left out.
layout: layout-gds
	signoff extract signoff/slice.toml decflash_slice
	tclsh layout/merge_extracted.tcl build/extracted/decflash_slice.spice \
	    build/layout/decflash_slice_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/decflash_slice.gds doc/slice_layout.png
