# Design notes

Each entry is a failure met while designing Kalvi, with its cause and the fix.
Figures come from schematic simulation unless an entry says otherwise.

## Trim slices starved at ss_cold

The first dac_bias put a PMOS series switch between each trim slice and the
master. At ss_cold VBP sits near 1.6 V, so with its body on VDDA the switch
was barely on, dropped about 1.5 V and starved the 0.128 slice. The full scale
came out 6.9% low. The slices are now switched at their cascode gate, through
a transmission gate with a pull-down, so no switch sits in the current path.
The spread of the untrimmed full scale over the three corners fell to 0.09%.

## Input cascode in triode at ff_hot

VNC, the gate of the NMOS slice cascodes, was 1.8 V at ff_hot, which left the
input cascode MC0 with 0.10 V across it against a Vdsat of 0.25 V. Widening
MNC from 1u/3u to 2u/3u brought VNC to 1.43 to 1.47 V over the corners, and
MC0 keeps at least 0.16 V of margin.

## Unit M1 margin and bias-line time constant

With the VBC diode MBC at 2u/2u the unit's M1 kept only 0.14 V above Vdsat.
MBC at 1.5u/2.4u gives 0.37 V at ss_cold. M1 itself started at 24u/2u, which
put 46 to 51 ns on VBP. At 18u/1.5u the time constant is 26 to 31 ns and the
mismatch stays at 0.38% (30 seeds of 8 units, tt).

## Slow latch clock

The first dac_clkbuf (a NAND, a small level shifter and three tapered
inverters) took 0.96 ns from the falling CLK edge to CKAB at tt. A large level
shifter that drives one line inverter for each clock line brought this to
0.36 ns at tt and 0.55 ns at ss_cold. The closing edge stays slow, so the
driver's level shifter uses long, weak PMOS to keep new data off the latch
until it has closed (see "Hold margin of the retiming latches").

## Latch write against its own keepers

Keepers that stayed on while the latch was written slowed every write. They
now sit on their own tail, switched by CKA, so they are off while the latch is
transparent and never fight a write.

## Oversized switch pairs

The switch pair started at 200u, sized to keep S at 1.11 V at ss_cold. Its
gate and n-well (tied to S) put about 0.5 pF on S. A one-unit switch has only
73 uA to restore that node, so an LSB toggle left a tail of several ns, and
the 3.3 V gate edge dragged S below OUT at every switch. The unit cell leaves
0.73 V of margin on M2 at ss_cold with S at 1.1 V, so the switch can run at a
higher VSG. At 60u, S sits at 1.49 V with 1.31 mA (TRIM = 15) into 0.79 V at
ss_cold, and M2 keeps 0.34 V above Vdsat. The driver output stage was scaled
down by the same factor. LSB settling is still the slowest part of the step
response and is watched by the function bench.

## Dummy ring nodes in DC

The dummy ring was first netlisted as dac_unit cells with every port on
VDDA. The node between M1 and M2 of such a cell connects only to off devices,
and the DC sweep went into gmin stepping at most points. Dummies with every
terminal on VDDA are left out of the array netlist, since they carry no
current and the layout check drops shorted dummies as well. The spare unit
keeps VBP and VBC, and its drain sits on VDDA, so it is biased and carries no
current.

## 256-code DC sweep does not converge

The planned inl bench swept the 256 codes through the drivers in one .dc
sweep. Each code change flips a level shifter, a latch and the cross-coupled
output stage, and ngspice fell back to gmin stepping at almost every point
(about 12 s a point at tt, 50 minutes a sample). Sweeping in Gray order, one
driver per point, and ramping the inputs did not help. A transient staircase
with the clock held low converges, but needs 10 ns a code for the LSB tails
and took 10 minutes a sample.

The inl bench now holds every switch on IOUT (code 255) and then every switch
on IOUTB (code 0), and in each state ramps a current into the output node
over 5 us so that IOUT crosses its whole range. It records every switch
pair's drain current against the output voltage, and the post script solves
each of the 256 codes from those curves and the load. This is exact at DC
because the bias lines carry no DC current, so a switch pair's current
depends only on its own state and the output voltage. At tt the solved
levels of codes 1 to 31 agree with the 32-code transient staircase (10 ns a
code, reltol 1e-4) within 0.007 LSB.

A first version took each state from an operating point and swept the
current in a .dc sweep (25 s a sample at nominal). With mismatch the
operating point often failed both gmin and source stepping and took minutes,
so both states now start from zero with uic, with the supplies and IREF
ramped up over 20 ns and 300 ns left for the bias lines to settle. A mismatch
sample takes about 45 s with the machine fully loaded.

## Glitch at the major carry

The glitch bench (127 to 128 and back, tt, schematic) reads 40 pV s, against
the 5 pV s that the plan budgets for the major carry. About 1 ns after the
falling CLK edge the output dips by about 11 LSB and then overshoots by about
5 LSB before it settles within 4 to 6 ns. The falling gate of each pair
drags its common source node down through the gate capacitance before the
rising gate has turned the other switch off, and that charge leaves through
the output. The glitch row gates nothing, and the function bench still reads
under 0.02 LSB 9 ns after each edge, but the gate edges of the driver output
stage are the next thing to balance.

## Whole-converter benches crawl at ss_cold

At ss_cold the step and function benches ran past their time-outs (40 and
90 minutes). A 30 ns cut of the step bench (reset and the first clock edges)
showed why: at ss_cold it took 447 s against 31 s at tt for about the same
number of Newton iterations (2169 against 2344) and time points (629 against
648), and 389 s of it went into matrix factoring, against 5 s at tt. Matrix
reordering rose from 0.4 s to 4.0 s, so Sparse 1.3 had picked a new pivot
order that factors with heavy fill-in. What forced the reorder was not
traced. The same cut at ss and 27 C, and at tt and -20 C, ran at tt's speed.
With the KLU solver (`klu` in the spice options of signoff/kalvi.toml) the
cut took 24 s at ss_cold and 24 s at tt, and its IOUT, compared on a 10 ps
grid, matched the Sparse 1.3 run within 2 nV. The full step bench at ss_cold
then took 227 s of CPU time.

With KLU, two of the twenty ss_cold samples of the inl bench (seeds 9 and
11) stopped 5.7 ns into the supply ramp of their second state with 'timestep
too small' at IREF. Delaying the IREF ramp or raising gmin to 1e-11 did not
help; a 50 ns supply ramp or pivrel=1e-2 let seed 9 through, and so did
Sparse 1.3, which had run all sixty samples in the earlier runs. The inl
deck, which is short, therefore selects Sparse 1.3 with its own
`.option sparse`.

## Power measure came back failed

The power bench computed power_mw from two averaged currents with chained
param measures. ngspice 45 printed 72.02 mW at the end of the run and then,
evaluating the measures a second time, printed 'failed', so signoff read no
value. Each figure is now the plain average of a behavioural source that
multiplies a supply current by its voltage, and the run gives 72.02 mW.

