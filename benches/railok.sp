brs_railok trips on slow rail ramps
.options klu

* supplies, vdd up in 2 us with the rail at 0 V
vsup vdd_src 0 pwl(0 0 2u {vdd})
rsup vdd_src vdd 1

* rail ramps 0 to 5.5 V and back over 200 us each from 10 us, then to the corner's rail for the current
vrail rail_src 0 pwl(0 0 10u 0 210u 5.5 220u 5.5 420u 0 430u 0 440u {vrail} 470u {vrail})
rrail rail_src rail 0.05

xdut rail rail_ok vdd 0 brs_railok

* one sequencer input and its wire
cok rail_ok 0 20f

.save v(rail) v(rail_ok) v(vdd) i(vrail) i(vsup)
.tran 100n 470u uic

.control
set num_threads=1
run
let vmid = 0.5 * v(vdd)[length(v(vdd)) - 1]

* RAIL_OK while vdd comes up with the rail absent, then the trips on the rail ramps
meas tran ok_powerup max v(rail_ok) from=0 to=9u
meas tran tr when v(rail_ok)=vmid rise=1 td=9u
meas tran tf when v(rail_ok)=vmid fall=1 td=9u
meas tran trip_rise_v find v(rail) when v(rail_ok)=vmid rise=1 td=9u
meas tran trip_fall_v find v(rail) when v(rail_ok)=vmid fall=1 td=9u
meas tran irail avg i(vrail) from=450u to=470u
meas tran idd avg i(vsup) from=450u to=470u
meas tran idd_off avg i(vsup) from=422u to=430u
let irail_ua = abs(irail) * 1e6
let idd_ua = abs(idd) * 1e6
let idd_off_ua = abs(idd_off) * 1e6
echo "rail_ok_powerup_v = $&ok_powerup"
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "irail_ua = $&irail_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
