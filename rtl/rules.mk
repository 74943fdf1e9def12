# ---------------------------------------------------------------------------
# rules.mk    calibration logic checks and d_cosim library
# ---------------------------------------------------------------------------

# Paths are relative to the repository root, where make runs.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

# RTL_SOURCES is synthesised. RTL_SIM_MODELS stands in for the kit cells
# that the RTL instantiates, in simulation only; its first file selects the
# kit's functional views. Scripts read both lists from their one line here.
RTL_SOURCES    := rtl/decflash_cal.sv
RTL_SIM_MODELS := rtl/kit_cells_sim.sv $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
RTL_VERILATOR_CONFIG := rtl/kit_cells.vlt
RTL_COSIM_TOP  := rtl/decflash_cal_cosim.sv
RTL_BENCH      := tests/rtl/decflash_cal_tb.sv
RTL_KNOWN      := tests/rtl/known_misses.txt
RTL_JUDGE      := tests/rtl/check_log.tcl
RTL_BUILD      := build/rtl
RTL_LOG        := $(RTL_BUILD)/decflash_cal_tb.log
RTL_TRACE_BENCH := tests/rtl/decflash_cal_trace_tb.sv
RTL_TRACE      := $(RTL_BUILD)/cal_trace.txt

COSIM_BUILD    := build/cosim
COSIM_WORK     := $(COSIM_BUILD)/vlnggen
COSIM_LIB      := $(COSIM_BUILD)/decflash_cal_cosim.so
COSIM_DECK     := tests/rtl/cosim_smoke.sp
COSIM_LOG      := $(COSIM_BUILD)/cosim_smoke.log

.PHONY: check-rtl lint-rtl check-rtl-judge cosim check-cosim rtl-trace

# ---------------------------------------------------------------------------
# Lint and testbench
# ---------------------------------------------------------------------------

lint-rtl:
	verilator --lint-only -Wall --top-module decflash_cal_cosim \
	    $(RTL_VERILATOR_CONFIG) $(RTL_COSIM_TOP) $(RTL_SOURCES) $(RTL_SIM_MODELS)

check-rtl-judge:
	tclsh tests/rtl/check_log.test

check-rtl: lint-rtl check-rtl-judge
	mkdir -p $(RTL_BUILD)
	rm -f $(RTL_LOG)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_BUILD)/decflash_cal_tb.vvp \
	    $(RTL_SOURCES) $(RTL_SIM_MODELS) $(RTL_BENCH) > $(RTL_BUILD)/iverilog.log 2>&1 || \
	    { tail -n 20 $(RTL_BUILD)/iverilog.log; exit 1; }
	timeout 300 vvp -n $(RTL_BUILD)/decflash_cal_tb.vvp > $(RTL_LOG) 2>&1; \
	    status=$$?; grep -E '^(MISS|NOTE)' $(RTL_LOG); tail -n 1 $(RTL_LOG); \
	    test $$status -eq 0 || { echo "vvp exited with $$status"; exit 1; }
	tclsh $(RTL_JUDGE) $(RTL_LOG) $(RTL_KNOWN)

# ---------------------------------------------------------------------------
# Code trace for the Tcl schedule
# ---------------------------------------------------------------------------

# tests/offset.test holds the offset bench's copy of the schedule to this
# trace, so the Tcl tests need it first.
rtl-trace: $(RTL_TRACE)

check-tcl: $(RTL_TRACE)

$(RTL_TRACE): $(RTL_SOURCES) $(RTL_TRACE_BENCH) rtl/rules.mk
	mkdir -p $(RTL_BUILD)
	rm -f $@
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_BUILD)/decflash_cal_trace_tb.vvp \
	    $(RTL_SOURCES) $(RTL_SIM_MODELS) $(RTL_TRACE_BENCH) \
	    > $(RTL_BUILD)/trace_iverilog.log 2>&1 || \
	    { tail -n 20 $(RTL_BUILD)/trace_iverilog.log; exit 1; }
	timeout 60 vvp -n $(RTL_BUILD)/decflash_cal_trace_tb.vvp > $@.part
	mv $@.part $@

# ---------------------------------------------------------------------------
# d_cosim library
# ---------------------------------------------------------------------------

# vlnggen names its output after the first argument ending in .v, here the
# kit's primitives, so the library is renamed. Its shim maps
# nodes in header order, so the generated port lists are checked before
# the library is kept.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL_SOURCES) $(RTL_SIM_MODELS) $(RTL_COSIM_TOP) rtl/rules.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module decflash_cal_cosim \
	    --build-jobs 2 $(abspath $(RTL_VERILATOR_CONFIG) $(RTL_COSIM_TOP) \
	    $(RTL_SOURCES) $(RTL_SIM_MODELS)) > vlnggen.log 2>&1
	test -f $(COSIM_WORK)/primitives.so || \
	    { tail -n 20 $(COSIM_WORK)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(COSIM_WORK)/primitives_obj_dir/inputs.h | tr '\n' ' ')" \
	    = "in_vec,10,0 " || { echo "unexpected d_cosim input ports"; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(COSIM_WORK)/primitives_obj_dir/outputs.h | tr '\n' ' ')" \
	    = "out_high,15,0 out_low,30,0 " || { echo "unexpected d_cosim output ports"; exit 1; }
	test -z "$$(grep VL_DATA $(COSIM_WORK)/primitives_obj_dir/inouts.h)" || \
	    { echo "unexpected d_cosim inout ports"; exit 1; }
	mv $(COSIM_WORK)/primitives.so $@

# ---------------------------------------------------------------------------
# d_cosim smoke test
# ---------------------------------------------------------------------------

# Edges 45 and 57 after reset release fall at 930 and 1170 ns in the deck,
# and d_cosim adds its default 1 ns output delay.
check-cosim: $(COSIM_LIB)
	rm -f $(COSIM_LOG)
	timeout 120 ngspice -b $(COSIM_DECK) > $(COSIM_LOG) 2>&1 || \
	    { tail -n 20 $(COSIM_LOG); echo "ngspice failed"; exit 1; }
	grep '^cosim ' $(COSIM_LOG) || true
	! grep -i -E 'error|cannot|mismatched|failed' $(COSIM_LOG)
	grep -q -x 'cosim codes_ch8_to_ch0 31 0 31 0 31 0 31 0 11' $(COSIM_LOG)
	grep -q -x 'cosim code_ch0 11' $(COSIM_LOG)
	grep -q -x 'cosim cal_search_after 1 0' $(COSIM_LOG)
	grep -q -x 'cosim done_settling 0' $(COSIM_LOG)
	awk '$$1 == "cosim" && $$2 == "cal_fall_ns" { found = 1; ok = ($$3 > 930.5 && $$3 < 932) } \
	    END { exit !(found && ok) }' $(COSIM_LOG)
	awk '$$1 == "cosim" && $$2 == "done_ns" { found = 1; ok = ($$3 > 1170.5 && $$3 < 1172) } \
	    END { exit !(found && ok) }' $(COSIM_LOG)
	@echo "check-cosim: pass"

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
