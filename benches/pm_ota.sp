loop-filter OTAs, loop gain of both integrators in one clock phase
.param phase=1

* supply, bias and common mode, IREF into the sink's reference resistor
vsup vsup 0 {vdd}
rsup vsup vdd 1
iref vdd iref 10u
rref vdd iref 100meg
vrail rail_s 0 {vrail}
rrail rail_s vrail 0.05
vsnk vrail isnk 0
ven sink_en 0 0
xbias iref ibf ibn1 ibn2 ibs vcmin vcm vrefp vrefn vdd 0 brs_bias
xsink isnk iref ibs sink_en vrail vdd 0 brs_sink
xlf ibf ibf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
cvcmin vcmin 0 1p

* phases held, the switches of the other phase open
vp1 p1 0 {phase == 1 ? vdd : 0}
vp2 p2 0 {phase == 2 ? vdd : 0}
vmrst mrst 0 0
vbit bit 0 {vdd}
vbitb bitb 0 0
vrp vrp0 0 1.4
vrn vrn0 0 0.4
rrp vrp0 vrefp 10
rrn vrn0 vrefn 10

* The comparator has latched in phi1 and resets in phi2. Its operating point in phi1 is
* the balanced one, since no nodeset holds the latch, but its input pair is in triode
* either way and the second ota's margin moves by under a degree with the latch reset.
vlat lat0 0 {phase == 1 ? vdd : 0}
rlat lat0 lat 100

* choppers held in their straight state
vchop chop0 0 {vdd}
vchopb chopb0 0 0
rchi chop0 chi 1k
rchib chopb0 chib 1k
rch chop0 ch 1k
rchb chopb0 chb 1k

* first integrator, as in brs_modulator, the buffer output at vcm
xsi1p vcm i1p p1 vdd 0 brs_sw_cs
xsi1n vcm i1n p1 vdd 0 brs_sw_cs
xsz1p i1p vcm p2 vdd 0 brs_sw_cs
xsz1n i1n vcm p2 vdd 0 brs_sw_cs
xcs1p t1p i1p sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
xcs1n t1n i1n sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
xdac1 vrefp vrefn bit bitb p2 d1p d1n vdd 0 brs_dac
xsd1p d1p vcm p1 vdd 0 brs_sw_cs
xsd1n d1n vcm p1 vdd 0 brs_sw_cs
xcd1p t1p d1p sky130_fd_pr__cap_mim_m3_1 W=17.03 L=17.03 MF=1
xcd1n t1n d1n sky130_fd_pr__cap_mim_m3_1 W=17.03 L=17.03 MF=1
xst1p t1p vcm p1 vdd 0 brs_sw_cs
xst1n t1n vcm p1 vdd 0 brs_sw_cs
xsg1p t1p g1p p2 vdd 0 brs_sw_cs
xsg1n t1n g1n p2 vdd 0 brs_sw_cs
xci1p g1p y1p sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xci1n g1n y1n sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xchi g1n g1p c1p c1n chi chib vdd 0 brs_chop
xota1 a1p a1n y1p y1n m1 s1 vcm ibn1 vdd1 0 ch chb brs_ota
vdd1 vdd vdd1 0
xsr1p g1p y1p mrst vdd 0 brs_sw_cs
xsr1n g1n y1n mrst vdd 0 brs_sw_cs

* second integrator, its sampling branch the first one's load in phi1
xsi2p y1p i2p p1 vdd 0 brs_sw_cs
xsi2n y1n i2n p1 vdd 0 brs_sw_cs
xsz2p i2p vcm p2 vdd 0 brs_sw_cs
xsz2n i2n vcm p2 vdd 0 brs_sw_cs
xcs2p t2p i2p sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xcs2n t2n i2n sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xdac2 vrefp vrefn bit bitb p2 d2p d2n vdd 0 brs_dac
xsd2p d2p vcm p1 vdd 0 brs_sw_cs
xsd2n d2n vcm p1 vdd 0 brs_sw_cs
xcd2p t2p d2p sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1
xcd2n t2n d2n sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1
xst2p t2p vcm p1 vdd 0 brs_sw_cs
xst2n t2n vcm p1 vdd 0 brs_sw_cs
xsg2p t2p g2p p2 vdd 0 brs_sw_cs
xsg2n t2n g2n p2 vdd 0 brs_sw_cs
xci2p g2p y2p sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=1
xci2n g2n y2n sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=1
xota2 a2p a2n y2p y2n m2 s2 vcm ibn2 vdd 0 vdd 0 brs_ota
xsr2p g2p y2p mrst vdd 0 brs_sw_cs
xsr2n g2n y2n mrst vdd 0 brs_sw_cs
xcmp y2p y2n lat cmpp cmpn vdd 0 brs_sarm

