* dac_voff: off level of the switch gates, 0.27 V above the S node of a saturated switch replica

.subckt dac_voff VBP VBC VOFF VDDA VSS

* offset
* M1: copy of the unit's M1, so the offset tracks the unit current and the trim
XM1 offset_unit VBP VDDA VDDA sg13_hv_pmos w=18u l=1.5u ng=1 m=1
* M2: copy of the unit's cascode, it has over 2 V of headroom here
XM2 offset VBC offset_unit VDDA sg13_hv_pmos w=8u l=0.5u ng=1 m=1
* R1: 3.66k carries one unit, 0.27 V at the mid trim. The 0.07 V over the 0.2 V target covers the rise of S when an on switch drains into 0.88 V in triode, 0.07 V at ff, 85 C and TRIM 15, where 3.4k left VOFF only 0.18 V above S
XR1 offset VSS VSS rppd w=1u l=13.9u m=1 b=0

* follower
* M3: sixteen copies of the unit's M1 without the cascode, because with VBC at 0.69 V (ss, 85 C) a cascode would sit at the edge of saturation with its drain at VOFF, 1.80 V
XM3 VOFF VBP VDDA VDDA sg13_hv_pmos w=288u l=1.5u ng=16 m=1
* M4: sixteen switch replicas at one unit each, so VOFF sits exactly one switch VSG above the offset; drain at VSS keeps it a low-impedance sink for the gates' kicks. Sixteen units give a recovery time constant of about 20 ns after a full-scale edge
XM4 VSS offset VOFF VOFF sg13_hv_pmos w=60u l=0.45u ng=16 m=1

* decoupling
* M5: 140 pF of hv gate (31,800 um2, about 4.4 fF/um2 against 1.5 for cmim) holds a full-scale edge of the whole converter, about 6 pC with the latches' edges, to 43 mV at ff, 85 C; 95 pF gave 68 mV there. Split in 53 cells because the kit's model puts its fixed gate resistance on every instance
XM5 VSS VOFF VSS VSS sg13_hv_nmos w=200u l=3u ng=20 m=53

.ends
