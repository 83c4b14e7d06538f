* kalvi_core: bias, unit array, switch pairs, drivers, clock buffer and dummy load
* T0..T14 are the thermometer segments and B0..B3 the binary weights, at VDDD level

.subckt kalvi_core VDDA VDDD VSS CLK RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 TRIM0 TRIM1 TRIM2 TRIM3 IREF IOUT

* bias and array
xbias IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBC VDDA VDDD VSS dac_bias
xarray VDDA VSS VBP VBC S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 dac_array

* latch clock buffer, below the middle of the switch row
xclkbuf CLK RST_N CKA CKAB VDDA VDDD VSS dac_clkbuf

* binary weights 1, 2, 4, 8 on S0..S3, slots 0 to 3 of the switch row
xdriver0 B0 CKA CKAB G0 GB0 VDDA VDDD VSS dac_driver
xswitch0 S0_SWITCH G0_SWITCH GB0_SWITCH IOUT IOUTB dac_switch
xdriver1 B1 CKA CKAB G1 GB1 VDDA VDDD VSS dac_driver
xswitch1 S1_SWITCH G1_SWITCH GB1_SWITCH IOUT IOUTB dac_switch
xdriver2 B2 CKA CKAB G2 GB2 VDDA VDDD VSS dac_driver
xswitch2 S2_SWITCH G2_SWITCH GB2_SWITCH IOUT IOUTB dac_switch
xdriver3 B3 CKA CKAB G3 GB3 VDDA VDDD VSS dac_driver
xswitch3 S3_SWITCH G3_SWITCH GB3_SWITCH IOUT IOUTB dac_switch

* thermometer segments on S4..S18, slots 4 to 18
xdriver4 T0 CKA CKAB G4 GB4 VDDA VDDD VSS dac_driver
xswitch4 S4_SWITCH G4_SWITCH GB4_SWITCH IOUT IOUTB dac_switch
xdriver5 T1 CKA CKAB G5 GB5 VDDA VDDD VSS dac_driver
xswitch5 S5_SWITCH G5_SWITCH GB5_SWITCH IOUT IOUTB dac_switch
xdriver6 T2 CKA CKAB G6 GB6 VDDA VDDD VSS dac_driver
xswitch6 S6_SWITCH G6_SWITCH GB6_SWITCH IOUT IOUTB dac_switch
xdriver7 T3 CKA CKAB G7 GB7 VDDA VDDD VSS dac_driver
xswitch7 S7_SWITCH G7_SWITCH GB7_SWITCH IOUT IOUTB dac_switch
xdriver8 T4 CKA CKAB G8 GB8 VDDA VDDD VSS dac_driver
xswitch8 S8_SWITCH G8_SWITCH GB8_SWITCH IOUT IOUTB dac_switch
xdriver9 T5 CKA CKAB G9 GB9 VDDA VDDD VSS dac_driver
xswitch9 S9_SWITCH G9_SWITCH GB9_SWITCH IOUT IOUTB dac_switch
xdriver10 T6 CKA CKAB G10 GB10 VDDA VDDD VSS dac_driver
xswitch10 S10_SWITCH G10_SWITCH GB10_SWITCH IOUT IOUTB dac_switch
xdriver11 T7 CKA CKAB G11 GB11 VDDA VDDD VSS dac_driver
xswitch11 S11_SWITCH G11_SWITCH GB11_SWITCH IOUT IOUTB dac_switch
xdriver12 T8 CKA CKAB G12 GB12 VDDA VDDD VSS dac_driver
xswitch12 S12_SWITCH G12_SWITCH GB12_SWITCH IOUT IOUTB dac_switch
xdriver13 T9 CKA CKAB G13 GB13 VDDA VDDD VSS dac_driver
xswitch13 S13_SWITCH G13_SWITCH GB13_SWITCH IOUT IOUTB dac_switch
xdriver14 T10 CKA CKAB G14 GB14 VDDA VDDD VSS dac_driver
xswitch14 S14_SWITCH G14_SWITCH GB14_SWITCH IOUT IOUTB dac_switch
xdriver15 T11 CKA CKAB G15 GB15 VDDA VDDD VSS dac_driver
xswitch15 S15_SWITCH G15_SWITCH GB15_SWITCH IOUT IOUTB dac_switch
xdriver16 T12 CKA CKAB G16 GB16 VDDA VDDD VSS dac_driver
xswitch16 S16_SWITCH G16_SWITCH GB16_SWITCH IOUT IOUTB dac_switch
xdriver17 T13 CKA CKAB G17 GB17 VDDA VDDD VSS dac_driver
xswitch17 S17_SWITCH G17_SWITCH GB17_SWITCH IOUT IOUTB dac_switch
xdriver18 T14 CKA CKAB G18 GB18 VDDA VDDD VSS dac_driver
xswitch18 S18_SWITCH G18_SWITCH GB18_SWITCH IOUT IOUTB dac_switch

