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
driver's level shifter uses long, weak PMOS (L = 1u) to hold at least 0.40 ns
of hold margin at the crossing of ff, VDDD = 1.32 V and VDDA = 2.97 V, -20 C.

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
