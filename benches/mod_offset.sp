brs_modulator input offset over 16 chop periods, referred to the sense input
.param tcyc=500n vrefp=1.4 vrefn=0.4

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 100p

* clock with 2 ns edges through a driver, rising near 2 ns
vclk clk_src 0 pulse({vdd} 0 0 2n 2n 248n {tcyc})
rclk clk_src clk_in 50
xclkdrv clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* run rises 5 ns after a rising clock edge
vrun run_src 0 pwl(0 0 505n 0 507n {vdd})
rrun run_src run_in 50
xrundrv run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* reset for the cycle from 1.5 us, whose phi2 starts the first frame
vmrst mrst_src 0 pwl(0 0 1504n 0 1506n {vdd} 2004n {vdd} 2006n 0)
rmrst mrst_src mrst_in 50
xmrstdrv mrst_in 0 0 vdd vdd mrst sky130_fd_sc_hd__buf_2

xclk clk run p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
+ chop chopb frame vdd 0 brs_clkgen

* clock generator loads of the sampler and buffer, estimated
cp1 p1 0 100f
cp1d p1d 0 100f
cp2 p2 0 100f
cp2d p2d 0 100f
csela sela 0 60f
cselb selb 0 60f
crsta rsta 0 60f
crstb rstb 0 60f
cap_p ap_p 0 40f
cap_n ap_n 0 40f
can_p an_p 0 40f
can_n an_n 0 40f
cbp_p bp_p 0 40f
cbp_n bp_n 0 40f
cbn_p bn_p 0 40f
cbn_n bn_n 0 40f
cchop chop 0 80f
cchopb chopb 0 80f
cframe frame 0 20f

* references and common mode, with the decoupling that brs_bias puts on VCM_OUT
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
vcm vcm_src 0 0.9
rcm vcm_src vcm 1k
ccm vcm 0 5p

* ota biases
ibn1 vdd ibn1 10u
rbn1 vdd ibn1 100meg
ibn2 vdd ibn2 7u
rbn2 vdd ibn2 100meg

* buffer output shorted at its common mode
vsh in_src 0 0.9
rip in_src inp 1k
rin in_src inn 1k

xdut inp inn vrefp vrefn vcm p1 p1d p2 p2d chop chopb clk mrst ibn1 ibn2 bit vdd 0 brs_modulator
.include $ROOT/spice/brs_modulator.sp
.include $ROOT/benches/nominal.spice
cbit bit 0 20f

.save v(vdd_src) v(clk) v(bit) v(mrst) v(xdut.y1p) v(xdut.y1n)
* Gear integration, as in the offset deck: the trapezoidal rule rings on switch edges that it
* crosses in one step, and the charge left on floating nodes then changes from cycle to cycle
.option method=gear
.tran 0.5n 130.3u 0 20n

.control
set num_threads=1
run
let vhalf = 0.5 * v(vdd_src)[0]
let tcyc = 500n
let ncyc = 256

* counted edges as on the modulator bench, 16 whole chop periods
meas tran tmrst when v(mrst)=vhalf fall=1
meas tran tfirst when v(clk)=vhalf rise=1 td=tmrst
let tlast = tfirst + (ncyc - 1) * tcyc

* first integrator late in phi1 before the first and after the last integrating cycle,
* both in the same chop state
let tstart = tfirst - 300n
let tend = tlast + 200n
meas tran y1p_start find v(xdut.y1p) at=tstart
meas tran y1n_start find v(xdut.y1n) at=tstart
meas tran y1p_end find v(xdut.y1p) at=tend
meas tran y1n_end find v(xdut.y1n) at=tend
let dy1 = (y1p_end - y1n_end) - (y1p_start - y1n_start)

set tplot = $curplot
set first = "$&tfirst"
set half = "$&vhalf"
linearize v(bit)
let ones = 0
let k = 0
while k < 256
  let idx = floor(($first + k * 500n) / 0.5n + 0.5)
  let b = v(bit)[$&idx]
  if b > $half
    let ones = ones + 1
  end
  let k = k + 1
end
set count = "$&ones"
setplot $tplot
let ones = $count

* referred to the sense input by the nominal gains, Cs1 / Cdac1 and the front gain
let vref = @vrp[dc] - @vrn[dc]
let mean = ones / ncyc
* one count is 563 uV at the sense input, far above the 5 uV the row holds, so the offset adds the
* first integrator's change over the window, which holds what the count leaves unresolved;
* Cs1 / Cint1 from the drawn sizes
let vos_count_uv = abs((2 * mean - 1) * vref / cs_cd1_nom / front_gain_nom) * 1e6
let vos_abs_uv = abs(((2 * mean - 1) * vref / cs_cd1_nom + dy1 / (ncyc * cs_ci1_nom)) / front_gain_nom) * 1e6

echo "ones = $&ones"
echo "mean = $&mean"
echo "vos_abs_uv = $&vos_abs_uv"
echo "vos_count_uv = $&vos_count_uv"
let dy1_mv = dy1 * 1e3
echo "dy1_mv = $&dy1_mv"
.endc
.end
