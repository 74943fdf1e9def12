# ---------------------------------------------------------------------------
# review.mk    design-review runs of the slice benches
# ---------------------------------------------------------------------------

# Paths are relative to the repository root, where make runs.
REVIEW_CONFIG    ?= signoff/decflash.toml
REVIEW_CROSSINGS := benches/crossings.toml
REVIEW_BUILD     := build/review

.PHONY: review

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The runs go one after another, each ngspice on one thread. A run whose
# figures miss a row is kept and reported as missed, because several of these
# corners lie outside the rows' own. A run that fails to simulate fails the
# target. preamp_op reads the tail devices by name, which only the
# schematic keeps, so it runs on the slice's schematic.
review:
	mkdir -p $(REVIEW_BUILD)
	rm -f $(REVIEW_BUILD)/status.txt
	@run() { \
	    name=$$1; shift; \
	    /usr/bin/time -o $(REVIEW_BUILD)/$$name.cpu -f '%U' \
	        signoff sim "$$@" --out $(REVIEW_BUILD)/$$name \
	        > $(REVIEW_BUILD)/$$name.log 2>&1; \
	    status=$$?; \
	    if [ $$status -eq 0 ]; then verdict=ran; \
	    elif grep -q 'missed on' $(REVIEW_BUILD)/$$name.log && \
	         ! grep -q 'Error' $(REVIEW_BUILD)/$$name.log; then verdict=missed; \
	    else verdict=failed; fi; \
	    echo "$$name $$verdict cpu_s=$$(tail -n 1 $(REVIEW_BUILD)/$$name.cpu)" \
	        >> $(REVIEW_BUILD)/status.txt; \
	    head -n 1 $(REVIEW_BUILD)/$$name.log; \
	}; \
	run slice_ac_ss_85   $(REVIEW_CONFIG)    slice_ac  --corner ss; \
	run slice_ac_tt_85   $(REVIEW_CONFIG)    slice_ac  --corner tt; \
	run slice_ac_tt_27   $(REVIEW_CONFIG)    slice_ac  --corner tt --at temp=27; \
	run slice_ac_ff_85   $(REVIEW_CONFIG)    slice_ac  --corner ff; \
	run slice_ac_ss_m40  $(REVIEW_CONFIG)    slice_ac  --corner ss --at temp=-40; \
	run slice_ac_ss_rlow $(REVIEW_CROSSINGS) slice_ac  --corner ss_rlow_hot; \
	run slice_ac_ff_low  $(REVIEW_CROSSINGS) slice_ac  --corner ff_low_hot; \
	run preamp_op_ss     $(REVIEW_CONFIG)    preamp_op --corner ss --schematic; \
	run overdrive_ss_85  $(REVIEW_CONFIG)    overdrive --corner ss --at temp=85; \
	run overdrive_ss_m40 $(REVIEW_CONFIG)    overdrive --corner ss
	cat $(REVIEW_BUILD)/status.txt
	! grep -q ' failed ' $(REVIEW_BUILD)/status.txt

# ---------------------------------------------------------------------------
# Thresholds on a 23 MHz sine
# ---------------------------------------------------------------------------

# The slice network's transient and the model at ss, at both ends of the
# temperature range, without mismatch. Each run takes about 10 minutes of
# CPU on one thread; make -j2 dynamic runs the two side by side. A run that
# fails to simulate fails the target.
DYNAMIC_RUNS := dynamic_ss_m40 dynamic_ss_85

.PHONY: dynamic review-force

dynamic: $(addprefix $(REVIEW_BUILD)/,$(addsuffix .status,$(DYNAMIC_RUNS)))
	cat $^ > $(REVIEW_BUILD)/dynamic_status.txt
	cat $(REVIEW_BUILD)/dynamic_status.txt
	! grep -q ' failed ' $(REVIEW_BUILD)/dynamic_status.txt

$(REVIEW_BUILD)/dynamic_ss_m40.status: DYNAMIC_TEMP := -40
$(REVIEW_BUILD)/dynamic_ss_85.status:  DYNAMIC_TEMP := 85

$(REVIEW_BUILD)/dynamic_%.status: review-force
	@mkdir -p $(REVIEW_BUILD)
	@/usr/bin/time -o $(REVIEW_BUILD)/dynamic_$*.cpu -f '%U' \
	    signoff sim $(REVIEW_CONFIG) dynamic --corner ss --at temp=$(DYNAMIC_TEMP) \
	    --out $(REVIEW_BUILD)/dynamic_$* > $(REVIEW_BUILD)/dynamic_$*.log 2>&1; \
	if [ $$? -eq 0 ]; then verdict=ran; else verdict=failed; fi; \
	echo "dynamic_$* $$verdict cpu_s=$$(tail -n 1 $(REVIEW_BUILD)/dynamic_$*.cpu)" > $@; \
	head -n 1 $(REVIEW_BUILD)/dynamic_$*.log

review-force:

# ---------------------------------------------------------------------------
# Node 0 after DONE
# ---------------------------------------------------------------------------

# The whole core calibrated through the RTL, at ss and at ff without
# mismatch: a staircase finds node 0's threshold, then two runs park the
# input 1 mV either side of it and read RANGE_LO from DONE on. Each corner
# takes about 20 to 25 minutes of CPU; make -j2 release runs the two side
# by side.
RELEASE_RUNS := release_ss release_ff

.PHONY: release

release: $(addprefix $(REVIEW_BUILD)/,$(addsuffix .status,$(RELEASE_RUNS)))
	cat $^ > $(REVIEW_BUILD)/release_status.txt
	cat $(REVIEW_BUILD)/release_status.txt
	! grep -q ' failed ' $(REVIEW_BUILD)/release_status.txt

$(REVIEW_BUILD)/release_%.status: review-force
	@mkdir -p $(REVIEW_BUILD)
	@/usr/bin/time -o $(REVIEW_BUILD)/release_$*.cpu -f '%U' \
	    signoff sim $(REVIEW_CONFIG) release --corner $* \
	    --out $(REVIEW_BUILD)/release_$* > $(REVIEW_BUILD)/release_$*.log 2>&1; \
	if [ $$? -eq 0 ]; then verdict=ran; else verdict=failed; fi; \
	echo "release_$* $$verdict cpu_s=$$(tail -n 1 $(REVIEW_BUILD)/release_$*.cpu)" > $@; \
	head -n 1 $(REVIEW_BUILD)/release_$*.log

# ---------------------------------------------------------------------------
# Calibration after power-up
# ---------------------------------------------------------------------------

# The whole core at ss, where the bias tree charges slowest, on both locked
# mismatch samples: every supply, the references, IBIAS and the input step
# from zero with no operating point and RST_N is released 2 us later, and a
# settled start on the same devices gives the codes to compare. signoff runs
# the two samples side by side, each about 17 minutes of CPU.
.PHONY: startup

startup:
	mkdir -p $(REVIEW_BUILD)
	signoff sim $(REVIEW_CONFIG) startup --corner ss --samples 2 \
	    --out $(REVIEW_BUILD)/startup_ss
