brs_seq co-simulation smoke test, 64-cycle windows and a lost rail

.include $ROOT/build/rtl/seq_path_w6.spice
.include $ROOT/spice/brs_seq_cosim.spice

* supply ramp
vsup vdd_src 0 pwl(0 0 200n {vdd})
rsup vdd_src vdd 1
cdec vdd 0 100p

* clock, rising at 1 ns and every 500 ns
vclk clkb_src 0 pulse({vdd} 0 0 2n 2n 248n 500n)
rclk clkb_src clkb 50
xclkdrv clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* bitstream, 5 ns after the clock as from a register
* sink off: ones after edges 1 to 3 of every 8 (mean 3/8)
* sink on: ones after edges 1 to 5 of every 8 (mean 5/8)
vbitoff off_src 0 pulse(0 {vdd} 506n 2n 2n 1498n 4u)
roff off_src bit_off 50
vbiton on_src 0 pulse(0 {vdd} 506n 2n 2n 2498n 4u)
ron on_src bit_on 50
xbitmux bit_off bit_on sink_en 0 0 vdd vdd bit sky130_fd_sc_hd__mux2_1

* reset released at 1.2 us, rail lost from 215 to 226 us inside the third reading window
* the recalibration after the loss starts its windows at a pattern phase that the GAIN row's 4288
* depends on, so the return time is part of that figure
vrst rst_src 0 pwl(0 0 1.2u 0 1.202u {vdd})
rrst rst_src rst_in 50
xrstdrv rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vrail rail_src 0 pwl(0 0 0.6u 0 0.602u {vdd} 215u {vdd} 215.002u 0 226u 0 226.002u {vdd})
rrail rail_src rail_in 50
xraildrv rail_in 0 0 vdd vdd rail_ok sky130_fd_sc_hd__buf_2
vreq req_src 0 0
rreq req_src req_in 50
xreqdrv req_in 0 0 vdd vdd cal_req sky130_fd_sc_hd__buf_2

xseq clk rst_n rail_ok cal_req bit frame run hold mrst sink_en cal_busy gain_valid read_valid
+ next_rsta next_rstb next_chop vdd 0 brs_seq_cosim

* loads, one gate input and its wire
crun run 0 20f
chold hold 0 20f
cmrst mrst 0 20f
csink sink_en 0 20f
cbusy cal_busy 0 20f
cgainv gain_valid 0 20f
creadv read_valid 0 20f
cframe frame 0 20f
cnext_rsta next_rsta 0 20f
cnext_rstb next_rstb 0 20f
cnext_chop next_chop 0 20f

.options klu
.save v(vdd_src) v(rst_n) v(frame) v(run) v(hold) v(mrst) v(sink_en) v(cal_busy) v(gain_valid)
+ v(read_valid) v(next_rsta) v(next_rstb) v(next_chop)
.tran 10n 350u uic

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd_src)[length(v(vdd_src)) - 1]
let tcyc = 500n

* start-up
meas tran trst when v(rst_n)=vmid rise=1
meas tran trun when v(run)=vmid rise=1
meas tran thold when v(hold)=vmid fall=1
meas tran tmrst0 when v(mrst)=vmid fall=1
meas tran tframe0 when v(frame)=vmid rise=1 td=trun
let run_cycles = (trun - trst) / tcyc
let hold_skew_ns = abs(thold - trun) * 1e9
let first_frame_ns = (tmrst0 - tframe0) * 1e9

* cycle state: reset-only cycles after RUN, then the pairs alternating, chop and frame every 16
meas tran tprep when v(next_rsta)=vmid rise=1
meas tran tact when v(next_rsta)=vmid fall=1 td=tprep
meas tran tfr1 when v(frame)=vmid rise=1
meas tran tfr2 when v(frame)=vmid rise=2
meas tran tfr1f when v(frame)=vmid fall=1
meas tran tch1 when v(next_chop)=vmid rise=1
meas tran tch2 when v(next_chop)=vmid rise=2
meas tran tchf when v(next_chop)=vmid fall=1
meas tran tb1 when v(next_rstb)=vmid fall=1 td=tact
meas tran tb2 when v(next_rstb)=vmid fall=2 td=tact
let reset_cycles = (tact - tprep) / tcyc
let start_cycles = (tprep - trun) / tcyc
let frame_period_us = (tfr2 - tfr1) * 1e6
let frame_cycles = (tfr1f - tfr1) / tcyc
let chop_period_us = (tch2 - tch1) * 1e6
let chop_high_cycles = (tchf - tch1) / tcyc
let chop_frame_cycles = (tch1 - tfr1) / tcyc
let pair_period_cycles = (tb2 - tb1) / tcyc

