whole IP at a dc sense voltage, one calibration pulse
.param vsense = 20m

.include $ROOT/build/rtl/seq_path_w8.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp
.include $ROOT/spice/brs_modulator.sp
.include $ROOT/spice/bafrailsense.sp

* supplies
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
vrail rail_s 0 {vrail}
rrail rail_s vrail 0.05

* shunt, kelvin lines and load
rsh vrail load 10m tc1=3.9e-3
lsh load load_l 0.5n
rsp vrail sns_p 20m
rsn load sns_n 20m
bload load_l 0 i = {vsense} / (10m * (1 + 3.9e-3 * (temper - 25)))

* references
iref vdd iref 10u
rref vdd iref 100meg
vrefp refp_s 0 1.40
rrefp refp_s vrefp 10
vrefn refn_s 0 0.40
rrefn refn_s vrefn 10

* clock and control through kit drivers
vclk clkb_s 0 pulse({vdd} 0 0 2n 2n 248n 500n)
rclk clkb_s clkb 50
xclkdrv clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_s rst_in 50
xrstdrv rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vreq cal_req 0 0

xdut vdd 0 vrail sns_p sns_n load iref vrefp vrefn clk rst_n cal_req bit frame
+ gain_valid read_valid cal_busy bafrailsense
cbit bit 0 20f
cframe frame 0 20f

.save v(vdd_s) v(clk) v(bit) v(xdut.mrst) v(xdut.bop) v(xdut.bon) v(xdut.chop) v(xdut.sink_en) v(sns_p) v(sns_n)
* to 179 us, so that the sink-on window (6 to 14 us after SINK_EN rises at about 164.5 us) ends
* inside the run; at 178 us it was cut 0.5 us short and no longer spanned a chop period
.tran 0.5n 179u 0 20n

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd_s)[0]
wrdata chain.txt v(clk) v(bit) v(xdut.mrst)

* sense voltage over the first window, and the sink's turn-on
meas tran tmrst when v(xdut.mrst)=vmid fall=1
meas tran tsink when v(xdut.sink_en)=vmid rise=1
let tend = tmrst + 128u
let vsd = v(sns_p) - v(sns_n)
meas tran vsns avg vsd from=$&tmrst to=$&tend
let vsense_mv = vsns * 1000
let vdd_v = v(vdd_s)[0]
let before = tsink - 8.5u
let after = tsink + 6u
echo "vsense_mv = $&vsense_mv"

* the first window after reset runs with the sink off
shell tclsh $ROOT/tcl/bitmean.tcl chain.txt -vdd $&vdd_v -vsense $&vsns

* buffer output over one chop period (8 us from any instant) before and after the sink turns on,
* referred to the input by the gain the same output shows at the sense voltage
let before_end = before + 8u
let after_end = after + 8u
let vbo = v(xdut.bop) - v(xdut.bon)
meas tran voff avg vbo from=$&before to=$&before_end
meas tran von avg vbo from=$&after to=$&after_end
let front_gain = voff / vsns
let cal_step_uv = (von - voff) / front_gain * 1e6
echo "front_gain = $&front_gain"
echo "cal_step_uv = $&cal_step_uv"
.endc
.end
