* package: a bond wire and a pad on every supply and ground pin
* The board's supplies are vdda and vddd against node 0, the board ground.
* IOUT and the logic inputs reach the die without a package model.
.subckt package VDDA_BOARD VDDD_BOARD VDDA VDDD VSSA VSSD VSSL
lvdda VDDA_BOARD vdda_bond 1n
rvdda vdda_bond VDDA 0.2
cvdda VDDA 0 0.5p

lvddd VDDD_BOARD vddd_bond 1n
rvddd vddd_bond VDDD 0.2
cvddd VDDD 0 0.5p

lvssa 0 vssa_bond 1n
rvssa vssa_bond VSSA 0.2
cvssa VSSA 0 0.5p

lvssd 0 vssd_bond 1n
rvssd vssd_bond VSSD 0.2
cvssd VSSD 0 0.5p

lvssl 0 vssl_bond 1n
rvssl vssl_bond VSSL 0.2
cvssl VSSL 0 0.5p
.ends package
