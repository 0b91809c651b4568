.subckt bafrailsense VDD VSS VRAIL SNS_P SNS_N ISNK IREF VREFP VREFN CLK RST_N CAL_REQ BIT FRAME
+ GAIN_VALID READ_VALID CAL_BUSY

* sampler core, rail detector inside
xcore SNS_P SNS_N VRAIL inp inn vcm_in sela selb rsta rstb ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
+ hold rail_ok VDD VSS brs_core

* buffer, chop demodulated at the handover
xbuf inp inn bop bon chop chopb vcm_out ib_fdda VDD VSS brs_fdda

* modulator
xmod bop bon VREFP VREFN vcm_out p1 p1d p2 p2d chop chopb CLK mrst ib_ota1 ib_ota2 BIT VDD VSS
+ brs_modulator

* clocks, taking the cycle state at each handover
xclk CLK next_rsta next_rstb next_chop p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n bp_p bp_n
+ bn_p bn_n chop chopb VDD VSS brs_clkgen

* biases and reference sink
xbias IREF ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out VREFP VREFN VDD VSS brs_bias
xsink ISNK IREF ib_sink sink_en VRAIL VDD VSS brs_sink

* sequencer, cycle state included
xseq CLK RST_N rail_ok CAL_REQ BIT FRAME run hold mrst sink_en CAL_BUSY GAIN_VALID READ_VALID
+ next_rsta next_rstb next_chop VDD VSS brs_seq_cosim
.ends
