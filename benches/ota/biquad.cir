* biquad: four ota_fd as the filter's biquad with ideal integrating capacitors, DC gain, -3 dB frequency and HD3 for 200 mVppd at 1 MHz

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65

* TUNING AND TRIM
.include $ROOT/benches/ota/tuning.inc
.include $ROOT/benches/ota/trim.inc

* INPUT
* 100 mV peak differential at 1 MHz for the tone, 1 V for the AC run
VD drive_in 0 dc 0 ac 1 sin(0 0.1 1Meg)
EINP inp vcm drive_in 0 0.5
EINN inn vcm drive_in 0 -0.5

* BIQUAD
* C1 dvx/dt = G1 vin - G2 vout and C2 dvout/dt = G3 vx - G4 vout. G2 and G4
* have their outputs swapped for negative feedback, and each transconductor
* senses its own outputs.
XG1 vdd 0 inp inn xp xn xp xn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
XG2 vdd 0 outp outn xn xp xn xp vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
XG3 vdd 0 xp xn outp outn outp outn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
XG4 vdd 0 outp outn outn outp outn outp vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd

* INTEGRATING CAPACITORS
* Ideal and grounded, a bench part: 6 pF and 3 pF a side
C1P xp 0 6p
C1N xn 0 6p
C2P outp 0 3p
C2N outn 0 3p
EOUT vout 0 outp outn 1

.control
set num_threads=1

* DC gain and -3 dB frequency
ac dec 50 1k 100Meg
let gain = db(v(vout))
meas ac gain_1khz find gain at=1k
let below_dc = gain - gain_1khz
meas ac edge_hz when below_dc=-3 fall=1
let gain_dc_db = gain_1khz
let f3db_mhz = edge_hz / 1e6
echo "gain_dc_db = $&gain_dc_db"
echo "f3db_mhz = $&f3db_mhz"

* Tone from the operating point, 0.2 us to settle and one period analysed
tran 2n 1.2u 0 2n
fourier 1Meg v(vout)
.endc
.end
