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
T {M1: drives the 160u gate of M8 on the falling CLK edge, the one that opens the latches} 100 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5: drives the 100u gate of M7} 1380 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 0 0 0 {name=l17 lab=clk_nand}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 lab=VDDD}
C {lab_pin.sym} 1500 30 0 1 {name=l19 lab=clk_gate}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M6: as M5} 1700 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=clk_nand}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=clk_gate}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {level shifter} 100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=M7 l=0.45u w=100u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M7: drives the CKA inverter directly from 1.08 V of gate drive (ss, -20 C)} 100 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 220 0 0 {name=l25 lab=clk_gate}
C {lab_pin.sym} 220 190 0 1 {name=l26 lab=shift_n}
C {lab_pin.sym} 220 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=M8 l=0.45u w=160u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M8: wider than M7, its edge opens the latches} 420 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 220 0 0 {name=l29 lab=clk_nand}
C {lab_pin.sym} 540 190 0 1 {name=l30 lab=shift}
C {lab_pin.sym} 540 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 220 0 0 {name=M9 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M9: a fifth of the pull of M8 at ss, it alone sets the slow falling edges of CKA and CKAB} 740 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=shift_n}
C {lab_pin.sym} 860 190 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=shift}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 220 0 0 {name=M10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M10: as M9} 1060 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 220 0 0 {name=l37 lab=shift}
C {lab_pin.sym} 1180 190 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 1180 250 0 1 {name=l39 lab=shift_n}
C {lab_pin.sym} 1180 220 0 1 {name=l40 lab=VDDA}
T {line drivers} 100 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=M11 l=0.45u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M11: raises the 0.75 pF CKAB line quickly, which opens every latch} 100 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 440 0 0 {name=l41 lab=shift}
C {lab_pin.sym} 220 410 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 220 470 0 1 {name=l43 lab=CKAB}
C {lab_pin.sym} 220 440 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=M12 l=0.45u w=30u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M12: closes every latch} 420 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 440 0 0 {name=l45 lab=shift}
C {lab_pin.sym} 540 410 0 1 {name=l46 lab=CKAB}
C {lab_pin.sym} 540 470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 540 440 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=M13 l=0.45u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M13: CKA carries only the keeper tails and the wire, about 0.4 pF} 740 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 440 0 0 {name=l49 lab=shift_n}
C {lab_pin.sym} 860 410 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 860 470 0 1 {name=l51 lab=CKA}
C {lab_pin.sym} 860 440 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 440 0 0 {name=M14 l=0.45u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M14: as M13} 1060 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 440 0 0 {name=l53 lab=shift_n}
C {lab_pin.sym} 1180 410 0 1 {name=l54 lab=CKA}
C {lab_pin.sym} 1180 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1180 440 0 1 {name=l56 lab=VSS}
