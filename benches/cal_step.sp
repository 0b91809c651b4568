front end through one short calibration at 20 mV, sink off and then on
.param vsense = 20m
.param tcyc = 500n
.param tramp = 2u
.csparam tchop = {16 * tcyc}

* windows of 32 cycles; the step is read over the last chop period of each
.include $ROOT/build/rtl/seq_path_w5.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp

* supplies ramped from 0 V
vdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rdd vdd_s vdd 1
vrail rail_s 0 pwl(0 0 {tramp} {vrail})
rrail rail_s vrail 0.05

* shunt, kelvin lines and load
* the shunt is 10 mOhm at 25 C, so its model carries its own tnom
.model shunt r(tnom=25 tc1=3.9e-3)
rsh vrail load 10m shunt
lsh load load_l 0.5n
* the load's own decoupling at the end of the trace, 10 uF ceramic with 5 mOhm of ESR; without it
* the 0.5 nH and the load node ring at GHz with almost no damping after each rail switch edge
cdec_load load load_esr 10u
resr_load load_esr 0 5m
rsp vrail sns_p 20m
rsn load sns_n 20m
bload load_l 0 i = {vsense} / (10m * (1 + 3.9e-3 * (temper - 25))) * min(max(v(rail_s) / {vrail}, 0), 1)
btemp bench_temp 0 v = temper

* reference current, ADC reference, bias and sink
iref vdd iref pwl(0 0 {tramp} 10u)
rref vdd iref 100meg
vrefp refp_s 0 pwl(0 0 {tramp} 1.40)
rrefp refp_s vrefp 10
vrefn refn_s 0 pwl(0 0 {tramp} 0.40)
rrefn refn_s vrefn 10
xbias iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vrefp vrefn vdd 0 brs_bias
xsink load iref ib_sink sink_en vrail vdd 0 brs_sink
xdiode_ota1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_ota2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock and reset through kit drivers, reset released once the supplies are up
vclk clkb_s 0 pulse({vdd} 0 0 2n 2n {tcyc / 2 - 2n} {tcyc})
rclk clkb_s clkb 50
xclkdrv clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrst rst_s 0 pwl(0 0 {tramp + 200n} 0 {tramp + 202n} {vdd})
rrst rst_s rst_in 50
xrstdrv rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* sequencer with no calibration request and BIT low, so it runs its start-up calibration
xseq clk rst_n rail_ok 0 0 frame run hold mrst sink_en cal_busy gain_valid read_valid
+ next_rsta next_rstb next_chop vdd 0 brs_seq_cosim
xclkgen clk next_rsta next_rstb next_chop p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n
+ bp_p bp_n bn_p bn_n chop chopb vdd 0 brs_clkgen
xcore sns_p sns_n vrail inp inn vcm_in sela selb rsta rstb ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
+ hold rail_ok vdd 0 brs_core
xbuffer inp inn bop bon chop chopb vcm_out ib_fdda vdd 0 brs_fdda

* Cs1 of the modulator, sampled in phi1 and dumped on a fixed 0.9 V virtual ground in phi2, so
* that every cycle kicks the buffer back by the same charge whatever the bits
vground ground_src 0 0.9
rground ground_src virtual_ground 200
xsample_p bop cs_p p1 vdd 0 brs_sw_cs
xsample_n bon cs_n p1 vdd 0 brs_sw_cs
xdump_p cs_p virtual_ground p2 vdd 0 brs_sw_cs
xdump_n cs_n virtual_ground p2 vdd 0 brs_sw_cs
xcs_p cs_p 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
xcs_n cs_n 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1

* wire-load estimates, and the rest of the modulator on its clocks
cwire_bop bop 0 30f
cwire_bon bon 0 30f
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
.save v(vdd) v(run) v(mrst) v(sink_en) v(p1) v(bop) v(bon) v(sns_p) v(sns_n) v(bench_temp)
* Gear integration, as in the offset deck: with the trapezoidal rule the simulator crosses each
* reset edge in one step and rings, and the charge left on the floating top plates then changes
* from cycle to cycle
.option method=gear
* the step is 1 % of the sense voltage, and at the default reltol of 1e-3 the settled samples of a
* window moved by 0.1 mV at the buffer output from one operating point to the next
.options reltol=3e-4
.param tstop = 87u
.tran 0.5n {tstop} 0 20n uic

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd)[length(v(vdd)) - 1]

