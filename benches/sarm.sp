strongarm decision time with the bit flip-flop and dac as load
.param vin=1m

* supplies, the comparator has its own to take its charge
vsup vsup 0 {vdd}
rsup vsup vdd 1
vsa vdd vdda 0

* second integrator output, 1 mV differential, sign alternating -, +, -
vcm cm 0 0.9
vip inp0 0 pwl(0 {0.9-vin/2} 95n {0.9-vin/2} 97n {0.9+vin/2} 195n {0.9+vin/2} 197n {0.9-vin/2})
vin inn0 0 pwl(0 {0.9+vin/2} 95n {0.9+vin/2} 97n {0.9-vin/2} 195n {0.9-vin/2} 197n {0.9+vin/2})
rip inp0 inp 1k
rin inn0 inn 1k
cip inp 0 0.5p
cin inn 0 0.5p

* clocks, latch at the end of phi2, flip-flop 30 ns later, dac phase after that
vlat lat0 0 pwl(0 0 50n 0 52n {vdd} 90n {vdd} 92n 0 150n 0 152n {vdd} 190n {vdd} 192n 0 250n 0 252n {vdd} 290n {vdd} 292n 0)
rlat lat0 latch 100
vclk clk0 0 pwl(0 0 80n 0 82n {vdd} 100n {vdd} 102n 0 180n 0 182n {vdd} 200n {vdd} 202n 0 280n 0 282n {vdd} 300n {vdd} 302n 0)
rclk clk0 clk 100
vp2 p20 0 pwl(0 0 110n 0 112n {vdd} 140n {vdd} 142n 0 210n 0 212n {vdd} 240n {vdd} 242n 0 310n 0 312n {vdd})
rp2 p20 p2 100

xcmp inp inn latch outp outn vdda 0 brs_sarm
xff clk outp 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1
xinv bit 0 0 vdd vdd bitb sky130_fd_sc_hd__inv_1

* references and dac capacitors
vrp vrp0 0 1.4
vrn vrn0 0 0.4
rrp vrp0 vrefp 10
rrn vrn0 vrefn 10
xdac vrefp vrefn bit bitb p2 dp dn vdd 0 brs_dac
xcdp dp cm sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcdn dn cm sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

.control
set num_threads=1
save latch outp bit dp dn vsa#branch vdda
tran 0.02n 330n
meas tran vsupply find v(vdda) at=40n
let vhalf = vsupply / 2

* decision after each latch edge, the first only sets the state
meas tran tpos_edge when v(latch)=vhalf rise=2
meas tran tpos when v(outp)=vhalf rise=1 from=150n
meas tran tneg_edge when v(latch)=vhalf rise=3
meas tran tneg when v(outp)=vhalf fall=1 from=250n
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
meas tran b1 find v(bit) at=135n
meas tran dp1 find v(dp) at=139n
meas tran dn1 find v(dn) at=139n
meas tran b2 find v(bit) at=235n
meas tran dp2 find v(dp) at=239n
meas tran dn2 find v(dn) at=239n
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
meas tran qcyc integ vsa#branch from=150n to=250n
let idd = qcyc * 2e6 * 1e6
echo "idd_ua = $&idd"
.endc
.end
