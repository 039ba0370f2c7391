* ota_fd at tt with VTUNE at the sized value and tap T3, outputs free and outputs held
.lib MODELS/cornerMOSlv.lib mos_tt
.lib MODELS/cornerRES.lib res_typ
.include spice/ota_pair.spice
.include spice/ota_rdeg.spice
.include spice/ota_switch.spice
.include spice/ota_tail.spice
.include spice/ota_load.spice
.include spice/ota_cm_sense.spice
.include spice/ota_cm_tail.spice
.include spice/ota_cm_diode.spice
.include spice/ota_cross.spice
.include spice/ota_cross_tail.spice
.include spice/ota_fd.spice

VDD vdd 0 1.2
VCM vcm 0 0.65
VTUNE vtune 0 VTUNE_V
VON on 0 1.2
VOFF off 0 0
.param vd = 0
VINP vinp vcm {vd / 2}
VINN vinn vcm {-vd / 2}

* Outputs free, the common-mode loop closed through the sense inputs
XFREE vdd 0 vinp vinn outp outn outp outn vcm vtune off off off on off off off off ota_fd

* Outputs held at VCM, their current difference read as a voltage
XHELD vdd 0 vinp vinn hp hn hp hn vcm vtune off off off on off off off off ota_fd
VHP hp hold 0
VHN hn hold 0
VHOLD hold 0 0.65
HDIFF idiff 0 poly(2) VHP VHN 0 1 -1

.control
set num_threads=1
op
let outp_v = v(outp)
let outn_v = v(outn)
let i_zero = v(idiff)
echo "op outp_v $&outp_v"
echo "op outn_v $&outn_v"
alterparam vd = 0.01
reset
op
let g = (v(idiff) - op1.i_zero) / 0.01
echo "op g_s $&g"
quit
.endc
.end
