* dac_switch: current-steering pair sized to its segment weight

.subckt dac_switch S G GB OUT OUTB units=16

* steering pair, n-well on S
* M1: 3.75u a unit at L = 0.45u keeps every pair at one current density, so S sits at the same level in every slot
XM1 OUT G S S sg13_hv_pmos w={3.75u*units} l=0.45u ng={units} m=1
* M2: as M1
XM2 OUTB GB S S sg13_hv_pmos w={3.75u*units} l=0.45u ng={units} m=1

* feedthrough cancellation
* C1: about 1.1 fF a unit, a little over the gate-drain charge of M1, so the rising GB returns to OUT what the falling G takes from it while G leads; 0.94 fF left 13.9 mV of undershoot on the ss, -20 C step and 1.1 fF 11.8 mV. Width clamped at the kit's 1.14u below two units
XC1 GB OUT cap_cmim w={max(1.14u,0.6u*units)} l=1.14u m=1
* C2: as C1
XC2 G OUTB cap_cmim w={max(1.14u,0.6u*units)} l=1.14u m=1

.ends
