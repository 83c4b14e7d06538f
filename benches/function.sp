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
save v(xdut.xcore.cka_0) v(xdut.xcore.ckab_0) v(xdut.xcore.cka_1) v(xdut.xcore.ckab_1) v(xdut.xcore.cka_2) v(xdut.xcore.ckab_2) v(xdut.xcore.cka_3) v(xdut.xcore.ckab_3) v(xdut.xcore.cka_4) v(xdut.xcore.ckab_4) v(xdut.xcore.cka_5) v(xdut.xcore.ckab_5) v(xdut.xcore.cka_6) v(xdut.xcore.ckab_6) v(xdut.xcore.cka_7) v(xdut.xcore.ckab_7) v(xdut.xcore.cka_8) v(xdut.xcore.ckab_8) v(xdut.xcore.cka_9) v(xdut.xcore.ckab_9) v(xdut.xcore.cka_10) v(xdut.xcore.ckab_10) v(xdut.xcore.cka_11) v(xdut.xcore.ckab_11) v(xdut.xcore.cka_12) v(xdut.xcore.ckab_12) v(xdut.xcore.cka_13) v(xdut.xcore.ckab_13) v(xdut.xcore.cka_14) v(xdut.xcore.ckab_14) v(xdut.xcore.cka_15) v(xdut.xcore.ckab_15) v(xdut.xcore.cka_16) v(xdut.xcore.ckab_16) v(xdut.xcore.cka_17) v(xdut.xcore.ckab_17) v(xdut.xcore.cka_18) v(xdut.xcore.ckab_18)
run
wrdata function.dat v(iout) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.xcore.cka_0) v(xdut.xcore.ckab_0) v(xdut.xcore.cka_1) v(xdut.xcore.ckab_1) v(xdut.xcore.cka_2) v(xdut.xcore.ckab_2) v(xdut.xcore.cka_3) v(xdut.xcore.ckab_3) v(xdut.xcore.cka_4) v(xdut.xcore.ckab_4) v(xdut.xcore.cka_5) v(xdut.xcore.ckab_5) v(xdut.xcore.cka_6) v(xdut.xcore.ckab_6) v(xdut.xcore.cka_7) v(xdut.xcore.ckab_7) v(xdut.xcore.cka_8) v(xdut.xcore.ckab_8) v(xdut.xcore.cka_9) v(xdut.xcore.ckab_9) v(xdut.xcore.cka_10) v(xdut.xcore.ckab_10) v(xdut.xcore.cka_11) v(xdut.xcore.ckab_11) v(xdut.xcore.cka_12) v(xdut.xcore.ckab_12) v(xdut.xcore.cka_13) v(xdut.xcore.ckab_13) v(xdut.xcore.cka_14) v(xdut.xcore.ckab_14) v(xdut.xcore.cka_15) v(xdut.xcore.ckab_15) v(xdut.xcore.cka_16) v(xdut.xcore.ckab_16) v(xdut.xcore.cka_17) v(xdut.xcore.ckab_17) v(xdut.xcore.cka_18) v(xdut.xcore.ckab_18)
.endc
.end
