* tune_decode at tt, 27 C, each of the eight codes
.lib MODELS/cornerMOSlv.lib mos_tt
.include spice/dec_nmos.spice
.include spice/dec_pmos.spice
.include spice/tune_decode.spice
.temp 27

.param vdd = SUPPLY
.param code = 0
VDD vdd 0 {vdd}

* CODE BITS
VT0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}

XDECODE vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tune_decode

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
    alterparam code = $code
    reset
    op
    echo "decode $code TRIM0 $&trim0"
    echo "decode $code TRIM1 $&trim1"
    echo "decode $code TRIM2 $&trim2"
    echo "decode $code SEL0 $&sel0"
    echo "decode $code SEL1 $&sel1"
    echo "decode $code SEL2 $&sel2"
    echo "decode $code SEL3 $&sel3"
    echo "decode $code SEL4 $&sel4"
    echo "decode $code SEL5 $&sel5"
    echo "decode $code SEL6 $&sel6"
    echo "decode $code SEL7 $&sel7"
end
quit
.endc
.end