## Cascode gate contacts too small for Metal2

Magic's generator draws the Metal2 pad of a gate contact as wide as the gate
allows. On the 0.5 um cascode that pad is 0.28 um by 0.29 um (0.081 um2),
under the 0.144 um2 Metal2 minimum, and it cannot widen sideways because the
source and drain stripes sit 0.2 um away. The first array had 392 such pads
and 512 spacing faults where the upper ones had been widened. Both pads of every cascode
are now lengthened away from the device, to 0.6 um and 0.85 um.

## Inner device probes after extraction

The inl deck measured the drain margins of unit xu_0_2 through its device
names (@n.xdut.xarray.xu_0_2.xm1). The extracted array is flat and its
devices are renumbered, so those vectors do not exist and each inl run stops
with 'no such vector as m1_margin'. The deck now prints unit_headroom_v, the
voltage across the M1 and M2 stack of segment T0 (VDDA less its switch line
S4), from nets that keep their names after extraction. With the device
probes removed, inl at tt on the extracted array gave 0.0035 LSB INL and
0.0007 LSB DNL.

## Wide-metal spacing between two wide lines

The kit's deck checks the wide-line spacings (M1.e, Mn.e, Mn.f) as a
separation between the metal and its own wide part. Where both facing lines
are wide, each edge lies on the other layer too, and KLayout's separation
check reports nothing, as we saw for two 0.4 um Metal3 lines 0.235 um apart.
layout/check_rules.py adds a space check of the wide part against itself,
which catches that pair.

## VDDA drop across the drawn array

`make gradient` (tools/gradient_bench.py) builds a DC deck of the 255 units
and the spare on the schematic dac_unit, biased by dac_bias at TRIM = 1000b,
with every switch line held at 1.3 V. VDDA reaches each unit through a
resistor mesh taken from the plain settings at the top of
layout/dac_array.tcl (rail, row strap, column strap and feed bar widths and
pitches) and the sheet resistances of the kit's tech LEF (0.103 ohm/sq on
Metal3 and Metal5, 0.021 ohm/sq on TopMetal1). A threshold gradient is added
as a gate offset on every unit: 2 mV across the array at 30 degrees to the
rows, plus 1 mV from the centre to the corners.

The first drawn mesh had 4 um TopMetal1 feed bars with VDDA pins at their
lower ends only. At full scale the top rows sat 5.1 mV low, five times the
1 mV budget, and the row-by-row map lost 0.42 LSB to it. The feed bars are
now 12 um wide with pins at both ends. Results of the run at tt, schematic
units on the drawn mesh:

| Case | Common-centroid map | Row-by-row map |
|---|---|---|
| mesh drop alone, INL | 0.0071 LSB | 0.0350 LSB |
| gradient alone, INL | 0.0056 LSB | 0.0781 LSB |
| both, INL | 0.0072 LSB | 0.0665 LSB |
| worst VDDA drop at a unit | 0.850 mV | 0.850 mV |

Both figures sit inside the budgets of 1 mV and 0.2 LSB. The locked inl row
sees none of this, because the array is extracted with capacitance only.

## Hold margin of the retiming latches

The hold bench (benches/hold.sp) runs the whole converter with every logic
output rising at one CLK edge and falling at the next, and times each latch
from the point where CKA rises through CKAB to the point where the write gate
that turns on for the new data (shift or shift_n) rises through 0.45 V, just
under the threshold of the write NMOS at any corner (0.49 V at ff, 85 C, at
0.1 uA W/L). With the driver's level-shifter pull-ups M5 and M6 at 0.5u/1u
this gave 0.12 ns at the hold corner (ff, -20 C, VDDD 1.32 V, VDDA 2.97 V) and
0.25 ns at ff_hot, against at least 0.3 ns. The earlier block bench's 0.40 ns
is about what the same run gives with the data taken at mid swing of VDDA
(0.41 ns), but the write pair conducts long before that.

The latch clock closes in two steps. CKA rises 0.23 ns after the CLK edge (the
keepers turn on), while CKAB, which gates the write tail, passes mid swing
only at 0.83 ns and 0.45 V at 0.91 ns, because it follows the slow PMOS edge
of the clock level shifter. New data passed 0.45 V at 0.61 ns, so the write
pair and the keepers fought for about 0.3 ns, and one latch's q_n dipped from
2.97 V to 2.74 V before it recovered.

M5 and M6 are now 0.5u/2u. The margin is 0.53 ns at the hold corner and 0.64
ns at ff_hot, and new data passes 0.45 V about 0.12 ns after CKAB has turned
the write tail off. At ss_cold the level-shifter output reaches 97% of VDDA 4
ns after the rising edge, 1 ns before the latch opens, so the data still
settles in time at 100 MS/s. At ss, 85 C and low supplies it reaches 90% only
0.5 ns before the latch opens (doc/crossings.md). With the new pull-ups the
function bench at ss_cold reads 0.0095 LSB and the step bench 4.69 ns, both
schematic runs of signoff sim at ss_cold. A faster closing edge of CKAB in
dac_clkbuf would widen the margin without slowing the data path, and would let
M5 and M6 be shortened again for more setup time at ss, 85 C.

## Trim search read code 0 sixteen times

The trim bench's search held code 255 and then code 0 at each of the
sixteen trim codes, 32 states of 300 ns after a 2 us settling wait, and
took about 195 s of CPU time a run. Each corner runs it five times (its own
condition and the four supply and temperature extremes of fs_trimmed), so
the trim rows cost about 2,900 s in all. Code 0 leaves only leakage on IOUT
(2.4 to 2.6 nV over the sixteen codes), so it is now read once, after the
last trim code. At tt the five runs went from 972 s to 458 s of CPU time
with every figure unchanged to the printed digit (fs_trimmed 0.2607 to
0.3201 %, fs_untrimmed 1.3137 %, steps 1.5998 to 1.6003 %). Setting trtol=70
in this deck, as the whole-converter decks do, stopped the uic transient
near 2.8 us, so it is not used here.

## Step ceiling did not pace the whole-converter benches

The transient decks ran at a 100 ps step ceiling (glitch 50 ps). Raising the
function bench's ceiling to 1 ns took it at tt from 22040 to 18948 time
points and from 1062 s to 941 s of CPU time, and no further, because at
every clock edge the truncation error check, not the ceiling, sets the step.
A 10 ns period took about 270 points, most of them under 20 ps within 1.5 ns
of a CLK edge. The project's reltol of 1e-4, which keeps the kit's MOS
models clear of 'timestep too small', also tightens that check tenfold
against ngspice's defaults. The function, sfdr, power, glitch and reset
decks therefore set trtol=70, which puts the truncation error check back at
the accuracy of the defaults (reltol 1e-3 with trtol 7) while the Newton
iterations keep reltol 1e-4. On a 160 ns cut of the function bench this took
the accepted points from 4090 to 1762 and the Newton iterations from 19730
to 9085. A looser check gains less and costs more accuracy: at trtol=200 the
sfdr bench took 762 s instead of 996 s and read 58.85 dBc instead of 58.90
dBc.

