v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input inverters, the complement and then the true level of each bit} 100 -400 0 0 0.4 0.4 {}
T {Three-input NAND of each select, bus index k for SELk, TRIM2's NMOS at the output} 100 380 0 0 0.4 0.4 {}
T {Output inverters, bus index k for SELk} 100 1460 0 0 0.4 0.4 {}
T {Code c = 4 TRIM2 + 2 TRIM1 + TRIM0 raises SEL(7 - c).
The _DL and _DR buses hold the dummies at both row ends
of each device's leaf cell, off and tied to its source.} -600 160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=TRIM2}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=SEL0}
C {devices/opin.sym} -600 -160 0 0 {name=p7 lab=SEL1}
C {devices/opin.sym} -600 -120 0 0 {name=p8 lab=SEL2}
C {devices/opin.sym} -600 -80 0 0 {name=p9 lab=SEL3}
C {devices/opin.sym} -600 -40 0 0 {name=p10 lab=SEL4}
C {devices/opin.sym} -600 0 0 0 {name=p11 lab=SEL5}
C {devices/opin.sym} -600 40 0 0 {name=p12 lab=SEL6}
C {devices/opin.sym} -600 80 0 0 {name=p13 lab=SEL7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -280 0 0 {name=MPBAR[2:0]
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l2 lab=TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l3 lab=TRIM2_BAR,TRIM1_BAR,TRIM0_BAR}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -280 0 0 {name=MPBAR_DL[2:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -280 0 0 {name=MPBAR_DR[2:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -310 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 3680 -280 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 3720 -250 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 3720 -280 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -130 0 0 {name=MNBAR[2:0]
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l13 lab=TRIM2_BAR,TRIM1_BAR,TRIM0_BAR}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l14 lab=TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -130 0 0 {name=MNBAR_DL[2:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2380 -130 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -130 0 0 {name=MNBAR_DR[2:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -160 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 3680 -130 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=MPTRUE[2:0]
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l26 lab=TRIM2_BAR,TRIM1_BAR,TRIM0_BAR}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l27 lab=TRIM2_TRUE,TRIM1_TRUE,TRIM0_TRUE}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 20 0 0 {name=MPTRUE_DL[2:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2380 20 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2420 20 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 20 0 0 {name=MPTRUE_DR[2:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -10 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 3680 20 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 3720 50 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 3720 20 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 170 0 0 {name=MNTRUE[2:0]
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l37 lab=TRIM2_TRUE,TRIM1_TRUE,TRIM0_TRUE}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l38 lab=TRIM2_BAR,TRIM1_BAR,TRIM0_BAR}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 170 0 0 {name=MNTRUE_DL[2:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2380 170 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 170 0 0 {name=MNTRUE_DR[2:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 140 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 3680 170 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPNAND2[7:0]
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l50 lab=TRIM2_BAR,TRIM2_BAR,TRIM2_BAR,TRIM2_BAR,TRIM2_TRUE,TRIM2_TRUE,TRIM2_TRUE,TRIM2_TRUE}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l51 lab=SEL7_BAR,SEL6_BAR,SEL5_BAR,SEL4_BAR,SEL3_BAR,SEL2_BAR,SEL1_BAR,SEL0_BAR}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPNAND2_DL[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 500 0 0 {name=MPNAND2_DR[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 3720 530 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 3720 500 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 650 0 0 {name=MPNAND1[7:0]
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 620 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l62 lab=TRIM1_BAR,TRIM1_BAR,TRIM1_TRUE,TRIM1_TRUE,TRIM1_BAR,TRIM1_BAR,TRIM1_TRUE,TRIM1_TRUE}
C {devices/lab_pin.sym} 1120 680 0 1 {name=l63 lab=SEL7_BAR,SEL6_BAR,SEL5_BAR,SEL4_BAR,SEL3_BAR,SEL2_BAR,SEL1_BAR,SEL0_BAR}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 650 0 0 {name=MPNAND1_DL[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2420 680 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 650 0 0 {name=MPNAND1_DR[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 620 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 3680 650 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 3720 680 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 3720 650 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MPNAND0[7:0]
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l74 lab=TRIM0_BAR,TRIM0_TRUE,TRIM0_BAR,TRIM0_TRUE,TRIM0_BAR,TRIM0_TRUE,TRIM0_BAR,TRIM0_TRUE}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l75 lab=SEL7_BAR,SEL6_BAR,SEL5_BAR,SEL4_BAR,SEL3_BAR,SEL2_BAR,SEL1_BAR,SEL0_BAR}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPNAND0_DL[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 800 0 0 {name=MPNAND0_DR[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 3680 800 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 3720 800 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=MNNAND2[7:0]
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l85 lab=SEL7_BAR,SEL6_BAR,SEL5_BAR,SEL4_BAR,SEL3_BAR,SEL2_BAR,SEL1_BAR,SEL0_BAR}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l86 lab=TRIM2_BAR,TRIM2_BAR,TRIM2_BAR,TRIM2_BAR,TRIM2_TRUE,TRIM2_TRUE,TRIM2_TRUE,TRIM2_TRUE}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l87 lab=STACK7_UPPER,STACK6_UPPER,STACK5_UPPER,STACK4_UPPER,STACK3_UPPER,STACK2_UPPER,STACK1_UPPER,STACK0_UPPER}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 950 0 0 {name=MNNAND2_DL[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l89 lab=STACK7_UPPER,STACK6_UPPER,STACK5_UPPER,STACK4_UPPER,STACK3_UPPER,STACK2_UPPER,STACK1_UPPER,STACK0_UPPER}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2420 980 0 1 {name=l91 lab=STACK7_UPPER,STACK6_UPPER,STACK5_UPPER,STACK4_UPPER,STACK3_UPPER,STACK2_UPPER,STACK1_UPPER,STACK0_UPPER}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 950 0 0 {name=MNNAND2_DR[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 920 0 1 {name=l93 lab=STACK7_UPPER,STACK6_UPPER,STACK5_UPPER,STACK4_UPPER,STACK3_UPPER,STACK2_UPPER,STACK1_UPPER,STACK0_UPPER}
C {devices/lab_pin.sym} 3680 950 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 3720 980 0 1 {name=l95 lab=STACK7_UPPER,STACK6_UPPER,STACK5_UPPER,STACK4_UPPER,STACK3_UPPER,STACK2_UPPER,STACK1_UPPER,STACK0_UPPER}
C {devices/lab_pin.sym} 3720 950 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MNNAND1[7:0]
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l97 lab=STACK7_UPPER,STACK6_UPPER,STACK5_UPPER,STACK4_UPPER,STACK3_UPPER,STACK2_UPPER,STACK1_UPPER,STACK0_UPPER}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l98 lab=TRIM1_BAR,TRIM1_BAR,TRIM1_TRUE,TRIM1_TRUE,TRIM1_BAR,TRIM1_BAR,TRIM1_TRUE,TRIM1_TRUE}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l99 lab=STACK7_LOWER,STACK6_LOWER,STACK5_LOWER,STACK4_LOWER,STACK3_LOWER,STACK2_LOWER,STACK1_LOWER,STACK0_LOWER}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MNNAND1_DL[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l101 lab=STACK7_LOWER,STACK6_LOWER,STACK5_LOWER,STACK4_LOWER,STACK3_LOWER,STACK2_LOWER,STACK1_LOWER,STACK0_LOWER}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l103 lab=STACK7_LOWER,STACK6_LOWER,STACK5_LOWER,STACK4_LOWER,STACK3_LOWER,STACK2_LOWER,STACK1_LOWER,STACK0_LOWER}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1100 0 0 {name=MNNAND1_DR[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1070 0 1 {name=l105 lab=STACK7_LOWER,STACK6_LOWER,STACK5_LOWER,STACK4_LOWER,STACK3_LOWER,STACK2_LOWER,STACK1_LOWER,STACK0_LOWER}
C {devices/lab_pin.sym} 3680 1100 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 3720 1130 0 1 {name=l107 lab=STACK7_LOWER,STACK6_LOWER,STACK5_LOWER,STACK4_LOWER,STACK3_LOWER,STACK2_LOWER,STACK1_LOWER,STACK0_LOWER}
C {devices/lab_pin.sym} 3720 1100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1250 0 0 {name=MNNAND0[7:0]
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l109 lab=STACK7_LOWER,STACK6_LOWER,STACK5_LOWER,STACK4_LOWER,STACK3_LOWER,STACK2_LOWER,STACK1_LOWER,STACK0_LOWER}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l110 lab=TRIM0_BAR,TRIM0_TRUE,TRIM0_BAR,TRIM0_TRUE,TRIM0_BAR,TRIM0_TRUE,TRIM0_BAR,TRIM0_TRUE}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1250 0 0 {name=MNNAND0_DL[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1220 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2420 1280 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1250 0 0 {name=MNNAND0_DR[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1220 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 3680 1250 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 3720 1280 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3720 1250 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1580 0 0 {name=MPSEL[7:0]
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1550 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l122 lab=SEL7_BAR,SEL6_BAR,SEL5_BAR,SEL4_BAR,SEL3_BAR,SEL2_BAR,SEL1_BAR,SEL0_BAR}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l123 lab=SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
C {devices/lab_pin.sym} 1120 1580 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1580 0 0 {name=MPSEL_DL[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2380 1580 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2420 1610 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2420 1580 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1580 0 0 {name=MPSEL_DR[7:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1550 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 3680 1580 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 3720 1610 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 3720 1580 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1730 0 0 {name=MNSEL[7:0]
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=l133 lab=SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
C {devices/lab_pin.sym} 1080 1730 0 0 {name=l134 lab=SEL7_BAR,SEL6_BAR,SEL5_BAR,SEL4_BAR,SEL3_BAR,SEL2_BAR,SEL1_BAR,SEL0_BAR}
C {devices/lab_pin.sym} 1120 1760 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1730 0 0 {name=MNSEL_DL[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1700 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2380 1730 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 2420 1760 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2420 1730 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1730 0 0 {name=MNSEL_DR[7:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1700 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 3680 1730 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 3720 1760 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3720 1730 0 1 {name=l144 lab=VSS}
