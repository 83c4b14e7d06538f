Kalvi headroom: saturation margins of a unit's M1 and M2 at full scale into each load, TRIM 1111b and 1000b

* Two copies of the bias hold the two trim codes, so one operating point gives
* every figure. Each output carries 255 units: one probed dac_unit on a one-unit
* pair, and 254 more as kit devices with m=254 on a 254-unit pair. Both pairs
* run at one current density, so the probed unit's S line sits where the
* array's does. The off side of each pair drains into a load of its own that
* carries nothing, as the idle output does.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias at TRIM 1111b
iref15 0 iref15 100u
rirefsource15 iref15 0 100meg
rtrim15_0 vddd trim15_0 1k
rtrim15_1 vddd trim15_1 1k
rtrim15_2 vddd trim15_2 1k
rtrim15_3 vddd trim15_3 1k
xbias15 iref15 trim15_3 trim15_2 trim15_1 trim15_0 vbp15 vbc15 vdda vddd 0 dac_bias
xvoff15 vbp15 vbc15 voff15 vdda 0 dac_voff

* bias at TRIM 1000b
iref8 0 iref8 100u
rirefsource8 iref8 0 100meg
rtrim8_0 trim8_0 0 1k
rtrim8_1 trim8_1 0 1k
rtrim8_2 trim8_2 0 1k
rtrim8_3 vddd trim8_3 1k
xbias8 iref8 trim8_3 trim8_2 trim8_1 trim8_0 vbp8 vbc8 vdda vddd 0 dac_bias
xvoff8 vbp8 vbc8 voff8 vdda 0 dac_voff

* IOUT at code 255, TRIM 1111b
xunit15_out vdda vbp15 vbc15 s15_out dac_unit
xswitch15_out s15_out 0 voff15 iout15 spare15_outb dac_switch units=1
xm1_15_out x15_out_bulk vbp15 vdda vdda sg13_hv_pmos w=18u l=1.5u ng=1 m=254
xm2_15_out s15_out_bulk vbc15 x15_out_bulk vdda sg13_hv_pmos w=8u l=0.5u ng=1 m=254
xswitch15_out_bulk s15_out_bulk 0 voff15 iout15 spare15_outb dac_switch units=254
rload15 iout15 0 37.5
xspare15_outb spare15_outb 0 dac_load

* IOUTB at code 0, TRIM 1111b
xunit15_outb vdda vbp15 vbc15 s15_outb dac_unit
xswitch15_outb s15_outb voff15 0 spare15_out ioutb15 dac_switch units=1
xm1_15_outb x15_outb_bulk vbp15 vdda vdda sg13_hv_pmos w=18u l=1.5u ng=1 m=254
xm2_15_outb s15_outb_bulk vbc15 x15_outb_bulk vdda sg13_hv_pmos w=8u l=0.5u ng=1 m=254
xswitch15_outb_bulk s15_outb_bulk voff15 0 spare15_out ioutb15 dac_switch units=254
rspare15_out spare15_out 0 37.5
xload15 ioutb15 0 dac_load

* IOUT at code 255, TRIM 1000b
xunit8_out vdda vbp8 vbc8 s8_out dac_unit
xswitch8_out s8_out 0 voff8 iout8 spare8_outb dac_switch units=1
xm1_8_out x8_out_bulk vbp8 vdda vdda sg13_hv_pmos w=18u l=1.5u ng=1 m=254
xm2_8_out s8_out_bulk vbc8 x8_out_bulk vdda sg13_hv_pmos w=8u l=0.5u ng=1 m=254
xswitch8_out_bulk s8_out_bulk 0 voff8 iout8 spare8_outb dac_switch units=254
rload8 iout8 0 37.5
xspare8_outb spare8_outb 0 dac_load

* IOUTB at code 0, TRIM 1000b
xunit8_outb vdda vbp8 vbc8 s8_outb dac_unit
xswitch8_outb s8_outb voff8 0 spare8_out ioutb8 dac_switch units=1
xm1_8_outb x8_outb_bulk vbp8 vdda vdda sg13_hv_pmos w=18u l=1.5u ng=1 m=254
xm2_8_outb s8_outb_bulk vbc8 x8_outb_bulk vdda sg13_hv_pmos w=8u l=0.5u ng=1 m=254
xswitch8_outb_bulk s8_outb_bulk voff8 0 spare8_out ioutb8 dac_switch units=254
rspare8_out spare8_out 0 37.5
xload8 ioutb8 0 dac_load

.control
op

* one row a trim code, TRIM 1111b first
let trim = vector(2)
let trim[0] = 15
let trim[1] = 8
let supply = vector(2)
let supply[0] = v(vdda)
let supply[1] = v(vdda)
let voff = vector(2)
let voff[0] = v(voff15)
let voff[1] = v(voff8)

