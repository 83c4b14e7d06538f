Kalvi step: code 0 to 255, then a long hold with the clock stopped low
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/package.inc
.include $ROOT/benches/stimuli/step.inc

* Code 255 reaches the switches at the falling edge at 65 ns. The clock then
* stays low and 255 is held for more than five bias-line time constants, so
* the final value is taken where VBP has recovered from the switching kick.
vclk clksource 0 pwl(0 0 20n 0 20.1n {vddd} 25n {vddd} 25.1n 0 30n 0 30.1n {vddd} 35n {vddd} 35.1n 0
+ 40n 0 40.1n {vddd} 45n {vddd} 45.1n 0 50n 0 50.1n {vddd} 55n {vddd} 55.1n 0
+ 60n 0 60.1n {vddd} 65n {vddd} 65.1n 0)
rclk clksource clk 100
vrst rstsource 0 pwl(0 0 12n 0 12.1n {vddd})
rrst rstsource rst_n 100

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* supplies and grounds through the package, the dummy load on its own ground pin
xpackage vdda vddd vdda_die vddd_die vssa_die vssd_die vssl_die package
xdut vdda_die vddd_die vssa_die vssd_die vssl_die clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* The hold after the step is flat and runs at a 1 ns step ceiling. The settling
* tail and its peaks are paced by a truncation error check seven times tighter
* than the default instead (doc/design_notes.md).
.option trtol=1
.tran 20p 700n 0 1n
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk) v(xdut.xcore.ioutb) v(xdut.xcore.voff) v(vdda_die) v(vssa_die) v(xdut.xcore.s0_switch) v(xdut.xcore.s1_switch) v(xdut.xcore.s2_switch) v(xdut.xcore.s3_switch) v(xdut.xcore.s4_switch) v(xdut.xcore.s5_switch) v(xdut.xcore.s6_switch) v(xdut.xcore.s7_switch) v(xdut.xcore.s8_switch) v(xdut.xcore.s9_switch) v(xdut.xcore.s10_switch) v(xdut.xcore.s11_switch) v(xdut.xcore.s12_switch) v(xdut.xcore.s13_switch) v(xdut.xcore.s14_switch) v(xdut.xcore.s15_switch) v(xdut.xcore.s16_switch) v(xdut.xcore.s17_switch) v(xdut.xcore.s18_switch)
run
wrdata step.dat v(iout) v(clk) v(xdut.xcore.ioutb) v(xdut.xcore.voff) v(vdda_die) v(vssa_die) v(xdut.xcore.s0_switch) v(xdut.xcore.s1_switch) v(xdut.xcore.s2_switch) v(xdut.xcore.s3_switch) v(xdut.xcore.s4_switch) v(xdut.xcore.s5_switch) v(xdut.xcore.s6_switch) v(xdut.xcore.s7_switch) v(xdut.xcore.s8_switch) v(xdut.xcore.s9_switch) v(xdut.xcore.s10_switch) v(xdut.xcore.s11_switch) v(xdut.xcore.s12_switch) v(xdut.xcore.s13_switch) v(xdut.xcore.s14_switch) v(xdut.xcore.s15_switch) v(xdut.xcore.s16_switch) v(xdut.xcore.s17_switch) v(xdut.xcore.s18_switch)
.endc
.end
