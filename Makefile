PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test check clean

all: netlists rtl

netlists: $(NETLISTS)

# cells that place brs_dff read its symbol
$(BUILD)/xschem/brs_clkgen.spice: xschem/brs_dff.sym

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/xschem-home/$*/.xschem
	HOME=$(abspath $(BUILD)/xschem-home/$*) XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(BUILD)/xschem -N $*.raw.spice $<
	tclsh tcl/subckt.tcl $(BUILD)/xschem/$*.raw.spice $@
	rm -f $(BUILD)/xschem/$*.raw.spice

clean:
	rm -rf $(BUILD)

test:
	tclsh tests/all.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists rtl test
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

include rtl/rtl.mk
