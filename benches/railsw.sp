brs_railsw with its level shifters and drivers, one rail plate, settling, rail current and power-up state

.options reltol=1e-5 vntol=1u abstol=1p
.options klu
.param vsense = 0.06
.param tcyc = 500n
.param tramp = 1u
.param tpu = 2u

* supplies and sense lines ramp from 0 V, the shunt drop held at the largest sense voltage
vsup vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup vdd_src vdd 1
vrail rail_src 0 pwl(0 0 {tramp} {vrail})
rrail rail_src rail 0.05
rsnsp rail sns_p 0.02
vsnsn snsn_src 0 pwl(0 0 {tramp} {vrail - vsense})
rsnsn snsn_src sns_n 0.02
vcm vcm_src 0 pwl(0 0 {tramp} 0.9)
rcm vcm_src vcm 10

* break-before-make controls with 2 ns edges through drivers, 3 ns apart at mid-swing and 1 ns with both fully off,
* tighter than the gaps that brs_clkgen gives; they start once the supplies are up
vctln ctln_src 0 pulse(0 {vdd} {tpu + 100n} 2n 2n 246n {tcyc})
rctln ctln_src ctln_in 50
xdrvn ctln_in 0 0 vdd vdd ctl_n sky130_fd_sc_hd__buf_2
vctlp ctlp_src 0 pulse({vdd} 0 {tpu + 97n} 2n 2n 254n {tcyc})
rctlp ctlp_src ctlp_in 50
xdrvp ctlp_in 0 0 vdd vdd ctl_p sky130_fd_sc_hd__buf_2
cctln ctl_n 0 20f
cctlp ctl_p 0 20f

* one rail plate, its low-voltage plate held at VCM_IN through a reset-switch resistance
xlp ctl_p gate_p rail vdd 0 brs_lshift_on
xln ctl_n gate_n rail vdd 0 brs_lshift
xsp plate sns_p gate_p rail brs_railsw
xsn plate sns_n gate_n rail brs_railsw
xcap lv plate sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rlv lv vcm 500
cgp gate_p 0 5f
cgn gate_n 0 5f

* power-up copy, rail ramped in 10 us with VDD held at 0
vsup2 vdd2_src 0 0
rsup2 vdd2_src vdd2 1
vrail2 rail2_src 0 pwl(0 0 200n 0 10.2u {vrail})
rrail2 rail2_src rail2 0.05
rsnsp2 rail2 sns_p2 0.02
rsnsn2 rail2 sns_n2 0.02
xlp2 0 gate_p2 rail2 vdd2 0 brs_lshift_on
xln2 0 gate_n2 rail2 vdd2 0 brs_lshift
xsp2 plate2 sns_p2 gate_p2 rail2 brs_railsw
xsn2 plate2 sns_n2 gate_n2 rail2 brs_railsw
xcap2 lv2 plate2 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
rlv2 lv2 0 500

.save v(rail) v(sns_n) v(sns_p) v(plate) v(lv) v(vcm) v(ctl_n) v(ctl_p) v(gate_p) v(gate_n)
+ v(vdd) v(xlp.inb) v(xln.inb) i(vrail) i(vsnsn) v(rail2) v(gate_p2) v(gate_n2)
.tran 0.5n {tpu + 11u} 0 0.5n uic
.csparam tpu = {tpu}

.control
set num_threads=1
run
let tcyc = 500n
let last = length(time) - 1
let vmid = 0.5 * v(vdd)[last]
let err_hi = abs(v(plate) - v(sns_n))
let err_lo = abs(v(plate) - v(sns_p))
let err_lv = abs(v(lv) - v(vcm))
let band = 0.001 * (v(sns_p)[last] - v(sns_n)[last])

* settling after each phase edge of the fourth cycle, rail plate and low-voltage plate
meas tran ton when v(ctl_n)=vmid rise=4
meas tran toff when v(ctl_n)=vmid fall=4
let tend = ton + 240n
meas tran ts1 when err_hi=$&band fall=last from=$&ton to=$&tend
meas tran ts2 when err_lv=$&band fall=last from=$&ton to=$&tend
let tend = toff + 240n
meas tran ts3 when err_lo=$&band fall=last from=$&toff to=$&tend
meas tran ts4 when err_lv=$&band fall=last from=$&toff to=$&tend
let settle = ts1 - ton
if ts2 - ton gt settle
  let settle = ts2 - ton
end
if ts3 - toff gt settle
  let settle = ts3 - toff
end
if ts4 - toff gt settle
  let settle = ts4 - toff
end

* gate overlap at the switch, both gates below the rail by more than a threshold
let both_on = (v(gate_p) lt v(rail) - 0.7) * (v(gate_n) lt v(rail) - 0.7)
let t1 = tpu + 1u
let t2 = tpu + 2u
let t10 = tpu + 10u
meas tran overlap max both_on from=$&t1 to=$&t10

* rail current over 16 cycles, lshifts, drivers and sense lines
meas tran irail avg i(vrail) from=$&t2 to=$&t10
meas tran isnsn avg i(vsnsn) from=$&t2 to=$&t10

* 1.8 V devices: the bench drivers and each level shifter's input inverter
* differences are taken on a 0.5 ns grid and held for three points, so that only stress lasting 1 ns counts
let stress = abs(v(vdd))
foreach pair ctl_n ctl_p xlp.inb xln.inb vdd,ctl_n vdd,ctl_p vdd,xlp.inb vdd,xln.inb ctl_p,xlp.inb ctl_n,xln.inb
  let d = abs(v($pair))
  let stress = (d gt stress) * d + (d le stress) * stress
end
let v18pk = vecmax(stress)
set v18peak = "$&v18pk"
linearize v(vdd) v(ctl_n) v(ctl_p) v(xlp.inb) v(xln.inb)
let stress = abs(v(vdd))
foreach pair ctl_n ctl_p xlp.inb xln.inb vdd,ctl_n vdd,ctl_p vdd,xlp.inb vdd,xln.inb ctl_p,xlp.inb ctl_n,xln.inb
  let d = abs(v($pair))
  let stress = (d gt stress) * d + (d le stress) * stress
end
let m = length(stress)
let held = stress[0,m-3]
let d = stress[1,m-2]
let held = (d lt held) * d + (d ge held) * held
let d = stress[2,m-1]
let held = (d lt held) * d + (d ge held) * held
let v18 = vecmax(held)
set v18held = "$&v18"
setplot tran1

* power-up state at the end of the ramp
meas tran gp2 find v(gate_p2) at=10.9u
meas tran gn2 find v(gate_n2) at=10.9u
meas tran r2 find v(rail2) at=10.9u

let settle_ns = settle * 1e9
let irail_ua = abs(irail + isnsn) * 1e6
let v18_max_v = $v18held
let v18_peak_v = $v18peak
let gate_overlap = overlap
let sw_p_on = gp2 lt 0.5 * r2
let sw_n_on = gn2 lt 0.5 * r2
echo "settle_ns = $&settle_ns"
echo "irail_ua = $&irail_ua"
echo "v18_max_v = $&v18_max_v"
echo "v18_peak_v = $&v18_peak_v"
echo "gate_overlap = $&gate_overlap"
echo "sw_p_on = $&sw_p_on"
echo "sw_n_on = $&sw_n_on"
.endc
.end
