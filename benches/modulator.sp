brs_modulator bitstream mean and integrator swings at a dc input
.param vin=0.167 tcyc=500n vrefp=1.4 vrefn=0.4

.include $ROOT/build/rtl/seq_path_w8.spice
.include $ROOT/benches/nominal.spice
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

* buffer output
vip inp_src 0 pwl(0 0 2u {0.9 + vin / 2})
vin inn_src 0 pwl(0 0 2u {0.9 - vin / 2})
rip inp_src inp 1k
rin inn_src inn 1k

xdut inp inn vrefp vrefn vcm p1 p1d p2 p2d chop chopb clk mrst ibn1 ibn2 bit vdd 0 brs_modulator
.include $ROOT/spice/brs_modulator.sp
cbit bit 0 20f

.options klu
.save v(vdd_src) v(vcm) v(clk) v(bit) v(mrst) v(frame) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p)
+ v(xdut.y2n)
* power-up, the 32-cycle hold, the wait for the first FRAME and the two-period guard end near
* 38.5 us, and the 256 cycles of the window 128 us later
.tran 0.5n 167.5u 0 20n uic

.control
set num_threads=1
run
let vhalf = 0.5 * v(vdd_src)[length(v(vdd_src)) - 1]
let tcyc = 500n
let ncyc = 256

* the first counted edge is the second after the reset, where BIT holds the decision taken
* on the reset state, the one the dac applies in the first integrating cycle
meas tran tmrst when v(mrst)=vhalf fall=2
let tmrst_early = tmrst - 600n
meas tran tframe when v(frame)=vhalf rise=1 td=$&tmrst_early
meas tran tedge when v(clk)=vhalf rise=1 td=tmrst
let tfirst = tedge
let tlast = tfirst + (ncyc - 1) * tcyc
let frame_to_reset_ns = (tmrst - tframe) * 1e9

* swings over the window
meas tran y1p_max max v(xdut.y1p) from=tmrst to=tlast
meas tran y1n_max max v(xdut.y1n) from=tmrst to=tlast
meas tran y1p_min min v(xdut.y1p) from=tmrst to=tlast
meas tran y1n_min min v(xdut.y1n) from=tmrst to=tlast
meas tran y2p_max max v(xdut.y2p) from=tmrst to=tlast
meas tran y2n_max max v(xdut.y2n) from=tmrst to=tlast
meas tran y2p_min min v(xdut.y2p) from=tmrst to=tlast
meas tran y2n_min min v(xdut.y2n) from=tmrst to=tlast
let int1_max_v = max(y1p_max, y1n_max)
let int1_min_v = min(y1p_min, y1n_min)
let int2_max_v = max(y2p_max, y2n_max)
let int2_min_v = min(y2p_min, y2n_min)

* differential and common mode of each integrator over the window
let y1d = v(xdut.y1p) - v(xdut.y1n)
let y1c = 0.5 * (v(xdut.y1p) + v(xdut.y1n))
let y2d = v(xdut.y2p) - v(xdut.y2n)
let y2c = 0.5 * (v(xdut.y2p) + v(xdut.y2n))
meas tran y1d_max max y1d from=tmrst to=tlast
meas tran y1d_min min y1d from=tmrst to=tlast
meas tran y1d_avg avg y1d from=tmrst to=tlast
meas tran y1c_max max y1c from=tmrst to=tlast
meas tran y1c_min min y1c from=tmrst to=tlast
meas tran y1c_avg avg y1c from=tmrst to=tlast
meas tran y2d_max max y2d from=tmrst to=tlast
meas tran y2d_min min y2d from=tmrst to=tlast
meas tran y2d_avg avg y2d from=tmrst to=tlast
meas tran y2c_max max y2c from=tmrst to=tlast
meas tran y2c_min min y2c from=tmrst to=tlast
meas tran y2c_avg avg y2c from=tmrst to=tlast
meas tran vcm_avg avg v(vcm) from=tmrst to=tlast
wrdata swing.txt v(clk) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

* ones at the clock edges, read from a uniform copy of BIT on the 0.5 ns grid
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

* error in percent of the 50 mV full scale, ideal transfer 1/2 + vsense / 144 mV, the input
* referred to the sense voltage by the nominal front gain
let vin_pins = v(inp) - v(inn)
meas tran vdiff avg vin_pins from=tmrst to=tlast
let mean = ones / ncyc
let err_pct_fs = 100 * ((2 * mean - 1) * 72m - vdiff / front_gain_nom) / 50m

echo "ones = $&ones"
echo "mean = $&mean"
echo "err_pct_fs = $&err_pct_fs"
echo "int1_max_v = $&int1_max_v"
echo "int1_min_v = $&int1_min_v"
echo "int2_max_v = $&int2_max_v"
echo "int2_min_v = $&int2_min_v"
echo "frame_to_reset_ns = $&frame_to_reset_ns"
echo "y1_diff_max_v = $&y1d_max"
echo "y1_diff_min_v = $&y1d_min"
echo "y1_diff_avg_v = $&y1d_avg"
echo "y1_cm_max_v = $&y1c_max"
echo "y1_cm_min_v = $&y1c_min"
echo "y1_cm_avg_v = $&y1c_avg"
echo "y2_diff_max_v = $&y2d_max"
echo "y2_diff_min_v = $&y2d_min"
echo "y2_diff_avg_v = $&y2d_avg"
echo "y2_cm_max_v = $&y2c_max"
echo "y2_cm_min_v = $&y2c_min"
echo "y2_cm_avg_v = $&y2c_avg"
echo "vcm_avg_v = $&vcm_avg"
.endc
.end
