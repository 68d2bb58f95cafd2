CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := $(BUILD)/crossings

# CORNERS
# ss_cold is both a locked corner and the slow, cold, low-supply crossing.
CROSSING_CORNERS := ss_cold ff_hot_low ff_hot_high ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
SKEWED_CORNERS := sf_cold sf_hot fs_cold fs_hot
LOCKED_CORNERS := tt ss_cold ss_hot ff_cold

# RUNS
# A run is BENCH.CORNER, or BENCH.CORNER.VALUE for a bench swept over one parameter, as
# startup is over its supply ramps. The clock generator and driver benches have no
# configuration of their own, so they also run at the locked corners here.
ANALOG_BENCHES := ota_loop opamp_loop noise
SWITCHING_BENCHES := clockgen drivers supply_order
WAKE_BENCHES := wake powerup
SWEEP_startup := tramp
STARTUP_RAMPS := 1u 1m

CROSSING_RUNS := \
  $(foreach corner,$(CROSSING_CORNERS),$(foreach ramp,$(STARTUP_RAMPS),startup.$(corner).$(ramp))) \
  $(foreach bench,$(ANALOG_BENCHES) $(WAKE_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench).$(corner))) \
  $(foreach bench,$(SWITCHING_BENCHES),$(foreach corner,$(LOCKED_CORNERS) $(filter-out ss_cold,$(CROSSING_CORNERS)) $(SKEWED_CORNERS),$(bench).$(corner)))
CROSSING_LOGS := $(patsubst %,$(CROSSINGS)/runs/%/console.txt,$(CROSSING_RUNS))
CROSSING_INPUTS := $(NETLISTS) $(wildcard benches/*.sp spice/*.sp) tcl/measure.tcl \
  $(CROSSINGS_CONFIG) $(CONFIG) signoff/ashfir.limits.toml

.PHONY: crossings

# The runs go through a second make that is held to CROSSING_JOBS at a time, whatever -j this
# one has.
CROSSING_JOBS ?= 2

crossings: all
	$(MAKE) -j $(CROSSING_JOBS) $(CROSSINGS)/results.txt

# A run that fails still writes its console, so that the table records the failure.
$(CROSSINGS)/runs/%/console.txt: $(CROSSING_INPUTS)
	@mkdir -p $(dir $@)
	@words="$(subst ., ,$*)"; set -- $$words; \
	sweep="$(SWEEP_$(firstword $(subst ., ,$*)))"; \
	at=""; if [ -n "$$3" ]; then at="--at $$sweep=$$3"; fi; \
	echo "signoff sim $(CROSSINGS_CONFIG) $$1 --corner $$2 $$at"; \
	signoff sim $(CROSSINGS_CONFIG) $$1 -j 1 --corner $$2 $$at --out $(dir $@)signoff >$@.part 2>&1; \
	echo "exit code $$?" >>$@.part; mv $@.part $@

# RESULTS
# The consoles are collected as signoff printed them, each under its run's name.
$(CROSSINGS)/results.txt: $(CROSSING_LOGS) benches/crossings.mk
	@for log in $(CROSSING_LOGS); do \
	  echo "== $$(basename $$(dirname $$log))"; grep -v '^Not a sign-off' $$log; echo; \
	done >$@.part
	@mv $@.part $@
	@grep -c '^row .*, missed\|gave no value\|exit code [1-9]' $@ || true
