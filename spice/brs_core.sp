.subckt brs_core SNS_P SNS_N VRAIL INP INN VCM_IN SELA SELB RSTA RSTB AP_P AP_N AN_P AN_N BP_P BP_N BN_P BN_N
+ HOLD RAIL_OK VDD VSS

* flying capacitors
* 72 um square gives 10.4 pF at nominal and 9.2 pF at the low cap corner
* the bottom plate (second terminal) faces the rail, which keeps its substrate load off the buffer inputs
xcap_ap top_ap bottom_ap sky130_fd_pr__cap_mim_m3_1 W=72 L=72 MF=1 m=1
xcap_an top_an bottom_an sky130_fd_pr__cap_mim_m3_1 W=72 L=72 MF=1 m=1
xcap_bp top_bp bottom_bp sky130_fd_pr__cap_mim_m3_1 W=72 L=72 MF=1 m=1
xcap_bn top_bn bottom_bn sky130_fd_pr__cap_mim_m3_1 W=72 L=72 MF=1 m=1

* rail switches, SNS_P side on at power-up
xshift_ap_p AP_P gate_ap_p VRAIL VDD VSS brs_lshift_on
xshift_an_p AN_P gate_an_p VRAIL VDD VSS brs_lshift_on
xshift_bp_p BP_P gate_bp_p VRAIL VDD VSS brs_lshift_on
xshift_bn_p BN_P gate_bn_p VRAIL VDD VSS brs_lshift_on
xrail_ap_p bottom_ap SNS_P gate_ap_p VRAIL brs_railsw
xrail_an_p bottom_an SNS_P gate_an_p VRAIL brs_railsw
xrail_bp_p bottom_bp SNS_P gate_bp_p VRAIL brs_railsw
xrail_bn_p bottom_bn SNS_P gate_bn_p VRAIL brs_railsw

* rail switches, SNS_N side off at power-up
xshift_ap_n AP_N gate_ap_n VRAIL VDD VSS brs_lshift
xshift_an_n AN_N gate_an_n VRAIL VDD VSS brs_lshift
xshift_bp_n BP_N gate_bp_n VRAIL VDD VSS brs_lshift
xshift_bn_n BN_N gate_bn_n VRAIL VDD VSS brs_lshift
xrail_ap_n bottom_ap SNS_N gate_ap_n VRAIL brs_railsw
xrail_an_n bottom_an SNS_N gate_an_n VRAIL brs_railsw
xrail_bp_n bottom_bp SNS_N gate_bp_n VRAIL brs_railsw
xrail_bn_n bottom_bn SNS_N gate_bn_n VRAIL brs_railsw

* select onto the buffer inputs
* the AN and BN plates, which CHOP low puts on SNS_N, drive INP, because brs_fdda inverts while CHOP is low
* the buffer output is then positive for SNS_P above SNS_N
xselect_ap top_ap INN SELA VDD VSS brs_sw_mid
xselect_an top_an INP SELA VDD VSS brs_sw_mid
xselect_bp top_bp INN SELB VDD VSS brs_sw_mid
xselect_bn top_bn INP SELB VDD VSS brs_sw_mid

* reset to VCM_IN
xreset_ap top_ap VCM_IN RSTA VDD VSS brs_sw_mid
xreset_an top_an VCM_IN RSTA VDD VSS brs_sw_mid
xreset_bp top_bp VCM_IN RSTB VDD VSS brs_sw_mid
xreset_bn top_bn VCM_IN RSTB VDD VSS brs_sw_mid

* hold at VSS
xhold_ap top_ap HOLD VSS brs_sw_hold
xhold_an top_an HOLD VSS brs_sw_hold
xhold_bp top_bp HOLD VSS brs_sw_hold
xhold_bn top_bn HOLD VSS brs_sw_hold

xrailok VRAIL RAIL_OK VDD VSS brs_railok

* wire-load estimates
* bottom plates: 5200 um2 of met3 over field (about 60 fF) and 200 um of wire to four switches
cwire_bottom_ap bottom_ap VSS 80f
cwire_bottom_an bottom_an VSS 80f
cwire_bottom_bp bottom_bp VSS 80f
cwire_bottom_bn bottom_bn VSS 80f
* top plates: 150 um to the select, reset and hold switches
cwire_top_ap top_ap VSS 15f
cwire_top_an top_an VSS 15f
cwire_top_bp top_bp VSS 15f
cwire_top_bn top_bn VSS 15f
* buffer inputs: 200 um from both select switches to the core edge
cwire_inp INP VSS 20f
cwire_inn INN VSS 20f
* rail-switch gates next to their drivers
cwire_gate_ap_p gate_ap_p VSS 5f
cwire_gate_an_p gate_an_p VSS 5f
cwire_gate_bp_p gate_bp_p VSS 5f
cwire_gate_bn_p gate_bn_p VSS 5f
cwire_gate_ap_n gate_ap_n VSS 5f
cwire_gate_an_n gate_an_n VSS 5f
cwire_gate_bp_n gate_bp_n VSS 5f
cwire_gate_bn_n gate_bn_n VSS 5f
.ends
