bias start-up with the supply ramp
.param t0 = 1u
.param tramp = 10u
.options klu

* vdd, the rail, the reference current and the ADC reference ramp together
vdd vdd_s 0 pwl(0 0 {t0} 0 {t0 + tramp} {vdd})
rdd vdd_s vdd 1
iref vdd iref pwl(0 0 {t0} 0 {t0 + tramp} 10u)
rref vdd iref 100meg
vrefp refp_s 0 pwl(0 0 {t0} 0 {t0 + tramp} 1.40)
rrefp refp_s vrefp 10
vrefn refn_s 0 pwl(0 0 {t0} 0 {t0 + tramp} 0.40)
rrefn refn_s vrefn 10
vrail rail_s 0 pwl(0 0 {t0} 0 {t0 + tramp} {vrail})
rrail rail_s vrail 0.05
vsnk vrail isnk 0
ven sink_en 0 0

xb iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vrefp vrefn vdd 0 brs_bias
xs isnk iref ib_sink sink_en vrail vdd 0 brs_sink

* amplifier bias diodes, each behind an ammeter
v1 ib_fdda d1 0
v2 ib_ota1 d2 0
v3 ib_ota2 d3 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

.save i(v1) i(v2) i(v3) v(vcm_in) v(vcm_out) i(vdd)
.tran 10n 40u 0 50n uic

.control
set num_threads=1
run
let tworst = 0
foreach probe i(v1) i(v2) i(v3) v(vcm_in) v(vcm_out)
  let sig = $probe
  meas tran fin avg sig from=36u to=40u
  let lo = fin * 0.95
  let hi = fin * 1.05
  let k = length(sig) - 1
  let tlast = 0
  while k > 0
    if sig[k] < lo or sig[k] > hi
      let tlast = time[k]
      break
    end
    let k = k - 1
  end
  if tlast > tworst
    let tworst = tlast
  end
end
let t_start = (tworst - 1e-6) * 1e6
meas tran ibias avg i(v1) from=36u to=40u
let ibias_ua = ibias * 1e6
echo "t_start_us = $&t_start"
meas tran isupply avg i(vdd) from=36u to=40u
let idd_ua = -isupply * 1e6
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
