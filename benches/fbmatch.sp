NOACI feedback-ratio mismatch, one Rin and Rf pair
* ============================================================================
* fbmatch.sp    Feedback-ratio mismatch between the two halves
* ============================================================================

* Run by hand with the kit's mismatch sections, one seed for each run, because
* sign-off gives mismatch models only to a row with samples.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.option seed=1
.temp 27

* ----------------------------------------------------------------------------
* Feedback network at its working point
* ----------------------------------------------------------------------------

xfb inp inn sump sumn outp outn 0 0 vdd 0 noaci_fb
vdd vdd 0 1.2

vinp  inp  0 0.61
vinn  inn  0 0.61
vsump sump 0 0.6
vsumn sumn 0 0.6
voutn outn 0 0.5
voutp outp 0 0.5

* ----------------------------------------------------------------------------
* Ratio of each half and their mismatch
* ----------------------------------------------------------------------------

.control
* A held operating point never falls back to ngspice's transient one, which
* can return a wrong point without an error: iteration, gmin and source
* stepping stay on, the transient method is off, and a failed op prints no figure.
optran 1 1 1 0 0 0
op
let rin_p = 0.01 / -i(vinp)
let rin_n = 0.01 / -i(vinn)
let rf_p  = 0.1 / i(voutn)
let rf_n  = 0.1 / i(voutp)
let k_p   = rf_p / (rin_p + 500)
let k_n   = rf_n / (rin_n + 500)
let dk_pct = 100 * (k_p - k_n) / (0.5 * (k_p + k_n))
let offset_uv = 1e6 * (dk_pct / 100) * 0.08 / 101
echo rin_p_ohm = $&rin_p
echo rin_n_ohm = $&rin_n
echo rf_p_ohm = $&rf_p
echo k_p = $&k_p
echo k_n = $&k_n
echo dk_pct = $&dk_pct
echo offset_uv = $&offset_uv
.endc

.include ../cells/noaci_fb.spice
.end
