* ota_cm: common-mode loop of ota_fd, phase margin from a loop-break and settling after a 1 uA, 50 ns pulse, 3 pF a side

* SUPPLIES
VDD vdd 0 {vdd}
VCM vcm 0 0.65

* TUNING AND TRIM
.include $ROOT/benches/ota/tuning.inc
.include $ROOT/benches/ota/trim.inc

* LOOP-BREAK
* Each sense input takes its output through an ideal buffer and a series
* test source, so the loop stays closed at DC and the ratio of the two sides
* of the source is the loop gain. A break of 1 GH and 1 F took minutes in
* the pulse run at the hot corners.
XBREAK vdd 0 vcm vcm bp bn sp sn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
CBP bp 0 3p
CBN bn 0 3p
EBP bp_buffer 0 bp 0 1
EBN bn_buffer 0 bn 0 1
VIP sp bp_buffer dc 0 ac 1
VIN sn bn_buffer dc 0 ac 1

* PULSE
* 1 uA for 50 ns into each output, a common-mode step of the node pair
XPULSE vdd 0 vcm vcm outp outn outp outn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
CLP outp 0 3p
CLN outn 0 3p
IPP 0 outp pulse(0 1u 100n 1n 1n 49n 10)
IPN 0 outn pulse(0 1u 100n 1n 1n 49n 10)

.control
set num_threads=1

* Loop gain of the common mode: -v(out) over v(sense)
ac dec 40 1k 1G
let loop = -(v(bp) + v(bn)) / (v(sp) + v(sn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cm_ugf when loop_db=0
meas ac cm_phase find loop_deg at=cm_ugf
meas ac cm_low_db find loop_db at=1k
let cm_pm_deg = 180 + cm_phase
let cm_ugf_mhz = cm_ugf / 1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_loop_db = $&cm_low_db"

* Pulse, written for the settling script
tran 1n 1.1u 0 1n
let common = (v(outp) + v(outn)) / 2
wrdata cm_pulse.txt common
.endc
.end
