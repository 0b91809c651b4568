brs_modulator input offset over whole chop periods, referred to the sense input
.param tcyc=500n vrefp=1.4 vrefn=0.4
.param n_periods = 2
.csparam n_periods = {n_periods}

.include $ROOT/build/rtl/seq_path_w8_short.spice
.include $ROOT/spice/brs_seq_cosim.spice

* supply ramped from 0 V through its source resistance
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 1
cdec vdd 0 100p

* clock with 2 ns edges through a driver, rising near 1 ns
vclk clk_src 0 pulse({vdd} 0 0 2n 2n 248n {tcyc})
rclk clk_src clk_in 50
xclkdrv clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* rail detector output and reset as in the whole IP; the sequencer holds the clocks, sets up the
* cycle state and resets the loop filter at the start of each window
vrailok railok_src 0 pwl(0 0 2u 0 2.002u {vdd})
rrailok railok_src railok_in 50
xrailokdrv railok_in 0 0 vdd vdd rail_ok sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 3u 0 3.002u {vdd})
rrst rst_src rst_in 50
xrstdrv rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xseq clk rst_n rail_ok 0 bit frame run hold mrst sink_en cal_busy gain_valid read_valid
+ next_rsta next_rstb next_chop vdd 0 brs_seq_cosim

xclk clk next_rsta next_rstb next_chop p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n
+ bp_p bp_n bn_p bn_n chop chopb vdd 0 brs_clkgen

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
vrp vrefp_src 0 pwl(0 0 2u {vrefp})
rrp vrefp_src vrefp 10
vrn vrefn_src 0 pwl(0 0 2u {vrefn})
rrn vrefn_src vrefn 10
vcm vcm_src 0 pwl(0 0 2u 0.9)
rcm vcm_src vcm 1k
ccm vcm 0 5p

* ota biases
ibn1 vdd ibn1 pwl(0 0 2u 10u)
rbn1 vdd ibn1 100meg
ibn2 vdd ibn2 pwl(0 0 2u 7u)
rbn2 vdd ibn2 100meg

* buffer output shorted at its common mode
vsh in_src 0 pwl(0 0 2u 0.9)
rip in_src inp 1k
rin in_src inn 1k

xdut inp inn vrefp vrefn vcm p1 p1d p2 p2d chop chopb clk mrst ibn1 ibn2 bit vdd 0 brs_modulator
.include $ROOT/spice/brs_modulator.sp
.include $ROOT/benches/nominal.spice
cbit bit 0 20f

.options klu
.save v(vdd_src) v(clk) v(bit) v(mrst) v(vrefp) v(vrefn) v(xdut.y1p) v(xdut.y1n)
* Gear integration, as in the offset deck: the trapezoidal rule rings on switch edges that it
* crosses in one step, and the charge left on floating nodes then changes from cycle to cycle
.option method=gear
* power-up, the 4-cycle hold of the short-hold build, the wait for the first FRAME and the
* one-period guard end near 16.5 us, and the window's chop periods 8 us each after that
.param tstop = {17.5u + n_periods * 8u}
.tran 0.5n {tstop} 0 20n uic

.control
set num_threads=1
run
let vhalf = 0.5 * v(vdd_src)[length(v(vdd_src)) - 1]
let tcyc = 500n
let ncyc = 16 * n_periods

* counted edges from the reset of the first counting window after the guard, whole chop
* periods; the first MRST fall ends the wait for the first FRAME, the second starts that window
meas tran tmrst when v(mrst)=vhalf fall=2
meas tran tfirst when v(clk)=vhalf rise=1 td=tmrst
let tlast = tfirst + (ncyc - 1) * tcyc
let vref_pins = v(vrefp) - v(vrefn)
meas tran vref avg vref_pins from=tmrst to=tlast

* first integrator late in phi1 before the first integrating cycle, after the second chop period
* and after the last, all in the same chop state
let tstart = tfirst - 300n
let tmid = tfirst + ncyc / 2 * tcyc - 300n
let tend = tlast + 200n
meas tran y1p_start find v(xdut.y1p) at=tstart
meas tran y1n_start find v(xdut.y1n) at=tstart
meas tran y1p_mid find v(xdut.y1p) at=tmid
meas tran y1n_mid find v(xdut.y1n) at=tmid
meas tran y1p_end find v(xdut.y1p) at=tend
meas tran y1n_end find v(xdut.y1n) at=tend
let dy1 = (y1p_end - y1n_end) - (y1p_start - y1n_start)
let dy1_half = (y1p_mid - y1n_mid) - (y1p_start - y1n_start)

* ones at the clock edges, read from a uniform copy of BIT on the 0.5 ns grid
set tplot = $curplot
set first = "$&tfirst"
set half = "$&vhalf"
set cycles = "$&ncyc"
linearize v(bit)
let ones = 0
let ones_half = 0
let k = 0
while k < $cycles
  let idx = floor(($first + k * 500n) / 0.5n + 0.5)
  let b = v(bit)[$&idx]
  if b > $half
    let ones = ones + 1
    if k < $cycles / 2
      let ones_half = ones_half + 1
    end
  end
  let k = k + 1
end
set count = "$&ones"
set count_half = "$&ones_half"
setplot $tplot
let ones = $count
let ones_half = $count_half

* referred to the sense input by the nominal gains, Cs1 / Cdac1 and the front gain
let mean = ones / ncyc
let mean_half = ones_half / (ncyc / 2)
* one count is 563 uV at the sense input, far above the 5 uV the row holds, so the offset adds the
* first integrator's change over the window, which holds what the count leaves unresolved;
* Cs1 / Cint1 from the drawn sizes
let vos_count_uv = abs((2 * mean - 1) * vref / cs_cd1_nom / front_gain_nom) * 1e6
let vos_uv = ((2 * mean - 1) * vref / cs_cd1_nom + dy1 / (ncyc * cs_ci1_nom)) / front_gain_nom * 1e6
let vos_half_uv = ((2 * mean_half - 1) * vref / cs_cd1_nom + dy1_half / (ncyc / 2 * cs_ci1_nom)) / front_gain_nom * 1e6
let vos_abs_uv = abs(vos_uv)
* the figure has settled when the first half of the window alone gives it within 0.5 uV
let vos_settle_uv = abs(vos_uv - vos_half_uv)

echo "ones = $&ones"
echo "mean = $&mean"
* a figure that still moves by more than 0.5 uV between the two halves is not printed
if tend gt time[length(time) - 1]
  echo "window cut: it ends after the run, so no offset is printed"
else
  if vos_settle_uv gt 0.5
    echo "not settled: the first half of the window alone differs by $&vos_settle_uv uV"
  else
    echo "vos_abs_uv = $&vos_abs_uv"
  end
end
echo "vos_count_uv = $&vos_count_uv"
echo "vos_settle_uv = $&vos_settle_uv"
let dy1_mv = dy1 * 1e3
echo "dy1_mv = $&dy1_mv"
let window_start_us = tmrst * 1e6
let window_end_us = tend * 1e6
echo "window_start_us = $&window_start_us"
echo "window_end_us = $&window_end_us"
.endc
.end
