Kalvi inl: segment currents against the output voltage at the mid trim code
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/benches/include/environment.inc

* clock held low, so every latch passes its level-shifted input
vclk clk 0 0
vrst rstsource 0 {vddd}
rrst rstsource rst_n 100

* every switch control from one source, each through its own resistance
vbits bits 0 {vddd}
rtherm0 bits t0 100
rtherm1 bits t1 100
rtherm2 bits t2 100
rtherm3 bits t3 100
rtherm4 bits t4 100
rtherm5 bits t5 100
rtherm6 bits t6 100
rtherm7 bits t7 100
rtherm8 bits t8 100
rtherm9 bits t9 100
rtherm10 bits t10 100
rtherm11 bits t11 100
rtherm12 bits t12 100
rtherm13 bits t13 100
rtherm14 bits t14 100
rbinary0 bits b0 100
rbinary1 bits b1 100
rbinary2 bits b2 100
rbinary3 bits b3 100

* extra current into the output node moves it over the whole output range
isweep 0 iout 0

xdut vdda vddd 0 clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ trim0 trim1 trim2 trim3 iref iout kalvi_core

* A sweep of all 256 codes through the drivers fails to converge at almost
* every point (each driver flip is a regenerative jump), so we measure each
* switch pair's current against the output voltage with every segment on and
* with every segment off, and solve the 256 codes from those curves.
.control
set wr_singlescale
set wr_vecnames
save v(iout) @n.xdut.xswitch0.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch1.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch2.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch3.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch4.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch5.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch6.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch7.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch8.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch9.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch10.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch11.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch12.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch13.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch14.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch15.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch16.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch17.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch18.xm1.nsg13_hv_pmos[ide]

* every segment on IOUT, code 255
op
let code255_v = v(iout)
print code255_v
let m1_margin_v = @n.xdut.xarray.xu_0_2.xm1.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu_0_2.xm1.nsg13_hv_pmos[vdss]
let m2_margin_v = @n.xdut.xarray.xu_0_2.xm2.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu_0_2.xm2.nsg13_hv_pmos[vdss]
print m1_margin_v m2_margin_v
dc isweep -21m 3m 0.2m
wrdata inl_on.dat v(iout) @n.xdut.xswitch0.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch1.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch2.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch3.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch4.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch5.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch6.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch7.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch8.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch9.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch10.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch11.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch12.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch13.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch14.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch15.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch16.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch17.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch18.xm1.nsg13_hv_pmos[ide]

* every segment on IOUTB, code 0
alter @vbits[dc] = 0
dc isweep -2m 22m 0.2m
wrdata inl_off.dat v(iout) @n.xdut.xswitch0.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch1.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch2.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch3.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch4.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch5.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch6.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch7.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch8.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch9.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch10.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch11.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch12.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch13.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch14.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch15.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch16.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch17.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch18.xm1.nsg13_hv_pmos[ide]
.endc
.end