* wire-load estimates, as in brs_modulator
cwi1p i1p 0 20f
cwi1n i1n 0 20f
cwd1p d1p 0 20f
cwd1n d1n 0 20f
cwt1p t1p 0 20f
cwt1n t1n 0 20f
cwg1p g1p 0 30f
cwg1n g1n 0 30f
cwa1p c1p 0 10f
cwa1n c1n 0 10f
cwy1p y1p 0 40f
cwy1n y1n 0 40f
cwi2p i2p 0 15f
cwi2n i2n 0 15f
cwd2p d2p 0 15f
cwd2n d2n 0 15f
cwt2p t2p 0 15f
cwt2n t2n 0 15f
cwg2p g2p 0 20f
cwg2n g2n 0 20f
cwy2p y2p 0 30f
cwy2n y2n 0 30f
cwcmpp cmpp 0 5f
cwcmpn cmpn 0 5f

* The summing nodes float at dc, so noiseless 10 Meg resistors across each integrating
* capacitor and to VCM set the operating point, as the reset would. Their pole sits near
* 8 kHz, three decades below the loops'. With 1 G, the switch leakage at 125 C pulled the
* summing nodes low enough to leave the first ota at VSS at ff, 1.62 V.
rd1p y1p g1p 10meg noisy=0
rd1n y1n g1n 10meg noisy=0
rc1p g1p vcm 10meg noisy=0
rc1n g1n vcm 10meg noisy=0
rd2p y2p g2p 10meg noisy=0
rd2n y2n g2n 10meg noisy=0
rc2p g2p vcm 10meg noisy=0
rc2n g2n vcm 10meg noisy=0

* loop breaks at each ota's inputs, voltage and current injection (Tian)
vb1p a1p c1p dc 0 ac 0
vb1n a1n c1n dc 0 ac 0
ib1p 0 c1p dc 0 ac 0
ib1n 0 c1n dc 0 ac 0
vb1c s1 m1 dc 0 ac 0
ib1c 0 m1 dc 0 ac 0
vb2p a2p g2n dc 0 ac 0
vb2n a2n g2p dc 0 ac 0
ib2p 0 g2n dc 0 ac 0
ib2n 0 g2p dc 0 ac 0
vb2c s2 m2 dc 0 ac 0
ib2c 0 m2 dc 0 ac 0

.nodeset v(m1)={vdd/2} v(g1p)={vdd/2} v(g1n)={vdd/2} v(y1p)={vdd/2} v(y1n)={vdd/2}
.nodeset v(m2)={vdd/2} v(g2p)={vdd/2} v(g2n)={vdd/2} v(y2p)={vdd/2} v(y2n)={vdd/2}
.nodeset v(cmpp)={phase == 1 ? vdd : 0} v(cmpn)=0

.control
set num_threads=1

op
let idd = i(vdd1) * 1e6
echo "idd_ua = $&idd"

* first ota input-referred noise, the break source sits in series with its input
alter @vb1p[acmag] = 1
noise v(y1p, y1n) vb1p dec 10 1 10meg
setplot noise1
let vn = inoise_spectrum
let n1_nv = vn[0] * 1e9
let n1m_nv = vn[60] * 1e9
echo "noise_1hz_nv_rthz = $&n1_nv"
echo "noise_1mhz_nv_rthz = $&n1m_nv"

