Kalvi hold: latches closing against the new data launched on the same CLK edge
.include $ROOT/build/logic/kalvi_logic.spice
.include $ROOT/spice/kalvi_dac.spice
.include $ROOT/spice/kalvi_core.spice
.include $ROOT/benches/include/environment.inc
.include $ROOT/benches/include/package.inc
.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/stimuli/hold.inc

* Operating point: the DC solution with CLK and RST_N low, so every latch is
* transparent and has one solution. It takes dynamic gmin stepping, because
* Newton cannot start the kit's current-fed diodes from zero volts
* (doc/design_notes.md, "Latch without a loop while transparent").
* supplies and grounds through the package, the dummy load on its own ground pin
xpackage vdda vddd vdda_die vddd_die vssa_die vssd_die vssl_die package
xdut vdda_die vddd_die vssa_die vssd_die vssl_die clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 iref iout kalvi_dac

* Every logic output rises at the CLK edge at 40 ns and falls at the one at
* 50 ns, while the latches close on those same edges. The record keeps CLK,
* both on-chip supplies and both grounds, every latch clock tap and, for each
* driver, its logic output and the four level-shifted gates of the latch's
* write stage.
.tran 10p 56n 30n 50p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdda_die) v(vddd_die) v(vssa_die) v(vssd_die)
save v(xdut.xcore.cka_tap0) v(xdut.xcore.cka_tap1) v(xdut.xcore.cka_tap2) v(xdut.xcore.cka_tap3) v(xdut.xcore.cka_tap4) v(xdut.xcore.cka_tap5) v(xdut.xcore.cka_tap6) v(xdut.xcore.cka_tap7) v(xdut.xcore.cka_tap8) v(xdut.xcore.cka_tap9) v(xdut.xcore.cka_tap10) v(xdut.xcore.cka_tap11) v(xdut.xcore.cka_tap12) v(xdut.xcore.cka_tap13) v(xdut.xcore.cka_tap14) v(xdut.xcore.cka_tap15) v(xdut.xcore.cka_tap16) v(xdut.xcore.cka_tap17) v(xdut.xcore.cka_tap18) v(xdut.xcore.ckab_tap0) v(xdut.xcore.ckab_tap1) v(xdut.xcore.ckab_tap2) v(xdut.xcore.ckab_tap3) v(xdut.xcore.ckab_tap4) v(xdut.xcore.ckab_tap5) v(xdut.xcore.ckab_tap6) v(xdut.xcore.ckab_tap7) v(xdut.xcore.ckab_tap8) v(xdut.xcore.ckab_tap9) v(xdut.xcore.ckab_tap10) v(xdut.xcore.ckab_tap11) v(xdut.xcore.ckab_tap12) v(xdut.xcore.ckab_tap13) v(xdut.xcore.ckab_tap14) v(xdut.xcore.ckab_tap15) v(xdut.xcore.ckab_tap16) v(xdut.xcore.ckab_tap17) v(xdut.xcore.ckab_tap18)
save v(xdut.b0) v(xdut.xcore.xdriver0.shift) v(xdut.xcore.xdriver0.shift_n) v(xdut.xcore.xdriver0.set_n) v(xdut.xcore.xdriver0.reset_n)
save v(xdut.b1) v(xdut.xcore.xdriver1.shift) v(xdut.xcore.xdriver1.shift_n) v(xdut.xcore.xdriver1.set_n) v(xdut.xcore.xdriver1.reset_n)
save v(xdut.b2) v(xdut.xcore.xdriver2.shift) v(xdut.xcore.xdriver2.shift_n) v(xdut.xcore.xdriver2.set_n) v(xdut.xcore.xdriver2.reset_n)
save v(xdut.b3) v(xdut.xcore.xdriver3.shift) v(xdut.xcore.xdriver3.shift_n) v(xdut.xcore.xdriver3.set_n) v(xdut.xcore.xdriver3.reset_n)
save v(xdut.t0) v(xdut.xcore.xdriver4.shift) v(xdut.xcore.xdriver4.shift_n) v(xdut.xcore.xdriver4.set_n) v(xdut.xcore.xdriver4.reset_n)
save v(xdut.t1) v(xdut.xcore.xdriver5.shift) v(xdut.xcore.xdriver5.shift_n) v(xdut.xcore.xdriver5.set_n) v(xdut.xcore.xdriver5.reset_n)
save v(xdut.t2) v(xdut.xcore.xdriver6.shift) v(xdut.xcore.xdriver6.shift_n) v(xdut.xcore.xdriver6.set_n) v(xdut.xcore.xdriver6.reset_n)
save v(xdut.t3) v(xdut.xcore.xdriver7.shift) v(xdut.xcore.xdriver7.shift_n) v(xdut.xcore.xdriver7.set_n) v(xdut.xcore.xdriver7.reset_n)
save v(xdut.t4) v(xdut.xcore.xdriver8.shift) v(xdut.xcore.xdriver8.shift_n) v(xdut.xcore.xdriver8.set_n) v(xdut.xcore.xdriver8.reset_n)
save v(xdut.t5) v(xdut.xcore.xdriver9.shift) v(xdut.xcore.xdriver9.shift_n) v(xdut.xcore.xdriver9.set_n) v(xdut.xcore.xdriver9.reset_n)
save v(xdut.t6) v(xdut.xcore.xdriver10.shift) v(xdut.xcore.xdriver10.shift_n) v(xdut.xcore.xdriver10.set_n) v(xdut.xcore.xdriver10.reset_n)
save v(xdut.t7) v(xdut.xcore.xdriver11.shift) v(xdut.xcore.xdriver11.shift_n) v(xdut.xcore.xdriver11.set_n) v(xdut.xcore.xdriver11.reset_n)
save v(xdut.t8) v(xdut.xcore.xdriver12.shift) v(xdut.xcore.xdriver12.shift_n) v(xdut.xcore.xdriver12.set_n) v(xdut.xcore.xdriver12.reset_n)
save v(xdut.t9) v(xdut.xcore.xdriver13.shift) v(xdut.xcore.xdriver13.shift_n) v(xdut.xcore.xdriver13.set_n) v(xdut.xcore.xdriver13.reset_n)
save v(xdut.t10) v(xdut.xcore.xdriver14.shift) v(xdut.xcore.xdriver14.shift_n) v(xdut.xcore.xdriver14.set_n) v(xdut.xcore.xdriver14.reset_n)
save v(xdut.t11) v(xdut.xcore.xdriver15.shift) v(xdut.xcore.xdriver15.shift_n) v(xdut.xcore.xdriver15.set_n) v(xdut.xcore.xdriver15.reset_n)
save v(xdut.t12) v(xdut.xcore.xdriver16.shift) v(xdut.xcore.xdriver16.shift_n) v(xdut.xcore.xdriver16.set_n) v(xdut.xcore.xdriver16.reset_n)
save v(xdut.t13) v(xdut.xcore.xdriver17.shift) v(xdut.xcore.xdriver17.shift_n) v(xdut.xcore.xdriver17.set_n) v(xdut.xcore.xdriver17.reset_n)
save v(xdut.t14) v(xdut.xcore.xdriver18.shift) v(xdut.xcore.xdriver18.shift_n) v(xdut.xcore.xdriver18.set_n) v(xdut.xcore.xdriver18.reset_n)
run
wrdata hold.dat v(clk) v(vdda_die) v(vddd_die) v(vssa_die) v(vssd_die) v(xdut.xcore.cka_tap0) v(xdut.xcore.cka_tap1) v(xdut.xcore.cka_tap2) v(xdut.xcore.cka_tap3) v(xdut.xcore.cka_tap4) v(xdut.xcore.cka_tap5) v(xdut.xcore.cka_tap6) v(xdut.xcore.cka_tap7) v(xdut.xcore.cka_tap8) v(xdut.xcore.cka_tap9) v(xdut.xcore.cka_tap10) v(xdut.xcore.cka_tap11) v(xdut.xcore.cka_tap12) v(xdut.xcore.cka_tap13) v(xdut.xcore.cka_tap14) v(xdut.xcore.cka_tap15) v(xdut.xcore.cka_tap16) v(xdut.xcore.cka_tap17) v(xdut.xcore.cka_tap18) v(xdut.xcore.ckab_tap0) v(xdut.xcore.ckab_tap1) v(xdut.xcore.ckab_tap2) v(xdut.xcore.ckab_tap3) v(xdut.xcore.ckab_tap4) v(xdut.xcore.ckab_tap5) v(xdut.xcore.ckab_tap6) v(xdut.xcore.ckab_tap7) v(xdut.xcore.ckab_tap8) v(xdut.xcore.ckab_tap9) v(xdut.xcore.ckab_tap10) v(xdut.xcore.ckab_tap11) v(xdut.xcore.ckab_tap12) v(xdut.xcore.ckab_tap13) v(xdut.xcore.ckab_tap14) v(xdut.xcore.ckab_tap15) v(xdut.xcore.ckab_tap16) v(xdut.xcore.ckab_tap17) v(xdut.xcore.ckab_tap18) v(xdut.b0) v(xdut.xcore.xdriver0.shift) v(xdut.xcore.xdriver0.shift_n) v(xdut.xcore.xdriver0.set_n) v(xdut.xcore.xdriver0.reset_n) v(xdut.b1) v(xdut.xcore.xdriver1.shift) v(xdut.xcore.xdriver1.shift_n) v(xdut.xcore.xdriver1.set_n) v(xdut.xcore.xdriver1.reset_n) v(xdut.b2) v(xdut.xcore.xdriver2.shift) v(xdut.xcore.xdriver2.shift_n) v(xdut.xcore.xdriver2.set_n) v(xdut.xcore.xdriver2.reset_n) v(xdut.b3) v(xdut.xcore.xdriver3.shift) v(xdut.xcore.xdriver3.shift_n) v(xdut.xcore.xdriver3.set_n) v(xdut.xcore.xdriver3.reset_n) v(xdut.t0) v(xdut.xcore.xdriver4.shift) v(xdut.xcore.xdriver4.shift_n) v(xdut.xcore.xdriver4.set_n) v(xdut.xcore.xdriver4.reset_n) v(xdut.t1) v(xdut.xcore.xdriver5.shift) v(xdut.xcore.xdriver5.shift_n) v(xdut.xcore.xdriver5.set_n) v(xdut.xcore.xdriver5.reset_n) v(xdut.t2) v(xdut.xcore.xdriver6.shift) v(xdut.xcore.xdriver6.shift_n) v(xdut.xcore.xdriver6.set_n) v(xdut.xcore.xdriver6.reset_n) v(xdut.t3) v(xdut.xcore.xdriver7.shift) v(xdut.xcore.xdriver7.shift_n) v(xdut.xcore.xdriver7.set_n) v(xdut.xcore.xdriver7.reset_n) v(xdut.t4) v(xdut.xcore.xdriver8.shift) v(xdut.xcore.xdriver8.shift_n) v(xdut.xcore.xdriver8.set_n) v(xdut.xcore.xdriver8.reset_n) v(xdut.t5) v(xdut.xcore.xdriver9.shift) v(xdut.xcore.xdriver9.shift_n) v(xdut.xcore.xdriver9.set_n) v(xdut.xcore.xdriver9.reset_n) v(xdut.t6) v(xdut.xcore.xdriver10.shift) v(xdut.xcore.xdriver10.shift_n) v(xdut.xcore.xdriver10.set_n) v(xdut.xcore.xdriver10.reset_n) v(xdut.t7) v(xdut.xcore.xdriver11.shift) v(xdut.xcore.xdriver11.shift_n) v(xdut.xcore.xdriver11.set_n) v(xdut.xcore.xdriver11.reset_n) v(xdut.t8) v(xdut.xcore.xdriver12.shift) v(xdut.xcore.xdriver12.shift_n) v(xdut.xcore.xdriver12.set_n) v(xdut.xcore.xdriver12.reset_n) v(xdut.t9) v(xdut.xcore.xdriver13.shift) v(xdut.xcore.xdriver13.shift_n) v(xdut.xcore.xdriver13.set_n) v(xdut.xcore.xdriver13.reset_n) v(xdut.t10) v(xdut.xcore.xdriver14.shift) v(xdut.xcore.xdriver14.shift_n) v(xdut.xcore.xdriver14.set_n) v(xdut.xcore.xdriver14.reset_n) v(xdut.t11) v(xdut.xcore.xdriver15.shift) v(xdut.xcore.xdriver15.shift_n) v(xdut.xcore.xdriver15.set_n) v(xdut.xcore.xdriver15.reset_n) v(xdut.t12) v(xdut.xcore.xdriver16.shift) v(xdut.xcore.xdriver16.shift_n) v(xdut.xcore.xdriver16.set_n) v(xdut.xcore.xdriver16.reset_n) v(xdut.t13) v(xdut.xcore.xdriver17.shift) v(xdut.xcore.xdriver17.shift_n) v(xdut.xcore.xdriver17.set_n) v(xdut.xcore.xdriver17.reset_n) v(xdut.t14) v(xdut.xcore.xdriver18.shift) v(xdut.xcore.xdriver18.shift_n) v(xdut.xcore.xdriver18.set_n) v(xdut.xcore.xdriver18.reset_n)
.endc
.end
