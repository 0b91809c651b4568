brs_railok trips on slow rail ramps

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

* rail ramps 0 to 5.5 V and back over 200 us each, then to the corner's rail for the current
vrail rail_src 0 pwl(0 0 200u 5.5 210u 5.5 410u 0 420u 0 430u {vrail} 460u {vrail})
rrail rail_src rail 1

xdut rail rail_ok vdd 0 brs_railok

* one sequencer input and its wire
cok rail_ok 0 20f

.save v(rail) v(rail_ok) v(vdd) i(vrail) i(vsup)
.tran 100n 460u

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd)[0]
meas tran tr when v(rail_ok)=vmid rise=1
meas tran tf when v(rail_ok)=vmid fall=1
meas tran trip_rise_v find v(rail) when v(rail_ok)=vmid rise=1
meas tran trip_fall_v find v(rail) when v(rail_ok)=vmid fall=1
meas tran irail avg i(vrail) from=440u to=460u
meas tran idd avg i(vsup) from=440u to=460u
meas tran idd_off avg i(vsup) from=412u to=420u
let irail_ua = abs(irail) * 1e6
let idd_ua = abs(idd) * 1e6
let idd_off_ua = abs(idd_off) * 1e6
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "irail_ua = $&irail_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
