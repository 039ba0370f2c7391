* ota_noise: input-referred noise of ota_fd, density at 1 MHz and integrated from 1 kHz to 10 MHz

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65

* TUNING AND TRIM
.include $ROOT/benches/ota/tuning.inc
.include $ROOT/benches/ota/trim.inc

* TRANSCONDUCTOR, OUTPUTS HELD
VD drive_in 0 dc 0 ac 1
EHP hinp vcm drive_in 0 0.5
EHN hinn vcm drive_in 0 -0.5
XHELD vdd 0 hinp hinn hp hn hp hn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
VHP hp hold 0
VHN hn hold 0
VHOLD hold 0 0.65
HDIFF idiff 0 poly(2) VHP VHN 0 1 -1

.control
set num_threads=1
noise v(idiff) VD dec 20 1k 10Meg

* Index 60 of 20 points a decade from 1 kHz is 1 MHz
setplot noise1
let at_1mhz = frequency[60]
let vn_1mhz_nv = 1e9 * inoise_spectrum[60]
echo "noise_frequency_hz = $&at_1mhz"
echo "vn_1mhz_nv = $&vn_1mhz_nv"
setplot noise2
let vn_uvrms = 1e6 * inoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
