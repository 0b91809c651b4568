whole IP supply currents, clock running, sink off
.param vsense = 20m

.include $ROOT/build/rtl/seq_path_w8.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp
.include $ROOT/spice/brs_modulator.sp
.include $ROOT/spice/bafrailsense.sp

* supplies
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
vadd vdd vdd_pin 0
vrail rail_s 0 {vrail}
rrail rail_s vrail 0.05

* shunt, kelvin lines and load
rsh vrail load 10m tc1=3.9e-3
lsh load load_l 0.5n
rsp vrail sns_p_l 20m
rsn load sns_n_l 20m
* ammeters on every rail-side pin of the IP
vasp sns_p_l sns_p 0
vasn sns_n_l sns_n 0
vapin vrail vrail_pin 0
vaisnk load isnk_pin 0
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

xdut vdd_pin 0 vrail_pin sns_p sns_n isnk_pin iref vrefp vrefn clk rst_n cal_req bit frame
+ gain_valid read_valid cal_busy bafrailsense
cbit bit 0 20f
cframe frame 0 20f

.save i(vadd) i(vasp) i(vasn) i(vapin) i(vaisnk) v(xdut.sink_en)
.tran 0.5n 50u 0 20n

.control
set num_threads=1
run
meas tran sink_max max v(xdut.sink_en) from=36u to=50u
meas tran idd avg i(vadd) from=36u to=50u
meas tran isp avg i(vasp) from=36u to=50u
meas tran isn avg i(vasn) from=36u to=50u
meas tran ipin avg i(vapin) from=36u to=50u
meas tran isnk avg i(vaisnk) from=36u to=50u
let idd_ua = idd * 1e6
let irail_ua = (isp + isn + ipin + isnk) * 1e6
echo "idd_ua = $&idd_ua"
echo "irail_ua = $&irail_ua"
echo "sink_en_max_v = $&sink_max"
.endc
.end
