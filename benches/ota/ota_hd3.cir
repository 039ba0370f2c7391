* ota_hd3: third harmonic of the output current of ota_fd for 100 mV peak differential at 1 MHz, outputs held and swinging

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65

* TUNING AND TRIM
.include $ROOT/benches/ota/tuning.inc
.include $ROOT/benches/ota/trim.inc

* INPUT
VD drive_in 0 dc 0 sin(0 0.1 1Meg)
EHP hinp vcm drive_in 0 0.5
EHN hinn vcm drive_in 0 -0.5

* OUTPUTS HELD
* Into 3 pF alone the outputs would swing G v / (2 pi f C), 1.4 V peak a
* side, past both rails, so the outputs are held at VCM and the current
* difference is taken, as the integrating capacitors see it.
XHELD vdd 0 hinp hinn hp hn hp hn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
VHP hp hold 0
VHN hn hold 0
VHOLD hold 0 0.65
HDIFF idiff 0 poly(2) VHP VHN 0 1 -1

* OUTPUTS SWINGING
* Each output swings 50 mV peak in phase with the input of its own name.
* The drain of the device whose gate is VINP is VOUTN, so its drain falls as
* its gate rises, as G1 and G3 see it in the filter.
XSWING vdd 0 hinp hinn sp sn sp sn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
VSP sp swing_p 0
VSN sn swing_n 0
ESP swing_p vcm drive_in 0 0.5
ESN swing_n vcm drive_in 0 -0.5
HSWING iswing 0 poly(2) VSP VSN 0 1 -1

.control
set num_threads=1

* Two periods from the operating point, the second one analysed
tran 2n 2u 0 2n
fourier 1Meg v(idiff) v(iswing)

* Least drain-source voltage of each pair device, swinging
let least_vds_a_v = vecmin(v(sn) - v(xswing.sa))
let least_vds_b_v = vecmin(v(sp) - v(xswing.sb))
echo "least_vds_a_v = $&least_vds_a_v"
echo "least_vds_b_v = $&least_vds_b_v"
.endc
.end
