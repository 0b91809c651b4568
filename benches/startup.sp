whole IP powering up, rails in either order, with the sequencer's own start-up calibration
.param vsense = 20m
.param t_rail = {rail_first > 0.5 ? 1u : 13u}
.param t_core = {rail_first > 0.5 ? 13u : 1u}
.param t_rst = {max(t_rail, t_core) + 11u}

.include $ROOT/build/rtl/seq_path_w8.spice
.include $ROOT/spice/brs_seq_cosim.spice
.include $ROOT/spice/brs_core.sp
.include $ROOT/spice/brs_modulator.sp
.include $ROOT/spice/bafrailsense.sp

* 10 us ramps, each supply held at 0 V by its own source until it starts
vdd vdd_s 0 pwl(0 0 {t_core} 0 {t_core + 10u} {vdd})
rdd vdd_s vdd 1
vrail rail_s 0 pwl(0 0 {t_rail} 0 {t_rail + 10u} {vrail})
rrail rail_s vrail 0.05

* shunt, kelvin lines, and a load that draws its current as the rail comes up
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

* references, the ADC reference from the bench, ramped with VDD
iref vdd iref pwl(0 0 {t_core} 0 {t_core + 10u} 10u)
rref vdd iref 100meg
vrefp refp_s 0 pwl(0 0 {t_core} 0 {t_core + 10u} 1.40)
rrefp refp_s vrefp 10
vrefn refn_s 0 pwl(0 0 {t_core} 0 {t_core + 10u} 0.40)
rrefn refn_s vrefn 10

* clock and reset through kit drivers on VDD
vclk clkb_s 0 pulse({vdd} 0 0 2n 2n 248n 500n)
rclk clkb_s clkb 50
xclkdrv clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
* the board's supervisor holds RST_N low until 1 us after the later supply is up, because brs_seq
* has no power-on reset and a RST_N that follows VDD leaves its state unknown
vrst rst_s 0 pwl(0 0 {t_rst} 0 {t_rst + 2n} {vdd})
rrst rst_s rst_in 50
xrstdrv rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vreq cal_req 0 0

xdut vdd 0 vrail sns_p sns_n load iref vrefp vrefn clk rst_n cal_req bit frame
+ gain_valid read_valid cal_busy bafrailsense
cbit bit 0 20f
cframe frame 0 20f

* every node is kept for the stress pass
* the later rail reaches 90 % at about 22 us, and the run goes on 90 us past it
.options klu
* the trapezoidal rule stepped over latch edges and left stack nodes of the gates beyond the rails
.option method=gear
.param tstop = 113u
.tran 0.5n {tstop} 0 20n uic

.control
set num_threads=1
run
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let vrail_v = v(vrail)[length(v(vrail)) - 1]

* 90 % points of both rails, and the end of the run
let vdd_90 = 0.9 * vdd_v
let vrail_90 = 0.9 * vrail_v
meas tran t_vdd when v(vdd)=$&vdd_90 rise=1
meas tran t_vrail when v(vrail)=$&vrail_90 rise=1
let t_rails = max(t_vdd, t_vrail)
let t_rails_us = t_rails * 1e6
let t_end = time[length(time) - 1]
let t_end_us = t_end * 1e6
echo "t_rails_us = $&t_rails_us"
echo "t_end_us = $&t_end_us"

* a run shorter than 90 us past the later rail leaves every figure out
if t_end lt t_rails + 90u
  echo "the run ends less than 90 us after the later rail's 90 % point"
else
  let vsd = v(sns_p) - v(sns_n)
  let sense_from = t_end - 40u
  meas tran vsns avg vsd from=$&sense_from to=$&t_end
  let ideal = 0.5 + vsns / 144m
  wrdata startup.txt v(vdd) v(vrail) v(clk) v(bit) v(frame)
  shell tclsh $ROOT/tcl/tvalid.tcl startup.txt -vdd $&vdd_v -ideal $&ideal

  * stress on every 1.8 V device, from the netlist of this run
  shell tclsh $ROOT/tcl/stress.tcl script run.sp stress.inc
  source stress.inc
  shell tclsh $ROOT/tcl/stress.tcl report stress.inc
end
.endc
.end
