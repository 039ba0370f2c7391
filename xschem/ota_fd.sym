v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -180 140 -180 {}
L 4 140 -180 140 180 {}
L 4 140 180 -140 180 {}
L 4 -140 180 -140 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -160 -130 -140 -130 {}
L 4 -160 -110 -140 -110 {}
L 4 160 -130 140 -130 {}
L 4 160 -110 140 -110 {}
L 4 160 -50 140 -50 {}
L 4 160 -30 140 -30 {}
L 4 -160 -70 -140 -70 {}
L 4 -160 -50 -140 -50 {}
L 4 -160 -10 -140 -10 {}
L 4 -160 10 -140 10 {}
L 4 -160 30 -140 30 {}
L 4 -160 50 -140 50 {}
L 4 -160 70 -140 70 {}
L 4 -160 90 -140 90 {}
L 4 -160 110 -140 110 {}
L 4 -160 130 -140 130 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -162.5 -132.5 -157.5 -127.5 {name=VINP dir=in}
B 5 -162.5 -112.5 -157.5 -107.5 {name=VINN dir=in}
B 5 157.5 -132.5 162.5 -127.5 {name=VOUTP dir=out}
B 5 157.5 -112.5 162.5 -107.5 {name=VOUTN dir=out}
B 5 157.5 -52.5 162.5 -47.5 {name=SENSEP dir=in}
B 5 157.5 -32.5 162.5 -27.5 {name=SENSEN dir=in}
B 5 -162.5 -72.5 -157.5 -67.5 {name=VCM dir=in}
B 5 -162.5 -52.5 -157.5 -47.5 {name=VTUNE dir=in}
B 5 -162.5 -12.5 -157.5 -7.5 {name=SEL0 dir=in}
B 5 -162.5 7.5 -157.5 12.5 {name=SEL1 dir=in}
B 5 -162.5 27.5 -157.5 32.5 {name=SEL2 dir=in}
B 5 -162.5 47.5 -157.5 52.5 {name=SEL3 dir=in}
B 5 -162.5 67.5 -157.5 72.5 {name=SEL4 dir=in}
B 5 -162.5 87.5 -157.5 92.5 {name=SEL5 dir=in}
B 5 -162.5 107.5 -157.5 112.5 {name=SEL6 dir=in}
B 5 -162.5 127.5 -157.5 132.5 {name=SEL7 dir=in}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 145 -200 0 0 0.2 0.2 {}
T {VDD} 5 -175 0 0 0.2 0.2 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {VINP} -135 -137 0 0 0.2 0.2 {}
T {VINN} -135 -117 0 0 0.2 0.2 {}
T {VCM} -135 -77 0 0 0.2 0.2 {}
T {VTUNE} -135 -57 0 0 0.2 0.2 {}
T {SEL0} -135 -17 0 0 0.2 0.2 {}
T {SEL1} -135 3 0 0 0.2 0.2 {}
T {SEL2} -135 23 0 0 0.2 0.2 {}
T {SEL3} -135 43 0 0 0.2 0.2 {}
T {SEL4} -135 63 0 0 0.2 0.2 {}
T {SEL5} -135 83 0 0 0.2 0.2 {}
T {SEL6} -135 103 0 0 0.2 0.2 {}
T {SEL7} -135 123 0 0 0.2 0.2 {}
T {VOUTP} 135 -137 0 1 0.2 0.2 {}
T {VOUTN} 135 -117 0 1 0.2 0.2 {}
T {SENSEP} 135 -57 0 1 0.2 0.2 {}
T {SENSEN} 135 -37 0 1 0.2 0.2 {}