xload IOUTB VSS dac_load

* Estimated wiring outside the drawn array, from the floor plan in
* doc/floorplan.md and the kit's tech LEF. A line with resistance is one R
* with half its capacitance at either end. The array's own wiring comes from
* its extraction.

* latch clock lines, the Metal4 riser from the buffer and the Metal3 line
* along the row, as a capacitance alone: any resistance on them costs the
* operating point at the hold corner (doc/design_notes.md)
cwire_cka CKA VSS 26f
cwire_ckab CKAB VSS 26f

* gate lines, Metal2 from each output stage to its switch pair
rwire_g0 G0 G0_SWITCH 29
cwire_g0 G0 VSS 1.19f
cwire_g0_switch G0_SWITCH VSS 1.19f
rwire_gb0 GB0 GB0_SWITCH 29
cwire_gb0 GB0 VSS 1.19f
cwire_gb0_switch GB0_SWITCH VSS 1.19f
rwire_g1 G1 G1_SWITCH 29
cwire_g1 G1 VSS 1.19f
cwire_g1_switch G1_SWITCH VSS 1.19f
rwire_gb1 GB1 GB1_SWITCH 29
cwire_gb1 GB1 VSS 1.19f
cwire_gb1_switch GB1_SWITCH VSS 1.19f
rwire_g2 G2 G2_SWITCH 29
cwire_g2 G2 VSS 1.19f
cwire_g2_switch G2_SWITCH VSS 1.19f
rwire_gb2 GB2 GB2_SWITCH 29
cwire_gb2 GB2 VSS 1.19f
cwire_gb2_switch GB2_SWITCH VSS 1.19f
rwire_g3 G3 G3_SWITCH 29
cwire_g3 G3 VSS 1.19f
cwire_g3_switch G3_SWITCH VSS 1.19f
rwire_gb3 GB3 GB3_SWITCH 29
cwire_gb3 GB3 VSS 1.19f
cwire_gb3_switch GB3_SWITCH VSS 1.19f
rwire_g4 G4 G4_SWITCH 29
cwire_g4 G4 VSS 1.19f
cwire_g4_switch G4_SWITCH VSS 1.19f
rwire_gb4 GB4 GB4_SWITCH 29
cwire_gb4 GB4 VSS 1.19f
cwire_gb4_switch GB4_SWITCH VSS 1.19f
rwire_g5 G5 G5_SWITCH 29
cwire_g5 G5 VSS 1.19f
cwire_g5_switch G5_SWITCH VSS 1.19f
rwire_gb5 GB5 GB5_SWITCH 29
cwire_gb5 GB5 VSS 1.19f
cwire_gb5_switch GB5_SWITCH VSS 1.19f
rwire_g6 G6 G6_SWITCH 29
cwire_g6 G6 VSS 1.19f
cwire_g6_switch G6_SWITCH VSS 1.19f
rwire_gb6 GB6 GB6_SWITCH 29
cwire_gb6 GB6 VSS 1.19f
cwire_gb6_switch GB6_SWITCH VSS 1.19f
rwire_g7 G7 G7_SWITCH 29
cwire_g7 G7 VSS 1.19f
cwire_g7_switch G7_SWITCH VSS 1.19f
rwire_gb7 GB7 GB7_SWITCH 29
cwire_gb7 GB7 VSS 1.19f
cwire_gb7_switch GB7_SWITCH VSS 1.19f
rwire_g8 G8 G8_SWITCH 29
cwire_g8 G8 VSS 1.19f
cwire_g8_switch G8_SWITCH VSS 1.19f
rwire_gb8 GB8 GB8_SWITCH 29
cwire_gb8 GB8 VSS 1.19f
cwire_gb8_switch GB8_SWITCH VSS 1.19f
rwire_g9 G9 G9_SWITCH 29
cwire_g9 G9 VSS 1.19f
cwire_g9_switch G9_SWITCH VSS 1.19f
rwire_gb9 GB9 GB9_SWITCH 29
cwire_gb9 GB9 VSS 1.19f
cwire_gb9_switch GB9_SWITCH VSS 1.19f
rwire_g10 G10 G10_SWITCH 29
cwire_g10 G10 VSS 1.19f
cwire_g10_switch G10_SWITCH VSS 1.19f
rwire_gb10 GB10 GB10_SWITCH 29
cwire_gb10 GB10 VSS 1.19f
cwire_gb10_switch GB10_SWITCH VSS 1.19f
rwire_g11 G11 G11_SWITCH 29
cwire_g11 G11 VSS 1.19f
cwire_g11_switch G11_SWITCH VSS 1.19f
rwire_gb11 GB11 GB11_SWITCH 29
cwire_gb11 GB11 VSS 1.19f
cwire_gb11_switch GB11_SWITCH VSS 1.19f
rwire_g12 G12 G12_SWITCH 29
cwire_g12 G12 VSS 1.19f
cwire_g12_switch G12_SWITCH VSS 1.19f
rwire_gb12 GB12 GB12_SWITCH 29
cwire_gb12 GB12 VSS 1.19f
cwire_gb12_switch GB12_SWITCH VSS 1.19f
rwire_g13 G13 G13_SWITCH 29
cwire_g13 G13 VSS 1.19f
cwire_g13_switch G13_SWITCH VSS 1.19f
rwire_gb13 GB13 GB13_SWITCH 29
cwire_gb13 GB13 VSS 1.19f
cwire_gb13_switch GB13_SWITCH VSS 1.19f
rwire_g14 G14 G14_SWITCH 29
cwire_g14 G14 VSS 1.19f
cwire_g14_switch G14_SWITCH VSS 1.19f
rwire_gb14 GB14 GB14_SWITCH 29
cwire_gb14 GB14 VSS 1.19f
cwire_gb14_switch GB14_SWITCH VSS 1.19f
rwire_g15 G15 G15_SWITCH 29
cwire_g15 G15 VSS 1.19f
cwire_g15_switch G15_SWITCH VSS 1.19f
rwire_gb15 GB15 GB15_SWITCH 29
cwire_gb15 GB15 VSS 1.19f
cwire_gb15_switch GB15_SWITCH VSS 1.19f
rwire_g16 G16 G16_SWITCH 29
cwire_g16 G16 VSS 1.19f
cwire_g16_switch G16_SWITCH VSS 1.19f
rwire_gb16 GB16 GB16_SWITCH 29
cwire_gb16 GB16 VSS 1.19f
cwire_gb16_switch GB16_SWITCH VSS 1.19f
rwire_g17 G17 G17_SWITCH 29
cwire_g17 G17 VSS 1.19f
cwire_g17_switch G17_SWITCH VSS 1.19f
rwire_gb17 GB17 GB17_SWITCH 29
cwire_gb17 GB17 VSS 1.19f
cwire_gb17_switch GB17_SWITCH VSS 1.19f
rwire_g18 G18 G18_SWITCH 29
cwire_g18 G18 VSS 1.19f
cwire_g18_switch G18_SWITCH VSS 1.19f
rwire_gb18 GB18 GB18_SWITCH 29
cwire_gb18 GB18 VSS 1.19f
cwire_gb18_switch GB18_SWITCH VSS 1.19f

