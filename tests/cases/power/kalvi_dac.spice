* top level of a small converter for the power bench tests
.subckt kalvi_dac VDDA VSS D0 IOUT
xlogic D0 T0 VSS kalvi_logic
xcore VDDA VSS T0
+ IOUT kalvi_core
cwire_t0 T0 VSS 20f
.ends kalvi_dac