A coarser ceiling alone moved the settling time of the step bench at
ss_cold, from 4.685 ns at 100 ps to 4.655 ns at 200 ps and 4.646 ns at 250
ps. The settling tail (about 0.6 ns time constant) then runs at the ceiling,
and its value at the 1.4 mV band is off by about 0.1 mV. The step deck runs
its flat hold at a 1 ns ceiling instead and sets trtol=1, so that the tail
and the peaks ahead of it are paced by a tighter truncation error check. A
run at trtol=0.1 gives 4.704 ns, 82.36 mV of undershoot and 60.49 mV of
overshoot, so the 100 ps ceiling had read the overshoot 1.9 mV high (62.36
mV).

The figures below come from single `signoff sim` runs on the schematic, with
the decks of the working commit d3f201d before (a commit that is not in
the history; its changes were committed again, with later ones, as 888f11c)
and with the new decks after. Six to
fourteen other simulations shared the eight cores, so the CPU times run
somewhat higher than on an idle machine.

| Bench | Corner | Before | After | CPU s before | CPU s after |
|---|---|---|---|---|---|
| function | tt | 0.00985 LSB | 0.01045 LSB | 1062 | 436 |
| function | ss_cold | 0.01008 LSB | 0.01054 LSB | 1234 | 404 |
| function | ff_hot | 0.01556 LSB | 0.01622 LSB | 1163 | 365 |
| step | ss_cold | 4.685 ns | 4.689 ns | 261 | 128 |
| sfdr | tt | 58.92 dBc | 58.90 dBc | 2433 | 996 |
| power | tt | 72.02 mW | 71.98 mW | 518 | 246 |
| glitch | tt | 40.01 pV s | 40.00 pV s | 355 | 140 |
| reset | tt | 2.93e-6 mV | 2.93e-6 mV | 90 | 62 |

## Reset bench stopped with trtol=70 on the extracted array

With the array extracted (2,699 wiring capacitors on the switch lines and
bias lines), the reset deck at trtol=70 stopped at 72 ns at tt and ff_hot
with 'timestep too small' at IREF, where on the schematic array it had run
at every corner. The reset deck now keeps ngspice's default trtol with its
1 ns ceiling. A `signoff sim signoff/kalvi.toml reset` run on the extracted
array then gives 4.5e-6 mV at tt, 2.0e-6 mV at ss_cold and 1.5e-4 mV at
ff_hot.

## Function error grew with the extracted array

The function bench's worst sampled error rose from 0.010 LSB at tt (0.016 LSB
at ff_hot) on the schematic array to 0.033 LSB at tt (0.044 LSB at ff_hot)
with the array extracted, in the CI run that also had the lengthened
level-shifter pull-ups. The same pull-ups on the schematic array gave
0.0095 LSB at ss_cold, against 0.030 LSB extracted, so the extraction is the
likely cause. It couples the switch lines to one another (16 fF between S0
and S1, for example), and the binary lines, which carry one to eight units,
are the slowest to restore their common-source node after a kick. This was
not isolated further. The figure stays far inside the 0.5 LSB limit, so
nothing was changed.

## The sfdr run set the length of CI

Signoff starts the runs in the order of the locked rows, so the sfdr run
(tt, 1124 s of CPU time on the extracted array at trtol=70) began about
11 minutes into the spec stage and ended it, and the clean-clone `.ci/run`
took 33 minutes on 8 cores. With trtol=200 the same run took 740 s and read
59.00 dBc against 58.84 dBc at trtol=70 (single `signoff sim` runs on the
extracted array; on the schematic the two settings gave 58.85 and 58.90 dBc).
Both differences are inside the 0.2 dB tolerance set for the step-ceiling
change, so the sfdr deck now uses trtol=200. The small configurations also
run beside kalvi's spec stage in `make signoff` instead of ahead of it.

## Noise analysis stopped without an AC value

The first noise bench named VDDA, which had no AC value, as the input source
of `noise v(iout) vdda`. The operating point before it converged by source
stepping, but the noise analysis then stopped with 'too many iterations
without convergence' and wrote no noise plot. With `ac 1` on VDDA the
analysis runs (only the output noise is read). Gmin stepping fails on the
latches in both operating points and only costs time before source stepping,
so the deck asks for a single gmin step: 58 s instead of 109 s of CPU time
at tt, with the same 62.9 uV, in runs of the deck by hand.

## Block power through two levels of subcircuits

ngspice's `.probe p(X)` gives the power of a top-level instance only; for
`p(xt.x2)` ngspice 45 made no vector. The blocks of the converter sit two
levels down (kalvi_dac, then kalvi_core), so tools/power_bench.py opens
those two levels of benches/power.sp into instance lines at the top and
probes each block there. The run gives 72.01 mW in all, against 72.02 mW
from the plain deck (tt, `signoff sim`, extracted array).

## Reset held low from time zero in Icarus

