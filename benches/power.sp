Kalvi power: codes alternating 0 and 255 at 100 MS/s, load and logic included
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/power.inc

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* The supplies reach the die without the package here. With the package in,
* the block power probes stopped the operating point or the first time point
* (doc/design_notes.md), and its wires would add about 0.2 mW.
xdut vdda vddd 0 0 0 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* The power is an average over six periods, so the truncation error check is
* about three times looser than at ngspice's default accuracy. Looser checks
* stopped the function and sfdr decks where the level shifters flip
* (doc/design_notes.md).
.option trtol=200
* six whole periods of steady alternation at the output
.tran 20p 150n 0 1n
* supply power in mW from behavioural sources, averaged by one plain measure
* each (chained param measures came back 'failed' in ngspice 45)
banalog panalog 0 v='-1000 * vdd * i(vdda)'
bdigital pdigital 0 v='-1000 * vddd * i(vddd)'
btotal ptotal 0 v='v(panalog) + v(pdigital)'
.meas tran power_mw avg v(ptotal) from=85n to=145n
.meas tran analog_mw avg v(panalog) from=85n to=145n
.meas tran digital_mw avg v(pdigital) from=85n to=145n
.control
save v(panalog) v(pdigital) v(ptotal)
run
.endc
.end
