* ota_ac: G of ota_fd from a 10 mV differential step and over frequency, its output resistance and open-loop gain into 3 pF

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65

* TUNING AND TRIM
.include $ROOT/benches/ota/tuning.inc
.include $ROOT/benches/ota/trim.inc

* TRANSCONDUCTOR, OUTPUTS HELD
.param vd = 0
VD drive_in 0 dc 0 ac 1
EHP hinp vcm drive_in 0 0.5
EHN hinn vcm drive_in 0 -0.5
VSTEPP hinp_step hinp {vd / 2}
VSTEPN hinn_step hinn {-vd / 2}
XHELD vdd 0 hinp_step hinn_step hp hn hp hn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
VHP hp hold 0
VHN hn hold 0
VHOLD hold 0 0.65
HDIFF idiff 0 poly(2) VHP VHN 0 1 -1

* TRANSCONDUCTOR, OUTPUTS FREE INTO 3 PF
* Its own supply source gives its current.
VDDFREE vdd_free 0 {vdd}
XFREE vdd_free 0 hinp hinn outp outn outp outn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
CLP outp 0 3p
CLN outn 0 3p

.control
set num_threads=1

* Operating point at zero input
op
let i_zero = v(idiff)
let g_ra = 4 * i(VRA4) / v(drive)
let vtune_v = v(vtune)
let vocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - 0.65)
let idd_ua = -1e6 * i(VDDFREE)
echo "vtune_v = $&vtune_v"
echo "vocm_mv = $&vocm_mv"
echo "idd_ua = $&idd_ua"

* G over frequency and the open-loop gain
ac dec 20 1k 100Meg
let a_ac = v(outp) - v(outn)
meas ac g_low find vm(idiff) at=1k
meas ac g_fc find vm(idiff) at=10Meg
meas ac g_fc_phase find vp(idiff) at=10Meg
meas ac a_low find vm(a_ac) at=1k
let g_10mhz_ratio = g_fc / g_low
let g_phase_10mhz_deg = 180 / pi * g_fc_phase
let gain_db = 20 * log10(a_low)
let rout_kohm = a_low / g_low / 1000
echo "g_10mhz_ratio = $&g_10mhz_ratio"
echo "g_phase_10mhz_deg = $&g_phase_10mhz_deg"
echo "gain_db = $&gain_db"
echo "rout_kohm = $&rout_kohm"

* G from a 10 mV step
alterparam vd = 0.01
reset
op
let g_us = 1e6 * (v(idiff) - op1.i_zero) / 0.01
let g_error_pct = 100 * (g_us / (1e6 * op1.g_ra) - 1)
echo "g_us = $&g_us"
echo "g_error_pct = $&g_error_pct"
.endc
.end
