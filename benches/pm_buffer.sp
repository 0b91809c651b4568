buffer loop gain, offset, noise and supply current in either phase
.param phase=1 chop=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1
vmeas vdd vdd_cell 0

* both common-mode references from brs_bias, VCM_OUT midway between VREFP and VREFN
* The buffer takes an ideal 10 uA. On some mismatch samples the operating point fails and ngspice
* falls back to a transient one, which leaves brs_bias's divider unsettled, so an ideal 0.9 V, the
* divider's own value, through 100 kOhm holds VCM_OUT beside it. Above 1 MHz brs_bias's 5 pF sets
* the net.
iref vdd iref 10u
rref vdd iref 100meg
vrefp refp_s 0 1.40
rrefp refp_s vrefp 10
vrefn refn_s 0 0.40
rrefn refn_s vrefn 10
xbias iref ib_fdda ib_ota1 ib_ota2 ib_sink vcm_in vcm_out vrefp vrefn vdd 0 brs_bias
ibn vdd ibn 10u
rbn vdd ibn 100meg
vhold hold 0 0.9
rhold hold vcm_out 100k
xl1 ib_fdda ib_fdda 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl2 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl3 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xl4 ib_sink ib_sink 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* common-mode loop break, voltage injection between the VCM_OUT net and the buffer's pin
vinj vcm_out vcm_pin dc 0 ac 0

* chop state and the modulator's phase
vch chop_s 0 {chop * vdd}
rch chop_s chop 100
vchb chopb_s 0 {(1 - chop) * vdd}
rchb chopb_s chopb 100
vp1 p1_s 0 {(2 - phase) * vdd}
rp1 p1_s p1 100
vp2 p2_s 0 {(phase - 1) * vdd}
rp2 p2_s p2 100

* inputs sit on the 10 pF plates, biased at VCM_IN through a high resistance
rbp vcm_in inp 1g
rbn2 vcm_in inn 1g
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac 0.5 180
cpp dp inp 10p
cpn dn inn 10p

* first integrator's sampling branch as brs_modulator presents it, top plates on VCM_OUT in phi1
* and on the summing nodes, held at VCM_OUT, in phi2
xsip outp i1p p1 vdd 0 brs_sw_cs
xsin outn i1n p1 vdd 0 brs_sw_cs
xszp i1p vcm_out p2 vdd 0 brs_sw_cs
xszn i1n vcm_out p2 vdd 0 brs_sw_cs
xcsp t1p i1p sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
xcsn t1n i1n sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
xstp t1p vcm_out p1 vdd 0 brs_sw_cs
xstn t1n vcm_out p1 vdd 0 brs_sw_cs
xsgp t1p vcm_out p2 vdd 0 brs_sw_cs
xsgn t1n vcm_out p2 vdd 0 brs_sw_cs
cwip i1p 0 20f
cwin i1n 0 20f
cwtp t1p 0 20f
cwtn t1n 0 20f

x1 inp inn outp outn chop chopb vcm_pin ibn vdd_cell 0 brs_fdda
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm_out)=0.9 v(vcm_in)={0.65 * vdd}

* The divider and the cmfb sense point are inside the cell, so the differential loop is not
* cut. The feedback pair sees its two inputs through devices identical to the signal pair's, so
* the closed-loop transfer h to its gates gives the loop gain as h / (1 - h).
* The cmfb amplifier answers the difference between its reference pin and the sensed mid point,
* so the common-mode loop is cut in that difference: T = (mid - vcm_out) / (vcm_pin - mid),
* which keeps the path from the outputs through Cs1 onto VCM_OUT inside the loop.
.save inp inn outp outn vcm_out vcm_pin x1.gfa x1.gfb x1.mid vmeas#branch
.control
set num_threads=1
op
let vos_out = v(outp) - v(outn)
let idd = i(vmeas) * 1e6
let vcmo = v(vcm_out)
set vos_out = "$&vos_out"
echo "idd_ua = $&idd"
echo "vcm_out_v = $&vcmo"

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
alter @vinj[acmag] = 1
ac dec 40 100 1g
let tcm = (v(x1.mid) - v(vcm_out)) / (v(vcm_pin) - v(x1.mid))
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let pm_cm = 180 + ph_cm
let fcm = f_cm / 1e6
echo "pm_cm_deg = $&pm_cm"
echo "cm_ugf_mhz = $&fcm"

alter @vinj[acmag] = 0
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
delete all
noise v(outp, outn) vdp dec 10 1k 10meg
setplot previous
let noise_in = onoise_spectrum[30] / $gain_1m * 1e9
echo "noise_nv_rthz = $&noise_in"
.endc
.end
