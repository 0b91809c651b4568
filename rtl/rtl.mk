SEQ_WIN_LOG2 := 17 8 6 5
# short-hold build for the offset and mod_offset decks: a 4-cycle hold and a guard of one chop
# period
SEQ_SHORT := 8
SEQ_VVP := $(SEQ_WIN_LOG2:%=$(BUILD)/rtl/brs_seq_w%.vvp) $(SEQ_SHORT:%=$(BUILD)/rtl/brs_seq_w%_short.vvp)
SEQ_PATH := $(SEQ_WIN_LOG2:%=$(BUILD)/rtl/seq_path_w%.spice) $(SEQ_SHORT:%=$(BUILD)/rtl/seq_path_w%_short.spice)

.PHONY: rtl
.SECONDARY: $(SEQ_VVP)

rtl: $(SEQ_VVP) $(SEQ_PATH)

$(BUILD)/rtl/brs_seq_w%.vvp: rtl/brs_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P brs_seq.WIN_LOG2=$* -s brs_seq -o $@ $<

$(BUILD)/rtl/brs_seq_w%_short.vvp: rtl/brs_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P brs_seq.WIN_LOG2=$* -P brs_seq.HOLD_CYCLES=4 -P brs_seq.GUARD_CYCLES=16 -s brs_seq -o $@ $<

# d_cosim opens the .vvp from the run folder, so the model line carries an absolute path
$(BUILD)/rtl/seq_path_w%.spice: $(BUILD)/rtl/brs_seq_w%.vvp
	@mkdir -p $(@D)
	printf '.model brs_seq_dut d_cosim simulation="ivlng" sim_args=["%s"]\n' $(abspath $<) > $@
