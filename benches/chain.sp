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

.save v(clk) v(bit) v(xdut.mrst) v(xdut.bop) v(xdut.bon) v(xdut.chop) v(xdut.sink_en) v(sns_p) v(sns_n)
.tran 0.5n 205u 0 0.5n

.control
set num_threads=1
run
wrdata chain.txt v(clk) v(bit) v(xdut.mrst)
wrdata front.txt v(xdut.chop) v(xdut.bop) v(xdut.bon) v(xdut.sink_en)
meas tran vsns avg v(sns_p, sns_n) from=40u to=160u
echo "vsense_mv = $&vsns"
.endc
.end
