brs_clkgen phases, handover window, state latches, select, reset and rail plate controls

.param tcyc = 500n

* supply ramp
vsup vdd_src 0 pwl(0 0 200n {vdd})
rsup vdd_src vdd 1
cdec vdd 0 100p

* clock with 2 ns edges through a driver, rising at about 1 ns and every 500 ns
vclk clk_src 0 pulse({vdd} 0 0 2n 2n 248n {tcyc})
rclk clk_src clk_in 50
xclkdrv clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cclk clk 0 20f

* cycle state as from the sequencer, through drivers like the clock's, each line moving state_ns
* after the rising CLK edge: held, two reset-only cycles from 1.0 us, then A and B alternating
* with the chop state turning every four cycles, and held again from 10.0 us
vrsta rsta_src 0 pwl(0 {vdd} 1000n {vdd} 1002n 0 2000n 0 2002n {vdd} 2500n {vdd} 2502n 0
+ 3000n 0 3002n {vdd} 3500n {vdd} 3502n 0 4000n 0 4002n {vdd} 4500n {vdd} 4502n 0
+ 5000n 0 5002n {vdd} 5500n {vdd} 5502n 0 6000n 0 6002n {vdd} 6500n {vdd} 6502n 0
+ 7000n 0 7002n {vdd} 7500n {vdd} 7502n 0 8000n 0 8002n {vdd} 8500n {vdd} 8502n 0
+ 9000n 0 9002n {vdd} 9500n {vdd} 9502n 0 10000n 0 10002n {vdd}) td={state_ns * 1n}
vrstb rstb_src 0 pwl(0 {vdd} 1000n {vdd} 1002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0
+ 3500n 0 3502n {vdd} 4000n {vdd} 4002n 0 4500n 0 4502n {vdd} 5000n {vdd} 5002n 0
+ 5500n 0 5502n {vdd} 6000n {vdd} 6002n 0 6500n 0 6502n {vdd} 7000n {vdd} 7002n 0
+ 7500n 0 7502n {vdd} 8000n {vdd} 8002n 0 8500n 0 8502n {vdd} 9000n {vdd} 9002n 0
+ 9500n 0 9502n {vdd}) td={state_ns * 1n}
vchop chop_src 0 pwl(0 {vdd} 4000n {vdd} 4002n 0 6000n 0 6002n {vdd} 8000n {vdd} 8002n 0
+ 10000n 0 10002n {vdd}) td={state_ns * 1n}
rrsta rsta_src rsta_in 50
rrstb rstb_src rstb_in 50
rchop chop_src chop_in 50
xrstadrv rsta_in 0 0 vdd vdd next_rsta sky130_fd_sc_hd__inv_2
xrstbdrv rstb_in 0 0 vdd vdd next_rstb sky130_fd_sc_hd__inv_2
xchopdrv chop_in 0 0 vdd vdd next_chop sky130_fd_sc_hd__inv_2
cnext_rsta next_rsta 0 20f
cnext_rstb next_rstb 0 20f
cnext_chop next_chop 0 20f

xdut clk next_rsta next_rstb next_chop p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n
+ bp_p bp_n bn_p bn_n chop chopb vdd 0 brs_clkgen

* loads, estimated
* phases: eight native switch gates of W 10 L 0.5 (about 20 fF each) and 300 um of wire
cp1 p1 0 200f
cp1d p1d 0 200f
cp2 p2 0 200f
cp2d p2d 0 200f
* select and reset: two native switches of W 10 L 0.5 and 200 um of wire
csela sela 0 60f
cselb selb 0 60f
crsta rsta 0 60f
crstb rstb 0 60f
* rail controls: one level-shifter input (a 1.8 V inverter and a g5v0d10v5 gate) and 250 um of wire
cap_p ap_p 0 40f
cap_n ap_n 0 40f
can_p an_p 0 40f
can_n an_n 0 40f
cbp_p bp_p 0 40f
cbp_n bp_n 0 40f
cbn_p bn_p 0 40f
cbn_n bn_n 0 40f
* chop: buffer and first-integrator choppers, about 16 switch gates
cchop chop 0 150f
cchopb chopb 0 150f

.options klu
.save v(vdd_src) i(vsup) v(clk) v(next_rsta) v(p1) v(p1d) v(p2) v(p2d) v(sela) v(selb) v(rsta)
+ v(rstb) v(ap_p) v(ap_n) v(an_p) v(an_n) v(bp_p) v(bp_n) v(bn_p) v(bn_n) v(chop)
.tran 0.5n 10.5u 0 20n uic

.control
set num_threads=1

