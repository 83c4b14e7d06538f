Kalvi inl: segment currents against the output voltage at the mid trim code
.include $ROOT/spice/kalvi_core.spice

* The run starts from its DC operating point, which plain Newton reaches with
* every latch transparent (CLK low). A power-up from zero with ramped supplies
* stopped some ss_cold samples a few ns in with 'timestep too small' at IREF
* (doc/design_notes.md).
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rirefsource iref 0 100meg
cirefsource iref 0 2p

* trim pins at the mid code 1000b
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 vddd trim3 1k

* doubly terminated video load
rload iout 0 37.5
cload iout 0 5p

* clock held low through its source resistance, so every latch passes its level-shifted input
vclk clksource 0 0
rclk clksource clk 100
rrst vddd rst_n 100

* Every switch control from one source, each through its own resistance. The
* controls hold code 255 for the first sweep and code 0 for the second. The
* change between them comes with no forced current, so that the model bench
* can read the converter's own code 255 to 0 step there. Code 255 goes first
* because a power-up at code 0 stopped four of twenty ss_cold samples with
* 'timestep too small' at IREF (doc/design_notes.md).
.param step_at=6400n
vbits bits 0 pwl(0 {vddd} {step_at} {vddd} {step_at+0.1n} 0)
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

* The extra current into the output node ramps slowly after the bias has
* settled, so the output crosses its whole range in each state. One volt on
* sweep stands for one ampere. Each ramp takes 5 us, so the 19 common-source
* nodes draw under 0.01 LSB of charging current in all. The first ramp starts
* at 1.3 us, a wait kept from the earlier power-up from zero, after which the
* switch currents at ss, 85 C and low supplies settled only by 410 ns. The second
* starts 480 ns after the forced current moves to the code 0 range, about
* fifteen bias-line time constants after the code change. The corner
* 15 ns after the change puts a time point at the end of the model's step.
vsweep sweep 0 pwl(0 -21m 1300n -21m 6300n 3m 6301n 0 {step_at+15n} 0 {step_at+20n} 0 {step_at+21n} -2m 6900n -2m 11900n 22m)
bsweep 0 iout i = v(sweep)

xdut vdda vddd 0 0 clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ trim0 trim1 trim2 trim3 iref iout kalvi_core

* A sweep of all 256 codes through the drivers fails to converge at almost
* every point (each driver flip is a regenerative jump), so we measure each
* switch pair's current against the output voltage with every segment on and
* with every segment off, and solve the 256 codes from those curves. Both
* states lie in one transient, which starts from the operating point once.
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(sweep) v(bits) @n.xdut.xswitch0.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch1.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch2.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch3.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch4.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch5.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch6.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch7.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch8.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch9.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch10.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch11.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch12.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch13.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch14.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch15.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch16.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch17.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch18.xm1.nsg13_hv_pmos[ide]
save v(vdda) v(xdut.s4)

* A 200 ns step ceiling leaves about 25 points a sweep. It moved the INL of
* ss_cold sample 11 by 0.00002 LSB against 100 ns, and 100 ns moved tt
* sample 1 by 0.0001 LSB against 20 ns.
tran 200n 11900n 1290n 200n

* the swept current passes zero, which is code 255 into the load, at 5675 ns
* The extracted array renumbers its devices, so the unit headroom is read
* from the switch line of segment T0 instead of the devices' own margins.
let unit_headroom = v(vdda) - v(xdut.s4)
meas tran code255_v find v(iout) at=5675n
meas tran unit_headroom_v find unit_headroom at=5675n
wrdata inl.dat v(iout) v(sweep) v(bits) @n.xdut.xswitch0.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch1.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch2.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch3.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch4.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch5.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch6.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch7.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch8.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch9.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch10.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch11.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch12.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch13.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch14.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch15.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch16.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch17.xm1.nsg13_hv_pmos[ide] @n.xdut.xswitch18.xm1.nsg13_hv_pmos[ide]
.endc
.end
