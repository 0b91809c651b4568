whole IP supply currents, clock running, sink off, over two chop periods after MRST
.param vsense = 20m
.options klu

* sequence in clock cycles: RST_N and RAIL_OK synchronised, the hold, the wait for the first FRAME
* after RUN (3 cycles from brs_seq, 6 allowed), the guard, then two chop periods from MRST
.param tcyc = 500n
.param tramp = 3u
.param trst = 4u
.param n_sync = 4
.param n_hold = 32
.param n_frame = 6
.param n_guard = 32
.param n_average = 32
.param tstop = {trst + (n_sync + n_hold + n_frame + n_guard + n_average) * tcyc}

.include $ROOT/build/rtl/seq_path_w17.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp
.include $ROOT/spice/brs_modulator.sp
.include $ROOT/spice/bafrailsense.sp

* supplies ramp from 0 V together
vdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rdd vdd_s vdd 1
vadd vdd vdd_pin 0
vrail rail_s 0 pwl(0 0 {tramp} {vrail})
rrail rail_s vrail 0.05

* shunt, kelvin lines, and a load that draws its current as the rail comes up
* the shunt is 10 mOhm at 25 C, so its model carries its own tnom
.model shunt r(tnom=25 tc1=3.9e-3)
rsh vrail load 10m shunt
lsh load load_l 0.5n
* the load's own decoupling at the end of the trace, 10 uF ceramic with 5 mOhm of ESR; without it
* the 0.5 nH and the load node ring at GHz with almost no damping after each rail switch edge
cdec_load load load_esr 10u
resr_load load_esr 0 5m
rsp vrail sns_p_l 20m
rsn load sns_n_l 20m
* ammeters on every rail-side pin of the IP
vasp sns_p_l sns_p 0
vasn sns_n_l sns_n 0
vapin vrail vrail_pin 0
vaisnk load isnk_pin 0
bload load_l 0 i = {vsense} / (10m * (1 + 3.9e-3 * (temper - 25))) * min(max(v(rail_s) / {vrail}, 0), 1)

* references
iref vdd iref pwl(0 0 {tramp} 10u)
rref vdd iref 100meg
vrefp refp_s 0 pwl(0 0 {tramp} 1.40)
rrefp refp_s vrefp 10
vrefn refn_s 0 pwl(0 0 {tramp} 0.40)
rrefn refn_s vrefn 10

* clock and control through kit drivers, reset released once the supplies are up
vclk clkb_s 0 pulse({vdd} 0 0 2n 2n 248n {tcyc})
rclk clkb_s clkb 50
xclkdrv clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst rst_s rst_in 50
xrstdrv rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vreq cal_req 0 0

xdut vdd_pin 0 vrail_pin sns_p sns_n isnk_pin iref vrefp vrefn clk rst_n cal_req bit frame
+ gain_valid read_valid cal_busy bafrailsense
cbit bit 0 20f
cframe frame 0 20f

.save i(vadd) i(vasp) i(vasn) i(vapin) i(vaisnk) v(vdd) v(rst_n) v(xdut.run) v(xdut.mrst) v(xdut.sink_en)
.tran 0.5n {tstop} 0 20n uic
.csparam tcyc = {tcyc}
.csparam n_average = {n_average}

.control
set num_threads=1
run
let last = length(time) - 1
let tlast = time[last]
let vmid = 0.5 * v(vdd)[last]

* power-up sequence: MRST falls as the guard starts, and the average opens at the MRST pulse after it
* a measure that fails keeps the value set here, which lies past the end of any run
let trst = 1
let trun = 1
let tguard = 1
let tmrst_rise = 1
let tmrst = 1
meas tran trst when v(rst_n)=vmid rise=1
meas tran trun when v(xdut.run)=vmid rise=1 td=trst
meas tran tguard when v(xdut.mrst)=vmid fall=1 td=trun
meas tran tmrst_rise when v(xdut.mrst)=vmid rise=1 td=trun
meas tran tmrst when v(xdut.mrst)=vmid fall=1 td=tmrst_rise
let twin_end = tmrst + n_average * tcyc
let trst_us = trst * 1e6
let trun_us = trun * 1e6
let tguard_us = tguard * 1e6
let tmrst_us = tmrst * 1e6
let twin_end_us = twin_end * 1e6
let tstop_us = tlast * 1e6
echo "trst_us = $&trst_us"
echo "trun_us = $&trun_us"
echo "tguard_us = $&tguard_us"
echo "tmrst_us = $&tmrst_us"
echo "twin_end_us = $&twin_end_us"
echo "tstop_us = $&tstop_us"

* a window cut by the end of the run leaves the figures out
if twin_end > tlast
  echo "window cut: it ends at $&twin_end_us us, the run at $&tstop_us us"
else
  meas tran sink_max max v(xdut.sink_en) from=$&tmrst to=$&twin_end
  meas tran idd avg i(vadd) from=$&tmrst to=$&twin_end
  meas tran isp avg i(vasp) from=$&tmrst to=$&twin_end
  meas tran isn avg i(vasn) from=$&tmrst to=$&twin_end
  meas tran ipin avg i(vapin) from=$&tmrst to=$&twin_end
  meas tran isnk avg i(vaisnk) from=$&tmrst to=$&twin_end
  let idd_ua = idd * 1e6
  let irail_ua = (isp + isn + ipin + isnk) * 1e6
  echo "idd_ua = $&idd_ua"
  echo "irail_ua = $&irail_ua"
  echo "sink_en_max_v = $&sink_max"
end
.endc
.end