* first window reset, set up with the FRAME of the window's first cycle
meas tran tmr when v(mrst)=vmid rise=1 td=trun
meas tran tmf when v(mrst)=vmid fall=1 td=tmr
let tmr_early = tmr - 100n
meas tran tfr when v(frame)=vmid rise=1 td=$&tmr_early
let mrst_width_ns = (tmf - tmr) * 1e9
let mrst_frame_ns = (tmf - tfr) * 1e9

* calibration and readings
meas tran tsinkon when v(sink_en)=vmid rise=1
meas tran tsinkoff when v(sink_en)=vmid fall=1
meas tran tgv when v(gain_valid)=vmid rise=1
meas tran trv when v(read_valid)=vmid rise=1
meas tran tbusy when v(cal_busy)=vmid fall=1
let sink_on_cycles = (tsinkoff - tsinkon) / tcyc
let gain_valid_cycles = (tgv - trun) / tcyc
let read_valid_cycles = (trv - tgv) / tcyc
let busy_gain_ns = abs(tbusy - tgv) * 1e9

* lost rail
meas tran rv_before find v(read_valid) at=214u
meas tran gv_after max v(gain_valid) from=218u to=225u
meas tran rv_after max v(read_valid) from=218u to=225u
meas tran hold_after min v(hold) from=218u to=225u
meas tran run_after max v(run) from=218u to=225u
meas tran busy_after max v(cal_busy) from=218u to=225u
meas tran trun2 when v(run)=vmid rise=2
meas tran tgv2 when v(gain_valid)=vmid rise=2
let read_valid_before = rv_before gt vmid
let flags_after_loss = (gv_after gt vmid) + (rv_after gt vmid)
let held_after_loss = (hold_after gt vmid) * (run_after lt vmid) * (busy_after lt vmid)
let recal_cycles = (tgv2 - trun2) / tcyc

* words left by the last calibration and the last complete reading
let gain_word = 0
let read_word = 0
let weight = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let g = xseq.gain$b
  let r = xseq.read$b
  let gain_word = gain_word + weight * g[length(g) - 1]
  let read_word = read_word + weight * r[length(r) - 1]
  let weight = 2 * weight
end
let gain_counts = gain_word / 256

echo "run_cycles = $&run_cycles"
echo "reset_cycles = $&reset_cycles"
echo "start_cycles = $&start_cycles"
echo "frame_period_us = $&frame_period_us"
echo "frame_cycles = $&frame_cycles"
echo "chop_period_us = $&chop_period_us"
echo "chop_high_cycles = $&chop_high_cycles"
echo "chop_frame_cycles = $&chop_frame_cycles"
echo "pair_period_cycles = $&pair_period_cycles"
echo "hold_skew_ns = $&hold_skew_ns"
echo "first_frame_ns = $&first_frame_ns"
echo "mrst_width_ns = $&mrst_width_ns"
echo "mrst_frame_ns = $&mrst_frame_ns"
echo "sink_on_cycles = $&sink_on_cycles"
echo "gain_valid_cycles = $&gain_valid_cycles"
echo "read_valid_cycles = $&read_valid_cycles"
echo "busy_gain_ns = $&busy_gain_ns"
echo "read_valid_before = $&read_valid_before"
echo "flags_after_loss = $&flags_after_loss"
echo "held_after_loss = $&held_after_loss"
echo "recal_cycles = $&recal_cycles"
echo "gain_word = $&gain_word"
echo "gain_counts = $&gain_counts"
echo "read_count = $&read_word"
.endc
.end
