* TRIM CODE
* Code c selects tap T(7 - c) of every Rdeg and Ra string. The search below
* sets the code with alterparam, which survives reset, so every SEL net and
* the replica's Ra taps follow it.
.param trim_code = 4
.param select0 = {trim_code == 7 ? 1 : 0}
.param select1 = {trim_code == 6 ? 1 : 0}
.param select2 = {trim_code == 5 ? 1 : 0}
.param select3 = {trim_code == 4 ? 1 : 0}
.param select4 = {trim_code == 3 ? 1 : 0}
.param select5 = {trim_code == 2 ? 1 : 0}
.param select6 = {trim_code == 1 ? 1 : 0}
.param select7 = {trim_code == 0 ? 1 : 0}
VSEL0 sel0 0 {vdd * select0}
VSEL1 sel1 0 {vdd * select1}
VSEL2 sel2 0 {vdd * select2}
VSEL3 sel3 0 {vdd * select3}
VSEL4 sel4 0 {vdd * select4}
VSEL5 sel5 0 {vdd * select5}
VSEL6 sel6 0 {vdd * select6}
VSEL7 sel7 0 {vdd * select7}

* RA STRING
* IBIAS runs through the whole string, and an ideal selector reads the
* voltage from A to the selected tap, as the plan's tap switches that carry
* no DC current do. The selector is a bench part, like the tuning loop's
* error amplifier.
.subckt ra_string a next sense
XSTRING a t0 t1 t2 t3 t4 t5 t6 next 0 ota_rdeg
BSENSE sense 0 V = v(a) - select0 * v(t0) - select1 * v(t1) - select2 * v(t2) - select3 * v(t3)
+ - select4 * v(t4) - select5 * v(t5) - select6 * v(t6) - select7 * v(next)
.ends

* UNIT CAPACITOR
* One cap_cmim unit of cap_c1c2, whose C2 of 8 units floats across the pair
* and so gives 16 units a side.
VUNIT unit 0 dc 0 ac 1
XUNIT unit 0 cap_cmim w=11.13u l=11.13u

.control
set num_threads=1

* Ra of the tuning include and the unit at 27 C
* The search starts at the middle code, so the replica's drive over 4 IBIAS
* is Ra at code 4.
option temp=27
op
let ra_ohm = v(drive) / (4 * i(VRA4))
set trim_dc = $curplot
ac lin 1 1Meg 1Meg
let unit_f = -imag(i(VUNIT)) / (2 * pi * 1Meg)
let ra_ohm = {$trim_dc}.ra_ohm
if (ra_ohm > 0) & (unit_f > 0)
  let fc_middle = 1 / (2 * pi * sqrt(2) * ra_ohm * 16 * unit_f)
else
  echo "trim: no Ra or unit capacitance measured"
  quit 1
end

* Code nearest 9.8 MHz
* G of each code from the drawn taps, as trim_ratios of the sizing gives it.
* A tie goes to the lower code, as in the sizing.
compose ratios values 0.800000 0.850794 0.908475 0.974545 1.030769 1.093878 1.165217 1.246512
let fc = fc_middle * ratios / ratios[4]
let miss = abs(fc / 9.8e6 - 1)
let code = 0
let k = 1
while k < 8
  if miss[k] < miss[code]
    let code = k
  end
  let k = k + 1
end
let trim_fc_mhz = fc[code] / 1e6
echo "trim_code = $&code"
echo "trim_fc_mhz = $&trim_fc_mhz"

* Chosen code at the corner's temperature
* reset restores the corner's .temp. Dropping the search's plots lets the
* deck's own plots keep their names (op1, noise1).
alterparam trim_code = $&code
reset
destroy all
.endc
