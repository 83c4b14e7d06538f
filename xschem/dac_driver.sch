v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=CKA}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=CKAB}
C {opin.sym} -300 -80 0 0 {name=p4 lab=Q}
C {opin.sym} -300 -40 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -300 80 0 0 {name=p8 lab=VSS}
T {input inverter} 100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: small, only drives the gate of M4} 100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDDD}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=d_n}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2: as M1} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=D}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=d_n}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {level shifter} 100 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 340 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M3: W = 4u overrides M6 with 1.08 V of gate drive (ss, 85 C)} 100 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 340 0 0 {name=l9 lab=D}
C {lab_pin.sym} 220 310 0 1 {name=l10 lab=level_n}
C {lab_pin.sym} 220 370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 340 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 340 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4: as M3} 420 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 340 0 0 {name=l13 lab=d_n}
C {lab_pin.sym} 540 310 0 1 {name=l14 lab=level}
C {lab_pin.sym} 540 370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 540 340 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 340 0 0 {name=M5 l=1.2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M5: L = 1.2u, the rise of level is the data delay: new data reaches the write stage 0.44 ns after the latch closes (ff, -20 C and ff, 85 C) and both write gates settle 1.97 ns after the logic output (ss, 85 C); at L = 1u the margin was 0.32 ns} 740 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 340 0 0 {name=l17 lab=level_n}
C {lab_pin.sym} 860 310 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 860 370 0 1 {name=l19 lab=level}
C {lab_pin.sym} 860 340 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 340 0 0 {name=M6 l=1.2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M6: as M5} 1060 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 340 0 0 {name=l21 lab=level}
C {lab_pin.sym} 1180 310 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 1180 370 0 1 {name=l23 lab=level_n}
C {lab_pin.sym} 1180 340 0 1 {name=l24 lab=VDDA}
T {delay and write gate drivers} 100 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 680 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M7: four times M8, so set_n falls only late in the rise of level} 100 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 680 0 0 {name=l25 lab=level}
C {lab_pin.sym} 220 650 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 220 710 0 1 {name=l27 lab=set_n}
C {lab_pin.sym} 220 680 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 680 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M8: small, see M7} 420 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 680 0 0 {name=l29 lab=level}
C {lab_pin.sym} 540 650 0 1 {name=l30 lab=set_n}
C {lab_pin.sym} 540 710 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 680 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 680 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M9: gives the write gate of M19 a sharp edge after the delay} 740 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 680 0 0 {name=l33 lab=set_n}
C {lab_pin.sym} 860 650 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 860 710 0 1 {name=l35 lab=shift}
C {lab_pin.sym} 860 680 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 680 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M10: as M9} 1060 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 680 0 0 {name=l37 lab=set_n}
C {lab_pin.sym} 1180 650 0 1 {name=l38 lab=shift}
C {lab_pin.sym} 1180 710 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1180 680 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M11: as M7} 100 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 900 0 0 {name=l41 lab=level_n}
C {lab_pin.sym} 220 870 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 220 930 0 1 {name=l43 lab=reset_n}
C {lab_pin.sym} 220 900 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M12: as M8} 420 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 900 0 0 {name=l45 lab=level_n}
C {lab_pin.sym} 540 870 0 1 {name=l46 lab=reset_n}
C {lab_pin.sym} 540 930 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M13: as M9} 740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 900 0 0 {name=l49 lab=reset_n}
C {lab_pin.sym} 860 870 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 860 930 0 1 {name=l51 lab=shift_n}
C {lab_pin.sym} 860 900 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 900 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M14: as M9} 1060 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 900 0 0 {name=l53 lab=reset_n}
C {lab_pin.sym} 1180 870 0 1 {name=l54 lab=shift_n}
C {lab_pin.sym} 1180 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1180 900 0 1 {name=l56 lab=VSS}
T {retiming latch, write stage} 100 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1240 0 0 {name=M15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M15: shared head, closed by CKA, which leads CKAB at both edges} 100 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1240 0 0 {name=l57 lab=CKA}
C {lab_pin.sym} 220 1210 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 220 1270 0 1 {name=l59 lab=write_head}
C {lab_pin.sym} 220 1240 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1240 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M16: half of M15, so the output that rises trails the one that falls (by 0.04 ns at tt) and the gate stage never sees both inputs high} 420 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1240 0 0 {name=l61 lab=set_n}
C {lab_pin.sym} 540 1210 0 1 {name=l62 lab=write_head}
C {lab_pin.sym} 540 1270 0 1 {name=l63 lab=Q}
C {lab_pin.sym} 540 1240 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1240 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M17: as M16} 740 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1240 0 0 {name=l65 lab=reset_n}
C {lab_pin.sym} 860 1210 0 1 {name=l66 lab=write_head}
C {lab_pin.sym} 860 1270 0 1 {name=l67 lab=QB}
C {lab_pin.sym} 860 1240 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1240 0 0 {name=M18 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M18: 3u with M20 takes the falling output down ahead of the rising one} 1060 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1240 0 0 {name=l69 lab=shift_n}
C {lab_pin.sym} 1180 1210 0 1 {name=l70 lab=Q}
C {lab_pin.sym} 1180 1270 0 1 {name=l71 lab=write_tail}
C {lab_pin.sym} 1180 1240 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1460 0 0 {name=M19 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M19: as M18} 100 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1460 0 0 {name=l73 lab=shift}
C {lab_pin.sym} 220 1430 0 1 {name=l74 lab=QB}
C {lab_pin.sym} 220 1490 0 1 {name=l75 lab=write_tail}
C {lab_pin.sym} 220 1460 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1460 0 0 {name=M20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M20: shared tail, closed by CKAB} 420 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1460 0 0 {name=l77 lab=CKAB}
C {lab_pin.sym} 540 1430 0 1 {name=l78 lab=write_tail}
C {lab_pin.sym} 540 1490 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 540 1460 0 1 {name=l80 lab=VSS}
T {retiming latch, hold stage} 100 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M21: off while the latch is transparent, so the latch then has no loop} 100 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1800 0 0 {name=l81 lab=CKAB}
C {lab_pin.sym} 220 1770 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 220 1830 0 1 {name=l83 lab=hold_head}
C {lab_pin.sym} 220 1800 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1800 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M22: weak, only holds Q against leakage and coupling} 420 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1800 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 540 1770 0 1 {name=l86 lab=hold_head}
C {lab_pin.sym} 540 1830 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 540 1800 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M23: as M22} 740 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1800 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 860 1770 0 1 {name=l90 lab=hold_head}
C {lab_pin.sym} 860 1830 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 860 1800 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1800 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M24: as M22} 1060 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1800 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 1180 1770 0 1 {name=l94 lab=Q}
C {lab_pin.sym} 1180 1830 0 1 {name=l95 lab=hold_tail}
C {lab_pin.sym} 1180 1800 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2020 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M25: as M22} 100 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 2020 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 220 1990 0 1 {name=l98 lab=QB}
C {lab_pin.sym} 220 2050 0 1 {name=l99 lab=hold_tail}
C {lab_pin.sym} 220 2020 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2020 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M26: as M21} 420 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2020 0 0 {name=l101 lab=CKA}
C {lab_pin.sym} 540 1990 0 1 {name=l102 lab=hold_tail}
C {lab_pin.sym} 540 2050 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 540 2020 0 1 {name=l104 lab=VSS}