save c1p c1n m1 a1p a1n y1p y1n vb1p#branch vb1n#branch vb1c#branch
save g2p g2n m2 a2p a2n y2p y2n vb2p#branch vb2n#branch vb2c#branch

* first ota, voltage injection
alter @vb1n[acmag] = 1
alter @vb1n[acphase] = 180
alter @vb1c[acmag] = 1
ac dec 40 1 1g
let vdm = v(c1p) - v(c1n)
let vcmr = v(m1)
let aol = (v(y1p) - v(y1n)) / (v(a1p) - v(a1n))
set volt1 = $curplot

* first ota, current injection
alter @vb1p[acmag] = 0
alter @vb1n[acmag] = 0
alter @vb1c[acmag] = 0
alter @ib1p[acmag] = 1
alter @ib1n[acmag] = 1
alter @ib1n[acphase] = 180
alter @ib1c[acmag] = 1
ac dec 40 1 1g
let idm = -(i(vb1p) - i(vb1n))
let icmr = -i(vb1c)
set curr1 = $curplot

* second ota, voltage injection
alter @ib1p[acmag] = 0
alter @ib1n[acmag] = 0
alter @ib1c[acmag] = 0
alter @vb2p[acmag] = 1
alter @vb2n[acmag] = 1
alter @vb2n[acphase] = 180
alter @vb2c[acmag] = 1
ac dec 40 1 1g
let vdm = v(g2n) - v(g2p)
let vcmr = v(m2)
set volt2 = $curplot

* second ota, current injection
alter @vb2p[acmag] = 0
alter @vb2n[acmag] = 0
alter @vb2c[acmag] = 0
alter @ib2p[acmag] = 1
alter @ib2n[acmag] = 1
alter @ib2n[acphase] = 180
alter @ib2c[acmag] = 1
ac dec 40 1 1g
let idm = -(i(vb2p) - i(vb2n))
let icmr = -i(vb2c)
set curr2 = $curplot

* T = -(v1 + i2) / (1 + v1 + i2), with v1 the returned voltage per volt injected
* and i2 the current into the amplifier input per ampere injected
foreach n 1 2
  if $n = 1
    setplot $curr1
    set voltplot = $volt1
  else
    setplot $curr2
    set voltplot = $volt2
  end
  let xdm = {$voltplot}.vdm / 2 + idm / 2
  let xcm = {$voltplot}.vcmr + icmr
  let tdm = -xdm / (1 + xdm)
  let tcm = -xcm / (1 + xcm)
  let tdm_db = db(tdm)
  let tcm_db = db(tcm)
  let tdm_ph = 180 / pi * cph(tdm)
  let tcm_ph = 180 / pi * cph(tcm)
  meas ac f_dm when tdm_db=0 fall=1
  meas ac f_cm when tcm_db=0 fall=1
  meas ac ph_dm find tdm_ph at=f_dm
  meas ac ph_cm find tcm_ph at=f_cm
  let pm_dm = 180 + ph_dm
  let pm_cm = 180 + ph_cm

  * the phase is unwrapped from 1 Hz and may start a turn away
  while pm_dm > 180
    let pm_dm = pm_dm - 360
  end
  while pm_cm > 180
    let pm_cm = pm_cm - 360
  end
  let fu_dm = f_dm / 1e6
  let fu_cm = f_cm / 1e6
  if $n = 1
    echo "pm_dm_deg = $&pm_dm"
    echo "pm_cm_deg = $&pm_cm"
    echo "f_dm_mhz = $&fu_dm"
    echo "f_cm_mhz = $&fu_cm"
  else
    echo "pm2_dm_deg = $&pm_dm"
    echo "pm2_cm_deg = $&pm_cm"
    echo "f2_dm_mhz = $&fu_dm"
    echo "f2_cm_mhz = $&fu_cm"
  end
end

* first ota open-loop gain with the loads of this phase
setplot $volt1
let aol_db = db(aol)
meas ac f_gbw when aol_db=0 fall=1
meas ac a0 find aol_db at=10
let gbw = f_gbw / 1e6
echo "dc_gain_db = $&a0"
echo "gbw_mhz = $&gbw"
.endc
.end
