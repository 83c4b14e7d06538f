Kalvi glitch: major carry 127 to 128 and back
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/glitch.inc

xdut vdda vddd 0 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* truncation error check at ngspice's default accuracy (doc/design_notes.md)
.option trtol=70
.tran 10p 190n 0 500p
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk)
run
wrdata glitch.dat v(iout) v(clk)
.endc
.end