* first with the 20 ns step limit of the whole-IP benches, for the cost and the plate states
run
rusage all
let vmid = 0.5 * v(vdd_src)[length(v(vdd_src)) - 1]
let steady = (time gt 5u) * (time le 9u)
let points_per_cycle = mean(steady) * length(steady) / 8
let chp = v(chop) gt vmid
let sa = v(sela) gt vmid
let sb = v(selb) gt vmid
let want_ap = sa * chp
let want_an = sa * (1 - chp)
let want_bp = sb * chp
let want_bn = sb * (1 - chp)
let perr = abs((v(ap_n) gt vmid) - want_ap) + abs((v(ap_p) gt vmid) - 1 + want_ap)
let perr = perr + abs((v(an_n) gt vmid) - want_an) + abs((v(an_p) gt vmid) - 1 + want_an)
let perr = perr + abs((v(bp_n) gt vmid) - want_bp) + abs((v(bp_p) gt vmid) - 1 + want_bp)
let perr = perr + abs((v(bn_n) gt vmid) - want_bn) + abs((v(bn_p) gt vmid) - 1 + want_bn)
let perr_p1 = perr * (v(p1) gt vmid)
meas tran perr_coarse integ perr_p1 from=0 to=10.3u
set points = "$&points_per_cycle"
set coarse_err = "$&perr_coarse"

* then with 0.5 ns steps, so that gaps of a few ns are resolved
tran 0.5n 10.5u 0 0.5n uic
let vdd_end = v(vdd_src)[length(v(vdd_src)) - 1]
let vlo = 0.1 * vdd_end
let vmid = 0.5 * vdd_end
let vhi = 0.9 * vdd_end
let tcyc = 500n

* state line arrival after the clock
meas tran tclk when v(clk)=vmid rise=3
meas tran tstate when v(next_rsta)=vmid rise=1
let state_delay_ns = (tstate - tclk) * 1e9

* phase gaps, intervals with every phase below 10 %
* margins below the threshold are used rather than logic vectors, so that each crossing interpolates
let hi = v(p1)
foreach phase p1d p2 p2d
  let x = v($phase)
  let hi = (x gt hi) * x + (x le hi) * hi
end
let low = vlo - hi
let n = length(low)
let up = ((low[1,n-1] gt 0) - (low[0,n-2] gt 0)) gt 0.5
let nlow = mean(up) * length(up) - (low[n-1] gt 0)
let gap12 = 1
let gap21 = 1
let ngap = 0
let k = 1
while k le nlow
  meas tran tlo when low=0 rise=$&k
  meas tran thi when low=0 fall=1 td=$&tlo
  let w = thi - tlo
  let ph = tlo - floor(tlo / tcyc) * tcyc
  if w lt 100n
    let ngap = ngap + 1
    if ph gt 200n
      if w lt gap12
        let gap12 = w
      end
    else
      if w lt gap21
        let gap21 = w
      end
    end
  end
  let k = k + 1
end

* rail switch controls, both-off interval of each plate
let bbm = 1
foreach plate ap an bp bn
  let x = v({$plate}_p)
  let y = v({$plate}_n)
  let off = vlo - ((x gt y) * x + (x le y) * y)
  let up = ((off[1,n-1] gt 0) - (off[0,n-2] gt 0)) gt 0.5
  let noff = mean(up) * length(up) - (off[n-1] gt 0)
  let k = 1
  while k le noff
    meas tran tlo when off=0 rise=$&k
    meas tran thi when off=0 fall=1 td=$&tlo
    let w = thi - tlo
    if w lt 100n
      if w lt bbm
        let bbm = w
      end
    end
    let k = k + 1
  end
end

* low-voltage controls, pairs that must never be on together
let bbmsel = 1
let x = v(sela)
let y = v(selb)
let off1 = vlo - ((x gt y) * x + (x le y) * y)
let y = v(rsta)
let off2 = vlo - ((x gt y) * x + (x le y) * y)
let x = v(selb)
let y = v(rstb)
let off3 = vlo - ((x gt y) * x + (x le y) * y)
foreach pair off1 off2 off3
  let off = $pair
  let up = ((off[1,n-1] gt 0) - (off[0,n-2] gt 0)) gt 0.5
  let noff = mean(up) * length(up) - (off[n-1] gt 0)
  let k = 1
  while k le noff
    meas tran tlo when off=0 rise=$&k
    meas tran thi when off=0 fall=1 td=$&tlo
    let w = thi - tlo
    if w lt 100n
      if w lt bbmsel
        let bbmsel = w
      end
    end
    let k = k + 1
  end
end

