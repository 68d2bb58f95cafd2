POWERUP_SLOW := $(BUILD)/powerup_slow
POWERUP_SLOW_LOGS := $(patsubst %,$(POWERUP_SLOW)/%/console.txt,$(LOCKED_CORNERS))

.PHONY: powerup-slow

# Each run takes over an hour of CPU, so this bench stays out of CI; its rows are in
# benches/powerup_slow.toml. The runs go through a second make that is held to
# POWERUP_SLOW_JOBS at a time, whatever -j this one has.
POWERUP_SLOW_CONFIG := benches/powerup_slow.toml
POWERUP_SLOW_JOBS ?= 2

powerup-slow: all
	$(MAKE) -j $(POWERUP_SLOW_JOBS) $(POWERUP_SLOW)/results.txt

# A run that fails still writes its console, so that the results record the failure.
$(POWERUP_SLOW)/%/console.txt: $(NETLISTS) $(BUILD)/tables/powerup_slow_stimulus.sp benches/powerup_slow.sp \
  benches/powerup_body.sp $(wildcard spice/*.sp) tcl/measure.tcl $(CONFIG) $(POWERUP_SLOW_CONFIG)
	@mkdir -p $(dir $@)
	@echo "signoff sim $(POWERUP_SLOW_CONFIG) powerup_slow --corner $*"
	@signoff sim $(POWERUP_SLOW_CONFIG) powerup_slow -j 1 --corner $* --out $(dir $@)signoff >$@.part 2>&1; \
	echo "exit code $$?" >>$@.part; mv $@.part $@

$(POWERUP_SLOW)/results.txt: $(POWERUP_SLOW_LOGS)
	@for log in $(POWERUP_SLOW_LOGS); do \
	  echo "== $$(basename $$(dirname $$log))"; grep -v '^Not a sign-off' $$log; \
	  grep -h 'Total analysis time\|Transient iterations\|Transient timepoints' $$(dirname $$log)/signoff/spec/powerup_slow/*/run.log; echo; \
	done >$@.part
	@mv $@.part $@
	@cat $@
