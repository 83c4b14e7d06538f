Kalvi glitch: full-scale edges, then the major carry 127 to 128 and back
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/package.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/glitch.inc

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* supplies and grounds through the package, the dummy load on its own ground pin
xpackage vdda vddd vdda_die vddd_die vssa_die vssd_die vssl_die package
xdut vdda_die vddd_die vssa_die vssd_die vssl_die clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* truncation error check at ngspice's default accuracy (doc/design_notes.md)
.option trtol=70
.tran 10p 140n 0 500p
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk) v(xdut.xcore.ioutb) v(xdut.xcore.voff) v(vdda_die) v(vssa_die) v(xdut.xcore.s0_switch) v(xdut.xcore.s1_switch) v(xdut.xcore.s2_switch) v(xdut.xcore.s3_switch) v(xdut.xcore.s4_switch) v(xdut.xcore.s5_switch) v(xdut.xcore.s6_switch) v(xdut.xcore.s7_switch) v(xdut.xcore.s8_switch) v(xdut.xcore.s9_switch) v(xdut.xcore.s10_switch) v(xdut.xcore.s11_switch) v(xdut.xcore.s12_switch) v(xdut.xcore.s13_switch) v(xdut.xcore.s14_switch) v(xdut.xcore.s15_switch) v(xdut.xcore.s16_switch) v(xdut.xcore.s17_switch) v(xdut.xcore.s18_switch)
run
wrdata glitch.dat v(iout) v(clk) v(xdut.xcore.ioutb) v(xdut.xcore.voff) v(vdda_die) v(vssa_die) v(xdut.xcore.s0_switch) v(xdut.xcore.s1_switch) v(xdut.xcore.s2_switch) v(xdut.xcore.s3_switch) v(xdut.xcore.s4_switch) v(xdut.xcore.s5_switch) v(xdut.xcore.s6_switch) v(xdut.xcore.s7_switch) v(xdut.xcore.s8_switch) v(xdut.xcore.s9_switch) v(xdut.xcore.s10_switch) v(xdut.xcore.s11_switch) v(xdut.xcore.s12_switch) v(xdut.xcore.s13_switch) v(xdut.xcore.s14_switch) v(xdut.xcore.s15_switch) v(xdut.xcore.s16_switch) v(xdut.xcore.s17_switch) v(xdut.xcore.s18_switch)
.endc
.end
