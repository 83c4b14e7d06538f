v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=S}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=G}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=GB}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1: W = 60u puts S at 1.49 V with 1.31 mA (TRIM 15) into 0.79 V at ss, -20 C, leaving M2 0.34 V above Vdsat; wider only adds gate and well charge on S} 100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=S}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M2 l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2: as M1, same n-well on S} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=GB}
C {lab_pin.sym} 540 -30 0 1 {name=l6 lab=S}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=OUTB}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=S}
