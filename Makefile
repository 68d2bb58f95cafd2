CELLS := bias clockgen levelshift unitdrive vdddsense array ota opamp
BUILD := build
CONFIG := signoff/ashfir.toml

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
TABLES := $(BUILD)/tables/path_stimulus.sp $(BUILD)/tables/levels_stimulus.sp $(BUILD)/tables/levels_race_stimulus.sp \
	$(BUILD)/tables/settling_stimulus.sp $(BUILD)/tables/quiet_stimulus.sp $(BUILD)/tables/wake_stimulus.sp \
	$(BUILD)/tables/groups_stimulus.sp $(BUILD)/tables/powerup_stimulus.sp $(BUILD)/tables/powerup_slow_stimulus.sp
COSIM := $(BUILD)/cosim/path_stimulus.sp $(BUILD)/cosim/sequencer.vvp

.PHONY: all netlists tables cosim-build path test race cosim model-args clean

all: netlists tables cosim-build

netlists: $(NETLISTS)

tables: $(TABLES)

cosim-build: $(COSIM)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.sh
	@mkdir -p $(dir $@)
	scripts/netlist.sh $< $@

$(BUILD)/tables/%_stimulus.sp: tcl/table.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/table.tcl $* $@ $(BUILD)/tables/$*_table.txt

# reset edges 50 ns behind the selects, for the reset race run
$(BUILD)/tables/levels_race_stimulus.sp: tcl/table.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/table.tcl levels $@ $(BUILD)/tables/levels_race_table.txt -reset_delay 50e-9

# wake from power-down: pd falls at 2 us, and 20 idle steps open the first reset 12.8 us
# later, so a wake time above 10 us is read as such; no starting guesses at all; pd rises
# again in step 69
$(BUILD)/tables/wake_stimulus.sp: tcl/table.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/table.tcl wake $@ $(BUILD)/tables/wake_table.txt -idle 20 -nodesets no -halt 70

# power-up with pd low: the supplies ramp from 0 V with clk running, and the idle steps open
# the first reset at least 12.5 us after the ramp ends (1 us ramp 19 steps, 1 ms ramp 1297)
$(BUILD)/tables/powerup_stimulus.sp: tcl/table.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/table.tcl powerup $@ $(BUILD)/tables/powerup_table.txt -idle 19 -nodesets no

$(BUILD)/tables/powerup_slow_stimulus.sp: tcl/table.tcl
	@mkdir -p $(dir $@)
	tclsh tcl/table.tcl powerup $@ $(BUILD)/tables/powerup_slow_table.txt -idle 1297 -nodesets no

# the d_cosim bench's stimulus and its compiled sequencer
$(COSIM) &: benches/cosim.tcl tcl/table.tcl tcl/logic.tcl rtl/sequencer.sv
	@mkdir -p $(BUILD)/cosim
	tclsh benches/cosim.tcl path $(BUILD)/cosim/path_stimulus.sp $(BUILD)/cosim/sequencer.vvp

# main job: the whole path at the typical corner
path: all
	signoff sim $(CONFIG) path --corner tt

test: all
	scripts/test.sh

race: all
	signoff sim $(CONFIG) levels_race --corner tt

cosim: all
	signoff sim $(CONFIG) path_cosim --corner tt

# RECORDS FROM THE REAL-NUMBER MODEL
MODEL_ARGS ?= model/typical.args
NOISE_DB ?= 76.08

.PHONY: records linearity spectrum budget

records: linearity spectrum budget

linearity spectrum:
	tclsh benches/records.tcl $@ -args "$(MODEL_ARGS)"

# the budget takes the model's figure from the linearity record
budget: linearity
	tclsh benches/records.tcl budget -args "$(MODEL_ARGS)" -noise_db "$(NOISE_DB)"

# the model's parameters at tt, for the records and the line-interface group; CI's model bench
# counts the lines that differ from the file it makes (row model_args)
model-args: all
	signoff sim $(CONFIG) model --corner tt
	cp $(BUILD)/signoff/ashfir.sim.model/spec/model/tt/model.args model/typical.args

# the model's parameters at the other corners, each made and checked against the transistors
# on the path pattern by the model bench at its corner; outside CI, whose model row is at tt.
# signoff sim exits non-zero at a corner whose file does not exist yet, because row model_args
# then has no figure, so the copy itself is the check that the bench ran.
MODEL_CORNERS := ss_cold ss_hot ff_cold

.PHONY: model-corners

model-corners: all
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(BUILD)/model_$$corner >$(BUILD)/model_$$corner.log 2>&1; \
	  cp $(BUILD)/model_$$corner/spec/model/$$corner/model.args model/$$corner.args || exit 1; \
	  grep -E '^model $$corner:|^row model' $(BUILD)/model_$$corner.log; \
	done

clean:
	rm -rf $(BUILD)

include layout/layout.mk
include benches/crossings.mk
include benches/powerup_slow.mk
include doc/plots/plots.mk
