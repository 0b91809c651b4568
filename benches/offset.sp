front-end offset at the buffer output over 16 chop periods

.include $ROOT/build/rtl/seq_path_w8_short.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp
.include $ROOT/benches/nominal.spice
.param tcyc = 500n

* supplies ramped from 0 V through their source resistance
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 1
cdec vdd 0 100p

* rail, shunt and sense lines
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
.save v(vdd_src) v(mrst) v(chop) v(outp) v(outn) v(p1)
* Gear integration: with the trapezoidal rule the simulator crosses each reset edge in one step
* of about 1 ns and rings, and the charge left on the floating top plates then changes by hundreds
* of uV from cycle to cycle (doc/notes/offset_sampling.rst)
.option method=gear
* power-up, the 4-cycle hold of the short-hold build, the wait for the first FRAME and the
* one-period guard end near 16.5 us, and the 16 chop periods of the window end 128 us later
.param tstop = 145.5u
.tran 0.5n {tstop} 0 20n uic

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd_src)[length(v(vdd_src)) - 1]

* 16 chop periods from the reset of the first counting window, after the guard, referred to the
* input by the nominal front gain; the first MRST fall ends the wait for the first FRAME, the
* second starts that window, and a window that runs past the end of the run fails its measures
meas tran tstart when v(mrst)=vmid fall=2
let tstop = tstart + 128u
let trun_end = time[length(time) - 1]
let vout = v(outp) - v(outn)
meas tran vout_avg avg vout from=$&tstart to=$&tstop
let n = length(time)
let inside = (time[1,n-1] gt tstart) * (time[1,n-1] le tstop)
let rising = ((v(chop)[1,n-1] gt vmid) - (v(chop)[0,n-2] gt vmid)) gt 0.5
let rising_inside = rising * inside
let chop_periods = mean(rising_inside) * length(rising_inside)

* the settled buffer output 1 ns before each P1 fall inside the window, where the nominal front
* gain is defined; P1 itself kicks the output through the sampling switches as it falls, and the
* handover spikes after it never reach Cs1, so the time average is printed only beside it
let vs_sum = 0
let k = 1
while k le 256
  meas tran t_fall when v(p1)=vmid fall=$&k td=$&tstart
  let t_before = t_fall - 1n
  meas tran vs_k find vout at=$&t_before
  let vs_sum = vs_sum + vs_k
  let k = k + 1
end
let t_last_fall = t_fall
let vout_sampled = vs_sum / 256
let vos_abs_uv = abs(vout_sampled) / front_gain_nom * 1e6
let vos_avg_uv = abs(vout_avg) / front_gain_nom * 1e6
let window_start_us = tstart * 1e6
let window_end_us = tstop * 1e6
if tstop gt trun_end
  echo "window cut: it ends after the run, so no offset is printed"
else
  if (t_last_fall gt tstop) + (t_last_fall lt tstop - 500n)
    echo "the 256th P1 fall is not in the last cycle of the window, so no offset is printed"
  else
    echo "vos_abs_uv = $&vos_abs_uv"
  end
end
echo "window_start_us = $&window_start_us"
echo "window_end_us = $&window_end_us"
echo "chop_periods = $&chop_periods"
echo "vos_avg_uv = $&vos_avg_uv"
wrdata offset.txt v(chop) v(outp) v(outn) v(p1)
.endc
.end
