buffer loop gain, offset, noise and supply current
vsup vsup 0 {vdd}
rsup vsup vdd 1
vmeas vdd vdd_cell 0
ibn vdd ibn 10u
rbn vdd ibn 100meg
vcmo vcmo 0 dc 0.9 ac 0
rcmo vcmo vcm_out 1k
vch chop_s 0 {vdd}
rch chop_s chop 100
vchb chopb_s 0 0
rchb chopb_s chopb 100

* inputs sit on the 10 pF plates, biased at vcm_in through a high resistance
* vcm_in tracks vdd, because the pairs need 0.75 V at their inputs at ss_cold
vcmi vcm_in 0 {0.65 * vdd}
rbp vcm_in inp 1g
rbn2 vcm_in inn 1g
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac 0.5 180
cpp dp inp 10p
cpn dn inn 10p

* sampling load, phi1
rsp outp csp 1k
rsn outn csn 1k
csp csp 0 1p
csn csn 0 1p

x1 inp inn outp outn chop chopb vcm_out ibn vdd_cell 0 brs_fdda
.nodeset v(outp)=0.9 v(outn)=0.9

* The divider and the cmfb sense point are inside the cell, so each loop is
* not cut. The feedback pair and the cmfb comparator see their two inputs
* through identical devices, so the closed-loop transfer h to the sensed
* node gives the loop gain as h / (1 - h).
.save inp inn outp outn vcm_out x1.gfa x1.gfb x1.mid vmeas#branch
.control
set num_threads=1
op
let vos_out = v(outp) - v(outn)
let idd = i(vmeas) * 1e6
set vos_out = "$&vos_out"
echo "idd_ua = $&idd"

ac dec 40 100 1g
let vid = v(inp) - v(inn)
let hdm = (v(x1.gfb) - v(x1.gfa)) / vid
let tdm = hdm / (1 - hdm)
let aol = (v(outp) - v(outn)) / (vid - (v(x1.gfb) - v(x1.gfa)))
let acl = (v(outp) - v(outn)) / vid
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
let aol_db = db(aol)
let acl_mag = abs(acl)
meas ac f_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=f_dm
meas ac f_gbw when aol_db=0 fall=1
meas ac gain find acl_mag at=1e3
meas ac gain_1m find acl_mag at=1e6
let share = abs(vid)
meas ac share_lf find share at=1e3
let cin = 10 * (1 / share_lf - 1)
let pm_dm = 180 + ph_dm
let gbw = f_gbw / 1e6
let fdm = f_dm / 1e6
let vos_in = $vos_out / gain * 1000
set gain_1m = "$&gain_1m"
echo "pm_dm_deg = $&pm_dm"
echo "loop_ugf_mhz = $&fdm"
echo "gbw_mhz = $&gbw"
echo "gain = $&gain"
echo "vos_raw_mv = $&vos_in"
echo "cin_pf = $&cin"

alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vcmo[acmag] = 1
ac dec 40 100 1g
let hcm = v(x1.mid) / v(vcm_out)
let tcm = hcm / (1 - hcm)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let pm_cm = 180 + ph_cm
let fcm = f_cm / 1e6
echo "pm_cm_deg = $&pm_cm"
echo "cm_ugf_mhz = $&fcm"

alter @vcmo[acmag] = 0
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
delete all
noise v(outp, outn) vdp dec 10 1k 10meg
setplot previous
let noise_in = onoise_spectrum[30] / $gain_1m * 1e9
echo "noise_nv_rthz = $&noise_in"
.endc
.end
