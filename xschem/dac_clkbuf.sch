v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=RST_N}
C {opin.sym} -300 -120 0 0 {name=p3 lab=CKA}
C {opin.sym} -300 -80 0 0 {name=p4 lab=CKAB}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VSS}
T {reset gate at 1.2 V} 100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: drives the 100u gate of M8 on the falling CLK edge, the one that opens the latches} 100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDDD}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=clk_nand}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2: as M1} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=RST_N}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=VDDD}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=clk_nand}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3: series pull-down, as strong as M1} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=clk_nand}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=nand_mid}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4: as M3} 1060 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=RST_N}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 lab=nand_mid}
C {lab_pin.sym} 1180 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5: drives the 200u gate of M7} 100 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 220 0 0 {name=l17 lab=clk_nand}
C {lab_pin.sym} 220 190 0 1 {name=l18 lab=VDDD}
C {lab_pin.sym} 220 250 0 1 {name=l19 lab=clk_gate}
C {lab_pin.sym} 220 220 0 1 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M6: as M5} 420 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 220 0 0 {name=l21 lab=clk_nand}
C {lab_pin.sym} 540 190 0 1 {name=l22 lab=clk_gate}
C {lab_pin.sym} 540 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l24 lab=VSS}
T {level shifter} 100 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=M7 l=0.45u w=200u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M7: pulls shift_n down from 1.08 V of gate drive (ss), its edge closes the latches; 200u, because at 100u the 16u M10 held it off at VDDA 3.63 V (ss, -20 C) and the latches closed 1.25 ns after CLK, 0.12 ns before new data} 100 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 560 0 0 {name=l25 lab=clk_gate}
C {lab_pin.sym} 220 530 0 1 {name=l26 lab=shift_n}
C {lab_pin.sym} 220 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 560 0 0 {name=M8 l=0.45u w=100u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M8: 100u, starts the edge that opens the latches} 420 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 560 0 0 {name=l29 lab=clk_nand}
C {lab_pin.sym} 540 530 0 1 {name=l30 lab=shift}
C {lab_pin.sym} 540 590 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 560 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 560 0 0 {name=M9 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M9: sets the opening edge of both lines; at 24u (with M11 at 80u) M7 barely overrides it and the latches closed 0.73 ns later at ss_hot, and at 8u the slower opening edge let the rising latch output lead again (step undershoot 19 mV at ss_cold)} 740 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 560 0 0 {name=l33 lab=shift_n}
C {lab_pin.sym} 860 530 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 860 590 0 1 {name=l35 lab=shift}
C {lab_pin.sym} 860 560 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 560 0 0 {name=M10 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M10: as M9} 1060 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 560 0 0 {name=l37 lab=shift}
C {lab_pin.sym} 1180 530 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 1180 590 0 1 {name=l39 lab=shift_n}
C {lab_pin.sym} 1180 560 0 1 {name=l40 lab=VDDA}
T {line drivers} 100 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=M11 l=0.45u w=60u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M11: CKA is taken straight from shift_n, one stage ahead of CKAB at both edges} 100 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 900 0 0 {name=l41 lab=shift_n}
C {lab_pin.sym} 220 870 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 220 930 0 1 {name=l43 lab=CKA}
C {lab_pin.sym} 220 900 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=M12 l=0.45u w=30u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M12: as M11} 420 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 900 0 0 {name=l45 lab=shift_n}
C {lab_pin.sym} 540 870 0 1 {name=l46 lab=CKA}
C {lab_pin.sym} 540 930 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=M13 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M13: CKAB follows the same node as CKA, so the two lines cannot drift apart with the shifter's slow edge} 740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 900 0 0 {name=l49 lab=shift_n}
C {lab_pin.sym} 860 870 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 860 930 0 1 {name=l51 lab=clock_1}
C {lab_pin.sym} 860 900 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 900 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M14: as M13} 1060 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 900 0 0 {name=l53 lab=shift_n}
C {lab_pin.sym} 1180 870 0 1 {name=l54 lab=clock_1}
C {lab_pin.sym} 1180 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1180 900 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1120 0 0 {name=M15 l=0.45u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M15: drives the CKAB line with its 19 write tails and keeper heads} 100 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1120 0 0 {name=l57 lab=clock_1}
C {lab_pin.sym} 220 1090 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 220 1150 0 1 {name=l59 lab=CKAB}
C {lab_pin.sym} 220 1120 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1120 0 0 {name=M16 l=0.45u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M16: as M15} 420 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1120 0 0 {name=l61 lab=clock_1}
C {lab_pin.sym} 540 1090 0 1 {name=l62 lab=CKAB}
C {lab_pin.sym} 540 1150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 540 1120 0 1 {name=l64 lab=VSS}
