PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists chain chain-high offset mod-offset sampler startup crossings profile test check clean

all: netlists rtl chain

# the typical chain, about 20 minutes of one core
chain: netlists rtl
	signoff sim signoff/bafrailsense.toml chain --corner tt

# single benches at every corner their rows name
offset: netlists rtl
	signoff sim signoff/bafrailsense.toml offset

startup: netlists rtl
	signoff sim signoff/bafrailsense.toml startup

mod-offset: netlists rtl
	signoff sim signoff/bafrailsense.toml mod_offset

# chain at 60 mV, outside CI
chain-high: netlists rtl
	signoff sim benches/long.toml chain_high

# leaf benches at the crossing corners, outside CI, about 16 minutes on two cores
CROSSING_BENCHES := sink sink_step bias_startup pm_buffer pm_ota switch sarm clkgen railok railsw seq_smoke
CROSSING_CORNERS := ss_cold,ss_cold_high_rail,ff_hot_low_vdd,ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_hot,ff_high_rc_cold
crossings: netlists rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out $(BUILD)/signoff/crossings

# the sampler, buffer and clocks alone, for the front-end gain
sampler: netlists rtl
	signoff sim benches/long.toml sampler --corner tt

# cost of a bench between two simulated instants, for example
# make profile BENCH=railsw FROM=4u TO=12u AT=vrail=3.0
# a whole-IP deck is written from a short signoff run (AT=tstop=1u) and profiled on its own copy
CONFIG ?= signoff/bafrailsense.toml
CORNER ?= tt
profile: netlists rtl
	$(if $(and $(BENCH),$(FROM),$(TO)),,$(error make profile needs BENCH, FROM and TO))
	tclsh tcl/profile.tcl run -config $(CONFIG) -bench $(BENCH) -corner $(CORNER) -from $(FROM) -to $(TO) \
	  -out $(BUILD)/profile/$(BENCH)-$(CORNER) $(if $(AT),-at "$(AT)")

netlists: $(NETLISTS)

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
