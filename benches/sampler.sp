sampler core, buffer, clocks and bias at a DC sense voltage

.include $ROOT/build/rtl/seq_path_w8.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp
.param vsense = 20m
.param tcyc = 500n

* supplies ramped from 0 V through their source resistance
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 1
cdec vdd 0 100p

* rail, shunt and sense lines
* the load current is set from the shunt's own temperature law, so the drop is vsense at every corner
.model shunt r(tnom=25 tc1=3.9e-3)
vrail rail_src 0 pwl(0 0 2u {vrail})
rrail rail_src rail 50m
rshunt rail shunt_mid 10m shunt
lshunt shunt_mid load 0.5n
rsense_p rail sns_p 20m
rsense_n load sns_n 20m
* the load's own decoupling at the end of the trace, 10 uF ceramic with 5 mOhm of ESR; without it
* the 0.5 nH and the few hundred fF on the load node ring at GHz with almost no damping, and each
* rail switch edge leaves SNS_N ringing by +-1.5 mV
cdec_load load load_esr 10u
resr_load load_esr 0 5m
bload load 0 i = {vsense} / (10m * (1 + 3.9e-3 * (temper - 25)))

* reference current, ADC reference and bias
iref vdd iref pwl(0 0 2u 10u)
rref vdd iref 100meg
vrefp refp_s 0 pwl(0 0 2u 1.40)
rrefp refp_s vrefp 10
vrefn refn_s 0 pwl(0 0 2u 0.40)
rrefn refn_s vrefn 10
xbias iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vrefp vrefn vdd 0 brs_bias
xsink load iref ib_sink sink_en rail vdd 0 brs_sink
vsink_en sink_en_src 0 0
rsink_en sink_en_src sink_en 1k
xdiode_ota1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ota2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock with 2 ns edges through a driver, rising at about 1 ns
vclk clk_src 0 pulse({vdd} 0 0 2n 2n 248n {tcyc})
rclk clk_src clk_in 50
xclk_drive clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* reset released at 3 us; the sequencer holds the plates, sets up the cycle state and resets
* the windows as in the whole IP
vrst rst_src 0 pwl(0 0 3u 0 3.002u {vdd})
rrst rst_src rst_in 50
xrst_drive rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xseq clk rst_n rail_ok 0 0 frame run hold mrst seq_sink_en cal_busy gain_valid read_valid
+ next_rsta next_rstb next_chop vdd 0 brs_seq_cosim

xclkgen clk next_rsta next_rstb next_chop p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n
+ bp_p bp_n bn_p bn_n chop chopb vdd 0 brs_clkgen
xcore sns_p sns_n rail inp inn vcm_in sela selb rsta rstb ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
+ hold rail_ok vdd 0 brs_core
xbuffer inp inn outp outn chop chopb vcm_out ib_fdda vdd 0 brs_fdda

* modulator input, Cs sampled in phi1 and dumped on a 0.9 V virtual ground in phi2
vground ground_src 0 0.9
rground ground_src virtual_ground 200
xsample_p outp cs_p p1 vdd 0 brs_sw_cs
xsample_n outn cs_n p1 vdd 0 brs_sw_cs
xdump_p cs_p virtual_ground p2 vdd 0 brs_sw_cs
xdump_n cs_n virtual_ground p2 vdd 0 brs_sw_cs
xcs_p cs_p 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
xcs_n cs_n 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1

* wire-load estimates, and the rest of the modulator on its clocks
cwire_outp outp 0 30f
cwire_outn outn 0 30f
cwire_cs_p cs_p 0 20f
cwire_cs_n cs_n 0 20f
cload_p1 p1 0 150f
cload_p1d p1d 0 200f
cload_p2 p2 0 150f
cload_p2d p2d 0 200f
cwire_sela sela 0 30f
cwire_selb selb 0 30f
cwire_rsta rsta 0 30f
cwire_rstb rstb 0 30f
cwire_ap_p ap_p 0 25f
cwire_ap_n ap_n 0 25f
cwire_an_p an_p 0 25f
cwire_an_n an_n 0 25f
cwire_bp_p bp_p 0 25f
cwire_bp_n bp_n 0 25f
cwire_bn_p bn_p 0 25f
cwire_bn_n bn_n 0 25f
cload_chop chop 0 100f
cload_chopb chopb 0 100f
cload_frame frame 0 20f
cload_rail_ok rail_ok 0 20f

.options klu
.save v(vdd_src) v(run) v(mrst) v(chop) v(outp) v(outn) v(inp) v(inn) v(rail) v(load) v(vcm_in) v(p1)
.tran 0.5n 52u 0 20n uic

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd_src)[length(v(vdd_src)) - 1]

* one chop period from the first rising CHOP edge after the reset of the first counting window,
* which follows the two-period guard, so VCM_IN has recovered from charging the plates; the
* first MRST fall ends the wait for the first FRAME, the second starts that window
meas tran t_run when v(run)=vmid rise=1
meas tran tmrst when v(mrst)=vmid fall=2 td=$&t_run
meas tran tstart when v(chop)=vmid rise=1 td=$&tmrst
let tnext = tstart + 1u
meas tran tstop when v(chop)=vmid rise=1 td=$&tnext
let vout = v(outp) - v(outn)
let vshunt = v(rail) - v(load)
let chop_sign = 2 * (v(chop) gt vmid) - 1
let vin_demod = (v(inp) - v(inn)) * chop_sign
meas tran vout_avg avg vout from=$&tstart to=$&tstop
meas tran vshunt_avg avg vshunt from=$&tstart to=$&tstop
meas tran vin_avg avg vin_demod from=$&tstart to=$&tstop
let vin_cm = 0.5 * (v(inp) + v(inn))
meas tran vin_cm_avg avg vin_cm from=$&tstart to=$&tstop
meas tran vcm_in_avg avg v(vcm_in) from=$&tstart to=$&tstop

* the buffer output where the modulator takes it, as phi1 opens Cs, over the 16 cycles of the period
let vs_sum = 0
let k = 1
while k le 16
  meas tran vs_k find vout when v(p1)=vmid fall=$&k td=$&tstart
  let vs_sum = vs_sum + vs_k
  let k = k + 1
end
let gain_sampled = vs_sum / 16 / vshunt_avg

let vout_mv = vout_avg * 1000
let gain_front = vout_avg / vshunt_avg
let atten_front = vin_avg / vshunt_avg
let vsense_mv = vshunt_avg * 1000
let chop_period_us = (tstop - tstart) * 1e6
let cm_error_mv = (vin_cm_avg - vcm_in_avg) * 1000
echo "vout_mv = $&vout_mv"
echo "gain_front = $&gain_front"
echo "atten_front = $&atten_front"
echo "gain_sampled = $&gain_sampled"
echo "vsense_mv = $&vsense_mv"
echo "chop_period_us = $&chop_period_us"
let window_start_us = tstart * 1e6
let window_end_us = tstop * 1e6
echo "cm_error_mv = $&cm_error_mv"
echo "window_start_us = $&window_start_us"
echo "window_end_us = $&window_end_us"
.endc
.end
