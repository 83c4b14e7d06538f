v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=IREF}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=TRIM0}
C {opin.sym} -600 -400 0 0 {name=p6 lab=VBP}
C {opin.sym} -600 -360 0 0 {name=p7 lab=VBC}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=VDDD}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=VSS}
T {Reference input and fixed slice} -200 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MC0 l=1u w=3u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
T {MC0: input cascode, same units as the slice cascodes so NIN tracks NFIX} 60 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VNC}
C {lab_pin.sym} 20 -230 2 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -170 2 0 {name=l3 lab=NIN}
C {lab_pin.sym} 20 -200 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=3u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
T {MN0: 17 units of 3u/4u, 5.9 uA each, IREF near 1 V; 62.5 units over 17 scale into 5 cells} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 20 -30 2 0 {name=l6 lab=NIN}
C {lab_pin.sym} 20 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MCF l=1u w=3u ng=1 m=55 model=sg13_hv_nmos spiceprefix=X}
T {MCF: cascode of the fixed slice, 55 units} 760 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -200 0 0 {name=l9 lab=VNC}
C {lab_pin.sym} 720 -230 2 0 {name=l10 lab=VBP}
C {lab_pin.sym} 720 -170 2 0 {name=l11 lab=NFIX}
C {lab_pin.sym} 720 -200 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNF l=4u w=3u ng=1 m=55 model=sg13_hv_nmos spiceprefix=X}
T {MNF: 55 units for the fixed 0.88} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 720 -30 2 0 {name=l14 lab=NFIX}
C {lab_pin.sym} 720 30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 0 2 0 {name=l16 lab=VSS}
T {Trim slices} 1500 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MCT0 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MCT: cascode, binary units, gate switched by its enable} 1560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -200 0 0 {name=l17 lab=NG0}
C {lab_pin.sym} 1520 -230 2 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1520 -170 2 0 {name=l19 lab=NS0}
C {lab_pin.sym} 1520 -200 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNT0 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNT: binary units, one unit is one 0.016 step} 1560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=IREF}
C {lab_pin.sym} 1520 -30 2 0 {name=l22 lab=NS0}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -200 0 0 {name=MCT1 l=1u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {MCT: cascode, binary units, gate switched by its enable} 2560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 -200 0 0 {name=l25 lab=NG1}
C {lab_pin.sym} 2520 -230 2 0 {name=l26 lab=VBP}
C {lab_pin.sym} 2520 -170 2 0 {name=l27 lab=NS1}
C {lab_pin.sym} 2520 -200 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MNT1 l=4u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {MNT: binary units, one unit is one 0.016 step} 2560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 0 0 0 {name=l29 lab=IREF}
C {lab_pin.sym} 2520 -30 2 0 {name=l30 lab=NS1}
C {lab_pin.sym} 2520 30 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2520 0 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -200 0 0 {name=MCT2 l=1u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {MCT: cascode, binary units, gate switched by its enable} 3560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 -200 0 0 {name=l33 lab=NG2}
C {lab_pin.sym} 3520 -230 2 0 {name=l34 lab=VBP}
C {lab_pin.sym} 3520 -170 2 0 {name=l35 lab=NS2}
C {lab_pin.sym} 3520 -200 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MNT2 l=4u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {MNT: binary units, one unit is one 0.016 step} 3560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 0 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} 3520 -30 2 0 {name=l38 lab=NS2}
C {lab_pin.sym} 3520 30 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 3520 0 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=MCT3 l=1u w=3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {MCT: cascode, binary units, gate switched by its enable} 4560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 -200 0 0 {name=l41 lab=NG3}
C {lab_pin.sym} 4520 -230 2 0 {name=l42 lab=VBP}
C {lab_pin.sym} 4520 -170 2 0 {name=l43 lab=NS3}
C {lab_pin.sym} 4520 -200 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 0 0 0 {name=MNT3 l=4u w=3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {MNT: binary units, one unit is one 0.016 step} 4560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 0 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} 4520 -30 2 0 {name=l46 lab=NS3}
C {lab_pin.sym} 4520 30 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 4520 0 2 0 {name=l48 lab=VSS}
T {Slice enables} 1500 220 0 0 0.3 0.3 {}
T {Slices are switched at the cascode gate to keep switches out of the current path.} 1500 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MGN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGN: pass gate, no DC current, small} 1560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 400 0 0 {name=l49 lab=EN0}
C {lab_pin.sym} 1520 370 2 0 {name=l50 lab=VNC}
C {lab_pin.sym} 1520 430 2 0 {name=l51 lab=NG0}
C {lab_pin.sym} 1520 400 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MGP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MGP: pass gate, no DC current, small} 2060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 400 0 0 {name=l53 lab=ENN0}
C {lab_pin.sym} 2020 370 2 0 {name=l54 lab=VNC}
C {lab_pin.sym} 2020 430 2 0 {name=l55 lab=NG0}
C {lab_pin.sym} 2020 400 2 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 560 0 0 {name=MGO0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGO: holds the cascode gate at VSS while the slice is off} 1560 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 560 0 0 {name=l57 lab=ENN0}
C {lab_pin.sym} 1520 530 2 0 {name=l58 lab=NG0}
C {lab_pin.sym} 1520 590 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 560 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MGN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGN: pass gate, no DC current, small} 2560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 400 0 0 {name=l61 lab=EN1}
C {lab_pin.sym} 2520 370 2 0 {name=l62 lab=VNC}
C {lab_pin.sym} 2520 430 2 0 {name=l63 lab=NG1}
C {lab_pin.sym} 2520 400 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MGP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MGP: pass gate, no DC current, small} 3060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 400 0 0 {name=l65 lab=ENN1}
C {lab_pin.sym} 3020 370 2 0 {name=l66 lab=VNC}
C {lab_pin.sym} 3020 430 2 0 {name=l67 lab=NG1}
C {lab_pin.sym} 3020 400 2 0 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 560 0 0 {name=MGO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGO: holds the cascode gate at VSS while the slice is off} 2560 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 560 0 0 {name=l69 lab=ENN1}
C {lab_pin.sym} 2520 530 2 0 {name=l70 lab=NG1}
C {lab_pin.sym} 2520 590 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2520 560 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 400 0 0 {name=MGN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGN: pass gate, no DC current, small} 3560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 400 0 0 {name=l73 lab=EN2}
C {lab_pin.sym} 3520 370 2 0 {name=l74 lab=VNC}
C {lab_pin.sym} 3520 430 2 0 {name=l75 lab=NG2}
C {lab_pin.sym} 3520 400 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 400 0 0 {name=MGP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MGP: pass gate, no DC current, small} 4060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 400 0 0 {name=l77 lab=ENN2}
C {lab_pin.sym} 4020 370 2 0 {name=l78 lab=VNC}
C {lab_pin.sym} 4020 430 2 0 {name=l79 lab=NG2}
C {lab_pin.sym} 4020 400 2 0 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 560 0 0 {name=MGO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGO: holds the cascode gate at VSS while the slice is off} 3560 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 560 0 0 {name=l81 lab=ENN2}
C {lab_pin.sym} 3520 530 2 0 {name=l82 lab=NG2}
C {lab_pin.sym} 3520 590 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 3520 560 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 400 0 0 {name=MGN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGN: pass gate, no DC current, small} 4560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 400 0 0 {name=l85 lab=EN3}
C {lab_pin.sym} 4520 370 2 0 {name=l86 lab=VNC}
C {lab_pin.sym} 4520 430 2 0 {name=l87 lab=NG3}
C {lab_pin.sym} 4520 400 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 400 0 0 {name=MGP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MGP: pass gate, no DC current, small} 5060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 4980 400 0 0 {name=l89 lab=ENN3}
C {lab_pin.sym} 5020 370 2 0 {name=l90 lab=VNC}
C {lab_pin.sym} 5020 430 2 0 {name=l91 lab=NG3}
C {lab_pin.sym} 5020 400 2 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 560 0 0 {name=MGO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MGO: holds the cascode gate at VSS while the slice is off} 4560 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 560 0 0 {name=l93 lab=ENN3}
C {lab_pin.sym} 4520 530 2 0 {name=l94 lab=NG3}
C {lab_pin.sym} 4520 590 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 4520 560 2 0 {name=l96 lab=VSS}
T {Trim level shifters} 1500 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 860 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIP: TRIM inverter on VDDD, static, minimum length} 1560 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 860 0 0 {name=l97 lab=TRIM0}
C {lab_pin.sym} 1520 830 2 0 {name=l98 lab=VDDD}
C {lab_pin.sym} 1520 890 2 0 {name=l99 lab=TRIMN0}
C {lab_pin.sym} 1520 860 2 0 {name=l100 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 980 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIN: TRIM inverter on VDDD, static, minimum length} 1560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 980 0 0 {name=l101 lab=TRIM0}
C {lab_pin.sym} 1520 950 2 0 {name=l102 lab=TRIMN0}
C {lab_pin.sym} 1520 1010 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1520 980 2 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1160 0 0 {name=MLP0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 1560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1160 0 0 {name=l105 lab=EN0}
C {lab_pin.sym} 1520 1130 2 0 {name=l106 lab=VDDA}
C {lab_pin.sym} 1520 1190 2 0 {name=l107 lab=ENN0}
C {lab_pin.sym} 1520 1160 2 0 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1160 0 0 {name=MLPB0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 2060 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 1160 0 0 {name=l109 lab=ENN0}
C {lab_pin.sym} 2020 1130 2 0 {name=l110 lab=VDDA}
C {lab_pin.sym} 2020 1190 2 0 {name=l111 lab=EN0}
C {lab_pin.sym} 2020 1160 2 0 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1340 0 0 {name=MLN0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 1560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1340 0 0 {name=l113 lab=TRIM0}
C {lab_pin.sym} 1520 1310 2 0 {name=l114 lab=ENN0}
C {lab_pin.sym} 1520 1370 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1520 1340 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1340 0 0 {name=MLNB0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 2060 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 1340 0 0 {name=l117 lab=TRIMN0}
C {lab_pin.sym} 2020 1310 2 0 {name=l118 lab=EN0}
C {lab_pin.sym} 2020 1370 2 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 1340 2 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 860 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIP: TRIM inverter on VDDD, static, minimum length} 2560 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 860 0 0 {name=l121 lab=TRIM1}
C {lab_pin.sym} 2520 830 2 0 {name=l122 lab=VDDD}
C {lab_pin.sym} 2520 890 2 0 {name=l123 lab=TRIMN1}
C {lab_pin.sym} 2520 860 2 0 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 980 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIN: TRIM inverter on VDDD, static, minimum length} 2560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 980 0 0 {name=l125 lab=TRIM1}
C {lab_pin.sym} 2520 950 2 0 {name=l126 lab=TRIMN1}
C {lab_pin.sym} 2520 1010 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2520 980 2 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1160 0 0 {name=MLP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 2560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 1160 0 0 {name=l129 lab=EN1}
C {lab_pin.sym} 2520 1130 2 0 {name=l130 lab=VDDA}
C {lab_pin.sym} 2520 1190 2 0 {name=l131 lab=ENN1}
C {lab_pin.sym} 2520 1160 2 0 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1160 0 0 {name=MLPB1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 3060 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 1160 0 0 {name=l133 lab=ENN1}
C {lab_pin.sym} 3020 1130 2 0 {name=l134 lab=VDDA}
C {lab_pin.sym} 3020 1190 2 0 {name=l135 lab=EN1}
C {lab_pin.sym} 3020 1160 2 0 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1340 0 0 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 2560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 1340 0 0 {name=l137 lab=TRIM1}
C {lab_pin.sym} 2520 1310 2 0 {name=l138 lab=ENN1}
C {lab_pin.sym} 2520 1370 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2520 1340 2 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1340 0 0 {name=MLNB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 3060 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 1340 0 0 {name=l141 lab=TRIMN1}
C {lab_pin.sym} 3020 1310 2 0 {name=l142 lab=EN1}
C {lab_pin.sym} 3020 1370 2 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3020 1340 2 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 860 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIP: TRIM inverter on VDDD, static, minimum length} 3560 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 860 0 0 {name=l145 lab=TRIM2}
C {lab_pin.sym} 3520 830 2 0 {name=l146 lab=VDDD}
C {lab_pin.sym} 3520 890 2 0 {name=l147 lab=TRIMN2}
C {lab_pin.sym} 3520 860 2 0 {name=l148 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 980 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIN: TRIM inverter on VDDD, static, minimum length} 3560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 980 0 0 {name=l149 lab=TRIM2}
C {lab_pin.sym} 3520 950 2 0 {name=l150 lab=TRIMN2}
C {lab_pin.sym} 3520 1010 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3520 980 2 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1160 0 0 {name=MLP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 3560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 1160 0 0 {name=l153 lab=EN2}
C {lab_pin.sym} 3520 1130 2 0 {name=l154 lab=VDDA}
C {lab_pin.sym} 3520 1190 2 0 {name=l155 lab=ENN2}
C {lab_pin.sym} 3520 1160 2 0 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1160 0 0 {name=MLPB2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 4060 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 1160 0 0 {name=l157 lab=ENN2}
C {lab_pin.sym} 4020 1130 2 0 {name=l158 lab=VDDA}
C {lab_pin.sym} 4020 1190 2 0 {name=l159 lab=EN2}
C {lab_pin.sym} 4020 1160 2 0 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1340 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 3560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 1340 0 0 {name=l161 lab=TRIM2}
C {lab_pin.sym} 3520 1310 2 0 {name=l162 lab=ENN2}
C {lab_pin.sym} 3520 1370 2 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3520 1340 2 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1340 0 0 {name=MLNB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 4060 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 1340 0 0 {name=l165 lab=TRIMN2}
C {lab_pin.sym} 4020 1310 2 0 {name=l166 lab=EN2}
C {lab_pin.sym} 4020 1370 2 0 {name=l167 lab=VSS}
C {lab_pin.sym} 4020 1340 2 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 860 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIP: TRIM inverter on VDDD, static, minimum length} 4560 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 860 0 0 {name=l169 lab=TRIM3}
C {lab_pin.sym} 4520 830 2 0 {name=l170 lab=VDDD}
C {lab_pin.sym} 4520 890 2 0 {name=l171 lab=TRIMN3}
C {lab_pin.sym} 4520 860 2 0 {name=l172 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 980 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIN: TRIM inverter on VDDD, static, minimum length} 4560 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 980 0 0 {name=l173 lab=TRIM3}
C {lab_pin.sym} 4520 950 2 0 {name=l174 lab=TRIMN3}
C {lab_pin.sym} 4520 1010 2 0 {name=l175 lab=VSS}
C {lab_pin.sym} 4520 980 2 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1160 0 0 {name=MLP3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 4560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 1160 0 0 {name=l177 lab=EN3}
C {lab_pin.sym} 4520 1130 2 0 {name=l178 lab=VDDA}
C {lab_pin.sym} 4520 1190 2 0 {name=l179 lab=ENN3}
C {lab_pin.sym} 4520 1160 2 0 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 1160 0 0 {name=MLPB3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MLP: 0.5u/4u, weak so that the pull-down wins} 5060 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 4980 1160 0 0 {name=l181 lab=ENN3}
C {lab_pin.sym} 5020 1130 2 0 {name=l182 lab=VDDA}
C {lab_pin.sym} 5020 1190 2 0 {name=l183 lab=EN3}
C {lab_pin.sym} 5020 1160 2 0 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1340 0 0 {name=MLN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 4560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 1340 0 0 {name=l185 lab=TRIM3}
C {lab_pin.sym} 4520 1310 2 0 {name=l186 lab=ENN3}
C {lab_pin.sym} 4520 1370 2 0 {name=l187 lab=VSS}
C {lab_pin.sym} 4520 1340 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1340 0 0 {name=MLNB3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MLN: 4u/0.45u flips the latch with 1.08 V of gate drive against VDDA 3.63 V} 5060 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 4980 1340 0 0 {name=l189 lab=TRIMN3}
C {lab_pin.sym} 5020 1310 2 0 {name=l190 lab=EN3}
C {lab_pin.sym} 5020 1370 2 0 {name=l191 lab=VSS}
C {lab_pin.sym} 5020 1340 2 0 {name=l192 lab=VSS}
T {Cascode gate replica} -1400 220 0 0 0.3 0.3 {}
T {VBC holds every M1 at its own Vdsat plus the drop across RM, with no loop. FOLLOW sits one M1 Vdsat below VDDA and XREP one RM drop lower.} -1400 260 0 0 0.2 0.2 {}
T {MBC, a copy of M2, puts VBC one M2 VSG below XREP, so every unit holds its X node at XREP.} -1400 290 0 0 0.2 0.2 {}
T {PMOS reference} -1400 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 500 0 0 {name=MPR l=2u w=36u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPR: 36u/2u diode at 24 uA. Its copies have a Vdsat of 0.2 to 0.26 V, so MPA stays saturated with its drain} -1340 540 0 0 0.2 0.2 {}
T {only one M1 Vdsat below VDDA. L = 2u keeps the copy in MPA within 1% though its drain sits far from this one} -1340 570 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 500 0 0 {name=l300 lab=PREF}
C {lab_pin.sym} -1380 470 2 0 {name=l301 lab=VDDA}
C {lab_pin.sym} -1380 530 2 0 {name=l302 lab=PREF}
C {lab_pin.sym} -1380 500 2 0 {name=l303 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 500 0 0 {name=MPY l=2u w=36u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPY: copy of MPR into MNC, the current MNC had before, so VNC and the trim law stay put} -640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 500 0 0 {name=l304 lab=PREF}
C {lab_pin.sym} -680 470 2 0 {name=l305 lab=VDDA}
C {lab_pin.sym} -680 530 2 0 {name=l306 lab=VNC}
C {lab_pin.sym} -680 500 2 0 {name=l307 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPA l=2u w=36u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
T {MPA: five copies of MPR, 120 uA into FOLLOW, 83 uA of it for the replica and 37 uA for MFA.} 60 540 0 0 0.2 0.2 {}
T {It keeps 0.19 V or more above its Vdsat} 60 570 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 500 0 0 {name=l308 lab=PREF}
C {lab_pin.sym} 20 470 2 0 {name=l309 lab=VDDA}
C {lab_pin.sym} 20 530 2 0 {name=l310 lab=FOLLOW}
C {lab_pin.sym} 20 500 2 0 {name=l311 lab=VDDA}
T {Follower and replica} -1400 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 860 0 0 {name=MFA l=1.5u w=18u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
T {MFA: three copies of M1 at 12 uA each, about a seventh of the M1 density at TRIM 15. Its VSG then sits one M1 Vdsat} -1340 900 0 0 0.2 0.2 {}
T {below the VSG of M1, within 12 mV at every corner, so FOLLOW sits one Vdsat below VDDA.} -1340 930 0 0 0.2 0.2 {}
T {Body on its source, because M1 has no body bias} -1340 960 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 860 0 0 {name=l312 lab=VBP}
C {lab_pin.sym} -1380 830 2 0 {name=l313 lab=FOLLOW}
C {lab_pin.sym} -1380 890 2 0 {name=l314 lab=VSS}
C {lab_pin.sym} -1380 860 2 0 {name=l315 lab=FOLLOW}
C {sg13g2_pr/rppd.sym} -700 860 0 0 {name=RM w=2u l=18.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RM: 2.43 kohm carries the replica current, and its 0.2 V is the margin above Vdsat.} -640 900 0 0 0.2 0.2 {}
T {The kit corners move it by about 10%, 20 mV. 2u wide for a small width spread} -640 930 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 830 0 0 {name=l316 lab=FOLLOW}
C {lab_pin.sym} -700 890 0 0 {name=l317 lab=XREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=MBC l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MBC: copy of M2 as a diode at the unit current, source at the X level and body on VDDA,} 60 900 0 0 0.2 0.2 {}
T {so its VSG is that of M2 with the same body effect} 60 930 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 860 0 0 {name=l318 lab=VBC}
C {lab_pin.sym} 20 830 2 0 {name=l319 lab=XREP}
C {lab_pin.sym} 20 890 2 0 {name=l320 lab=VBC}
C {lab_pin.sym} 20 860 2 0 {name=l321 lab=VDDA}
T {Sinks} -1400 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 1220 0 0 {name=MNX l=4u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {MNX: 4 units, 24 uA for the PMOS reference} -1340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 1220 0 0 {name=l322 lab=IREF}
C {lab_pin.sym} -1380 1190 2 0 {name=l323 lab=PREF}
C {lab_pin.sym} -1380 1250 2 0 {name=l324 lab=VSS}
C {lab_pin.sym} -1380 1220 2 0 {name=l325 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1220 0 0 {name=MNS l=4u w=3u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
T {MNS: 14 units, 83 uA, the unit current at TRIM 15, where headroom is least. At TRIM 1000b MBC runs 12% denser} -640 1260 0 0 0.2 0.2 {}
T {than M2 and M1 gains 8 to 11 mV of margin} -640 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 1220 0 0 {name=l326 lab=IREF}
C {lab_pin.sym} -680 1190 2 0 {name=l327 lab=VBC}
C {lab_pin.sym} -680 1250 2 0 {name=l328 lab=VSS}
C {lab_pin.sym} -680 1220 2 0 {name=l329 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MNC l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNC: 2u/3u puts VNC near 1.45 V, about 0.5 V across the mirror units} 60 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1220 0 0 {name=l330 lab=VNC}
C {lab_pin.sym} 20 1190 2 0 {name=l331 lab=VNC}
C {lab_pin.sym} 20 1250 2 0 {name=l332 lab=VSS}
C {lab_pin.sym} 20 1220 2 0 {name=l333 lab=VSS}
T {Master, unit cells} 5600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -200 0 0 {name=MM0A l=1.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master source, same as unit M1} 5660 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 -200 0 0 {name=l209 lab=VBP}
C {lab_pin.sym} 5620 -230 2 0 {name=l210 lab=VDDA}
C {lab_pin.sym} 5620 -170 2 0 {name=l211 lab=XM0}
C {lab_pin.sym} 5620 -200 2 0 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -60 0 0 {name=MM0B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master cascode, same as unit M2} 5660 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 -60 0 0 {name=l213 lab=VBC}
C {lab_pin.sym} 5620 -90 2 0 {name=l214 lab=XM0}
C {lab_pin.sym} 5620 -30 2 0 {name=l215 lab=VBP}
C {lab_pin.sym} 5620 -60 2 0 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -200 0 0 {name=MM1A l=1.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master source, same as unit M1} 6360 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 6280 -200 0 0 {name=l217 lab=VBP}
C {lab_pin.sym} 6320 -230 2 0 {name=l218 lab=VDDA}
C {lab_pin.sym} 6320 -170 2 0 {name=l219 lab=XM1}
C {lab_pin.sym} 6320 -200 2 0 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -60 0 0 {name=MM1B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master cascode, same as unit M2} 6360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6280 -60 0 0 {name=l221 lab=VBC}
C {lab_pin.sym} 6320 -90 2 0 {name=l222 lab=XM1}
C {lab_pin.sym} 6320 -30 2 0 {name=l223 lab=VBP}
C {lab_pin.sym} 6320 -60 2 0 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -200 0 0 {name=MM2A l=1.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master source, same as unit M1} 7060 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 6980 -200 0 0 {name=l225 lab=VBP}
C {lab_pin.sym} 7020 -230 2 0 {name=l226 lab=VDDA}
C {lab_pin.sym} 7020 -170 2 0 {name=l227 lab=XM2}
C {lab_pin.sym} 7020 -200 2 0 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -60 0 0 {name=MM2B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master cascode, same as unit M2} 7060 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6980 -60 0 0 {name=l229 lab=VBC}
C {lab_pin.sym} 7020 -90 2 0 {name=l230 lab=XM2}
C {lab_pin.sym} 7020 -30 2 0 {name=l231 lab=VBP}
C {lab_pin.sym} 7020 -60 2 0 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -200 0 0 {name=MM3A l=1.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master source, same as unit M1} 7760 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 7680 -200 0 0 {name=l233 lab=VBP}
C {lab_pin.sym} 7720 -230 2 0 {name=l234 lab=VDDA}
C {lab_pin.sym} 7720 -170 2 0 {name=l235 lab=XM3}
C {lab_pin.sym} 7720 -200 2 0 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -60 0 0 {name=MM3B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master cascode, same as unit M2} 7760 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 7680 -60 0 0 {name=l237 lab=VBC}
C {lab_pin.sym} 7720 -90 2 0 {name=l238 lab=XM3}
C {lab_pin.sym} 7720 -30 2 0 {name=l239 lab=VBP}
C {lab_pin.sym} 7720 -60 2 0 {name=l240 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -200 0 0 {name=MM4A l=1.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master source, same as unit M1} 8460 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 -200 0 0 {name=l241 lab=VBP}
C {lab_pin.sym} 8420 -230 2 0 {name=l242 lab=VDDA}
C {lab_pin.sym} 8420 -170 2 0 {name=l243 lab=XM4}
C {lab_pin.sym} 8420 -200 2 0 {name=l244 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -60 0 0 {name=MM4B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master cascode, same as unit M2} 8460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 -60 0 0 {name=l245 lab=VBC}
C {lab_pin.sym} 8420 -90 2 0 {name=l246 lab=XM4}
C {lab_pin.sym} 8420 -30 2 0 {name=l247 lab=VBP}
C {lab_pin.sym} 8420 -60 2 0 {name=l248 lab=VDDA}
T {Decoupling to VDDA} 5600 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 5600 400 0 0 {name=CBP model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {CBP: 60u square, 5.4 pF beside 23 pF of unit gates} 5660 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 5600 370 0 0 {name=l249 lab=VBP}
C {lab_pin.sym} 5600 430 0 0 {name=l250 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6300 400 0 0 {name=CBC model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {CBC: 60u square, 5.4 pF against switching kick} 6360 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 6300 370 0 0 {name=l251 lab=VBC}
C {lab_pin.sym} 6300 430 0 0 {name=l252 lab=VDDA}
