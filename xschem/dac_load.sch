v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=IOUTB}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=10u l=213.4u model=rsil body=VSS spiceprefix=X b=0 m=4}
T {R1: four 10u legs, 0.47 mA/um at 18.7 mA; l trimmed for 37.5 ohm at tt} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IOUTB}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {C1: 57.7u square, 5.0 pF} 360 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=IOUTB}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VSS}
