* Input-referred noise of the sized pair with its Rdeg at the tap nearest nominal, tails and loads, at tt
.lib MODELS/cornerMOSlv.lib mos_tt
.lib MODELS/cornerRES.lib res_typ
.include spice/ota_pair.spice
.include spice/ota_rdeg.spice
.include spice/ota_switch.spice
.include spice/ota_tail.spice
.include spice/ota_load.spice
.include spice/ota_cm_diode.spice

* Differential drive about VCM
VD drive 0 dc 0 ac 1
EP vinp_ac 0 drive 0 0.5
EN vinn_ac 0 drive 0 -0.5
VCMP vinp vinp_ac 0.65
VCMN vinn vinn_ac 0.65

* Bias. The load gate comes from a diode at half the pair current, whose
* noise reaches both loads alike and leaves the difference.
VDD vdd 0 1.2
VTUNE vtune 0 VTUNE_V
VSEL select 0 1.2
IREF gate 0 DIODE_A

Xpair outn outp vinp vinn sa sb 0 ota_pair
Xrdeg sa t0 t1 t2 t3 t4 t5 t6 t7 0 ota_rdeg
Xswitch t3 select sb 0 ota_switch
Xtail_a sa vtune 0 0 ota_tail
Xtail_b sb vtune 0 0 ota_tail
Xload_p outp gate vdd vdd ota_load
Xload_n outn gate vdd vdd ota_load
Xdiode gate gate vdd vdd ota_cm_diode

* Outputs held at VCM, their current difference read as a voltage
VHP outp hold 0
VHN outn hold 0
VHOLD hold 0 0.65
HDIFF difference 0 poly(2) VHP VHN 0 1 -1

.control
set num_threads=1
noise v(difference) VD dec 20 1k BANDWIDTH_HZ
setplot noise2
echo "noise inoise_total $&inoise_total"
quit
.endc
.end
