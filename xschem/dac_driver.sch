v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=CKA}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=CKAB}
C {opin.sym} -300 -80 0 0 {name=p4 lab=G}
C {opin.sym} -300 -40 0 0 {name=p5 lab=GB}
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
T {M2: small, as M1} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=D}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=d_n}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {level shifter} 100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M3: W = 3u overrides M6 with 1.08 V of gate drive (ss, -20 C)} 100 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 220 0 0 {name=l9 lab=D}
C {lab_pin.sym} 220 190 0 1 {name=l10 lab=shift_n}
C {lab_pin.sym} 220 250 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=M4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4: as M3} 420 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 220 0 0 {name=l13 lab=d_n}
C {lab_pin.sym} 540 190 0 1 {name=l14 lab=shift}
C {lab_pin.sym} 540 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 220 0 0 {name=M5 l=2.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M5: weak, L = 2u: new data reaches the write pair 0.5 ns after the latch closes (ff, -20 C, 1.32 V / 2.97 V) and settles 1 ns before it opens (ss_cold)} 740 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 0 {name=l17 lab=shift_n}
C {lab_pin.sym} 860 190 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 860 250 0 1 {name=l19 lab=shift}
C {lab_pin.sym} 860 220 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 220 0 0 {name=M6 l=2.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M6: as M5} 1060 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 220 0 0 {name=l21 lab=shift}
C {lab_pin.sym} 1180 190 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 1180 250 0 1 {name=l23 lab=shift_n}
C {lab_pin.sym} 1180 220 0 1 {name=l24 lab=VDDA}
T {retiming latch} 100 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=M7 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M7: with M9, twice the pull of M11 at ss, so a write always flips the latch} 100 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 440 0 0 {name=l25 lab=shift}
C {lab_pin.sym} 220 410 0 1 {name=l26 lab=q_n}
C {lab_pin.sym} 220 470 0 1 {name=l27 lab=write_tail}
C {lab_pin.sym} 220 440 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=M8 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M8: as M7} 420 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 440 0 0 {name=l29 lab=shift_n}
C {lab_pin.sym} 540 410 0 1 {name=l30 lab=q}
C {lab_pin.sym} 540 470 0 1 {name=l31 lab=write_tail}
C {lab_pin.sym} 540 440 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=M9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M9: shared write tail, the 19 tails load CKAB about as much as its wire} 740 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 440 0 0 {name=l33 lab=CKAB}
C {lab_pin.sym} 860 410 0 1 {name=l34 lab=write_tail}
C {lab_pin.sym} 860 470 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 860 440 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 660 0 0 {name=M10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M10: pulls the released node up into the output stage, unopposed while transparent} 100 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 660 0 0 {name=l37 lab=q_n}
C {lab_pin.sym} 220 630 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 220 690 0 1 {name=l39 lab=q}
C {lab_pin.sym} 220 660 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=M11 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M11: as M10} 420 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 660 0 0 {name=l41 lab=q}
C {lab_pin.sym} 540 630 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 540 690 0 1 {name=l43 lab=q_n}
C {lab_pin.sym} 540 660 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M12: keeper, switched off by CKA while transparent so it never fights a write} 740 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 660 0 0 {name=l45 lab=q_n}
C {lab_pin.sym} 860 630 0 1 {name=l46 lab=q}
C {lab_pin.sym} 860 690 0 1 {name=l47 lab=keep_tail}
C {lab_pin.sym} 860 660 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 660 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M13: as M12} 1060 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 660 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1180 630 0 1 {name=l50 lab=q_n}
C {lab_pin.sym} 1180 690 0 1 {name=l51 lab=keep_tail}
C {lab_pin.sym} 1180 660 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 660 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M14: keeper tail, light load on CKA} 1380 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 660 0 0 {name=l53 lab=CKA}
C {lab_pin.sym} 1500 630 0 1 {name=l54 lab=keep_tail}
C {lab_pin.sym} 1500 690 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1500 660 0 1 {name=l56 lab=VSS}
T {cross-coupled NOR output stage} 100 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 880 0 0 {name=M15 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M15: W = 8u pulls the 0.13 pF switch gate down, the edge that moves first} 100 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 880 0 0 {name=l57 lab=q}
C {lab_pin.sym} 220 850 0 1 {name=l58 lab=G}
C {lab_pin.sym} 220 910 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 880 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M16: holds G near 0 V while S and GB kick it during the other edge} 420 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 880 0 0 {name=l61 lab=GB}
C {lab_pin.sym} 540 850 0 1 {name=l62 lab=G}
C {lab_pin.sym} 540 910 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 540 880 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 880 0 0 {name=M17 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M17: series pair with M18 rises several times slower than M15 falls, so G and GB cross low} 740 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 880 0 0 {name=l65 lab=q}
C {lab_pin.sym} 860 850 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 860 910 0 1 {name=l67 lab=g_pull}
C {lab_pin.sym} 860 880 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 880 0 0 {name=M18 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M18: as M17, G cannot rise before GB has fallen} 1060 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 880 0 0 {name=l69 lab=GB}
C {lab_pin.sym} 1180 850 0 1 {name=l70 lab=g_pull}
C {lab_pin.sym} 1180 910 0 1 {name=l71 lab=G}
C {lab_pin.sym} 1180 880 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=M19 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M19: as M15} 100 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1100 0 0 {name=l73 lab=q_n}
C {lab_pin.sym} 220 1070 0 1 {name=l74 lab=GB}
C {lab_pin.sym} 220 1130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M20: as M16} 420 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1100 0 0 {name=l77 lab=G}
C {lab_pin.sym} 540 1070 0 1 {name=l78 lab=GB}
C {lab_pin.sym} 540 1130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 540 1100 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=M21 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M21: as M17} 740 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1100 0 0 {name=l81 lab=q_n}
C {lab_pin.sym} 860 1070 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 860 1130 0 1 {name=l83 lab=gb_pull}
C {lab_pin.sym} 860 1100 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1100 0 0 {name=M22 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M22: as M18} 1060 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1100 0 0 {name=l85 lab=G}
C {lab_pin.sym} 1180 1070 0 1 {name=l86 lab=gb_pull}
C {lab_pin.sym} 1180 1130 0 1 {name=l87 lab=GB}
C {lab_pin.sym} 1180 1100 0 1 {name=l88 lab=VDDA}
