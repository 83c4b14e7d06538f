v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=IOUTB}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VSSL}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=20u l=11.275u model=rppd body=VSSL spiceprefix=X b=0 m=4}
T {R1: rppd, 170 ppm/K and 234 to 286 ohm/sq, stays within 11% of the external 37.5 ohm at every corner. l gives 37.5 ohm at tt with both contact ends} 60 40 0 0 0.2 0.2 {}
T {R1: four straight 20u legs of 4.7 mA, 0.23 mA/um against the kit's 1.2 mA/um, with 58 contacts an end where 16 would carry it} 60 70 0 0 0.2 0.2 {}
T {R1 body on VSSL, the one ground of this cell. It only carries the resistor's 0.1 pF to the substrate, and the drawn load has no substrate tap, so VSSL stays off the substrate, which belongs to VSSA} 60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IOUTB}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {C1: 57.7u square, 5.0 pF, as the external load} 360 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=IOUTB}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VSSL}
