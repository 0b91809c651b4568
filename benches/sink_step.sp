reference sink settling after enable
.param tstep = 2u
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
vrail rail_s 0 {vrail}
rrail rail_s vrail 0.05

* shunt and load end
rsh vrail load 10m tc1=3.9e-3
lsh load isnk_l 0.5n
visnk isnk_l isnk 0

iref vdd iref 10u
rref vdd iref 100meg

* enable from a kit buffer with 2 ns edges
ven en_s 0 pwl(0 0 {tstep} 0 {tstep + 2n} {vdd})
ren en_s en_in 100
xdrv en_in 0 0 vdd vdd sink_en sky130_fd_sc_hd__buf_2

xb iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vdd 0 brs_bias
xs isnk iref ib_sink sink_en vrail vdd 0 brs_sink
xl1 ib_fdda ib_fdda 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl2 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl3 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

.save i(visnk) v(sink_en)
.tran 5n 30u 0 20n

.control
set num_threads=1
run
let isnk = i(visnk) * 1000
meas tran ioff find isnk at=1.9u
meas tran ifinal avg isnk from=28u to=30u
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
