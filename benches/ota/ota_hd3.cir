* ota_hd3: third harmonic of the output current of ota_fd for 100 mV peak differential at 1 MHz

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65
VSEL on 0 {vdd}
VOFF off 0 0

* TUNING
.include $ROOT/benches/ota/tuning.inc

* TRANSCONDUCTOR
* Into 3 pF alone the outputs would swing G v / (2 pi f C), 1.4 V peak a
* side, past both rails, so the outputs are held at VCM and the current
* difference is taken, as the integrating capacitors see it.
VD drive_in 0 dc 0 sin(0 0.1 1Meg)
EHP hinp vcm drive_in 0 0.5
EHN hinn vcm drive_in 0 -0.5
XHELD vdd 0 hinp hinn hp hn hp hn vcm vtune off off off on off off off off ota_fd
VHP hp hold 0
VHN hn hold 0
VHOLD hold 0 0.65
HDIFF idiff 0 poly(2) VHP VHN 0 1 -1

.control
set num_threads=1

* Two periods from the operating point, the second one analysed
tran 2n 2u 0 2n
fourier 1Meg v(idiff)
echo "trim_code = 4"
.endc
.end
