strongarm decision time with the bit flip-flop and dac as load
.param vin=1m
.param tramp = 200n
.param tpu = 300n
.options klu

* supplies, the comparator has its own to take its charge
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
vsa vdd vdda 0

* second integrator output, 1 mV differential, sign alternating -, +, -, up with the supply
vcm cm 0 pwl(0 0 {tramp} 0.9)
vip inp0 0 pwl(0 0 {tramp} {0.9-vin/2} {tpu+95n} {0.9-vin/2} {tpu+97n} {0.9+vin/2} {tpu+195n} {0.9+vin/2} {tpu+197n} {0.9-vin/2})
vin inn0 0 pwl(0 0 {tramp} {0.9+vin/2} {tpu+95n} {0.9+vin/2} {tpu+97n} {0.9-vin/2} {tpu+195n} {0.9-vin/2} {tpu+197n} {0.9+vin/2})
rip inp0 inp 1k
rin inn0 inn 1k
cip inp 0 0.5p
cin inn 0 0.5p

* clocks once the supply is up, latch at the end of phi2, flip-flop 30 ns later, dac phase after that
vlat lat0 0 pwl(0 0 {tpu+50n} 0 {tpu+52n} {vdd} {tpu+90n} {vdd} {tpu+92n} 0 {tpu+150n} 0 {tpu+152n} {vdd} {tpu+190n} {vdd} {tpu+192n} 0 {tpu+250n} 0 {tpu+252n} {vdd} {tpu+290n} {vdd} {tpu+292n} 0)
rlat lat0 latch 100
vclk clk0 0 pwl(0 0 {tpu+80n} 0 {tpu+82n} {vdd} {tpu+100n} {vdd} {tpu+102n} 0 {tpu+180n} 0 {tpu+182n} {vdd} {tpu+200n} {vdd} {tpu+202n} 0 {tpu+280n} 0 {tpu+282n} {vdd} {tpu+300n} {vdd} {tpu+302n} 0)
rclk clk0 clk 100
vp2 p20 0 pwl(0 0 {tpu+110n} 0 {tpu+112n} {vdd} {tpu+140n} {vdd} {tpu+142n} 0 {tpu+210n} 0 {tpu+212n} {vdd} {tpu+240n} {vdd} {tpu+242n} 0 {tpu+310n} 0 {tpu+312n} {vdd})
rp2 p20 p2 100

xcmp inp inn latch outp outn vdda 0 brs_sarm
xff clk outp 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1
xinv bit 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_1

* references and dac capacitors
vrp vrp0 0 pwl(0 0 {tramp} 1.4)
vrn vrn0 0 pwl(0 0 {tramp} 0.4)
rrp vrp0 vrefp 10
rrn vrn0 vrefn 10
xdac vrefp vrefn bit bitb p2 dp dn vdd 0 brs_dac
xcdp dp cm sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcdn dn cm sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

.csparam tpu = {tpu}

.control
set num_threads=1
save latch outp bit dp dn vsa#branch vdda
let tstop = tpu + 330n
tran 0.02n $&tstop 0 0.02n uic
let t = tpu + 40n
meas tran vsupply find v(vdda) at=$&t
let vhalf = vsupply / 2

* decision after each latch edge, the first only sets the state
meas tran tpos_edge when v(latch)=vhalf rise=2
let t = tpu + 150n
meas tran tpos when v(outp)=vhalf rise=1 from=$&t
meas tran tneg_edge when v(latch)=vhalf rise=3
let t = tpu + 250n
meas tran tneg when v(outp)=vhalf fall=1 from=$&t
let tdp = (tpos - tpos_edge) * 1e9
let tdn = (tneg - tneg_edge) * 1e9
let tdec = tdp
if tdn > tdec
  let tdec = tdn
end
echo "t_decide_pos_ns = $&tdp"
echo "t_decide_neg_ns = $&tdn"
echo "t_decide_ns = $&tdec"

* bit and dac plates in the phase after the first two decisions, - then +
let t = tpu + 135n
meas tran b1 find v(bit) at=$&t
let t = tpu + 139n
meas tran dp1 find v(dp) at=$&t
meas tran dn1 find v(dn) at=$&t
let t = tpu + 235n
meas tran b2 find v(bit) at=$&t
let t = tpu + 239n
meas tran dp2 find v(dp) at=$&t
meas tran dn2 find v(dn) at=$&t
let ok = 1
if b1 > vhalf
  let ok = 0
end
if b2 < vhalf
  let ok = 0
end
if abs(dp1 - 0.4) > 1m
  let ok = 0
end
if abs(dn1 - 1.4) > 1m
  let ok = 0
end
if abs(dp2 - 1.4) > 1m
  let ok = 0
end
if abs(dn2 - 0.4) > 1m
  let ok = 0
end
echo "bit_ok = $&ok"

* comparator charge over one cycle, scaled to the 2 MHz clock
let t1 = tpu + 150n
let t2 = tpu + 250n
meas tran qcyc integ vsa#branch from=$&t1 to=$&t2
let idd = qcyc * 2e6 * 1e6
echo "idd_ua = $&idd"
.endc
.end
