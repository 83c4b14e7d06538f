* dac_decap: supply decoupling of the converter

.subckt dac_decap VDDA VSSA VDDD VSSD

* analog supply, direct bank
* M1: 129 pF of hv gate takes the first 0.5 ns of an edge, before the damped bank can answer. The kit's model puts 35 ohm of gate resistance on every cell, so 98 cells keep the bank at 0.36 ohm
XM1 VSSA VDDA VSSA VSSA sg13_hv_nmos w=100u l=3u ng=10 m=98

* analog supply, damped bank
* R1: 2.4 ohm, about sqrt(L/C) of the two bond wires against all 396 pF, cuts the peak supply impedance from 10 to 4 ohm. The latch clock draws charge at both of its edges, every 5 ns, and undamped banks ring up on it: 300 pF (ring at 200 MHz) gave 66 mV at ff, 85 C, more than 200 pF did
XR1 VDDA damp VSSA rppd w=20u l=1u m=7 b=0
* M2: 170 pF of hv gate, 396 pF in all with M1 and C1, holds VDDA - VSSA to 40 mV peak to peak at ff, 85 C. 200 pF without damping gave 57 mV there, and 140 pF gave 64 mV
XM2 VSSA damp VSSA VSSA sg13_hv_nmos w=100u l=3u ng=10 m=129
* C1: 97 pF of cmim drawn over M1 and M2, so it adds no area
XC1 damp VSSA cap_cmim w=60u l=60u m=18

* logic supply
* M3: 60 pF of hv gate holds VDDD - VSSD to 33 mV peak to peak at ff, 85 C, where 3 pF of thin gate let it ring by 320 mV. Thin gate would take a third of the area but leaks about 2 uA at 1.2 V and 27 C. Body on VSSA, which holds the substrate taps
XM3 VSSD VDDD VSSD VSSA sg13_hv_nmos w=100u l=3u ng=10 m=46

.ends
