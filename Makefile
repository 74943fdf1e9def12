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
# signoff starts its runs in the order of the rows, so the six ramps start
# first. With one job a core they held the offset runs to two cores for
# their whole length, and a clean-clone CI run was on course for about
# 100 minutes when it was stopped; half as many jobs again as cores lets
# six offset runs go beside the ramps (design notes, 1.28).
SIGNOFF_JOBS := $(shell echo $$(( $$(nproc) * 3 / 2 )))

check-signoff: cosim layout
	for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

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
# parallel fingers merged and its dummies left out. The link's dummy latches
# take the drawn tap latches' wiring from the same netlist.
layout: layout-gds
	signoff extract signoff/slice.toml decflash_slice
	tclsh layout/merge_extracted.tcl build/extracted/decflash_slice.spice \
	    build/layout/decflash_slice_merged.spice build/layout/decflash_link_latches.spice

layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/decflash_slice.gds doc/slice_layout.png

# ---------------------------------------------------------------------------
# Datasheet plots and tables
# ---------------------------------------------------------------------------

# The ramp and spectrum plots read the run folders of a whole
# `signoff run signoff/decflash.toml`; the trim curve runs its own searches.
SIGNOFF_RUN  := build/signoff/decflash/spec
DATASHEET_RUN ?= the sign-off run

.PHONY: plots ci-time datasheet-rows

plots:
	tclsh doc/plots/ramp_plot.tcl $(SIGNOFF_RUN)/ramp/tt_sample_1 1.8 \
	    "Transistor ramp at tt, sample 1" doc/ramp.png
	tclsh doc/plots/spectrum_plot.tcl \
	    "$(SIGNOFF_RUN)/model/ss_temp_-40_sample_1/model_record.txt" \
	    "Model at ss, -40 C, sample 1" doc/spectrum.png
	tclsh doc/plots/trim_curve.tcl doc/trim_curve.png

# CI_SECONDS is the wall time of the whole .ci/run.
ci-time:
	test -n "$(CI_SECONDS)"
	tclsh doc/ci_time.tcl build/signoff/decflash $(CI_SECONDS) "$(DATASHEET_RUN)" doc/ci_time.rst

datasheet-rows:
	tclsh doc/datasheet_rows.tcl build/signoff/decflash/spec/table.md "$(DATASHEET_RUN)" \
	    doc/datasheet.rst
