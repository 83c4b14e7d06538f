Kalvi sfdr: full-scale 5.47 MHz sine, 7 cycles in 128 samples at 100 MS/s
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/package.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/sfdr.inc

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* supplies and grounds through the package, the dummy load on its own ground pin
xpackage vdda vddd vdda_die vddd_die vssa_die vssd_die vssl_die package
xdut vdda_die vddd_die vssa_die vssd_die vssl_die clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* A looser truncation error check than most decks, because this run sets the
* length of CI. At 300 this deck stopped where the level shifters flip
* (doc/design_notes.md).
.option trtol=200
* Ten settling periods, then the 128-sample record. The step ceiling stays
* under the 0.625 ns spacing at which the record is resampled.
.tran 20p 1420n 0 500p
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk)
run
wrdata sfdr.dat v(iout) v(clk)
.endc
.end
