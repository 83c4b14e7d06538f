Kalvi function: 64 codes at 100 MS/s against the endpoint line
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/function.inc

xdut vdda vddd 0 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* The truncation error check is about seven times looser than at ngspice's
* default accuracy, because the error is sampled 9 ns after each edge, where
* the output has settled. It moves that error by under 0.003 LSB
* (doc/design_notes.md).
.option trtol=500
.tran 20p 680n 0 1n
.control
set wr_singlescale
set wr_vecnames
save v(iout) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
run
wrdata function.dat v(iout) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
