Kalvi function: 64 codes at 100 MS/s against the endpoint line
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/package.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/function.inc

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* supplies and grounds through the package, the dummy load on its own ground pin
xpackage vdda vddd vdda_die vddd_die vssa_die vssd_die vssl_die package
xdut vdda_die vddd_die vssa_die vssd_die vssl_die clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* The truncation error check is about three times looser than at ngspice's
* default accuracy, because the error is sampled 9 ns after each edge, where
* the output has settled. At 300 to 500 runs stopped with 'timestep too
* small' at IREF where the level shifters flip (doc/design_notes.md).
.option trtol=200
.tran 20p 680n 0 1n
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.xcore.cka_tap0) v(xdut.xcore.cka_tap1) v(xdut.xcore.cka_tap2) v(xdut.xcore.cka_tap3) v(xdut.xcore.cka_tap4) v(xdut.xcore.cka_tap5) v(xdut.xcore.cka_tap6) v(xdut.xcore.cka_tap7) v(xdut.xcore.cka_tap8) v(xdut.xcore.cka_tap9) v(xdut.xcore.cka_tap10) v(xdut.xcore.cka_tap11) v(xdut.xcore.cka_tap12) v(xdut.xcore.cka_tap13) v(xdut.xcore.cka_tap14) v(xdut.xcore.cka_tap15) v(xdut.xcore.cka_tap16) v(xdut.xcore.cka_tap17) v(xdut.xcore.cka_tap18) v(xdut.xcore.ckab_tap0) v(xdut.xcore.ckab_tap1) v(xdut.xcore.ckab_tap2) v(xdut.xcore.ckab_tap3) v(xdut.xcore.ckab_tap4) v(xdut.xcore.ckab_tap5) v(xdut.xcore.ckab_tap6) v(xdut.xcore.ckab_tap7) v(xdut.xcore.ckab_tap8) v(xdut.xcore.ckab_tap9) v(xdut.xcore.ckab_tap10) v(xdut.xcore.ckab_tap11) v(xdut.xcore.ckab_tap12) v(xdut.xcore.ckab_tap13) v(xdut.xcore.ckab_tap14) v(xdut.xcore.ckab_tap15) v(xdut.xcore.ckab_tap16) v(xdut.xcore.ckab_tap17) v(xdut.xcore.ckab_tap18)
run
wrdata function.dat v(iout) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.xcore.cka_tap0) v(xdut.xcore.cka_tap1) v(xdut.xcore.cka_tap2) v(xdut.xcore.cka_tap3) v(xdut.xcore.cka_tap4) v(xdut.xcore.cka_tap5) v(xdut.xcore.cka_tap6) v(xdut.xcore.cka_tap7) v(xdut.xcore.cka_tap8) v(xdut.xcore.cka_tap9) v(xdut.xcore.cka_tap10) v(xdut.xcore.cka_tap11) v(xdut.xcore.cka_tap12) v(xdut.xcore.cka_tap13) v(xdut.xcore.cka_tap14) v(xdut.xcore.cka_tap15) v(xdut.xcore.cka_tap16) v(xdut.xcore.cka_tap17) v(xdut.xcore.cka_tap18) v(xdut.xcore.ckab_tap0) v(xdut.xcore.ckab_tap1) v(xdut.xcore.ckab_tap2) v(xdut.xcore.ckab_tap3) v(xdut.xcore.ckab_tap4) v(xdut.xcore.ckab_tap5) v(xdut.xcore.ckab_tap6) v(xdut.xcore.ckab_tap7) v(xdut.xcore.ckab_tap8) v(xdut.xcore.ckab_tap9) v(xdut.xcore.ckab_tap10) v(xdut.xcore.ckab_tap11) v(xdut.xcore.ckab_tap12) v(xdut.xcore.ckab_tap13) v(xdut.xcore.ckab_tap14) v(xdut.xcore.ckab_tap15) v(xdut.xcore.ckab_tap16) v(xdut.xcore.ckab_tap17) v(xdut.xcore.ckab_tap18)
.endc
.end
