v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=VBP}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=VBC}
C {iopin.sym} -300 0 0 0 {name=p4 lab=D}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=1.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1: L = 1.5u, WL = 27 um2 for 0.38% sigma(I)/I; W/L = 12 gives gm/ID near 3 at 73.3 uA} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -90 2 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=X}
C {lab_pin.sym} 20 -60 2 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2: W/L = 16 keeps Vdsat near 0.4 V; L = 0.5u already gives over 100 Mohm and keeps D light} 60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} 20 30 2 0 {name=l6 lab=X}
C {lab_pin.sym} 20 90 2 0 {name=l7 lab=D}
C {lab_pin.sym} 20 60 2 0 {name=l8 lab=VDDA}
