low-voltage switches settling into their loads
.param lev=0.4
.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.options klu
.param tramp = 200n
.param tpu = 300n

* supplies and levels ramp from 0 V in the transient, the dc value serves op and dc
vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1

* level under test and the 0.9 V the load starts from
vlev lev 0 dc {lev} pwl(0 0 {tramp} {lev})
vmid mid 0 dc 0.9 pwl(0 0 {tramp} 0.9)

* gate phases, A holds the load at 0.9 V from power-up, B connects the level
va pha 0 pwl(0 0 {tramp} {vdd} {tpu + 100n} {vdd} {tpu + 102n} 0)
vb phb 0 pwl(0 0 {tpu + 110n} 0 {tpu + 112n} {vdd} {tpu + 400n} {vdd})
rga pha ga 100
rgb phb gb 100

* sampler plate, 10 pF, from a decoupled reference
rps1 lev srcp 50
rpm1 mid midp 50
xpa plate midp ga vdd 0 brs_sw_mid
xpb plate srcp gb vdd 0 brs_sw_mid
xcp plate rail sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
vrail rail_s 0 dc {vrail} pwl(0 0 {tramp} {vrail})
rrail rail_s rail 0.05
cwp plate 0 100f

* modulator sampling capacitor, 1 pF, driven by the buffer output
rns1 lev srcn 100
rnm1 mid midn 100
xna cs midn ga vdd 0 brs_sw_cs
xnb cs srcn gb vdd 0 brs_sw_cs
xcs cs vcmc sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
vcmc vcmc 0 dc 0.9 pwl(0 0 {tramp} 0.9)
cwn cs 0 20f

* chopper between an OTA output and its 2 pF integrating capacitors
rcs1 lev srcc 500
rcm1 mid midc 500
xch srcc midc outp outn gb ga vdd 0 brs_chop
xcip outp sump sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xcin outn sumn sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vsump sump 0 dc 0.9 pwl(0 0 {tramp} 0.9)
vsumn sumn 0 dc 0.9 pwl(0 0 {tramp} 0.9)
cwc1 outp 0 20f
cwc2 outn 0 20f

* on-resistance, 10 uA through each closed switch
vr rlev 0 0.9
xrm rlev rm vdd vdd 0 brs_sw_mid
xrn rlev rn vdd vdd 0 brs_sw_cs
xrc rlev rlev2 rc rc2 vdd 0 vdd 0 brs_chop
irm rm 0 10u
irn rn 0 10u
irc rc 0 10u
rrc rc2 0 1g
rrl rlev2 0 1g

* off-state leakage, a held plate against VCM_IN and a capacitor switch at its lowest node
vlk1 lk1 0 0.9
vlk2 lk2 0 0.5
xlm 0 lk1 0 vdd 0 brs_sw_mid
xln lk2 lk1 0 vdd 0 brs_sw_cs

* hold switch at the plate voltages of power-up
vhold hplate 0 0.1
xh hplate vdd 0 brs_sw_hold

.csparam tpu = {tpu}

.control
set num_threads=1
save plate cs outp rlev rm rn rc vhold#branch vlk1#branch vlk2#branch

op
let ileak_mid = abs(i(vlk1) + i(vlk2)) * 1e9
let ileak_cs = abs(i(vlk2)) * 1e9
echo "ileak_mid_na = $&ileak_mid"
echo "ileak_cs_na = $&ileak_cs"

* hold current at 50 and 100 mV
dc vhold 0.05 0.1 0.05
let ih = -i(vhold) * 1e6
let ih50 = ih[0]
let ih100 = ih[1]
echo "ihold_50mv_ua = $&ih50"
echo "ihold_ua = $&ih100"

dc vr 0.4 1.4 0.05
let rmv = (v(rlev) - v(rm)) / 10u
let rcsv = (v(rlev) - v(rn)) / 10u
let rcv = (v(rlev) - v(rc)) / 10u
let ron_mid = vecmax(rmv)
let ron_cs = vecmax(rcsv)
let ron_chop = vecmax(rcv)
let ron = ron_mid
if ron_cs > ron
  let ron = ron_cs
end
if ron_chop > ron
  let ron = ron_chop
end
echo "ron_mid_ohm = $&ron_mid"
echo "ron_cs_ohm = $&ron_cs"
echo "ron_chop_ohm = $&ron_chop"
echo "ron_ohm = $&ron"

* settling, from the middle of the phase B edge to the last 0.1 mV crossing
* times after power-up as shell variables, since each transient makes a new current plot
let t = tpu + 345n
set tstop = "$&t"
let t = tpu + 344n
set tfinal = "$&t"
let t = tpu + 111n
set tb = "$&t"
set worst_mid = 0
set worst_cs = 0
set worst_chop = 0
foreach level 0.4 0.6 0.7 1.1 1.2 1.4
  alterparam lev = $level
  reset
  tran 0.05n $tstop 0 0.05n uic
  meas tran fp find v(plate) at=$tfinal
  meas tran fn find v(cs) at=$tfinal
  meas tran fc find v(outp) at=$tfinal
  let ep = abs(v(plate) - fp)
  let en = abs(v(cs) - fn)
  let ec = abs(v(outp) - fc)
  meas tran tp when ep=1e-4 cross=last
  meas tran tn when en=1e-4 cross=last
  meas tran tc when ec=1e-4 cross=last
  let sp = (tp - $tb) * 1e9
  let sn = (tn - $tb) * 1e9
  let sc = (tc - $tb) * 1e9
  echo "level $level: plate $&sp ns, cs $&sn ns, chop $&sc ns"
  if sp > $worst_mid
    set worst_mid = "$&sp"
  end
  if sn > $worst_cs
    set worst_cs = "$&sn"
  end
  if sc > $worst_chop
    set worst_chop = "$&sc"
  end
end
set settle = $worst_mid
if $worst_cs > $settle
  set settle = $worst_cs
end
if $worst_chop > $settle
  set settle = $worst_chop
end
echo "settle_mid_ns = $worst_mid"
echo "settle_cs_ns = $worst_cs"
echo "settle_chop_ns = $worst_chop"
echo "settle_ns = $settle"
.endc
.end
