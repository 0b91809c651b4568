.subckt brs_seq_cosim CLK RST_N RAIL_OK CAL_REQ BIT FRAME RUN HOLD MRST SINK_EN CAL_BUSY GAIN_VALID
+ READ_VALID NEXT_RSTA NEXT_RSTB NEXT_CHOP VDD VSS

* inputs
* the data inputs arrive 2 ns after the clock, so a BIT edge that lands in the same time step as
* the CLK edge that made it is still seen after that edge, as in the register it stands for
aclk [CLK] [dclk] seq_clock_in
.model seq_clock_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-10 fall_delay=1e-10
ain [RST_N RAIL_OK CAL_REQ BIT] [drst drail dreq dbit] seq_data_in
.model seq_data_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=2e-9 fall_delay=2e-9

* sequencer, model line from build/rtl/seq_path_wN.spice
aseq [dclk drst drail dreq dbit]
+ [drun dhold dmrst dsink dbusy
+ gain17 gain16 gain15 gain14 gain13 gain12 gain11 gain10 gain9
+ gain8 gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 dgainv
+ read17 read16 read15 read14 read13 read12 read11 read10 read9
+ read8 read7 read6 read5 read4 read3 read2 read1 read0 dreadv
+ dframe dnrsta dnrstb dnchop] brs_seq_dut

* outputs through kit buffers
aout [drun dhold dmrst dsink dbusy dgainv dreadv dframe dnrsta dnrstb dnchop]
+ [arun ahold amrst asink abusy again aread aframe anrsta anrstb anchop] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1e-10 t_fall=1e-10
xrun arun VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_2
xhold ahold VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xmrst amrst VSS VSS VDD VDD MRST sky130_fd_sc_hd__buf_2
xsink asink VSS VSS VDD VDD SINK_EN sky130_fd_sc_hd__buf_2
xbusy abusy VSS VSS VDD VDD CAL_BUSY sky130_fd_sc_hd__buf_2
xgainv again VSS VSS VDD VDD GAIN_VALID sky130_fd_sc_hd__buf_2
xreadv aread VSS VSS VDD VDD READ_VALID sky130_fd_sc_hd__buf_2
xframe aframe VSS VSS VDD VDD FRAME sky130_fd_sc_hd__buf_2
xnrsta anrsta VSS VSS VDD VDD NEXT_RSTA sky130_fd_sc_hd__buf_2
xnrstb anrstb VSS VSS VDD VDD NEXT_RSTB sky130_fd_sc_hd__buf_2
xnchop anchop VSS VSS VDD VDD NEXT_CHOP sky130_fd_sc_hd__buf_2
.ends
