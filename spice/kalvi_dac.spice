* kalvi_dac: the converter with its pins

.subckt kalvi_dac VDDA VDDD VSS CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 TRIM3 IREF IOUT
xlogic CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 VDDD VSS kalvi_logic
xcore VDDA VDDD VSS CLK_BUFFER RST_N
+ T0_DRIVER T1_DRIVER T2_DRIVER T3_DRIVER T4_DRIVER T5_DRIVER T6_DRIVER T7_DRIVER T8_DRIVER T9_DRIVER T10_DRIVER T11_DRIVER T12_DRIVER T13_DRIVER T14_DRIVER
+ B0_DRIVER B1_DRIVER B2_DRIVER B3_DRIVER
+ TRIM0 TRIM1 TRIM2 TRIM3 IREF IOUT kalvi_core

* Estimated wiring from the floor plan (doc/floorplan.md), one R with half
* its capacitance at either end. The CLK pin sits beside the logic, and CLK
* runs up the logic's flank to the clock buffer. RST_N is static while the
* converter runs, so its line is a capacitance alone.
rwire_clk CLK CLK_BUFFER 53
cwire_clk CLK VSS 10.9f
cwire_clk_buffer CLK_BUFFER VSS 10.9f
cwire_rst_n RST_N VSS 22f

* logic outputs to the level shifters, longer towards the ends of the switch row
rwire_b0 B0 B0_DRIVER 80.6
cwire_b0 B0 VSS 5.51f
cwire_b0_driver B0_DRIVER VSS 5.51f
rwire_b1 B1 B1_DRIVER 77.9
cwire_b1 B1 VSS 5.14f
cwire_b1_driver B1_DRIVER VSS 5.14f
rwire_b2 B2 B2_DRIVER 75.2
cwire_b2 B2 VSS 4.78f
cwire_b2_driver B2_DRIVER VSS 4.78f
rwire_b3 B3 B3_DRIVER 72.5
cwire_b3 B3 VSS 4.42f
cwire_b3_driver B3_DRIVER VSS 4.42f
rwire_t0 T0 T0_DRIVER 69.9
cwire_t0 T0 VSS 4.05f
cwire_t0_driver T0_DRIVER VSS 4.05f
rwire_t1 T1 T1_DRIVER 67.2
cwire_t1 T1 VSS 3.69f
cwire_t1_driver T1_DRIVER VSS 3.69f
rwire_t2 T2 T2_DRIVER 64.5
cwire_t2 T2 VSS 3.33f
cwire_t2_driver T2_DRIVER VSS 3.33f
rwire_t3 T3 T3_DRIVER 61.8
cwire_t3 T3 VSS 2.96f
cwire_t3_driver T3_DRIVER VSS 2.96f
rwire_t4 T4 T4_DRIVER 59.2
cwire_t4 T4 VSS 2.6f
cwire_t4_driver T4_DRIVER VSS 2.6f
rwire_t5 T5 T5_DRIVER 56.5
cwire_t5 T5 VSS 2.23f
cwire_t5_driver T5_DRIVER VSS 2.23f
rwire_t6 T6 T6_DRIVER 59.2
cwire_t6 T6 VSS 2.6f
cwire_t6_driver T6_DRIVER VSS 2.6f
rwire_t7 T7 T7_DRIVER 61.8
cwire_t7 T7 VSS 2.96f
cwire_t7_driver T7_DRIVER VSS 2.96f
rwire_t8 T8 T8_DRIVER 64.5
cwire_t8 T8 VSS 3.33f
cwire_t8_driver T8_DRIVER VSS 3.33f
rwire_t9 T9 T9_DRIVER 67.2
cwire_t9 T9 VSS 3.69f
cwire_t9_driver T9_DRIVER VSS 3.69f
rwire_t10 T10 T10_DRIVER 69.9
cwire_t10 T10 VSS 4.05f
cwire_t10_driver T10_DRIVER VSS 4.05f
rwire_t11 T11 T11_DRIVER 72.5
cwire_t11 T11 VSS 4.42f
cwire_t11_driver T11_DRIVER VSS 4.42f
rwire_t12 T12 T12_DRIVER 75.2
cwire_t12 T12 VSS 4.78f
cwire_t12_driver T12_DRIVER VSS 4.78f
rwire_t13 T13 T13_DRIVER 77.9
cwire_t13 T13 VSS 5.14f
cwire_t13_driver T13_DRIVER VSS 5.14f
rwire_t14 T14 T14_DRIVER 80.6
cwire_t14 T14 VSS 5.51f
cwire_t14_driver T14_DRIVER VSS 5.51f
.ends kalvi_dac
