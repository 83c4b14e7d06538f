Kalvi reset: CLK stopped high on code 255, then RST_N asserted
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/package.inc
.include $ROOT/benches/stimuli/reset.inc

* clock stops high after its rising edge at 60 ns, reset falls at 70 ns
vclk clksource 0 pwl(0 0 20n 0 20.1n {vddd} 25n {vddd} 25.1n 0 30n 0 30.1n {vddd} 35n {vddd} 35.1n 0
+ 40n 0 40.1n {vddd} 45n {vddd} 45.1n 0 50n 0 50.1n {vddd} 55n {vddd} 55.1n 0 60n 0 60.1n {vddd})
rclk clksource clk 100
vrst rstsource 0 pwl(0 0 12n 0 12.1n {vddd} 70n {vddd} 70.1n 0)
rrst rstsource rst_n 100

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* supplies and grounds through the package, the dummy load on its own ground pin
xpackage vdda vddd vdda_die vddd_die vssa_die vssd_die vssl_die package
xdut vdda_die vddd_die vssa_die vssd_die vssl_die clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

.tran 20p 100n 0 1n
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk) v(rst_n)
run
wrdata reset.dat v(iout) v(clk) v(rst_n)
.endc
.end
