SEQ_WIN_LOG2 := 17 8 6 5
SEQ_VVP := $(SEQ_WIN_LOG2:%=$(BUILD)/rtl/brs_seq_w%.vvp)
SEQ_PATH := $(SEQ_WIN_LOG2:%=$(BUILD)/rtl/seq_path_w%.spice)

.PHONY: rtl
.SECONDARY: $(SEQ_VVP)

rtl: $(SEQ_VVP) $(SEQ_PATH)

$(BUILD)/rtl/brs_seq_w%.vvp: rtl/brs_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P brs_seq.WIN_LOG2=$* -s brs_seq -o $@ $<

# d_cosim opens the .vvp from the run folder, so the model line carries an absolute path
$(BUILD)/rtl/seq_path_w%.spice: $(BUILD)/rtl/brs_seq_w%.vvp
	@mkdir -p $(@D)
	printf '.model brs_seq_dut d_cosim simulation="ivlng" sim_args=["%s"]\n' $(abspath $<) > $@
