# ---------------------------------------------------------------------------
# Makefile    decflash build and checks
# ---------------------------------------------------------------------------

.DEFAULT_GOAL := check

include rtl/rules.mk

.PHONY: check check-tcl

check-tcl:
	tclsh tests/all.tcl

check: check-tcl check-rtl check-cosim
	signoff lock
