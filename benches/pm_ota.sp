loop-filter OTA loop gain in the integrating phase
.param ibias=10u wload=22

* supply and bias
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcm vcm 0 0.9
rcm vcm vcmota 1k
ibn vdd ibn {ibias}
rbn vdd ibn 100meg

* choppers held in their straight state
vchop chop0 0 {vdd}
vchopb chopb0 0 0
rchop chop0 chop 1k
rchopb chopb0 chopb 1k
xchi sump sumn cinp cinn chop chopb vdd 0 brs_chop

* phi2 integrator network, next stage sampling capacitor as load
xcsp sump vcm sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcsn sumn vcm sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcip coutn sump sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xcin coutp sumn sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xclp coutp vcm sky130_fd_pr__cap_mim_m3_1 W={wload} L={wload} MF=1
xcln coutn vcm sky130_fd_pr__cap_mim_m3_1 W={wload} L={wload} MF=1
cwsp sump 0 20f
cwsn sumn 0 20f
cwop coutp 0 30f
cwon coutn 0 30f

* The summing nodes float at dc in phi2, so noiseless 1 G resistors across each
* integrating capacitor and to VCM set the operating point, as phi1 would. Their pole
* sits below 100 Hz, far below the loop's. Without the path to VCM, the loop also
* settles with every node at VSS at ff_hot.
rdp coutn sump 1g noisy=0
rdn coutp sumn 1g noisy=0
rcp sump vcm 1g noisy=0
rcn sumn vcm 1g noisy=0

* loop breaks, voltage and current injection (Tian)
vbp inp cinp dc 0 ac 1
vbn inn cinn dc 0 ac 0
ibp 0 cinp dc 0 ac 0
ibm 0 cinn dc 0 ac 0
vbc cms mid dc 0 ac 0
ibc 0 mid dc 0 ac 0

x1 inp inn coutp coutn mid cms vcmota ibn vdd 0 chop chopb brs_ota
.nodeset v(mid)=0.9 v(sump)=0.9 v(sumn)=0.9 v(coutp)=0.9 v(coutn)=0.9

.control
set num_threads=1

op
let idd = -i(vsup) * 1e6
echo "idd_ua = $&idd"

* input-referred noise, the break source sits in series with the input
noise v(coutp, coutn) vbp dec 10 1 10meg
setplot noise1
let vn = inoise_spectrum
let n1_nv = vn[0] * 1e9
let n1m_nv = vn[60] * 1e9
echo "noise_1hz_nv_rthz = $&n1_nv"
echo "noise_1mhz_nv_rthz = $&n1m_nv"

save cinp cinn mid inp inn coutp coutn vbp#branch vbn#branch vbc#branch

* voltage injection
alter @vbp[acmag] = 1
alter @vbn[acmag] = 1
alter @vbn[acphase] = 180
alter @vbc[acmag] = 1
ac dec 40 1 1g
let vdm = v(cinp) - v(cinn)
let vcmr = v(mid)
let vid = v(inp) - v(inn)
let aol = (v(coutp) - v(coutn)) / vid
set voltplot = $curplot

* current injection
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @vbc[acmag] = 0
alter @ibp[acmag] = 1
alter @ibm[acmag] = 1
alter @ibm[acphase] = 180
alter @ibc[acmag] = 1
ac dec 40 1 1g
let idm = -(i(vbp) - i(vbn))
let icmr = -i(vbc)

* T = -(v1 + i2) / (1 + v1 + i2), with v1 the returned voltage per volt injected
* and i2 the current into the amplifier input per ampere injected
let xdm = {$voltplot}.vdm / 2 + idm / 2
let xcm = {$voltplot}.vcmr + icmr
let tdm = -xdm / (1 + xdm)
let tcm = -xcm / (1 + xcm)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180 / pi * cph(tdm)
let tcm_ph = 180 / pi * cph(tcm)
let aol_db = db({$voltplot}.aol)
meas ac f_dm when tdm_db=0 fall=1
meas ac f_cm when tcm_db=0 fall=1
meas ac f_gbw when aol_db=0 fall=1
meas ac a0 find aol_db at=10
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
let gbw = f_gbw / 1e6


echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "dc_gain_db = $&a0"
echo "gbw_mhz = $&gbw"
.endc
.end