* plate states in phi1, when nothing may move
* the selected pair has one rail plate on SNS_N, AN or BN while CHOP is low and AP or BP while it is high,
* the other plate on SNS_P, and the pair in reset has both on SNS_P; errors are integrated over phi1
* until the held state is latched at 10.25 us
let chp = v(chop) gt vmid
let sa = v(sela) gt vmid
let sb = v(selb) gt vmid
let p1hi = v(p1) gt vmid
let want_ap = sa * chp
let want_an = sa * (1 - chp)
let want_bp = sb * chp
let want_bn = sb * (1 - chp)
let perr = abs((v(ap_n) gt vmid) - want_ap) + abs((v(ap_p) gt vmid) - 1 + want_ap)
let perr = perr + abs((v(an_n) gt vmid) - want_an) + abs((v(an_p) gt vmid) - 1 + want_an)
let perr = perr + abs((v(bp_n) gt vmid) - want_bp) + abs((v(bp_p) gt vmid) - 1 + want_bp)
let perr = perr + abs((v(bn_n) gt vmid) - want_bn) + abs((v(bn_p) gt vmid) - 1 + want_bn)
let perr_p1 = perr * p1hi
let sel_p1 = (sa + sb) * p1hi
meas tran perr_int integ perr_p1 from=0 to=10.3u
meas tran sel_int integ sel_p1 from=0 to=10.3u

* reset guard: from a reset control falling below 10 % to the first rail plate control leaving
* 10 % or 90 % after it; a plate kicked while its top plate's reset still conducts loses charge
* to VCM_IN
let trans = 0 * v(ap_p)
foreach plate ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
  let x = v($plate)
  let trans = trans + (x gt vlo) * (x lt vhi)
end
let moving = trans gt 0.5
let tup = (moving[1,n-1] - moving[0,n-2]) gt 0.5
let tnext = time[1,n-1]
let rguard = 1
let nguard = 0
foreach rst rsta rstb
  let off = vlo - v($rst)
  let up = ((off[1,n-1] gt 0) - (off[0,n-2] gt 0)) gt 0.5
  let noff = mean(up) * length(up)
  let k = 1
  while k le noff
    meas tran trf when v($rst)=vlo fall=$&k
    let later = tup * (tnext gt trf)
    if mean(later) * length(later) gt 0.5
      meas tran tpm when moving=0.5 rise=1 td=$&trf
      let first = tpm - trf
      if first lt 40n
        let nguard = nguard + 1
        if first lt rguard
          let rguard = first
        end
      end
    end
    let k = k + 1
  end
end

* chop output, turning at the handovers after 4.0, 6.0, 8.0 and 10.0 us and never in the hold
let chop_hi = v(chop) gt vmid
let chop_turn = abs(chop_hi[1,n-1] - chop_hi[0,n-2]) * (tnext gt 1u)
let chop_edges = mean(chop_turn) * length(chop_turn)

* held state, before the first reset-only cycle and after the last phi1
let held = v(p1)
foreach out p1d p2 p2d sela selb rsta rstb ap_n an_n bp_n bn_n
  let x = v($out)
  let held = (x gt held) * x + (x le held) * held
end
meas tran hold_before max held from=100n to=1u
meas tran hold_after max held from=10.3u to=10.5u
let prail = v(ap_p)
foreach out an_p bp_p bn_p
  let x = v($out)
  let prail = (x lt prail) * x + (x ge prail) * prail
end
meas tran hold_p_min min prail from=300n to=1u
meas tran iavg avg i(vsup) from=2u to=10u

* an empty check reads 0, so it cannot pass
if ngap lt 30
  let gap12 = 0
  let gap21 = 0
end
let gap_p1p2_ns = gap12 * 1e9
let gap_p2p1_ns = gap21 * 1e9
let bbm_rail_ns = bbm * 1e9
let bbm_sel_ns = bbmsel * 1e9
let idd_ua = abs(iavg) * 1e6
let plate_err_ns = perr_int * 1e9
let coarse_err = $coarse_err
if coarse_err gt perr_int
  let plate_err_ns = coarse_err * 1e9
end
let plate_checked_us = sel_int * 1e6
* no handover measured reads 0 as well
if nguard lt 1
  let rguard = 0
end
let rst_guard_ns = rguard * 1e9
let hold_max_v = hold_before
if hold_after gt hold_max_v
  let hold_max_v = hold_after
end
echo "state_delay_ns = $&state_delay_ns"
echo "gap_p1p2_ns = $&gap_p1p2_ns"
echo "gap_p2p1_ns = $&gap_p2p1_ns"
echo "gap_count = $&ngap"
echo "bbm_rail_ns = $&bbm_rail_ns"
echo "bbm_sel_ns = $&bbm_sel_ns"
echo "plate_err_ns = $&plate_err_ns"
echo "plate_checked_us = $&plate_checked_us"
echo "rst_guard_ns = $&rst_guard_ns"
echo "rst_guard_count = $&nguard"
echo "chop_edges = $&chop_edges"
echo "hold_max_v = $&hold_max_v"
echo "hold_p_min_v = $&hold_p_min"
echo "idd_ua = $&idd_ua"
echo "points_per_cycle = $points"
.endc
.end
