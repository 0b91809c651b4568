reference sink settling after enable
.param tramp = 2u
.param tstep = 20u
.param tstop = {tstep + 28u}
.options klu

* supplies and reference current ramp from 0 V
vdd vdd_s 0 pwl(0 0 {tramp} {vdd})
rdd vdd_s vdd 1
vrail rail_s 0 pwl(0 0 {tramp} {vrail})
rrail rail_s vrail 0.05

* shunt and load end
rsh vrail load 10m tc1=3.9e-3
lsh load isnk_l 0.5n
visnk isnk_l isnk 0

* reference current and ADC reference
iref vdd iref pwl(0 0 {tramp} 10u)
rref vdd iref 100meg
vrefp refp_s 0 pwl(0 0 {tramp} 1.40)
rrefp refp_s vrefp 10
vrefn refn_s 0 pwl(0 0 {tramp} 0.40)
rrefn refn_s vrefn 10

* enable from a kit buffer with 2 ns edges, once the bias has started
ven en_s 0 pwl(0 0 {tstep} 0 {tstep + 2n} {vdd})
ren en_s en_in 100
xdrv en_in 0 0 vdd vdd sink_en sky130_fd_sc_hd__buf_2

xb iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vrefp vrefn vdd 0 brs_bias
xs isnk iref ib_sink sink_en vrail vdd 0 brs_sink
xl1 ib_fdda ib_fdda 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl2 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl3 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

.save i(visnk) v(sink_en)
.tran 5n {tstop} 0 20n uic
.csparam tstep = {tstep}
.csparam tstop = {tstop}

.control
set num_threads=1
run
let isnk = i(visnk) * 1000
let toff = tstep - 0.1u
let tfin = tstop - 2u
meas tran ioff find isnk at=$&toff
meas tran ifinal avg isnk from=$&tfin to=$&tstop
meas tran ten when v(sink_en)=0.9 rise=1
let lo = ifinal * 0.9995
let hi = ifinal * 1.0005
* last excursion outside the 0.05 % band
let tsettle = 0
let k = length(isnk) - 1
while k > 0
  if isnk[k] < lo or isnk[k] > hi
    let tsettle = time[k] - ten
    break
  end
  let k = k - 1
end
let tsettle_us = tsettle * 1e6
let ioff_ua = abs(ioff) * 1000
echo "t_settle_us = $&tsettle_us"
echo "ifinal_ma = $&ifinal"
echo "ioff_ua = $&ioff_ua"
.endc
.end
