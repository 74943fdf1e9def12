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
