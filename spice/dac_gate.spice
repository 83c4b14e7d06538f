* dac_gate: low-swing output stage for one switch pair, scaled with its weight

.subckt dac_gate Q QB G GB VOFF VSS units=16

* G side, low while Q is high
* M1: 0.5u a unit pulls G down ahead of the follower on GB, so the gates cross near 0.6 V; a 0.3u pull-down crossed at 0.8 V and lifted S by 0.35 V. Scales down to 0.5u at one unit, above the kit's 0.3u
XM1 G Q VSS VSS sg13_hv_nmos w={0.5u*units} l=0.45u ng={max(1,units/8)} m=1
* M2: 0.7u a unit, a follower from VOFF that starts with M3 on the same QB edge, so G rises while GB falls and their kicks cancel on VOFF and at the outputs; at 0.5u the rising gate trailed the falling one by 0.11 ns and the 0 to 255 step undershot 19 mV, at 1u the larger latch load slowed the segments against the binary weights and the carry glitch grew
XM2 VOFF QB G VSS sg13_hv_nmos w={0.7u*units} l=0.45u ng={max(1,units/8)} m=1

* GB side, low while QB is high
* M3: as M1
XM3 GB QB VSS VSS sg13_hv_nmos w={0.5u*units} l=0.45u ng={max(1,units/8)} m=1
* M4: as M2
XM4 VOFF Q GB VSS sg13_hv_nmos w={0.7u*units} l=0.45u ng={max(1,units/8)} m=1

* latch load
* M5: pads Q towards the load of a 16-unit stage, so the latches of the small weights do not switch ahead of the segments; 0.9u for each missing unit gave the smallest carry glitch at ss, -20 C (1.5u over-padded), and 0.3u, the kit's minimum, stands in at 16 units
XM5 VSS Q VSS VSS sg13_hv_nmos w={max(0.3u,0.9u*(16-units))} l=0.45u ng=1 m=1
* M6: as M5, on QB
XM6 VSS QB VSS VSS sg13_hv_nmos w={max(0.3u,0.9u*(16-units))} l=0.45u ng=1 m=1

.ends