* sequence, from the sequencer's own outputs, after RUN so that no power-up glitch counts
* MRST falls once as the guard starts and once as each window opens
* the sink-off window ends as SINK_EN rises, and the sink-on window as it falls
meas tran t_run when v(run)=vmid rise=1
meas tran t_mrst when v(mrst)=vmid fall=1 td=$&t_run
meas tran t_off_start when v(mrst)=vmid fall=2 td=$&t_run
meas tran t_sink_on when v(sink_en)=vmid rise=1
meas tran t_on_start when v(mrst)=vmid fall=3 td=$&t_run
meas tran t_sink_off when v(sink_en)=vmid fall=1

* the last chop period of each window, so the sink has had its guard and the window its start
let off_from = t_sink_on - tchop
let on_from = t_sink_off - tchop
let vbo = v(bop) - v(bon)
let vsd = v(sns_p) - v(sns_n)
meas tran vbo_off avg vbo from=$&off_from to=$&t_sink_on
meas tran vsd_off avg vsd from=$&off_from to=$&t_sink_on
meas tran vbo_on avg vbo from=$&on_from to=$&t_sink_off
meas tran vsd_on avg vsd from=$&on_from to=$&t_sink_off

* the buffer output where the modulator takes it, as phi1 opens Cs, over the 16 cycles of each
* stretch, which hold eight cycles of either chop phase
let sampled_off = 0
let sampled_on = 0
let k = 1
while k le 16
  meas tran vs_off find vbo when v(p1)=vmid fall=$&k td=$&off_from
  meas tran vs_on find vbo when v(p1)=vmid fall=$&k td=$&on_from
  let sampled_off = sampled_off + vs_off / 16
  let sampled_on = sampled_on + vs_on / 16
  let k = k + 1
end

* 20 mA on the shunt at the simulator's temperature
let temp_c = v(bench_temp)[0]
let step_ideal = 20m * 10m * (1 + 3.9e-3 * (temp_c - 25))

let front_gain = sampled_off / vsd_off
let cal_step = (sampled_on - sampled_off) / front_gain
let cal_step_uv = cal_step * 1e6
let cal_step_err_pct = 100 * (cal_step / step_ideal - 1)
let sense_step_uv = (vsd_on - vsd_off) * 1e6
let vsense_mv = vsd_off * 1000

* the same step from the time average of the buffer output, spikes at the handover included
let front_gain_avg = vbo_off / vsd_off
let cal_step_avg_uv = (vbo_on - vbo_off) / front_gain_avg * 1e6

let t_mrst_us = t_mrst * 1e6
let t_off_start_us = t_off_start * 1e6
let t_sink_on_us = t_sink_on * 1e6
let t_on_start_us = t_on_start * 1e6
let t_sink_off_us = t_sink_off * 1e6
echo "t_mrst_us = $&t_mrst_us"
echo "t_off_start_us = $&t_off_start_us"
echo "t_sink_on_us = $&t_sink_on_us"
echo "t_on_start_us = $&t_on_start_us"
echo "t_sink_off_us = $&t_sink_off_us"

* a window shorter than a chop period leaves every figure out
let cut = (off_from lt t_off_start - 2n) + (on_from lt t_on_start - 2n)
if cut > 0
  echo "a calibration window is shorter than a chop period"
else
  echo "temp_c = $&temp_c"
  echo "vsense_mv = $&vsense_mv"
  echo "front_gain = $&front_gain"
  echo "sense_step_uv = $&sense_step_uv"
  echo "cal_step_uv = $&cal_step_uv"
  echo "cal_step_err_pct = $&cal_step_err_pct"
  echo "front_gain_avg = $&front_gain_avg"
  echo "cal_step_avg_uv = $&cal_step_avg_uv"
  wrdata cal_step.txt vbo v(p1) v(sink_en)
end
.endc
.end
