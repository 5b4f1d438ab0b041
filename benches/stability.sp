NOACI differential and common-mode loop gain by injection
* ============================================================================
* stability.sp    Differential and common-mode loop gain by injection
* ============================================================================

.include ../cells/noaci_ota.spice

.param vcmin=0.55
.param kv=1 ki=0 side=-1
.param kvn={kv*side} kin={ki*side}
.param rng=0

vdd vdd 0 {vdd}

* amplifier with both outputs broken, stage 2 on the a side
xota sump sumn ap an vcmfb vbn ph1 ph2 0 0 0 0 0 0 0 0 vdd vdd 0 noaci_ota
xcmfb lp ln vcm vcmfb vbn vdd vdd 0 noaci_cmfb
xfb inp inn sump sumn lp ln range vdd vdd 0 noaci_fb
vrange range 0 {rng*vdd}

* injection at the outputs
vzp lp ap dc 0 ac {kv}
vzn ln an dc 0 ac {kvn}
izp 0 ap dc 0 ac {ki}
izn 0 an dc 0 ac {kin}

* bridge, SAR load and reference
rbp bridgep inp 500
rbn bridgen inn 500
vbridgep bridgep 0 {vcmin}
vbridgen bridgen 0 {vcmin}
xcsar lp ln cap_cmim w=36.5u l=36.5u
xwlp lp 0 cparasitic c=50f
xwln ln 0 cparasitic c=50f
vref ref 0 {vdd/2}
rref ref vcm 10k

* chopper clock held in phase 1
rph1 ph1s ph1 100
rph2 ph2s ph2 100
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0

.control
* differential, voltage then current injection
ac dec 20 10 1g
alterparam ki=1
alterparam kv=0
reset
ac dec 20 10 1g

* common mode, voltage then current injection
alterparam side=1
alterparam kv=1
alterparam ki=0
reset
ac dec 20 10 1g
let ea = v(vcmfb) / v(xcmfb.vocm)
let ea_db = db(ea) - db(ea[0])
meas ac ea_pole when ea_db=-3
let ea_pole_mhz = ea_pole / 1e6
print ea_pole_mhz
alterparam ki=1
alterparam kv=0
reset
ac dec 20 10 1g

* range 2 differential, voltage then current injection
alterparam rng=1
alterparam side=-1
alterparam kv=1
alterparam ki=0
reset
ac dec 20 10 1g
alterparam ki=1
alterparam kv=0
reset
ac dec 20 10 1g

let tvd = -(ac1.v(ap) - ac1.v(an)) / (ac1.v(lp) - ac1.v(ln))
let tid = ((1 + ac2.i(vzp)) - (-1 + ac2.i(vzn))) / (-ac2.i(vzp) + ac2.i(vzn))
let tdm = (tvd * tid - 1) / (tvd + tid + 2)
let tvc = -(ac3.v(ap) + ac3.v(an)) / (ac3.v(lp) + ac3.v(ln))
let tic = ((1 + ac4.i(vzp)) + (1 + ac4.i(vzn))) / (-ac4.i(vzp) - ac4.i(vzn))
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let tvd2 = -(ac5.v(ap) - ac5.v(an)) / (ac5.v(lp) - ac5.v(ln))
let tid2 = ((1 + ac6.i(vzp)) - (-1 + ac6.i(vzn))) / (-ac6.i(vzp) + ac6.i(vzn))
let tdm2 = (tvd2 * tid2 - 1) / (tvd2 + tid2 + 2)

let dm_db = db(tdm)
let dm_ph = 180 / pi * cph(tdm)
let cm_db = db(tcm)
let cm_ph = 180 / pi * cph(tcm)
let dm2_db = db(tdm2)
let dm2_ph = 180 / pi * cph(tdm2)

meas ac dm_ugf when dm_db=0
meas ac dm_phase find dm_ph at=dm_ugf
meas ac cm_ugf when cm_db=0
meas ac cm_phase find cm_ph at=cm_ugf
meas ac dm2_ugf when dm2_db=0
meas ac dm2_phase find dm2_ph at=dm2_ugf
let dm_pm_deg = 180 + dm_phase
let cm_pm_deg = 180 + cm_phase
let dm_dc_db = dm_db[0]
let dm_ugf_khz = dm_ugf / 1e3
let cm_ugf_mhz = cm_ugf / 1e6
let dm2_pm_deg = 180 + dm2_phase
let dm2_dc_db = dm2_db[0]
let dm2_ugf_khz = dm2_ugf / 1e3
print dm_dc_db dm_ugf_khz cm_ugf_mhz
print dm_pm_deg
print cm_pm_deg
print dm2_dc_db dm2_ugf_khz
print dm2_pm_deg
.endc
.end