The logic's registers clear on `negedge RST_N`. A testbench that declares
RST_N low from time zero gives no edge, and the power-up case then counted
38 unknown bits (T, B and the model's 19 latches). The flip-flops in silicon
clear on the level, so this is a property of the simulation and not of the
design. The reset test drives RST_N from unknown to low at 1 ns, with CLK
high from the start and no clock edge, and counts no unknown bit.

## Output settling is not first order

The model bench fits the output time constant to the tail of a code 0 to 255
step of the inl netlist, from the last stretch of one sign below 10% of the
step down to one LSB. At tt it reads 0.64 ns, against 0.24 ns for the output
pole in the plan. Before the tail the output falls about 90 mV below zero
2.5 ns after the control edge and overshoots by about 80 mV, as the step
bench shows at ss_cold (81 mV and 61 mV). The model keeps one time constant
and follows the tail, so its 20 MHz spectrum holds the settling of each
update but not that switching transient.

## Thin setup margin of the logic's outputs

The SDC gives the outputs T and B only 0.79 ns after the CLK port, because
the slowest level shifter needs 4.15 ns to bring the write gate to 90% of
VDDA (ss, 85 C, VDDA 2.97 V, VDDD 1.08 V, from a hold bench run at that
crossing) and the latch can open 4.5 ns after the rising edge at 45% duty.
The flow meets this with 78 ps to spare at the slow corner, with the output
registers driving their ports without a buffer. A faster level shifter
edge, or a latch that opens later, would widen it.

## CI past its CPU budget

The clean-clone CI run of f7b9072 spent 8,949 s of CPU time in its benches,
which a 2-core machine 2.3 times slower would need about 175 minutes for.
Four benches took 72% of it: inl (2,095 s), function (1,695 s), trim
(1,358 s) and model (1,264 s). Each inl run started two transients from
zero, and each start paid for the power-up (about 260 time points of the
660 in one transient) and for the 1.3 us settling wait. The model bench
repeated both and then started a third transient for its step. The trim
bench reaches sixteen trim codes in every one of its fifteen runs, and each
flip of a trim level shifter costs the transient about 60 time points.

The inl deck now holds both states in one transient: code 255 and its sweep
first, then the code change with no forced current, then code 0 and its
sweep. The model bench reads its step at that code change, so its session
is the inl deck itself. The deck selects KLU again. The 'timestep too
small' at IREF that two ss_cold samples met with KLU came in the power-up of
the second transient, which was at code 0. With code 0 first in the single
transient, four of the twenty ss_cold samples (6 among them) stopped the
same way 5.8 ns into the power-up, and with code 255 first all 60 samples
run. ss_cold sample 11 gives 0.0820 LSB INL and 0.0521 LSB DNL, as before.
The sweeps run at a 200 ns step ceiling. At tt sample 1, 100 ns gave
0.04453 LSB of INL against 0.04452 LSB at 50 ns and 0.04463 LSB with the old
deck at 20 ns, and at ss_cold sample 11, 200 ns gave 0.08201 LSB against
0.08203 LSB at 100 ns. A tt sample took 821 time points at a 50 ns ceiling
and 706 at 100 ns, against 1,326 before.

The model's time constant now comes from the code 255 to 0 step, which
settles faster than the 0 to 255 step. At tt it reads 0.32 ns, against
0.57 ns from the rising step with the bias settled and 0.64 ns from the
rising step 300 ns after power-up in the old session. The falling step is
closer to the 0.25 ns output pole, and neither is a first-order response.

The unit conductance that the model takes from the all-on sweep is the slope
of the summed switch currents, about 0.13 uA over the sweep, or 7 ppm of full
scale. That is at the level of the solver's tolerances, and it reads 0.76
nA/V with the all-on sweep first at a 50 ns ceiling, 0.87 nA/V at 100 ns and
1.32 nA/V with the sweep second (tt, nominal). The model's INL moves by
about 0.0003 LSB between these.

The trim search steps the codes in Gray order, 15 level-shifter flips
instead of 26, waits 1.3 us for the bias instead of 2 us, and holds each
code at a 50 ns ceiling instead of 10 ns. It reads code 255 alone, because
code 0 leaves a few nV on IOUT (2.5 nV at tt), under 1e-8 of full scale, and
it cancels in every trim step, so the search holds no code change at all.
A looser truncation error check then takes it from 2,084 time points at tt
to 1,531 at trtol=20 and about 1,000 at trtol=70, which with the project's
reltol of 1e-4 is ngspice's default accuracy. With the code change still
in, trtol=70 stopped the tt search at that change with 'timestep too small'
at IREF, and trtol=20 in the held runs stopped the power-up of ss_cold at
-20 C and 3.63 V the same way 5.1 ns into the run. The held runs therefore
keep ngspice's default and still read code 0. The Gray order and the looser
check leave the trim steps within 0.011 points of the old search (1.5914 to
1.6101% at tt against 1.5998 to 1.6003%), because each code now follows a
different one and the 300 ns hold leaves about 3e-5 of the last change.

The function deck runs at trtol=500 instead of 70. Its figure is the
output 9 ns after each edge, where the output has settled and the
truncation error check no longer sets the step. At tt it read 0.0329 LSB at
trtol=70, 0.0303 LSB at 200 and 0.0302 LSB at 500, with 10,674, 6,308 and
4,238 time points (single runs by hand of the tt deck).
At ss_cold and ff_hot the same deck read 0.0230 and 0.0457 LSB, against
0.030 and 0.0438 LSB at trtol=70 in the CI run of f7b9072. With the latch
clock line split into taps (see "Distributed latch clock line and the
operating point"), the ff_hot run at trtol=500 stopped at a CLK edge with
'timestep too small', so the deck holds that trtol only with the one-node
clock line that kalvi_core has now. The sfdr and
power decks also run at trtol=500 now, which read 59.11 dBc (59.00 dBc at
trtol=200) and 72.26 mW (72.02 mW at trtol=70) at tt, single `signoff sim`
runs on the extracted array.

Three more settings stopped with 'timestep too small' at IREF and were
dropped: trtol=20 in the inl deck (ss_cold sample 2, 2.6 ns after the code
change, with and without pivrel=1e-2) and trtol=20 in the reset deck
(ss_cold, 3 ns after RST_N falls). Each time a large current step moves the
bias lines, and the IREF node, the gate of every NMOS mirror in dac_bias,
is where Newton fails. This was not traced further.

## Distributed latch clock line and the operating point

The floor plan (doc/floorplan.md) puts the latch clock lines along the
switch row, fed at slot 9, so we first modelled each of CKA and CKAB in
kalvi_core as a riser of 8.7 ohm and eighteen segments of 1.32 ohm and
1.30 fF, with a tap node for each driver. With that line the operating point
of the hold bench failed at the hold corner: plain Newton, dynamic and true
gmin stepping and source stepping all failed, KLU reported singular matrices
and the node voltages went to NaN, and the transient operating point then
stopped with "timestep too small". The same happened at tt, and with Sparse
1.3, with itl1 up to 2000, itl2 up to 500, gminfactor, gmin, rshunt and
nodesets on the taps and on the drivers' internal nodes.

The cause lies in the drivers' own DC solution rather than in the wire.
A deck of dac_clkbuf alone converges in 17 Newton iterations, but dac_driver
with it takes 108, and nineteen drivers on one clock node take 151. We
suspect the nodes that a driver in reset leaves between two off devices
(gb_pull sits between XM21 and XM22), but that was not proven. The old
netlist reached its operating point only through dynamic gmin stepping
(374 iterations at the hold corner). Splitting the CKAB gates of all
nineteen drivers onto their own nodes with any resistance between them
(10 milliohm failed in the small deck) took the solution past what gmin
stepping recovers. Splitting a single driver, or the CKA taps alone, still
converged. Even one 8.7 ohm riser on each line, together with the other new
wire loads, failed at the hold corner.

The same line with every resistance replaced by a 0 V source reached its
operating point like the one-node line (dynamic gmin stepping, 721
iterations at the hold corner), so the resistance itself, not the number of
nodes, is what breaks it. With rshunt=1e9 the transient operating point got
through, but took 47 s against 8 s. We then shunted each resistance of the
line by an inductor, which shorts it at DC and leaves it alone at the
clock's frequencies. With 1 uH the operating point converged, the hold bench
gave 1.93 ps of skew at the hold corner and the function bench 2.04 ps at
tt, and the latest tap closed 4 ps later than the one-node line (0.5002 ns
against 0.4963 ns). But in the clean-clone CI run of cba70c9 the ff_hot
function run at trtol=500 stopped at the CLK edge at 50 ns with 'timestep
too small', and by hand at trtol=300 it stopped at 620 ns. With 100 nH the
ff_hot run went through, but in the CI run of acfd68b the tt function run
and the power run, both at trtol=500, stopped 0.1 ns after the CLK edge at
50 ns. A tighter truncation check might carry the line (trtol=200 ran
through the first 120 ns at ff_hot, and no full run was made), but the
function, power and sfdr decks at trtol=200 would put the bench CPU time
back over 5,000 s.

kalvi_core therefore holds each clock line as one node with its 26 fF and no
resistance, and the other estimated loads keep their resistance. The
benches print no clock skew, and the SDC keeps latch_close at 0.497 ns from
the one-node line. The skew needs either a driver whose operating point
does not rest on gmin stepping or the drawn switch row's own extraction
with resistance (design review P8). The driver was then redesigned, and the
tapped line is back (see "Latch without a loop while transparent").

## SDC hold figures moved by the wire loads

With the floor plan's wire loads the hold bench read latch_close 0.4963 ns
and shifter_fast 0.8495 ns at the hold corner, so both rows failed against
the SDC's 0.493 and 0.862 ns. The logic outputs now see 4.5 to 11 fF of line
instead of 20 fF, so the level shifters start sooner, and CLK reaches the
clock buffer through 53 ohm, so the latches close later. The SDC now takes
0.497 and 0.849 ns, which lowers the outputs' minimum delay from 0.069 to
0.052 ns, and the flow still meets hold by 0.108 ns (its worst path is
inside the logic). The latch closes 3 ps later still at ff_hot (0.4993 ns),
but there the fastest write gate is 98 ps slower, so the hold corner bounds
the difference that the SDC uses.

## Noise sweep start lost between plots

The second noise sweep of the noise bench started from a vector of the
first sweep's plot, and after the next analysis that vector was out of
scope, so the code 0 sweep stopped with "Frequency of 0 is invalid". The
start frequency is now kept in a control variable.

## Noise sweeps cost more than the analysis

To reach 50 MHz the noise bench first added a linear sweep from the end of
its 20-points-a-decade grid (44.67 MHz) to 50 MHz at each code. Every noise
analysis solves its own operating point, which takes dynamic gmin stepping
here, so the bench went from 43 s to 160 s of CPU time in the clean-clone CI
run of cba70c9. The grid now starts at 997.6 Hz, so that its 95th point is
50 MHz exactly, and one sweep a code covers the band.

## Latch without a loop while transparent

The retiming latch wrote through an NMOS pair on a tail gated by CKAB against
a cross-coupled PMOS pair that was never switched off, so its regenerative
loop stayed active at the operating point, and a resistance between the CKAB
gates of the nineteen latches stopped the converter's operating point. The
latch is now a clocked CMOS stage. Q is pulled up through a head gated by CKA
and a PMOS gated by set_n, and pulled down through an NMOS gated by shift_n
and a tail gated by CKAB (QB likewise from reset_n and shift). A weak
cross-coupled pair on its own head and tail, gated the other way round,
holds the state while the latch is opaque and is off while it is
transparent. With CLK low, or RST_N low, every latch is then a plain gate of
its input and has one DC solution.

With the latch clock lines tapped as the floor plan draws them (an 8.7 ohm
riser to slot 9 and 1.32 ohm and 1.30 fF between neighbouring taps), a deck
of the logic, the clock buffer and nineteen drivers (the first cut of the
new cells) reached its operating
point at tt, ss_cold, ff_hot, ss_hot and the hold corner, and again with
0.2 ohm in series with every supply and ground (dynamic gmin stepping each
time, 176 to 564 iterations). The whole converter with the tapped line
reaches it in every bench of signoff/kalvi.toml. The closing skew over the
nineteen taps is 0.55 to 0.68 ps in the CI run of 714956e and at the
crossings, under the 1.6 ps that the floor plan's Elmore estimate gave with
the old drivers' 10u write tails on every tap.

Plain Newton still does not find the operating point, and we traced why in
small decks. The kit's PSP models are compiled Verilog-A that export no
limiting, so Newton from all-zero node voltages throws every current-fed
diode to kilovolts on its first iteration (IREF to 9,994 V in dac_bias). A
100 uA source into one hv NMOS diode needs gmin stepping at three of five
corners on its own, while the same diode fed from VDDA through 10 kohm
converges in six iterations. Defining the off trim slices' nodes, a start-up
or clamp on IREF and a clamp on VBP all failed to remove it, and so did
nodesets short of the answer itself. The logic alone needs gmin stepping
too (201 iterations at the hold corner). We therefore keep dynamic gmin
stepping, but every whole-converter bench starts with CLK low and RST_N low,
so every latch is transparent and the solution it converges to is unique.
Each deck says so in a comment. The inl and trim decks, which hold no
logic, reach their operating point by plain Newton (see "Power-up of the inl
and trim decks").

## Level shifter fast, hold kept by the latch

The level shifter's cross-coupled pull-ups were 0.5u/2u so that new data
reached the latch late enough for the hold race, and at ss_hot the slowest
write gate took 4.13 ns, which left the logic 0.79 ns and the flow 78 ps of
setup slack. The shifter now has 4u pull-downs and 0.5u/1.2u pull-ups, and
each of its outputs drives two hv inverters in a row (level to set_n to
shift). The first inverter is skewed 2u/0.5u, so it fires late in the
shifter's slow rise and the delay sits in front of sharp edges. The clock
buffer takes CKA and CKAB from the same node of a larger level shifter, CKA
through one inverter and CKAB through two, so the old slow closing edge of
CKAB is gone.

A first cut with one inverter per side and the old clock buffer gave
shifter_slow 1.11 ns at ss_hot but a hold margin of -0.23 ns at the hold
corner, because CKAB passed 0.45 V only 0.84 ns after CLK while the data
came at 0.27 ns. With pull-ups of 0.5u/1u the margin was 0.33 ns at the hold
corner and 0.32 ns at ff_hot, with the data taken at the PMOS write gate
(below). At 0.5u/1.2u it was 0.44 ns at both, and in the CI run of 714956e,
with the clock buffer of "Hold at the level shifters' crossing", it is
0.445 ns at the hold corner and 0.478 ns at ff_hot, shifter_slow is 1.98 ns
at ss_hot, and the flow's setup slack at the slow corner is 2.88 ns.

The latch's inputs now drive PMOS gates as well, and set_n falls about
0.15 ns before shift rises, so the hold bench takes the data's arrival at
the earlier of the NMOS write gate rising through 0.40 V and the PMOS write
gate falling through VDDA - 0.40 V. The level was 0.45 V, but the hv NMOS
passes 0.1 uA W/L at 0.42 V at ff, 85 C with 2.97 V across it.

## Clock skew limit that an end-fed line passed

The latch_skew row was first written with a 3 ps limit, from the floor
plan's Elmore estimate of 1.6 ps for the line fed at slot 9 and 5.9 ps fed
from an end, both with the old drivers' 10u write tails on every tap. The new
latches load each tap less, and the same line with its risers moved to slot 0
read 2.40 ps at tt (hold deck by hand), so a 3 ps row would have passed an
end-fed line. The limit is now 1.5 ps, twice the worst centre-fed figure
then seen (0.74 ps at ff_hot), and the planted fault clock_line_end_fed
fails it with 2.46 ps at the hold corner.

## Hold at the level shifters' crossing

With the fast level shifter, `make crossings` read a hold margin of 0.12 ns
at the shifter crossing (ss, -20 C, VDDA 3.63 V, VDDD 1.08 V), where the old
driver had kept 0.98 ns. The clock buffer's own level shifter closes the
latches when M7, with 1.08 V of gate drive, pulls shift_n down against the
cross-coupled M10, and at 3.63 V the 16u M10 held it off, so the latches
closed 1.25 ns after the CLK edge against 0.36 ns at the hold corner.

We first made M9 and M10 8u. By hand, on the decks of that run, the latches
then closed at 0.86 ns and the margin was 0.50 ns, but the weaker M10 also
slowed the opening edge, and in the clean-clone CI run of 7f15bd3 the
latches' rising outputs led again: the ss_cold step undershot 19.0 mV
(step_edges, at most 14) and VOFF drooped 56.1 mV at ff_hot (voff_droop, at
most 50). M9 and M10 are back at 16u, and M7 is 200u instead of 100u, which
speeds the closing edge alone. By hand on the same decks the margin is then
0.47 ns at the shifter crossing, 0.55 ns at ss_cold, 0.45 ns at the hold
corner and 0.48 ns at ff_hot, and the step undershoot 13.9 mV, too close to
its 14 mV. The feedthrough capacitors of the switch pairs went from 0.94 to
1.1 fF a unit, which took the undershoot to 11.8 mV with the carry glitch at
4.50 pV s at ss_cold, 3.36 at tt and 2.79 at ff_hot.

## Switch pairs sized to weight, and a low gate swing

All nineteen pairs were 60u and every gate swung the full 3.3 V, so at the
major carry the falling gates dragged the small weights' S lines below
ground. Each pair now takes 3.75u for each unit of its weight, and its gates
swing between VSS and VOFF, a rail about 0.25 V above the S node of a
replica switch (spice/dac_voff.spice), instead of VDDA. The gate stage
(spice/dac_gate.spice) moved out of the driver and scales with its pair.

A plain inverter from VOFF (0.5u NMOS, 1.5u PMOS a unit) let the gates cross
at about 0 V and kicked GB to -0.34 V, so S4 to S10 fell to 0.96 V, the
output undershot 48 mV at tt, and the PMOS stages' turn-on charge pulled
VOFF down 256 mV (reduced deck of bias, array, switches and gate stages with
ideal latch outputs). The gate stage is now four hv NMOS a pair: a pull-down
gated by Q (or QB) and a follower from VOFF gated by the other output, so
both gates of a pair move on the same latch edge and their kicks cancel on
VOFF. A 0.3u pull-down a unit crossed the gates at 0.8 V and lifted S by
0.35 V, and 0.5u crosses them near 0.6 V. Even then a single pair undershot
33 to 43 mV, because G falls about 1 V before the switch conducts. A cmim
capacitor of about 0.94 fF a unit from each gate to the other side's drain
returns that charge, and cut the undershoot to 2.5 to 5 mV in that deck.

In the whole converter the gate stages met the real latches, and three more
things showed. The latch's rising output led its falling one by 0.04 ns,
because CKA opens the PMOS head before CKAB opens the NMOS tail, so for a
moment both inputs of a gate stage were high and its follower fought its
pull-down. That drew 6 pC from VOFF on a full-scale edge (a 64 mV droop) and
delayed the rising gate, so the ss_cold step undershot 23 mV. The latch's
PMOS write devices are now half the head's width, and the falling output
leads. With 0.5u followers the rising gate still trailed the falling one by
0.11 ns (19 mV of undershoot at tt), so they are 0.7u a unit. Wider
followers loaded the latch more, and since the latch is the same in every
slot, the small weights' latches switched ahead of the segments: with 1u
followers the carry glitch read 5.7 pV s at tt (3.9 with 0.5u) and 7.9 pV s
at ss_cold. Each gate
stage now pads its latch's outputs with 0.9u of hv NMOS gate for every unit
it lacks, towards the load of a 16-unit stage. The full pad (1.5u) gave
6.2 pV s at ss_cold, 0.9u 4.4 pV s and 0.6u 5.0 pV s (runs of the glitch
deck cut at 132 ns, tt and ss_cold).

## VOFF rail

VOFF comes from one replica unit (copies of the unit's M1 and cascode) into
3.4 kohm of rppd, which sets 0.25 V, and a follower made of sixteen switch
replicas at one unit's density, so VOFF sits one switch VSG above that
offset. Sixteen copies of M1 source the follower's current. The extra
0.05 V over the plan's 0.2 V covers the rise of S when an on switch drains
into 0.88 V and leaves saturation. There is no amplifier and no loop.

A single 40 pF MOS capacitor rolled off near 100 MHz, because the kit's
model gives every instance a fixed gate resistance of about 35 ohm, so the
capacitor is split into many cells. 95 pF held the reduced deck's 4 pC to
45 mV, but the whole converter drew more, and the droop on a full-scale edge
read 68 mV at ff_hot. It is now 140 pF (31,800 um2 of hv gate), which gives
43 mV at ff_hot. The follower recovers with a time constant of about 20 ns,
so under full-scale toggling at 100 MS/s VOFF sits lower by an estimated
0.1 V, and the off switch's margin (VOFF - S, 0.17 V at ff_hot) shrinks.
This was not simulated on its own.

## Glitch against the converter's own delay

The glitch figure integrated |V(IOUT) - final| from the falling CLK edge for
5 ns, so the converter's own delay, about 0.9 ns before the output moves,
counted as about 3 pV s at a 1 LSB carry. The glitch_budget row takes the
impulse against an ideal 1 LSB first-order step with the load's time
constant (37.5 ohm and 5.84 pF), placed at the converter's delay read from
the full-scale edge of the same run. The glitch bench therefore starts with
a full-scale edge each way before four major carries. The old figure stays
beside it for the locked stretch row.

## Whole-converter decks stopped where the level shifters flip

With the new drivers, the function and power decks at trtol=500 stopped
41.3 ns into the run, as the nineteen level shifters flipped for the first
code, with 'timestep too small' at IREF. More Newton iterations (itl4 up to
100), maxord=2, xmu=0.4, gmin=1e-11, rshunt and a tenfold capacitance on
IREF all stopped at the same point, and abstol=1e-10 stopped at 211 ns. With the VOFF block
replaced by an ideal source the stop stayed, and with the bias replaced by
ideal VBP and VBC sources it stayed too, with IOUT named instead, so IREF is
only the node that ngspice names and the cause lies in the drivers' flip,
which we did not trace further. At trtol=400 the function deck ran past
41.3 ns but stopped at 401 ns at tt and 372 ns at ss_cold. At trtol=300 it
ran through at all three corners by hand (346, 358 and 324 s of CPU), but in
the clean-clone CI run of 7f15bd3 the function deck stopped at 341 ns and the
sfdr deck at 391 ns, both at tt. On that function deck, cut at 350 ns,
pivrel=1e-2 stopped at the same point and Sparse 1.3 at 321 ns, while
trtol=200 and 150 ran through (192 and 214 s of CPU against 177 s to the
stop at 300). The function, power and sfdr decks now run at trtol=200, at
which the three function corners, power and sfdr had run through in single
`signoff sim` runs of the same design (err_lsb 0.054, 0.038 and 0.074 LSB,
sfdr 58.98 dBc, 839 s of CPU for sfdr).

## Why one failed time point ends the whole run

The 'timestep too small' stops of the whole-converter decks follow one
pattern. In a function deck at tt with trtol=1000 (a quick case that stops
61.35 ns in, 42 s of CPU), the last accepted time point took every driver's
`shift` node from -0.01 V to 2.3 V in one 180 ps step, the next point failed
Newton, and ngspice then cut the step by eight twelve times down to 1.25e-21
s, failing 101 iterations at each size (1,313 in all), and named IREF. Every
node voltage at the last accepted point lay between -0.5 V and 3.4 V. A
Newton failure at a step of 1e-21 s, where every capacitor pins its node, is
not a property of the circuit. In ngspice's source (src/spicelib/analysis/
dctran.c, src/maths/ni/niiter.c and src/osdi/osdiload.c of the ngspice
repository) a rejected time point does not restore the last accepted
solution: the next attempt starts Newton from the last iterate of the failed
one. The built-in MOS models start a retried point from their own stored
terminal voltages, but the OSDI models, which carry every kit MOS device
here, read the node voltages of that failed iterate, and PSP has no
limiting, so once one Newton solve diverges every smaller step starts from
the same wrong point. IREF is only the first node that fails the check. With
method=trap, trtol=1000 ran through at tt but stopped at ss_cold (500 ns)
and ff_hot (51 ns), and trtol=500 stopped at all three corners (tt at
571 ns). More iterations (itl4=100, which ngspice raises to at
least 100 anyway), gmin=1e-10 with abstol=1e-10, and reltol=1e-3 all still
stopped. We did not change ngspice, which is the tool's own.

What keeps a deck running is therefore a step small enough that the first
Newton solve at a level-shifter flip converges. At trtol=500 the function
deck ran through at tt and ff_hot (4,344 time points at tt against about
6,500 at 200) and stopped at ss_cold at 642 ns, and the sfdr deck stopped at
1,211 ns, so trtol=200 stays.

## Bench CPU time against the 5,500 s budget

The benches of the quiet-switching design sum to 6,280 s in the clean-clone
run of 714956e. Four ways to cut that were run by hand at tt and gave too
little:

| Attempt | Run | Result |
|---|---|---|
| trtol=500 in the function, sfdr and power decks | function at three corners, sfdr at tt | function at tt in 4,344 time points and 23,687 iterations against 6,476 and 29,925 at trtol=200, but ss_cold stopped at 642 ns and sfdr at 1,211 ns |
| reltol=1e-3 with trtol=20, the same truncation check with a looser Newton test | function at three corners, sfdr, power, glitch and reset at tt | the same time points and figures (function 0.0543 LSB at tt, glitch_budget 3.359 pV s) with 4% to 6% fewer iterations, and sfdr took 846 s of CPU against 824 s for the deck as it stands, run at another time |
| 200 ps step ceiling in the hold deck instead of 50 ps | hold corner | the figures of the CI run (hold margin 0.445 ns, skew 0.62 ps) in 114 s, within the 108 to 126 s that the CI run's hold runs took, because the truncation check sets the step at every edge |
| nodesets on IREF, VNC, VBP, VBC and VOFF in the inl deck | tt sample 1 | dynamic gmin stepping still ran (329 iterations against 421) |

A function period at tt takes about 80 accepted time points at trtol=200,
27 of them in the first nanosecond after the rising edge (the logic and the
level shifters) and 31 in the 1.5 ns after the falling edge (the latches,
the switches and the output), and every Newton iteration costs about
13.6 ms for the 2,378 kit devices, of which the logic's standard cells are
958. The budget is not
met with these decks. Cutting it further means fewer runs, fewer codes or
the logic out of the transistor benches, and each of those weakens a check,
so none was done.

## Power-up of the inl and trim decks

The inl and trim decks started from zero with uic and ramped the supplies
and IREF up over 20 ns, because with the old latches their operating point
often failed gmin and source stepping. In the clean-clone CI run of fe4e65d
two ss_cold samples of the inl deck and the trim searches at tt and ss_cold
stopped 4.7 to 5.6 ns into the ramp with 'timestep too small' at IREF. A
50 ns ramp let those through in runs by hand, but in the CI run of df82340
three other ss_cold samples and every trim search stopped 9 to 14 ns in.
On the trim search at tt the stop stayed with pivrel=1e-2, gmin=1e-10,
Sparse 1.3, the VOFF block replaced by a source, the clock line shorted, or
IREF held at zero until the supplies were up, and it went away with the
nineteen drivers replaced by resistors, so the drivers' own power-up at
0.5 to 0.9 V of VDDA is what Newton cannot follow. We did not trace it to a
device.

With the new latches, which are transparent with CLK low and have one
solution, both decks now start from their DC operating point with the
supplies at their levels, and plain Newton reaches it without gmin
stepping. The inl deck at ss_cold then ran all twenty samples (inl
0.0822 LSB at sample 11, as before) and the trim bench all fifteen runs at
the three corners, in `signoff sim` runs of the same netlists. The waits
that the power-up needed are kept, so the timings of the model bench and of
the trim search did not change.

## Wire loads typed by a script

The floor plan's wire loads were 190 hand-typed lines of R and C. They are
now typed out by spice/gen_core.py from the lengths, widths and via counts
of the floor plan, with the tech LEF's sheet resistance and capacitance, and
`make build` compares both netlists with what the script writes. The values
equal the hand-typed ones within rounding (28.58 ohm against 29 for a gate
line).

## The first make on a fresh clone

`make` ran the function bench at tt, which needs the drawn array, but did
not draw it, so on a fresh clone it stopped at once. It now draws the array
first.

## Headroom of the unit at ss, 85 C

With the rsil dummy load (50.4 ohm at ss, 85 C against 37.5 ohm at tt) and
VBC taken from a fixed diode ratio in the bias, the cascode M2 of a unit kept
only 0.042 V above Vdsat on the IOUTB side and 0.097 V on the IOUT side at
ss_hot and TRIM 15, with VBC at 0.437 V (headroom deck with the old cells).
A sweep of VBC for exactly 0.2 V of margin on M1 gave VBC from 0.706 to
1.631 V over the corners, VBC - VBP from -0.67 to -0.84 V, and TRIM 15
against 1000b moved it by 55 to 75 mV, so no fixed ratio from VBP or IREF
holds the margin. The dummy load is now rppd (37.50 ohm at tt, 41.56 at
ss_hot, 33.64 at the hold corner, 18.7 mA), and VBC comes from an open-loop
replica: three copies of M1 as followers from VBP at 12 uA each put a node
one M1 Vdsat below VDDA (within 12 mV at every corner; 4 uA left it 0.10 to
0.15 V high and 20 uA 0.08 V low), 2.43 kohm of rppd takes 0.2 V off it, and
a copy of M2 as a diode sets VBC one M2 VSG lower. The smallest M1 or M2
margin is then 0.171 V (hold corner) to 0.213 V (ss_hot) over both outputs
and both trims, and the full scale at tt and TRIM 1000b moved by +0.011%.
Nodesets on VBP, VNC, VBC and the new reference let plain Newton reach the
bias's operating point at tt but not at every corner, so they were not kept.

The replica that sets VOFF left VOFF only 0.180 V above the S node of an on
switch draining into 0.88 V at ff_hot and TRIM 15, where the switch is in
triode. Its resistor went from 3.4 to 3.66 kohm, which gives 0.203 to
0.292 V over the corners and lifts VOFF by about 20 mV.

## Power probes with the package

With the package in benches/power.sp, the power bench's block probes
(`.probe p(...)` on every block instance) stopped the run: with all of them
the operating point was reached by gmin stepping and the transient's first
time point then failed ('Timestep too small; initial timepoint', node
xarray:power), and with the probes of the drivers and gate stages alone the
operating point itself failed (singular matrix at a probe's branch, then
'Transient op failed'). The same deck without probes ran, and so did the
probes of the array alone, of the load alone, of the switches alone and of
the logic, VOFF, clock buffer and bias together, each with the package in
(30 ns cuts at tt). We did not trace it further. The power bench therefore
keeps ideal supplies, on which its probes run as before. The package's
wires would add about 0.2 mW of loss to the 73 mW.

## Simulation cost of the package

The bond wires ring with the on-chip capacitance they see, and the
truncation error check then holds a short time step through every ring. In
the glitch deck at tt with the first, undamped decoupling (140 pF on VDDA
and about 1.5 pF of thin gate on VDDD), the package took the run from 1,922
to 5,594 time points (305 s of CPU). With the VDDD and VSSD wires replaced
by 1 mohm it took 3,632, with the VDDA and VSSA wires replaced 5,288, and
with the VSSL wire replaced or damped by 10 pF and 10 ohm to VSSA about
4,950, so most of the cost came from the logic supply ringing at about
3 GHz with a Q near 90 and from the dummy load's ground, which sees only its
pad and wires. The pad capacitance to the board ground or to VSSA made no
difference (5,594 and 5,377 points).

With the final decoupling (spice/dac_decap.spice: 396 pF on VDDA, part of it
behind 2.4 ohm, and 60 pF of hv gate on VDDD) the same deck took 4,072 time
points (188 s), and with the VDDD bank split into 15 cells direct and 40
behind about 13 ohm of rppd, plus 10 pF and 10 ohm from VSSL to VSSA, 3,990
(196 s, runs by hand at tt on the same netlists). The split and the snubber
were not kept, since they gained 2%. A whole-converter deck with the package
therefore costs about twice its old time, and the ring that the truncation
check follows is the damped one of the bond wires against the decoupling.

## Supply decoupling

The first decoupling, 140 pF of hv gate on VDDA and 3 pF of thin gate on
VDDD, gave 55, 46 and 64 mV peak to peak of VDDA - VSSA at tt, ss_cold and
ff_hot in the glitch run with the package, and 26 to 41 mV even in periods
with no code change, while VDDD rang by up to 318 mV. The charge is larger
than the plan's 4.5 pC: the latch clock draws about 3.4 pC at each of its
two edges a period, and a full-scale period draws 12.8 pC from VDDA against
6.9 pC in an idle one (tt, from the run's supply current). More capacitance
alone did not help: 200 pF without damping gave 47 mV at tt and 57 mV at
ff_hot, and 300 pF 66 mV at ff_hot, because the package's resonance then
falls near 200 MHz, where the clock's charge arrives every 5 ns. A bank of
100 pF direct and 200 pF behind 2 ohm gave 40.6 mV at tt. We kept 129 pF
direct and 170 pF of hv gate with 97 pF of MIM behind 2.4 ohm of rppd, near
the square root of L/C, which holds the worst period to 33.6, 27.3 and 39.9
mV at tt, ss_cold and ff_hot (glitch runs on a copy of the project, read by
hand over each clock period). The kit's hv MOS model puts about 35 ohm of
gate resistance on every instance, so the direct bank is 98 small cells
(0.36 ohm) and the damping comes from the rppd. VDDD takes 60 pF of hv gate,
which holds it to 33 mV at ff_hot; thin gate would take a third of the area
but leaks about 2 uA at 1.2 V. The decoupling is 81,900 um2 of hv gate with
the MIM drawn over it. The sizing used a replay of the core's supply
currents from the first runs into the package and trial banks, which came
within about 3 mV of the full runs at tt and ff_hot and 5 mV low at
ss_cold; every figure above is from a full run.

With the package the glitch impulse at ss_cold rose from 4.50 to 5.60 pV s
(6.73 with the first decoupling), against 4.88 and 4.38 pV s at tt and
ff_hot. Splitting the VDDD bank into 15 cells direct and 40 behind about
13 ohm, with 10 pF and 10 ohm from VSSL to VSSA, gave 5.49 pV s at ss_cold
(by hand, same netlists), so the decoupling is not what holds the row. The
row glitch_budget stays in signoff/pending with these three attempts. As a
diagnosis, not a design change, the same ss_cold deck with the 0.84 pF of
IOUT pad and protection taken to the board's ground instead of the on-chip
VSSA gave 5.28 pV s, so that coupling carries about 0.3 pV s of the rise and
the rest comes from elsewhere, the gate stages switching against the
bouncing VSSA being the next suspect.

## SDC setup figure moved by the package

The clean-clone CI run of f00f670 failed the row shifter_slow: with the
package in, the slower write gate at ss_hot settled 1.994 ns after its logic
output, over the SDC's 1.98 ns (1.976 ns on ideal supplies). The level
shifters now pull from supplies behind the package; we did not isolate
the cause further. The SDC and the
row now take 2.00 ns, and the flow's setup slack fell from 2.878 to
2.858 ns. The same run also stopped on the row glitch_budget's out_of_reach
key, which takes the paths of files that record the attempts, not the
attempts' text; the records are now in doc/attempts/.
