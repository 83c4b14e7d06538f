Kalvi array: thermometer segment currents at full scale, drawn array alone
* the converter's own bias mirror and switch pairs, as fixtures around the array
.include $ROOT/build/xschem/dac_bias.spice
.include $ROOT/spice/dac_switch.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rirefsource iref 0 100meg

* trim pins at the mid code 1000b
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 vddd trim3 1k

* bias mirror and array
xbias iref trim3 trim2 trim1 trim0 vbp vbc vdda vddd 0 dac_bias
xdut vdda 0 vbp vbc s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 dac_array

* every switch pair steered to IOUT (code 255), each line's current read on its own way
xsw0 s0 0 vdda on0 ioutb dac_switch units=1
xsw1 s1 0 vdda on1 ioutb dac_switch units=2
xsw2 s2 0 vdda on2 ioutb dac_switch units=4
xsw3 s3 0 vdda on3 ioutb dac_switch units=8
xsw4 s4 0 vdda on4 ioutb dac_switch units=16
xsw5 s5 0 vdda on5 ioutb dac_switch units=16
xsw6 s6 0 vdda on6 ioutb dac_switch units=16
xsw7 s7 0 vdda on7 ioutb dac_switch units=16
xsw8 s8 0 vdda on8 ioutb dac_switch units=16
xsw9 s9 0 vdda on9 ioutb dac_switch units=16
xsw10 s10 0 vdda on10 ioutb dac_switch units=16
xsw11 s11 0 vdda on11 ioutb dac_switch units=16
xsw12 s12 0 vdda on12 ioutb dac_switch units=16
xsw13 s13 0 vdda on13 ioutb dac_switch units=16
xsw14 s14 0 vdda on14 ioutb dac_switch units=16
xsw15 s15 0 vdda on15 ioutb dac_switch units=16
xsw16 s16 0 vdda on16 ioutb dac_switch units=16
xsw17 s17 0 vdda on17 ioutb dac_switch units=16
xsw18 s18 0 vdda on18 ioutb dac_switch units=16
vmeas0 on0 iout 0
vmeas1 on1 iout 0
vmeas2 on2 iout 0
vmeas3 on3 iout 0
vmeas4 on4 iout 0
vmeas5 on5 iout 0
vmeas6 on6 iout 0
vmeas7 on7 iout 0
vmeas8 on8 iout 0
vmeas9 on9 iout 0
vmeas10 on10 iout 0
vmeas11 on11 iout 0
vmeas12 on12 iout 0
vmeas13 on13 iout 0
vmeas14 on14 iout 0
vmeas15 on15 iout 0
vmeas16 on16 iout 0
vmeas17 on17 iout 0
vmeas18 on18 iout 0

* doubly terminated video load, so IOUT sits at full scale
rload iout 0 37.5
rloadb ioutb 0 37.5

.control
op
let segment = vector(15)
let segment[0] = i(vmeas4)
let segment[1] = i(vmeas5)
let segment[2] = i(vmeas6)
let segment[3] = i(vmeas7)
let segment[4] = i(vmeas8)
let segment[5] = i(vmeas9)
let segment[6] = i(vmeas10)
let segment[7] = i(vmeas11)
let segment[8] = i(vmeas12)
let segment[9] = i(vmeas13)
let segment[10] = i(vmeas14)
let segment[11] = i(vmeas15)
let segment[12] = i(vmeas16)
let segment[13] = i(vmeas17)
let segment[14] = i(vmeas18)
let segment_mean = mean(segment)
let segment_error_pct = 100 * vecmax(abs(segment - segment_mean)) / segment_mean
let segment_mean_ua = 1e6 * segment_mean
let iout_v = v(iout)
echo "segment_error_pct = $&segment_error_pct"
echo "segment_mean_ua = $&segment_mean_ua"
echo "iout_v = $&iout_v"
.endc
.end
