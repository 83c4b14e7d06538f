# glitch_budget, attempt 2: damped supply decoupling

Tried: spice/dac_decap.spice as committed in f00f670: 129 pF of hv gate
direct on VDDA, 170 pF of hv gate and 97 pF of MIM behind 2.4 ohm of rppd,
and 60 pF of hv gate on VDDD. Sized from full glitch runs so that VDDA -
VSSA stays within 50 mV peak to peak (doc/design_notes.md, "Supply
decoupling").

Run: the clean-clone `.ci/run` of f00f670 on 2026-12-25.

Showed: glitch_budget 4.88 pV s at tt, 5.60 at ss_cold and 4.38 at ff_hot;
bounce 33.6, 27.3 and 39.9 mV.

Kept: the decoupling, which meets the bounce row. The row still misses at
ss_cold.
