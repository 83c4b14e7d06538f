Kalvi noise: output noise at full scale and at code 0, an estimate from .noise
.include $ROOT/spice/kalvi_core.spice

* KLU breaks .noise, so this deck selects Sparse 1.3. Gmin stepping fails
* on the latches here and only costs time before source stepping, so a
* single gmin step is asked for (same result, half the run time).
.option sparse gminsteps=1

* the noise analysis needs an AC value on its input source, though only output noise is read
vdda vdda 0 {vdd} ac 1
vddd vddd 0 {vddd}
iref 0 iref 100u
rirefsource iref 0 100meg
cirefsource iref 0 2p

* trim pins at the mid code 1000b
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 vddd trim3 1k

* doubly terminated video load
rload iout 0 37.5
cload iout 0 5p

* CLK held low through its source resistance, so every latch passes its input
vclk clksource 0 0
rclk clksource clk 100
rrst vddd rst_n 100

* every switch control from one source, full scale first
vbits bits 0 {vddd}
rtherm0 bits t0 100
rtherm1 bits t1 100
rtherm2 bits t2 100
rtherm3 bits t3 100
rtherm4 bits t4 100
rtherm5 bits t5 100
rtherm6 bits t6 100
rtherm7 bits t7 100
rtherm8 bits t8 100
rtherm9 bits t9 100
rtherm10 bits t10 100
rtherm11 bits t11 100
rtherm12 bits t12 100
rtherm13 bits t13 100
rtherm14 bits t14 100
rbinary0 bits b0 100
rbinary1 bits b1 100
rbinary2 bits b2 100
rbinary3 bits b3 100

xdut vdda vddd 0 0 clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ trim0 trim1 trim2 trim3 iref iout kalvi_core

* The noise is integrated over the first Nyquist band at 100 MS/s. The load
* alone gives sqrt(4kTR) = 0.79 nV/rtHz, 5.6 uV rms over that band. The grid
* of 20 points a decade starts at 997.6 Hz so that its 95th point falls on
* 50 MHz exactly, and its 61st on 997.6 kHz.
* Each noise analysis solves its own operating point, so the deck runs no
* separate one, which here costs about 25 s.
.control
noise v(iout) vdda dec 20 997.6312 50.001meg
let density_nv = 1e9 * noise1.onoise_spectrum[60]
echo density_1mhz_nv = $&density_nv
let noise_uv = 1e6 * noise2.onoise_total
echo noise_uv = $&noise_uv
let band_top_hz = noise1.frequency[length(noise1.frequency) - 1]
echo band_top_hz = $&band_top_hz

* code 0, every switch pair on IOUTB, leaves the load's own noise
alter vbits dc=0
noise v(iout) vdda dec 20 997.6312 50.001meg
let noise_code0_uv = 1e6 * noise4.onoise_total
echo noise_code0_uv = $&noise_code0_uv
.endc
.end
