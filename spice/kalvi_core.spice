* kalvi_core: bias, unit array, switch pairs, drivers, clock buffer and dummy load
* T0..T14 are the thermometer segments and B0..B3 the binary weights, at VDDD level

.subckt kalvi_core VDDA VDDD VSS CLK RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 IREF IOUT

* bias and array
xbias IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBC VDDA VDDD VSS dac_bias
xarray VDDA VSS VBP VBC S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 dac_array

* latch clock line
xclkbuf CLK RST_N CKA CKAB VDDA VDDD VSS dac_clkbuf

* binary weights 1, 2, 4, 8 on S0..S3
xdriver0 B0 CKA CKAB G0 GB0 VDDA VDDD VSS dac_driver
xswitch0 S0 G0 GB0 IOUT IOUTB dac_switch
xdriver1 B1 CKA CKAB G1 GB1 VDDA VDDD VSS dac_driver
xswitch1 S1 G1 GB1 IOUT IOUTB dac_switch
xdriver2 B2 CKA CKAB G2 GB2 VDDA VDDD VSS dac_driver
xswitch2 S2 G2 GB2 IOUT IOUTB dac_switch
xdriver3 B3 CKA CKAB G3 GB3 VDDA VDDD VSS dac_driver
xswitch3 S3 G3 GB3 IOUT IOUTB dac_switch

* thermometer segments on S4..S18
xdriver4 T0 CKA CKAB G4 GB4 VDDA VDDD VSS dac_driver
xswitch4 S4 G4 GB4 IOUT IOUTB dac_switch
xdriver5 T1 CKA CKAB G5 GB5 VDDA VDDD VSS dac_driver
xswitch5 S5 G5 GB5 IOUT IOUTB dac_switch
xdriver6 T2 CKA CKAB G6 GB6 VDDA VDDD VSS dac_driver
xswitch6 S6 G6 GB6 IOUT IOUTB dac_switch
xdriver7 T3 CKA CKAB G7 GB7 VDDA VDDD VSS dac_driver
xswitch7 S7 G7 GB7 IOUT IOUTB dac_switch
xdriver8 T4 CKA CKAB G8 GB8 VDDA VDDD VSS dac_driver
xswitch8 S8 G8 GB8 IOUT IOUTB dac_switch
xdriver9 T5 CKA CKAB G9 GB9 VDDA VDDD VSS dac_driver
xswitch9 S9 G9 GB9 IOUT IOUTB dac_switch
xdriver10 T6 CKA CKAB G10 GB10 VDDA VDDD VSS dac_driver
xswitch10 S10 G10 GB10 IOUT IOUTB dac_switch
xdriver11 T7 CKA CKAB G11 GB11 VDDA VDDD VSS dac_driver
xswitch11 S11 G11 GB11 IOUT IOUTB dac_switch
xdriver12 T8 CKA CKAB G12 GB12 VDDA VDDD VSS dac_driver
xswitch12 S12 G12 GB12 IOUT IOUTB dac_switch
xdriver13 T9 CKA CKAB G13 GB13 VDDA VDDD VSS dac_driver
xswitch13 S13 G13 GB13 IOUT IOUTB dac_switch
xdriver14 T10 CKA CKAB G14 GB14 VDDA VDDD VSS dac_driver
xswitch14 S14 G14 GB14 IOUT IOUTB dac_switch
xdriver15 T11 CKA CKAB G15 GB15 VDDA VDDD VSS dac_driver
xswitch15 S15 G15 GB15 IOUT IOUTB dac_switch
xdriver16 T12 CKA CKAB G16 GB16 VDDA VDDD VSS dac_driver
xswitch16 S16 G16 GB16 IOUT IOUTB dac_switch
xdriver17 T13 CKA CKAB G17 GB17 VDDA VDDD VSS dac_driver
xswitch17 S17 G17 GB17 IOUT IOUTB dac_switch
xdriver18 T14 CKA CKAB G18 GB18 VDDA VDDD VSS dac_driver
xswitch18 S18 G18 GB18 IOUT IOUTB dac_switch

xload IOUTB VSS dac_load

* estimated wiring outside the drawn array (whose own wiring comes from its
* extraction, build/layout/dac_array.gds): output buses run about 300 um
* to the pad and the clock line about 200 um, each at roughly 0.2 fF/um;
* the output nodes also carry the pad and its protection, taken as 0.8 pF.
cwire_iout IOUT VSS 0.9p
cwire_ioutb IOUTB VSS 0.9p
cwire_cka CKA VSS 40f
cwire_ckab CKAB VSS 40f
.ends kalvi_core
