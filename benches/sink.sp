reference sink current through the shunt
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
vrail rail_s 0 {vrail}
rrail rail_s vrail 0.05

* shunt and load end
rsh vrail load 10m tc1=3.9e-3
lsh load isnk_l 0.5n
visnk isnk_l isnk 0

* reference current, ADC reference and enable
iref vdd iref 10u
rref vdd iref 100meg
vrefp refp_s 0 1.40
rrefp refp_s vrefp 10
vrefn refn_s 0 0.40
rrefn refn_s vrefn 10
ven en_s 0 {vdd}
ren en_s sink_en 100

xb iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vrefp vrefn vdd 0 brs_bias
xs isnk iref ib_sink sink_en vrail vdd 0 brs_sink

* the other bias outputs land in their amplifiers' diodes
xl1 ib_fdda ib_fdda 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl2 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl3 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

.control
set num_threads=1
op
let isink = i(visnk) * 1000
let vg = v(xs.g1)
let vc = v(xs.vcas)
let vds = v(xs.dc) - v(xs.rs)
let isub = (abs(@m.xs.xmout.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xs.xmcas.msky130_fd_pr__nfet_g5v0d10v5[isub])) * 1e6
echo "isink_ma = $&isink"
echo "vg_out_v = $&vg"
echo "vg_cas_v = $&vc"
echo "vds_out_v = $&vds"
echo "isub_ua = $&isub"
.endc
.end
