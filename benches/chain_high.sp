whole IP at 60 mV, the top of the stable range, with both integrators' swings
.param vsense = 60m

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

* the run ends with the first window, before the sink turns on
.save v(vdd_s) v(clk) v(bit) v(xdut.mrst) v(sns_p) v(sns_n)
+ v(xdut.xmod.y1p) v(xdut.xmod.y1n) v(xdut.xmod.y2p) v(xdut.xmod.y2n)
.tran 0.5n 162u 0 20n

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd_s)[0]
wrdata chain.txt v(clk) v(bit) v(xdut.mrst)

* sense voltage over the first window
meas tran tmrst when v(xdut.mrst)=vmid fall=1
let tend = tmrst + 128u
let vsd = v(sns_p) - v(sns_n)
meas tran vsns avg vsd from=$&tmrst to=$&tend
let vsense_mv = vsns * 1000
let vdd_v = v(vdd_s)[0]
echo "vsense_mv = $&vsense_mv"
shell tclsh $ROOT/tcl/bitmean.tcl chain.txt -vdd $&vdd_v -vsense $&vsns

* integrator outputs over the window, each side against VSS and the differential peak
meas tran y1p_max max v(xdut.xmod.y1p) from=$&tmrst to=$&tend
meas tran y1p_min min v(xdut.xmod.y1p) from=$&tmrst to=$&tend
meas tran y1n_max max v(xdut.xmod.y1n) from=$&tmrst to=$&tend
meas tran y1n_min min v(xdut.xmod.y1n) from=$&tmrst to=$&tend
meas tran y2p_max max v(xdut.xmod.y2p) from=$&tmrst to=$&tend
meas tran y2p_min min v(xdut.xmod.y2p) from=$&tmrst to=$&tend
meas tran y2n_max max v(xdut.xmod.y2n) from=$&tmrst to=$&tend
meas tran y2n_min min v(xdut.xmod.y2n) from=$&tmrst to=$&tend
let y1d = v(xdut.xmod.y1p) - v(xdut.xmod.y1n)
let y2d = v(xdut.xmod.y2p) - v(xdut.xmod.y2n)
meas tran y1d_max max y1d from=$&tmrst to=$&tend
meas tran y1d_min min y1d from=$&tmrst to=$&tend
meas tran y2d_max max y2d from=$&tmrst to=$&tend
meas tran y2d_min min y2d from=$&tmrst to=$&tend
let y1_max_v = max(y1p_max, y1n_max)
let y1_min_v = min(y1p_min, y1n_min)
let y2_max_v = max(y2p_max, y2n_max)
let y2_min_v = min(y2p_min, y2n_min)
let y1_peak_diff_v = max(abs(y1d_max), abs(y1d_min))
let y2_peak_diff_v = max(abs(y2d_max), abs(y2d_min))
echo "y1_max_v = $&y1_max_v"
echo "y1_min_v = $&y1_min_v"
echo "y2_max_v = $&y2_max_v"
echo "y2_min_v = $&y2_min_v"
echo "y1_peak_diff_v = $&y1_peak_diff_v"
echo "y2_peak_diff_v = $&y2_peak_diff_v"
.endc
.end
