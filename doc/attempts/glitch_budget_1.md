# glitch_budget, attempt 1: first decoupling with the package

Tried: the converter on the package (benches/include/package.inc) with split
grounds and a first decoupling of 140 pF of hv gate (53 cells of 200 um by
3 um) between VDDA and VSSA and about 3 pF of thin gate between VDDD and
VSSD, with no damping.

Run: `signoff sim signoff/kalvi.toml glitch` at tt, ss_cold and ff_hot in a
copy of the project with the circuits of commit f00f670 and that decoupling.

Showed: glitch_budget 6.09 pV s at tt, 6.73 at ss_cold and 6.14 at ff_hot,
against 3.36, 4.50 and 2.79 pV s without the package (clean-clone CI run of
714956e). VDDA - VSSA moved by 55, 46 and 64 mV peak to peak, and VDDD rang
by up to 318 mV.

Kept: nothing; the decoupling was resized (attempt 2).
