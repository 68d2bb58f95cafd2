PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

all: $(BUILD)/layout/array.gds

layout: $(BUILD)/layout/array.gds

# A stale array.mag would be loaded in place of a new cell.
$(BUILD)/layout/array.gds: layout/array.tcl
	@mkdir -p $(dir $@)
	rm -f $(BUILD)/layout/*.mag $@
	cd $(dir $@) && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/array.tcl >magic.log 2>&1 </dev/null
	@test -s $@ || { cat $(BUILD)/layout/magic.log; echo "layout.mk: Magic wrote no $@" >&2; exit 1; }

layout-png: doc/array_layout.png

doc/array_layout.png: $(BUILD)/layout/array.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@
