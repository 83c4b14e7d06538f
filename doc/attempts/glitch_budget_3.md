# glitch_budget, attempt 3: damped logic decoupling and a VSSL snubber

Tried: the decoupling of attempt 2 with the VDDD bank split into 15 cells
direct and 40 cells behind about 13 ohm of rppd, and 10 pF in series with
10 ohm from VSSL to VSSA, so that the logic supply and the dummy load's
ground ring less.

Run: the glitch deck of f00f670 at ss_cold, run by hand with ngspice in a
scratch folder, read by `python3 tools/kalvi_measure.py glitch`.

Showed: glitch_budget 5.49 pV s at ss_cold, against 5.60 pV s without the
change, and bounce 26.7 mV against 27.3 mV.

Kept: nothing, since the gain is 2%. The decoupling does not hold the row.
A later diagnosis (doc/design_notes.md, "Supply decoupling") put about
0.3 pV s on the 0.84 pF of IOUT pad and protection on the bouncing VSSA.
