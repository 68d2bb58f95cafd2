CELLS := bias clockgen levelshift unitdrive array ota opamp
BUILD := build
CONFIG := signoff/ashfir.toml

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
TABLES := $(BUILD)/tables/path_stimulus.sp $(BUILD)/tables/levels_stimulus.sp $(BUILD)/tables/levels_race_stimulus.sp \
	$(BUILD)/tables/settling_stimulus.sp

.PHONY: all netlists tables path test race clean

all: netlists tables

netlists: $(NETLISTS)

tables: $(TABLES)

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

# main job: the whole path at the typical corner
path: all
	signoff sim $(CONFIG) path --corner tt

test: all
	scripts/test.sh

race: all
	signoff sim $(CONFIG) levels_race --corner tt

clean:
	rm -rf $(BUILD)

include layout/layout.mk
include benches/crossings.mk
