* tune_decode at tt, 27 C, from code 3 to code 4 and back
.lib MODELS/cornerMOSlv.lib mos_tt
.include spice/dec_nmos.spice
.include spice/dec_pmos.spice
.include spice/ota_switch.spice
.include spice/tune_decode.spice
.temp 27

.param vdd = SUPPLY
VDD vdd 0 {vdd}
VT0 trim0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd})
VT1 trim1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd})
VT2 trim2 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
XDECODE vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tune_decode

* LOAD
* Each SEL line drives the Rdeg switches of five transconductors, whose taps
* and source sit near the pair's source at about 0.3 V. CSENSE stands for the
* Ra sense switches and the wire across the filter.
VTAP tap 0 0.3
.subckt select_line sel tap
XSWITCH1 tap sel tap 0 ota_switch
XSWITCH2 tap sel tap 0 ota_switch
XSWITCH3 tap sel tap 0 ota_switch
XSWITCH4 tap sel tap 0 ota_switch
XSWITCH5 tap sel tap 0 ota_switch
CSENSE sel 0 250f
.ends
XLINE3 sel3 tap select_line
XLINE4 sel4 tap select_line

.control
set num_threads=1
tran 20p 110n
let half = 0.5 * v(vdd)
let high = 0.99 * v(vdd)
let low = 0.01 * v(vdd)

* EDGES
meas tran code_up when v(trim2) = half rise = 1
meas tran code_down when v(trim2) = half fall = 1
meas tran sel3_rise when v(sel3) = high rise = 1
meas tran sel4_fall when v(sel4) = low fall = 1
meas tran sel3_fall when v(sel3) = low fall = 1
meas tran sel4_rise when v(sel4) = high rise = 1

* DELAYS TO 1 % OF VDD
let sel3_rise_ns = (sel3_rise - code_up) * 1e9
let sel4_fall_ns = (sel4_fall - code_up) * 1e9
let sel3_fall_ns = (sel3_fall - code_down) * 1e9
let sel4_rise_ns = (sel4_rise - code_down) * 1e9
echo "settle sel3_rise_ns $&sel3_rise_ns"
echo "settle sel4_fall_ns $&sel4_fall_ns"
echo "settle sel3_fall_ns $&sel3_fall_ns"
echo "settle sel4_rise_ns $&sel4_rise_ns"
quit
.endc
.end
