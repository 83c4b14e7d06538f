* kalvi_dac: the converter with its pins

.subckt kalvi_dac VDDA VDDD VSS CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 TRIM3 IREF IOUT
xlogic CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 VDDD VSS kalvi_logic
xcore VDDA VDDD VSS CLK RST_N
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3
+ TRIM0 TRIM1 TRIM2 TRIM3 IREF IOUT kalvi_core

* logic outputs to the level shifters, about 100 um each
cwire_t0 T0 VSS 20f
cwire_t1 T1 VSS 20f
cwire_t2 T2 VSS 20f
cwire_t3 T3 VSS 20f
cwire_t4 T4 VSS 20f
cwire_t5 T5 VSS 20f
cwire_t6 T6 VSS 20f
cwire_t7 T7 VSS 20f
cwire_t8 T8 VSS 20f
cwire_t9 T9 VSS 20f
cwire_t10 T10 VSS 20f
cwire_t11 T11 VSS 20f
cwire_t12 T12 VSS 20f
cwire_t13 T13 VSS 20f
cwire_t14 T14 VSS 20f
cwire_b0 B0 VSS 20f
cwire_b1 B1 VSS 20f
cwire_b2 B2 VSS 20f
cwire_b3 B3 VSS 20f
.ends kalvi_dac
