* core of a small converter for the power bench tests
.subckt kalvi_core VDDA VSS T0 IOUT
xbias VDDA VSS VBP dac_bias
xarray VDDA VBP S0 dac_array
xswitch0 S0 T0 IOUT IOUTB dac_switch
xload IOUTB VSS dac_load
.ends kalvi_core
