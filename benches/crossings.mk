# ---------------------------------------------------------------------------
# crossings.mk    converter benches at corner crossings
# ---------------------------------------------------------------------------

CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_BUILD   := build/crossings
CROSSINGS_CORNERS := ss_cold ff_low_hot ss_rlow_cold ss_rlow_hot ff_rhigh_cold ff_rhigh_hot
CROSSINGS_BENCHES := slice_ac trim offset ramp
CROSSINGS_RUNS    := $(foreach corner,$(CROSSINGS_CORNERS),\
                     $(foreach bench,$(CROSSINGS_BENCHES),$(corner).$(bench)))

.PHONY: crossings crossings-force

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# One run for each corner and bench, without mismatch, each ngspice on one
# thread, with the slice extracted; run as make -j6 crossings. A run whose
# figures miss a row is kept and reported as missed. A run that fails to
# simulate fails the target.
crossings: $(addprefix $(CROSSINGS_BUILD)/,$(addsuffix .status,$(CROSSINGS_RUNS)))
	cat $^ > $(CROSSINGS_BUILD)/status.txt
	cat $(CROSSINGS_BUILD)/status.txt
	! grep -q ' failed ' $(CROSSINGS_BUILD)/status.txt

$(CROSSINGS_BUILD)/%.status: crossings-force | cosim layout
	@mkdir -p $(CROSSINGS_BUILD)
	@corner=$(word 1,$(subst ., ,$*)); bench=$(word 2,$(subst ., ,$*)); \
	/usr/bin/time -o $(CROSSINGS_BUILD)/$*.cpu -f '%U' \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 \
	    --out $(CROSSINGS_BUILD)/$* > $(CROSSINGS_BUILD)/$*.log 2>&1; \
	status=$$?; \
	if [ $$status -eq 0 ]; then verdict=ran; \
	elif grep -q 'missed on' $(CROSSINGS_BUILD)/$*.log && \
	     ! grep -q 'Error' $(CROSSINGS_BUILD)/$*.log; then verdict=missed; \
	else verdict=failed; fi; \
	echo "$* $$verdict cpu_s=$$(tail -n 1 $(CROSSINGS_BUILD)/$*.cpu)" > $@

crossings-force:
