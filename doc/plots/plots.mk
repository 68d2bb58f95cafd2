# DATASHEET PLOTS
# make plots draws doc/pulse_corners.png, doc/quiet_pulses.png, doc/wake.png, doc/loop_gain.png,
# doc/plateau_seeds.png and doc/model_agreement.png from the folder RUN of a signoff run, and doc/spectrum.png from the
# model's record that make spectrum writes.
RUN ?= $(BUILD)/signoff/ashfir
PLOT_CORNERS ?= tt ss_cold ss_hot ff_cold
PLOT_DATA := $(BUILD)/plots/$(notdir $(patsubst %/,%,$(RUN)))
PLOT_TCL := doc/plots/data.tcl benches/model.tcl tcl/logic.tcl tcl/measure.tcl tcl/raw.tcl tcl/table.tcl
PLOTS := doc/pulse_corners.png doc/quiet_pulses.png doc/wake.png doc/loop_gain.png doc/plateau_seeds.png doc/model_agreement.png doc/spectrum.png

PULSE_DATA := $(patsubst %,$(PLOT_DATA)/pulse_%.txt,$(PLOT_CORNERS))
QUIET_DATA := $(patsubst %,$(PLOT_DATA)/quiet_%.txt,$(PLOT_CORNERS))
WAKE_DATA := $(patsubst %,$(PLOT_DATA)/wake_%.txt,$(PLOT_CORNERS))
LOOP_DATA := $(foreach bench,ota_loop opamp_loop,$(patsubst %,$(PLOT_DATA)/$(bench)_%.txt,$(PLOT_CORNERS)))

.PHONY: plots FORCE

plots: $(PLOTS)

# INPUTS FROM THE RUN
# The run's files match a pattern rule, so make would take them for intermediates and delete them.
.PRECIOUS: $(RUN)/spec/% $(BUILD)/records/%

$(RUN)/spec/%:
	@echo "plots: $@ is missing, and RUN=$(RUN) must hold a finished signoff run" >&2
	@exit 1

$(PLOT_DATA)/pulse_%.txt: $(RUN)/spec/path/%/path.raw $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl pulse $< $@

$(PLOT_DATA)/quiet_%.txt: $(RUN)/spec/quiet/%/quiet.raw $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl quiet $< $@

$(PLOT_DATA)/wake_%.txt: $(RUN)/spec/wake/%/wake.raw $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl wake $< $@

$(PLOT_DATA)/ota_loop_%.txt: $(RUN)/spec/ota_loop/%/ota_loop_state3.txt $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl loop $< $@

$(PLOT_DATA)/opamp_loop_%.txt: $(RUN)/spec/opamp_loop/%/opamp_loop_state0.txt $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl loop $< $@

$(PLOT_DATA)/plateau_seeds.txt: $(RUN)/spec/values.csv signoff/ashfir.limits.toml \
		$(wildcard $(RUN)/spec/levels/tt_sample_*/*.log) $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl seeds $(RUN) signoff/ashfir.limits.toml plateau_mismatch $@ $(PLOT_DATA)/plateau_seeds.gp

$(PLOT_DATA)/model_agreement.txt: $(RUN)/spec/model/tt/model_against_path.txt $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl model $< $@

# the model's record, from make spectrum
$(BUILD)/records/spectrum_data.txt:
	@echo "plots: $@ is missing, run make spectrum first" >&2
	@exit 1

$(BUILD)/plots/spectrum.txt: $(BUILD)/records/spectrum_data.txt $(PLOT_TCL)
	@mkdir -p $(dir $@)
	tclsh doc/plots/data.tcl spectrum $< $@

# DRAWING
# The PNGs are drawn again on every make plots, because RUN may name an older run than the one
# drawn last. Each is drawn in build/plots and then moved, so a failed plot leaves doc/ alone.
# $(1) script, $(2) run folder or record that the plot names, $(3) folder of its data.
# The commit is that of the checkout that holds the run, so a run in a clean clone is named by its
# own. The plots themselves are left out of the comparison, because each one drawn changes doc/.
define draw_plot
	label="$$(tclsh doc/plots/data.tcl label $(2) "$$(git -C $(dir $(2)) rev-parse --short HEAD)$$(git -C $(dir $(2)) diff --quiet HEAD -- ':!doc/*.png' || echo ' with uncommitted changes')")" && \
	gnuplot -e "data='$(3)'; corners='$(PLOT_CORNERS)'; run_label='$$label'; output='$(BUILD)/plots/$(notdir $@)'" $(1)
	mv $(BUILD)/plots/$(notdir $@) $@
endef

doc/pulse_corners.png: doc/plots/pulse_corners.gp doc/plots/style.gp $(PULSE_DATA) FORCE
	$(call draw_plot,$<,$(RUN),$(PLOT_DATA))

doc/quiet_pulses.png: doc/plots/quiet_pulses.gp doc/plots/style.gp $(QUIET_DATA) FORCE
	$(call draw_plot,$<,$(RUN),$(PLOT_DATA))

doc/wake.png: doc/plots/wake.gp doc/plots/style.gp $(WAKE_DATA) FORCE
	$(call draw_plot,$<,$(RUN),$(PLOT_DATA))

doc/loop_gain.png: doc/plots/loop_gain.gp doc/plots/style.gp $(LOOP_DATA) FORCE
	$(call draw_plot,$<,$(RUN),$(PLOT_DATA))

doc/plateau_seeds.png: doc/plots/plateau_seeds.gp doc/plots/style.gp $(PLOT_DATA)/plateau_seeds.txt FORCE
	$(call draw_plot,$<,$(RUN),$(PLOT_DATA))

doc/model_agreement.png: doc/plots/model_agreement.gp doc/plots/style.gp $(PLOT_DATA)/model_agreement.txt FORCE
	$(call draw_plot,$<,$(RUN),$(PLOT_DATA))

doc/spectrum.png: doc/plots/spectrum.gp doc/plots/style.gp $(BUILD)/plots/spectrum.txt FORCE
	$(call draw_plot,$<,$(BUILD)/records/spectrum.txt,$(BUILD)/plots)
