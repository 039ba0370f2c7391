v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode loop} -1560 -440 0 0 0.4 0.4 {}
T {Loads} -340 -440 0 0 0.4 0.4 {}
T {Input pair} -340 -90 0 0 0.4 0.4 {}
T {Tails} -340 380 0 0 0.4 0.4 {}
T {Rdeg, 67 units from SA to T7} 480 -440 0 0 0.4 0.4 {}
T {Rdeg switches, one on at a time} 820 -440 0 0 0.4 0.4 {}
T {Each bus instance holds a device's dummies,
tied off as in its leaf cell.} -340 460 0 0 0.3 0.3 {}
N -140 0 -200 0 {lab=VINP}
N 140 0 200 0 {lab=VINN}
N -100 0 -80 0 {lab=VSS}
N 100 0 80 0 {lab=VSS}
N -100 -30 -100 -130 {lab=VOUTN}
N -100 -130 -100 -230 {lab=VOUTN}
N -100 -130 -200 -130 {lab=VOUTN}
N 100 -30 100 -130 {lab=VOUTP}
N 100 -130 100 -230 {lab=VOUTP}
N 100 -130 200 -130 {lab=VOUTP}
N -100 30 -100 130 {lab=SA}
N -100 130 -100 230 {lab=SA}
N -100 130 -200 130 {lab=SA}
N 100 30 100 130 {lab=SB}
N 100 130 100 230 {lab=SB}
N 100 130 200 130 {lab=SB}
N -100 -290 -100 -340 {lab=VDD}
N 100 -290 100 -340 {lab=VDD}
N -100 -260 -80 -260 {lab=VDD}
N 100 -260 80 -260 {lab=VDD}
N -140 -260 -200 -260 {lab=CMFB}
N 140 -260 200 -260 {lab=CMFB}
N -100 290 -100 340 {lab=VSS}
N 100 290 100 340 {lab=VSS}
N -100 260 -80 260 {lab=VSS}
N 100 260 80 260 {lab=VSS}
N -140 260 -200 260 {lab=VTUNE}
N 140 260 200 260 {lab=VTUNE}
N 880 -250 860 -250 {lab=VSS}
N 920 -250 960 -250 {lab=SEL0}
N 880 -150 860 -150 {lab=VSS}
N 920 -150 960 -150 {lab=SEL1}
N 880 -50 860 -50 {lab=VSS}
N 920 -50 960 -50 {lab=SEL2}
N 880 50 860 50 {lab=VSS}
N 920 50 960 50 {lab=SEL3}
N 880 150 860 150 {lab=VSS}
N 920 150 960 150 {lab=SEL4}
N 880 250 860 250 {lab=VSS}
N 920 250 960 250 {lab=SEL5}
N 880 350 860 350 {lab=VSS}
N 920 350 960 350 {lab=SEL6}
N 880 450 860 450 {lab=VSS}
N 920 450 960 450 {lab=SEL7}
N -1380 0 -1420 0 {lab=SENSEP}
N -1180 0 -1140 0 {lab=VCM}
N -1340 0 -1320 0 {lab=VSS}
N -1220 0 -1240 0 {lab=VSS}
N -1340 30 -1340 80 {lab=CSP}
N -1340 80 -1280 80 {lab=CSP}
N -1280 80 -1220 80 {lab=CSP}
N -1220 80 -1220 30 {lab=CSP}
N -1280 80 -1280 230 {lab=CSP}
N -1320 260 -1360 260 {lab=VTUNE}
N -1280 290 -1280 340 {lab=VSS}
N -1280 260 -1260 260 {lab=VSS}
N -1340 -290 -1340 -340 {lab=VDD}
N -1340 -260 -1320 -260 {lab=VDD}
N -1380 -260 -1380 -200 {lab=CMX}
N -1380 -200 -1340 -200 {lab=CMX}
N -1340 -230 -1340 -200 {lab=CMX}
N -1340 -200 -1340 -130 {lab=CMX}
N -1340 -130 -1340 -30 {lab=CMX}
N -1220 -290 -1220 -340 {lab=VDD}
N -1220 -260 -1240 -260 {lab=VDD}
N -1180 -260 -1180 -200 {lab=CMFB}
N -1180 -200 -1220 -200 {lab=CMFB}
N -1220 -230 -1220 -200 {lab=CMFB}
N -1220 -200 -1220 -130 {lab=CMFB}
N -1220 -130 -1220 -30 {lab=CMFB}
N -980 0 -1020 0 {lab=SENSEN}
N -780 0 -740 0 {lab=VCM}
N -940 0 -920 0 {lab=VSS}
N -820 0 -840 0 {lab=VSS}
N -940 30 -940 80 {lab=CSN}
N -940 80 -880 80 {lab=CSN}
N -880 80 -820 80 {lab=CSN}
N -820 80 -820 30 {lab=CSN}
N -880 80 -880 230 {lab=CSN}
N -920 260 -960 260 {lab=VTUNE}
N -880 290 -880 340 {lab=VSS}
N -880 260 -860 260 {lab=VSS}
N -940 -30 -940 -130 {lab=CMX}
N -820 -30 -820 -130 {lab=CMFB}
C {devices/iopin.sym} -1900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1900 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1900 -280 0 0 {name=p3 lab=VINP}
C {devices/ipin.sym} -1900 -240 0 0 {name=p4 lab=VINN}
C {devices/opin.sym} 1400 -280 0 0 {name=p5 lab=VOUTP}
C {devices/opin.sym} 1400 -240 0 0 {name=p6 lab=VOUTN}
C {devices/ipin.sym} -1900 -200 0 0 {name=p7 lab=SENSEP}
C {devices/ipin.sym} -1900 -160 0 0 {name=p8 lab=SENSEN}
C {devices/ipin.sym} -1900 -120 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -1900 -80 0 0 {name=p10 lab=VTUNE}
C {devices/ipin.sym} -1900 0 0 0 {name=p11 lab=SEL0}
C {devices/ipin.sym} -1900 40 0 0 {name=p12 lab=SEL1}
C {devices/ipin.sym} -1900 80 0 0 {name=p13 lab=SEL2}
C {devices/ipin.sym} -1900 120 0 0 {name=p14 lab=SEL3}
C {devices/ipin.sym} -1900 160 0 0 {name=p15 lab=SEL4}
C {devices/ipin.sym} -1900 200 0 0 {name=p16 lab=SEL5}
C {devices/ipin.sym} -1900 240 0 0 {name=p17 lab=SEL6}
C {devices/ipin.sym} -1900 280 0 0 {name=p18 lab=SEL7}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=MA
l=2u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 1 {name=MB
l=2u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -200 0 0 0 {name=l1 lab=VINP}
C {devices/lab_pin.sym} 200 0 0 1 {name=l2 lab=VINN}
C {devices/lab_pin.sym} -80 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l5 lab=VOUTN}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l6 lab=VOUTP}
C {devices/lab_pin.sym} -200 130 0 0 {name=l7 lab=SA}
C {devices/lab_pin.sym} 200 130 0 1 {name=l8 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 0 0 0 {name=MDA[1:0]
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l9 lab=SA}
C {devices/lab_pin.sym} -340 0 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -300 30 0 1 {name=l11 lab=SA}
C {devices/lab_pin.sym} -300 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 1 {name=MDB[1:0]
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l13 lab=SB}
C {devices/lab_pin.sym} 340 0 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 300 30 0 0 {name=l15 lab=SB}
C {devices/lab_pin.sym} 300 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -260 0 0 {name=MLN
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -260 0 1 {name=MLP
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -340 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -200 -260 0 0 {name=l21 lab=CMFB}
C {devices/lab_pin.sym} 200 -260 0 1 {name=l22 lab=CMFB}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -260 0 0 {name=MDLN[1:0]
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -290 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -340 -260 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -300 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -300 -260 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -260 0 1 {name=MDLP[1:0]
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -290 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 260 0 0 {name=MTA
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 1 {name=MTB
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 340 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 100 340 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -80 260 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 80 260 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -200 260 0 0 {name=l35 lab=VTUNE}
C {devices/lab_pin.sym} 200 260 0 1 {name=l36 lab=VTUNE}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 260 0 0 {name=MDTA[1:0]
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 230 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -340 260 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -300 290 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -300 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 1 {name=MDTB[1:0]
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 230 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 340 260 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 300 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 300 260 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RA[42:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l45 lab=SA,NA[1:42]}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l46 lab=NA[1:42],T0}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RB[2:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l47 lab=T0,NB[1:2]}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l48 lab=NB[1:2],T1}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RC[2:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l49 lab=T1,NC[1:2]}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l50 lab=NC[1:2],T2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RD[2:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l51 lab=T2,ND[1:2]}
C {devices/lab_pin.sym} 600 30 0 0 {name=l52 lab=ND[1:2],T3}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RE[2:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 70 0 0 {name=l53 lab=T3,NE[1:2]}
C {devices/lab_pin.sym} 600 130 0 0 {name=l54 lab=NE[1:2],T4}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RF[3:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 170 0 0 {name=l55 lab=T4,NF[1:3]}
C {devices/lab_pin.sym} 600 230 0 0 {name=l56 lab=NF[1:3],T5}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RG[3:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 270 0 0 {name=l57 lab=T5,NG[1:3]}
C {devices/lab_pin.sym} 600 330 0 0 {name=l58 lab=NG[1:3],T6}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RH[3:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 370 0 0 {name=l59 lab=T6,NH[1:3]}
C {devices/lab_pin.sym} 600 430 0 0 {name=l60 lab=NH[1:3],T7}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=RDUM[1:0]
w=3u
l=0.555u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 510 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 600 570 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 1 {name=MS0
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l63 lab=T0}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l64 lab=SB}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 960 -250 0 1 {name=l66 lab=SEL0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 1 {name=MS1
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l67 lab=T1}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l68 lab=SB}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l70 lab=SEL1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 1 {name=MS2
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l71 lab=T2}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l72 lab=SB}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l74 lab=SEL2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 1 {name=MS3
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 20 0 0 {name=l75 lab=T3}
C {devices/lab_pin.sym} 880 80 0 0 {name=l76 lab=SB}
C {devices/lab_pin.sym} 860 50 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 960 50 0 1 {name=l78 lab=SEL3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 1 {name=MS4
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 120 0 0 {name=l79 lab=T4}
C {devices/lab_pin.sym} 880 180 0 0 {name=l80 lab=SB}
C {devices/lab_pin.sym} 860 150 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 960 150 0 1 {name=l82 lab=SEL4}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 1 {name=MS5
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 220 0 0 {name=l83 lab=T5}
C {devices/lab_pin.sym} 880 280 0 0 {name=l84 lab=SB}
C {devices/lab_pin.sym} 860 250 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 960 250 0 1 {name=l86 lab=SEL5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 1 {name=MS6
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 320 0 0 {name=l87 lab=T6}
C {devices/lab_pin.sym} 880 380 0 0 {name=l88 lab=SB}
C {devices/lab_pin.sym} 860 350 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 960 350 0 1 {name=l90 lab=SEL6}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 1 {name=MS7
l=0.13u
w=37.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 420 0 0 {name=l91 lab=T7}
C {devices/lab_pin.sym} 880 480 0 0 {name=l92 lab=SB}
C {devices/lab_pin.sym} 860 450 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 960 450 0 1 {name=l94 lab=SEL7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -250 0 1 {name=MDS0[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l95 lab=SB}
C {devices/lab_pin.sym} 1180 -250 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l97 lab=SB}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -150 0 1 {name=MDS1[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=l99 lab=SB}
C {devices/lab_pin.sym} 1180 -150 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l101 lab=SB}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -50 0 1 {name=MDS2[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l103 lab=SB}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l105 lab=SB}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 50 0 1 {name=MDS3[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l107 lab=SB}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l109 lab=SB}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 150 0 1 {name=MDS4[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l111 lab=SB}
C {devices/lab_pin.sym} 1180 150 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l113 lab=SB}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 250 0 1 {name=MDS5[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l115 lab=SB}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l117 lab=SB}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 350 0 1 {name=MDS6[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l119 lab=SB}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l121 lab=SB}
C {devices/lab_pin.sym} 1140 350 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 450 0 1 {name=MDS7[1:0]
l=0.13u
w=4.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l123 lab=SB}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l125 lab=SB}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 0 0 0 {name=MSPA
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 0 0 1 {name=MSPB
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1420 0 0 0 {name=l127 lab=SENSEP}
C {devices/lab_pin.sym} -1140 0 0 1 {name=l128 lab=VCM}
C {devices/lab_pin.sym} -1320 0 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} -1240 0 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} -1280 80 0 1 {name=l131 lab=CSP}
C {devices/lab_pin.sym} -1340 -130 0 0 {name=l132 lab=CMX}
C {devices/lab_pin.sym} -1220 -130 0 1 {name=l133 lab=CMFB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 0 0 0 {name=MDSP[1:0]
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1540 -30 0 1 {name=l134 lab=CSP}
C {devices/lab_pin.sym} -1580 0 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} -1540 30 0 1 {name=l136 lab=CSP}
C {devices/lab_pin.sym} -1540 0 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 260 0 0 {name=MSTP
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1360 260 0 0 {name=l138 lab=VTUNE}
C {devices/lab_pin.sym} -1280 340 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} -1260 260 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 260 0 0 {name=MDSTP[1:0]
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1540 230 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} -1580 260 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} -1540 290 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} -1540 260 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -260 0 0 {name=MDX
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1340 -340 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} -1320 -260 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -260 0 0 {name=MDDX[1:0]
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1540 -290 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} -1580 -260 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} -1540 -230 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} -1540 -260 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -260 0 1 {name=MDY
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1220 -340 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} -1240 -260 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -260 0 1 {name=MDDY[1:0]
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1060 -290 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} -1020 -260 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} -1060 -230 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} -1060 -260 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 0 0 0 {name=MSNA
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 1 {name=MSNB
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l157 lab=SENSEN}
C {devices/lab_pin.sym} -740 0 0 1 {name=l158 lab=VCM}
C {devices/lab_pin.sym} -920 0 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} -840 0 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} -880 80 0 1 {name=l161 lab=CSN}
C {devices/lab_pin.sym} -940 -130 0 0 {name=l162 lab=CMX}
C {devices/lab_pin.sym} -820 -130 0 1 {name=l163 lab=CMFB}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 0 0 1 {name=MDSN[1:0]
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -640 -30 0 0 {name=l164 lab=CSN}
C {devices/lab_pin.sym} -600 0 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} -640 30 0 0 {name=l166 lab=CSN}
C {devices/lab_pin.sym} -640 0 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 260 0 0 {name=MSTN
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -960 260 0 0 {name=l168 lab=VTUNE}
C {devices/lab_pin.sym} -880 340 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} -860 260 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 260 0 1 {name=MDSTN[1:0]
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -640 230 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} -600 260 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} -640 290 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} -640 260 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MXA
l=8u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l175 lab=VOUTP}
C {devices/lab_pin.sym} 980 700 0 0 {name=l176 lab=VOUTN}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l177 lab=CROSS}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MXB
l=8u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l179 lab=VOUTN}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l180 lab=VOUTP}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l181 lab=CROSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MDX[1:0]
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l183 lab=CROSS}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l185 lab=CROSS}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MXT
l=2u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l187 lab=CROSS}
C {devices/lab_pin.sym} 980 900 0 0 {name=l188 lab=VTUNE}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MDXT[1:0]
l=2u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l194 lab=VSS}
