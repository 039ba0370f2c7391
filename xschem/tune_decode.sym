v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 140 -70 120 -70 {}
L 4 140 -50 120 -50 {}
L 4 140 -30 120 -30 {}
L 4 140 -10 120 -10 {}
L 4 140 10 120 10 {}
L 4 140 30 120 30 {}
L 4 140 50 120 50 {}
L 4 140 70 120 70 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM0 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM2 dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=SEL0 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=SEL1 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=SEL2 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=SEL3 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=SEL4 dir=out}
B 5 137.5 27.5 142.5 32.5 {name=SEL5 dir=out}
B 5 137.5 47.5 142.5 52.5 {name=SEL6 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=SEL7 dir=out}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {TRIM0} -115 -27 0 0 0.2 0.2 {}
T {TRIM1} -115 -7 0 0 0.2 0.2 {}
T {TRIM2} -115 13 0 0 0.2 0.2 {}
T {SEL0} 115 -77 0 1 0.2 0.2 {}
T {SEL1} 115 -57 0 1 0.2 0.2 {}
T {SEL2} 115 -37 0 1 0.2 0.2 {}
T {SEL3} 115 -17 0 1 0.2 0.2 {}
T {SEL4} 115 3 0 1 0.2 0.2 {}
T {SEL5} 115 23 0 1 0.2 0.2 {}
T {SEL6} 115 43 0 1 0.2 0.2 {}
T {SEL7} 115 63 0 1 0.2 0.2 {}
