* ota_offset: input-referred offset of ota_fd under mismatch, at the trim code

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65

* TUNING AND TRIM
.include $ROOT/benches/ota/tuning.inc
.include $ROOT/benches/ota/trim.inc

* TRANSCONDUCTOR, OUTPUTS HELD
.param vd = 0
VSTEPP hinp vcm {vd / 2}
VSTEPN hinn vcm {-vd / 2}
XHELD vdd 0 hinp hinn hp hn hp hn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
VHP hp hold 0
VHN hn hold 0
VHOLD hold 0 0.65
HDIFF idiff 0 poly(2) VHP VHN 0 1 -1

.control
set num_threads=1

* The current difference at zero input over G from a 10 mV step
op
let i_zero = v(idiff)
alterparam vd = 0.01
reset
op
let g = (v(idiff) - op1.i_zero) / 0.01
let vos_mv = -1000 * op1.i_zero / g
echo "vos_mv = $&vos_mv"
.endc
.end