* switch lines, Metal4 risers from the array's buses to the switch pairs
rwire_s0 S0 S0_SWITCH 12.8
cwire_s0 S0 VSS 2.97f
cwire_s0_switch S0_SWITCH VSS 2.97f
rwire_s1 S1 S1_SWITCH 12.8
cwire_s1 S1 VSS 2.97f
cwire_s1_switch S1_SWITCH VSS 2.97f
rwire_s2 S2 S2_SWITCH 12.8
cwire_s2 S2 VSS 2.97f
cwire_s2_switch S2_SWITCH VSS 2.97f
rwire_s3 S3 S3_SWITCH 12.8
cwire_s3 S3 VSS 2.97f
cwire_s3_switch S3_SWITCH VSS 2.97f
rwire_s4 S4 S4_SWITCH 12.8
cwire_s4 S4 VSS 2.97f
cwire_s4_switch S4_SWITCH VSS 2.97f
rwire_s5 S5 S5_SWITCH 12.8
cwire_s5 S5 VSS 2.97f
cwire_s5_switch S5_SWITCH VSS 2.97f
rwire_s6 S6 S6_SWITCH 12.8
cwire_s6 S6 VSS 2.97f
cwire_s6_switch S6_SWITCH VSS 2.97f
rwire_s7 S7 S7_SWITCH 12.8
cwire_s7 S7 VSS 2.97f
cwire_s7_switch S7_SWITCH VSS 2.97f
rwire_s8 S8 S8_SWITCH 12.8
cwire_s8 S8 VSS 2.97f
cwire_s8_switch S8_SWITCH VSS 2.97f
rwire_s9 S9 S9_SWITCH 12.8
cwire_s9 S9 VSS 2.97f
cwire_s9_switch S9_SWITCH VSS 2.97f
rwire_s10 S10 S10_SWITCH 12.8
cwire_s10 S10 VSS 2.97f
cwire_s10_switch S10_SWITCH VSS 2.97f
rwire_s11 S11 S11_SWITCH 12.8
cwire_s11 S11 VSS 2.97f
cwire_s11_switch S11_SWITCH VSS 2.97f
rwire_s12 S12 S12_SWITCH 12.8
cwire_s12 S12 VSS 2.97f
cwire_s12_switch S12_SWITCH VSS 2.97f
rwire_s13 S13 S13_SWITCH 12.8
cwire_s13 S13 VSS 2.97f
cwire_s13_switch S13_SWITCH VSS 2.97f
rwire_s14 S14 S14_SWITCH 12.8
cwire_s14 S14 VSS 2.97f
cwire_s14_switch S14_SWITCH VSS 2.97f
rwire_s15 S15 S15_SWITCH 12.8
cwire_s15 S15 VSS 2.97f
cwire_s15_switch S15_SWITCH VSS 2.97f
rwire_s16 S16 S16_SWITCH 12.8
cwire_s16 S16 VSS 2.97f
cwire_s16_switch S16_SWITCH VSS 2.97f
rwire_s17 S17 S17_SWITCH 12.8
cwire_s17 S17 VSS 2.97f
cwire_s17_switch S17_SWITCH VSS 2.97f
rwire_s18 S18 S18_SWITCH 12.8
cwire_s18 S18 VSS 2.97f
cwire_s18_switch S18_SWITCH VSS 2.97f

* bias lines from dac_bias to the array's pins, DC nodes on 5.4 pF of decoupling
cwire_vbp VBP VSS 1.5f
cwire_vbc VBC VSS 1.5f

* OUT and OUTB buses on TopMetal1 along the switch row, IOUT with its pad and
* protection (0.8 pF), IOUTB on to the dummy load
cwire_iout IOUT VSS 0.84p
cwire_ioutb IOUTB VSS 44f
.ends kalvi_core
