brs_clkgen phases, pair handover, rail switch controls, chop and frame

.param tcyc = 500n

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
cdec vdd 0 100p

* clock with 2 ns edges through a driver, rising at 2 ns
vclk clk_src 0 pulse({vdd} 0 0 2n 2n 248n {tcyc})
rclk clk_src clk_in 50
xclkdrv clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* run rises 5 ns after a rising clock edge as from a register, and drops mid-phase at 10.1 us as an abort
vrun run_src 0 pwl(0 0 505n 0 507n {vdd} 10100n {vdd} 10102n 0)
rrun run_src run_in 50
xrundrv run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

xdut clk run p1 p1d p2 p2d sela selb rsta rstb ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
+ chop chopb frame vdd 0 brs_clkgen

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
* frame: one sequencer input and its wire
cframe frame 0 20f

.save v(vdd_src) i(vsup) v(p1) v(p1d) v(p2) v(p2d) v(sela) v(selb) v(rsta) v(rstb)
+ v(ap_p) v(ap_n) v(an_p) v(an_n) v(bp_p) v(bp_n) v(bn_p) v(bn_n) v(chop) v(frame)
* 0.5 ns steps, so that the gaps of a few ns are resolved
.tran 0.5n 10.5u

.control
set num_threads=1
run
let vlo = 0.1 * v(vdd_src)[0]
let vmid = 0.5 * v(vdd_src)[0]
let tcyc = 500n

* phase gaps, intervals with every phase below 10 %, the last one being the abort
* margins below the threshold are used rather than logic vectors, so that each crossing interpolates
let hi = v(p1)
foreach phase p1d p2 p2d
  let x = v($phase)
  let hi = (x gt hi) * x + (x le hi) * hi
end
let low = vlo - hi
let n = length(low)
let up = ((low[1,n-1] gt 0) - (low[0,n-2] gt 0)) gt 0.5
let nlow = mean(up) * length(up)
let gap12 = 1
let gap21 = 1
let k = 1
while k lt nlow
  meas tran tlo when low=0 rise=$&k
  meas tran thi when low=0 fall=1 td=$&tlo
  let w = thi - tlo
  let ph = tlo - floor(tlo / tcyc) * tcyc
  if w lt 100n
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
  let noff = mean(up) * length(up)
  let k = 1
  while k le noff
    meas tran tlo when off=0 rise=$&k
    meas tran thi when off=0 fall=1 td=$&tlo
    let w = thi - tlo
    if w lt bbm
      let bbm = w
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
  let noff = mean(up) * length(up)
  let k = 1
  while k lt noff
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
* up to 10 us, before RUN drops at 10.1 us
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
meas tran perr_int integ perr_p1 from=0 to=10u
meas tran sel_int integ sel_p1 from=0 to=10u

* reset guard: from a reset control falling below 10 % to the first rail plate control leaving
* 10 % or 90 % after it, in each handover before RUN drops; a plate kicked while its top plate's
* reset still conducts loses charge to VCM_IN
let vhi = 0.9 * v(vdd_src)[0]
let trans = 0 * v(ap_p)
foreach plate ap_p ap_n an_p an_n bp_p bp_n bn_p bn_n
  let x = v($plate)
  let trans = trans + (x gt vlo) * (x lt vhi)
end
let moving = trans gt 0.5
let tup = ((moving[1,n-1] - moving[0,n-2]) gt 0.5)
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
    if trf lt 10u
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
    end
    let k = k + 1
  end
end

* chop and frame
* the first chop period starts with the first frame and the second with the first falling CHOP edge
meas tran tch1 when v(chop)=vmid rise=1
meas tran tch2 when v(chop)=vmid fall=1
meas tran tfr1 when v(frame)=vmid rise=1
meas tran tfr2 when v(frame)=vmid rise=2
meas tran tfr1f when v(frame)=vmid fall=1
meas tran tsel1 when v(sela)=vmid rise=1
meas tran trst1 when v(rsta)=vmid rise=1
meas tran iavg avg i(vsup) from=1.75u to=9.75u
meas tran hold_p max v(p2) from=100n to=500n
meas tran hold_n max v(ap_n) from=100n to=500n
meas tran hold_r max v(rsta) from=100n to=500n

let gap_p1p2_ns = gap12 * 1e9
let gap_p2p1_ns = gap21 * 1e9
let bbm_rail_ns = bbm * 1e9
let bbm_sel_ns = bbmsel * 1e9
let chop_period_us = (tch2 - tfr1) * 1e6
let chop_high_us = (tch2 - tch1) * 1e6
let frame_period_us = (tfr2 - tfr1) * 1e6
let frame_width_ns = (tfr1f - tfr1) * 1e9
let reset_cycles = (tsel1 - trst1) / tcyc
let idd_ua = abs(iavg) * 1e6
let plate_err_ns = perr_int * 1e9
let plate_checked_us = sel_int * 1e6
* no handover measured reads 0, so an empty check cannot pass
if nguard lt 1
  let rguard = 0
end
let rst_guard_ns = rguard * 1e9
let hold_max_v = hold_p
if hold_n gt hold_max_v
  let hold_max_v = hold_n
end
if hold_r gt hold_max_v
  let hold_max_v = hold_r
end
echo "gap_p1p2_ns = $&gap_p1p2_ns"
echo "gap_p2p1_ns = $&gap_p2p1_ns"
echo "bbm_rail_ns = $&bbm_rail_ns"
echo "bbm_sel_ns = $&bbm_sel_ns"
echo "chop_period_us = $&chop_period_us"
echo "chop_high_us = $&chop_high_us"
echo "frame_period_us = $&frame_period_us"
echo "frame_width_ns = $&frame_width_ns"
echo "reset_cycles = $&reset_cycles"
echo "idd_ua = $&idd_ua"
echo "plate_err_ns = $&plate_err_ns"
echo "plate_checked_us = $&plate_checked_us"
echo "rst_guard_ns = $&rst_guard_ns"
echo "rst_guard_count = $&nguard"
echo "hold_max_v = $&hold_max_v"
.endc
.end