* The PSP model gives vds and vdss of a PMOS as source less drain, so a
* saturated device has vds above vdss. The post script checks vds against
* the node voltages.
let iout_m1_vds = vector(2)
let iout_m1_vds[0] = @n.xunit15_out.xm1.nsg13_hv_pmos[vds]
let iout_m1_vds[1] = @n.xunit8_out.xm1.nsg13_hv_pmos[vds]
let iout_m1_vdss = vector(2)
let iout_m1_vdss[0] = @n.xunit15_out.xm1.nsg13_hv_pmos[vdss]
let iout_m1_vdss[1] = @n.xunit8_out.xm1.nsg13_hv_pmos[vdss]
let iout_m2_vds = vector(2)
let iout_m2_vds[0] = @n.xunit15_out.xm2.nsg13_hv_pmos[vds]
let iout_m2_vds[1] = @n.xunit8_out.xm2.nsg13_hv_pmos[vds]
let iout_m2_vdss = vector(2)
let iout_m2_vdss[0] = @n.xunit15_out.xm2.nsg13_hv_pmos[vdss]
let iout_m2_vdss[1] = @n.xunit8_out.xm2.nsg13_hv_pmos[vdss]
let iout_x = vector(2)
let iout_x[0] = v(xunit15_out.x)
let iout_x[1] = v(xunit8_out.x)
let iout_s = vector(2)
let iout_s[0] = v(s15_out)
let iout_s[1] = v(s8_out)
let iout_v = vector(2)
let iout_v[0] = v(iout15)
let iout_v[1] = v(iout8)

let ioutb_m1_vds = vector(2)
let ioutb_m1_vds[0] = @n.xunit15_outb.xm1.nsg13_hv_pmos[vds]
let ioutb_m1_vds[1] = @n.xunit8_outb.xm1.nsg13_hv_pmos[vds]
let ioutb_m1_vdss = vector(2)
let ioutb_m1_vdss[0] = @n.xunit15_outb.xm1.nsg13_hv_pmos[vdss]
let ioutb_m1_vdss[1] = @n.xunit8_outb.xm1.nsg13_hv_pmos[vdss]
let ioutb_m2_vds = vector(2)
let ioutb_m2_vds[0] = @n.xunit15_outb.xm2.nsg13_hv_pmos[vds]
let ioutb_m2_vds[1] = @n.xunit8_outb.xm2.nsg13_hv_pmos[vds]
let ioutb_m2_vdss = vector(2)
let ioutb_m2_vdss[0] = @n.xunit15_outb.xm2.nsg13_hv_pmos[vdss]
let ioutb_m2_vdss[1] = @n.xunit8_outb.xm2.nsg13_hv_pmos[vdss]
let ioutb_x = vector(2)
let ioutb_x[0] = v(xunit15_outb.x)
let ioutb_x[1] = v(xunit8_outb.x)
let ioutb_s = vector(2)
let ioutb_s[0] = v(s15_outb)
let ioutb_s[1] = v(s8_outb)
let ioutb_v = vector(2)
let ioutb_v[0] = v(ioutb15)
let ioutb_v[1] = v(ioutb8)

* The on switch's own saturation margin goes to the log only. Above about
* 0.75 V of output the switch is in triode by design.
let iout_on_sat = vector(2)
let iout_on_sat[0] = @n.xswitch15_out.xm1.nsg13_hv_pmos[vds] - @n.xswitch15_out.xm1.nsg13_hv_pmos[vdss]
let iout_on_sat[1] = @n.xswitch8_out.xm1.nsg13_hv_pmos[vds] - @n.xswitch8_out.xm1.nsg13_hv_pmos[vdss]
let ioutb_on_sat = vector(2)
let ioutb_on_sat[0] = @n.xswitch15_outb.xm2.nsg13_hv_pmos[vds] - @n.xswitch15_outb.xm2.nsg13_hv_pmos[vdss]
let ioutb_on_sat[1] = @n.xswitch8_outb.xm2.nsg13_hv_pmos[vds] - @n.xswitch8_outb.xm2.nsg13_hv_pmos[vdss]

* margins for the log
let iout_m1 = iout_m1_vds - iout_m1_vdss
let iout_m2 = iout_m2_vds - iout_m2_vdss
let iout_switch = voff - iout_s
let ioutb_m1 = ioutb_m1_vds - ioutb_m1_vdss
let ioutb_m2 = ioutb_m2_vds - ioutb_m2_vdss
let ioutb_switch = voff - ioutb_s
setscale trim
set width=120
print trim iout_v iout_m1 iout_m2 iout_switch iout_on_sat
print trim ioutb_v ioutb_m1 ioutb_m2 ioutb_switch ioutb_on_sat

set wr_singlescale
set wr_vecnames
wrdata headroom.dat supply voff iout_m1_vds iout_m1_vdss iout_m2_vds iout_m2_vdss iout_x iout_s iout_v ioutb_m1_vds ioutb_m1_vdss ioutb_m2_vds ioutb_m2_vdss ioutb_x ioutb_s ioutb_v
.endc
.end
