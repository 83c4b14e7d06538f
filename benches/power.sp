Kalvi power: codes alternating 0 and 255 at 100 MS/s, load and logic included
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/power.inc

xdut vdda vddd 0 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* six whole periods of steady alternation at the output
.tran 20p 150n 0 100p
.meas tran analog_ma avg i(vdda) from=85n to=145n
.meas tran digital_ma avg i(vddd) from=85n to=145n
.meas tran power_mw param='-1000 * (vdd * analog_ma + vddd * digital_ma)'
.meas tran analog_mw param='-1000 * vdd * analog_ma'
.meas tran digital_mw param='-1000 * vddd * digital_ma'
.control
save i(vdda) i(vddd)
run
.endc
.end
