# Kalvi

Kalvi is an 8-bit, 100 MS/s current-steering video DAC, delivered as hard IP
for IHP SG13G2. It drives 0.7 V full scale into a doubly terminated 37.5 ohm
load with 5 pF (18.7 mA), from a 3.3 V analog supply and a 1.2 V logic supply,
over -20 to 85 C. The four upper bits select fifteen thermometer segments of
sixteen units each and the four lower bits select binary weights of 8, 4, 2
and 1 unit, so every code is made of the same cascoded sg13_hv_pmos unit
current cell.

```
D[7:0] --> input register --> decoder --> output register ==19==> level shifters --> retiming latches --> switch pairs --+--> IOUT --> 37.5 ohm || 5 pF
CLK -----------+-------------------------------+                   clock buffer (3.3 V) --+               ^              +--> IOUTB (dummy load)
              (kalvi_logic, 1.2 V standard cells)                                                        |
IREF, TRIM[3:0] --> bias mirror --> VBP, VBC --> 16 x 16 unit array ==19==================================+
```

The logic registers D on the rising edge of CLK and registers the decoded
switch controls on the next rising edge. Every control is then level shifted
to 3.3 V and held in its own latch, which is transparent while CLK is low. All
nineteen switch pairs therefore move together on the falling edge of CLK,
timed by one 3.3 V clock line fed from the middle of the switch row, and the
delay from D to IOUT is one and a half clock periods. Each switch pair is
sized to its weight (3.75 um a unit), and its gate stage swings the gates
between VSSA and VOFF, an internal rail about 0.27 V above the switches'
common source, rather than the full 3.3 V. The falling gate of a pair moves
ahead of the rising one, so one switch of each pair is always on.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit
27cd0b4 on 2026-12-25 (8 cores, empty HOME, CI=true, a copy of the shared
folder beside it), which ran `signoff run` on signoff/kalvi.toml and
signoff/dac_array.toml. signoff/kalvi.toml ended `SIGNOFF OPEN`, because the
row glitch_budget misses at ss_cold and stands in signoff/pending, and
signoff/dac_array.toml ended `SIGNOFF PASS`. The array is simulated from its
capacitance-only extraction in every bench that holds it, although signoff's
table calls these figures schematic ones, because the other analog blocks
are schematics with the floor plan's estimated wire loads
(doc/floorplan.md). The logic runs as kit standard-cell transistors, the
whole-converter benches except power run through the package, and the model
rows come from the real-number model. Each figure is the worst over the
corners and samples that its row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, sampled error against the endpoint line at 100 MS/s | at most 0.5 LSB | 0.045 LSB | tt | extracted array |
| function, the same at every corner | at most 0.5 LSB | 0.055 LSB | ff_hot | extracted array |
| inl, mid trim code, 20 mismatch samples a corner | at most 1 LSB | 0.081 LSB | ss_cold sample 8 | extracted array |
| dnl, the same runs | at most 0.5 LSB | 0.070 LSB | ss_cold sample 3 | extracted array |
| fs_trimmed, code chosen at 27 C and nominal supplies | at most 2 % | 0.33 % | ss_cold, -20 C, 2.97 V | extracted array |
| fs_untrimmed, mid trim code (no limit) | | 1.28 to 1.39 % | ss_cold, tt, ff_hot | extracted array |
| settle, code 0 to 255 within 1.4 mV | at most 10 ns | 3.36 ns | ss_cold | extracted array |
| step_edges, undershoot below code 0 or overshoot above the final value (project row) | at most 14 mV | 8.4 mV | ss_cold (overshoot) | extracted array |
| sfdr, 5.47 MHz full-scale sine | at least 50 dBc | 59.0 dBc | tt | extracted array |
| power at 100 MS/s with load and logic, ideal supplies | at most 130 mW | 73.1 mW | tt | extracted array |
| model_inl, model INL against transistor INL of the same seed | at most 0.2 LSB | 0.0011 LSB | tt sample 7 | model and extracted array |
| model_sfdr_20mhz, 20.04 MHz full-scale sine (stretch) | at least 55 dBc | 68.3 dBc | tt | model |
| model_dnl, model DNL without mismatch (project row) | at most 0.5 LSB | 0.00006 LSB | tt | model |
| logic_bench, failures of the self-checking Icarus bench | 0 | 0 | | RTL and model |
| logic_reset, unknown outputs after reset | 0 | 0 | | RTL and model |
| flow_setup / flow_hold, routed logic with 5% derate | at least 0 ns | 2.858 / 0.108 ns | slow / fast | OpenROAD flow |
| setup_slack, the same setup slack (project row) | at least 0.5 ns | 2.858 ns | slow | OpenROAD flow |
| flow_route, routing violations | 0 | 0 | | OpenROAD flow |
| glitch_budget, major carry against an ideal delayed 1 LSB step (project row, unmet, in signoff/pending) | at most 5 pV s | 5.60 pV s | ss_cold (4.88 at tt, 4.38 at ff_hot) | extracted array |
| glitch, major carry from the CLK edge, delay included (stretch) | | 6.67 pV s | tt | extracted array |
| bounce, peak to peak of the on-chip VDDA - VSSA at the full-scale edges and major carries (project row) | at most 50 mV | 39.9 mV | ff_hot | extracted array |
| s_line_min, lowest switch common-source line against VSSA in the glitch and step runs (project rows) | at least 0 V | 1.26 V | ff_hot | extracted array |
| junction_bias, largest drain-to-well forward bias of a switch, same runs (project rows) | at most 0.3 V | -0.58 V | ff_hot | extracted array |
| voff_droop, move of VOFF against VSSA on a full-scale edge (project row) | at most 50 mV | 43.3 mV | ff_hot | extracted array |
| headroom, smallest Vds - Vdsat of a unit's M1 and M2 at full scale into each load (project row) | at least 0.15 V | 0.185 V | ff_hot | schematic units |
| voff_above_s, VOFF above the S node of an on switch (project row, printed) | | 0.210 V | ff_hot | schematic units |
| output_noise, 1 kHz to 50 MHz at code 255, estimate from .noise (no limit) | | 61.5 uV | tt | extracted array |
| reset, output with CLK stopped high on 255 | at most 1.4 mV | 0.0030 mV | ff_hot | extracted array |
| trim_step_min / trim_step_max | 1.2 to 2.0 % | 1.573 / 1.628 % | ss_cold | extracted array |
| hold_margin, latch closing to new data (project row) | at least 0.3 ns | 0.448 ns | hold (0.477 ns at ff_hot) | extracted array |
| latch_skew / latch_skew_tt, closing skew over the 19 clock taps (project rows) | at most 1.5 ps | 0.65 / 0.58 ps | hold / tt | extracted array, floor plan's clock line |
| latch_open / shifter_slow, the SDC's setup delays (project rows) | at least 1.13 / at most 2.00 ns | 1.207 / 1.994 ns | ss_hot | extracted array |
| latch_close / shifter_fast, the SDC's hold delays (project rows) | at most 0.445 / at least 0.663 ns | 0.429 / 0.684 ns | ff_hot / hold | extracted array |
| segment_match in signoff/dac_array.toml (project row) | at most 0.9 % | 0.25 % | ss_cold sample 11 | extracted array |
| array_area (no limit) | | 101,381 um2 | | drawn layout |

The glitch_budget figure takes the impulse of each major carry against an
ideal 1 LSB first-order step with the load's time constant, placed at the
converter's own delay as read from the full-scale edge of the same run, so
the 0.8 to 1.3 ns that the converter takes to move its output no longer
counts as glitch. The locked stretch row glitch keeps the old figure, from
the CLK edge, beside it.

signoff/dac_array.toml also holds zero DRC errors and an LVS match. Five
planted faults, each a patch in tests/faults/ that signoff applies to a copy,
were all caught in the same run.

| Fault | Slip | Caught by | Figure |
|---|---|---|---|
| trim_slices_swapped | TRIM2 and TRIM3 slices crossed in dac_bias | trim_step_min | -11.2 % |
| b0_b1_lines_crossed | B0 and B1 switch pairs on each other's array lines, in spice/gen_core.py and kalvi_core | model_dnl | 2.00 LSB (0.00006 LSB without the slip) |
| thermometer_off_by_one | thermometer compare off by one in rtl/kalvi_logic.sv | logic_bench | 1483 failures |
| clock_line_end_fed | the latch clock risers landing on slot 0 instead of slot 9 | latch_skew | 2.58 ps (0.65 ps without the slip) |
| bus_via_last_column | a bus via left out of the array layout | LVS of dac_array | 286 nets against 279 |

The [datasheet](doc/datasheet.md) gives the figures as minimum, typical and
maximum over the corners, the power split, the areas, the trim procedure and
the model's use, with its plots, from the same run.

![INL and DNL of the 60 mismatch samples](doc/plots/inl.png)

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Every
item that is not met or not built stands in [signoff/pending](signoff/pending)
with its reason. It holds one row now, glitch_budget at ss_cold, which the
package lifted over its limit (doc/design_notes.md, "Supply decoupling").

## Building and testing

The project needs these tools on the machine: `signoff` (the project's
sign-off command, which comes with the machine and is not packaged), ngspice,
xschem, Yosys with read_slang, Icarus Verilog 13, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3
with numpy and pytest, a Python with the klayout module (`$PYTHON_EXE`, by
default /opt/eda/bin/python), and the ihp-sg13g2 kit under `$PDK_ROOT`.
`tools/install_deps.sh` installs whatever of these a package registry can
provide and stops on any that is missing. The Makefile takes PDK_ROOT and
FLOW_HOME from the environment, with /opt/pdk and /opt/orfs/flow where they
are unset.

Two commands matter:

```
make        # installs what is missing, builds, draws the array, and runs the function bench at tt
make test   # what .ci/run calls: builds, draws, checks the rules, runs the tests and signoff on each configuration, prints signoff/pending
```

Others are for work on one part:

```
make layout     # draws the array into build/layout/dac_array.gds
make rules      # checks LU.b and the wide-metal spacings on it (layout/check_rules.py)
make plots      # the datasheet plots from build/signoff/kalvi/spec
make gradient   # VDDA drop and threshold gradient on the drawn mesh (outside CI)
make crossings  # the shortest benches at the crossings of process, supply and temperature (outside CI)
signoff sim signoff/kalvi.toml BENCH --corner tt   # one bench at one corner
```

| Folder | Contents |
|---|---|
| xschem/ | leaf cells drawn as schematics (dac_unit, dac_driver, dac_clkbuf, dac_bias, dac_load) |
| spice/ | the hand-written cells that take their weight as a parameter (dac_switch, dac_gate) and the VOFF rail (dac_voff), the array (typed out by gen_dac_array.py), and kalvi_core and the top level kalvi_dac with the floor plan's wire loads (typed out by gen_core.py) |
| layout/ | the array's Magic script, its placement (typed out by gen_dac_array.py) and the rule script |
| rtl/, synth/ | the logic and its synthesis to a SPICE netlist of kit cells |
| model/ | the real-number model of the converter |
| flow/ | the OpenROAD flow of the logic, its constraints and timing script |
| benches/ | ngspice testbenches, the model's Icarus bench, their shared sources and the generated code sources |
| tools/ | post scripts and command benches (trim, power, model, logic) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossings configuration, run by make and not by CI |
| tests/ | measurement and rule-script tests and their cases, the logic's Icarus benches (tests/logic/) and the planted faults |
| doc/ | datasheet, design notes, crossings and the design review table |

## Array layout

layout/dac_array.tcl draws the 16 x 16 units and their dummy ring in Magic,
with both transistors of every unit from the kit's device generator, and
places them by layout/dac_array_placement.txt, which spice/gen_dac_array.py
writes from the same map as the netlist. Each unit is 11.8 um by 19.6 um.
VBP and VBC run along the unit rows on Metal3 and are fed from Metal4 spines
on both sides. Each switch line has a Metal4 track in every column that
holds one of its units, and the tracks drop onto nineteen Metal3 buses below
the array. VDDA comes down from a Metal5 and TopMetal1 mesh, fed by two
12 um TopMetal1 bars with pins at both ends, and a ptap ring on VSS surrounds
the n-well. The drawn array measures 256.4 um by 395.4 um (101,381 um2), of
which the units take 212.4 um by 352.8 um.

signoff/dac_array.toml checks DRC and LVS on the array and holds one row on
the array alone: the worst thermometer segment against the mean of the
fifteen, at full scale through the converter's own bias mirror and switch
pairs, at most 0.9%. In signoff/kalvi.toml the array is a listed cell with a
capacitance-only extraction, so every bench that holds it (inl, trim, step
and the whole-converter benches) simulates the extracted array. The other
blocks are still schematics.

`make gradient` (tools/gradient_bench.py) puts the mesh's own strap
resistances, from the widths and pitches in layout/dac_array.tcl and the
kit's sheet resistances, and a threshold gradient under the array in a DC
run. At full scale the worst unit sits 0.85 mV below VDDA, and the drop with
a 2 mV linear and 1 mV quadratic threshold gradient adds 0.007 LSB of INL in
the common-centroid map against 0.067 LSB in a row-by-row map (schematic
units, tt; doc/design_notes.md). The locked inl row sees no supply drop,
because the extraction holds capacitance only.

![The drawn array](doc/plots/dac_array_layout.png)

## Benches

Most benches are plain ngspice decks in benches/, and the trim bench and the
five described at the end of this section are commands. Signoff runs each at
the corners that its rows name in the locked limits (the run table below lists
them), with the KLU solver. The whole-converter benches (function, step, sfdr,
power, glitch, reset, hold) simulate the logic as kit standard-cell
transistors and feed CLK and D through 100 ohm with 100 ps edges. Every bench
of signoff/kalvi.toml sources IREF through its own 100 Mohm and 2 pF, loads
IOUT with 37.5 ohm and 5 pF, and feeds CLK through 100 ohm, held low where a
bench needs the latches transparent. Each deck sets its own step ceiling and
truncation error tolerance (trtol), as the design notes explain, and the step
bench also prints how far the output falls below code 0 and rises above its
final value.

The whole-converter benches except power reach their supplies and grounds
through benches/include/package.inc: a bond wire of 1 nH and 0.2 ohm and a
0.5 pF pad on each of VDDA, VDDD, VSSA, VSSD and VSSL, with the board's
supplies and its ground as ideal sources. The converter has three grounds,
joined only on the board: VSSA for the analog blocks and the substrate, VSSD
for the logic, and VSSL for the dummy load alone. The power bench keeps ideal
supplies, because its block probes stopped the run with the package in
(doc/design_notes.md, "Power probes with the package"). IOUT and the logic
inputs reach the die without a package model.

Every bench starts from its DC operating point, with CLK low and, in the
whole-converter benches, RST_N low, so every latch is transparent and the
converter has one solution. The inl, trim and model decks, which hold no
logic, reach it by plain Newton. With the logic, ngspice needs dynamic gmin
stepping, because the kit's PSP models give Newton no limiting and a
current-fed diode started from zero volts is thrown far off
(doc/design_notes.md, "Latch without a loop while transparent").

The inl bench holds all nineteen switch pairs on IOUT and then on IOUTB in one
transient, and in each state ramps a current into the output over 5 us so
that IOUT covers its range. The code change between the two states comes with
no forced current, so the model bench reads the converter's own code 255 to 0
step there. The post script solves the 256 codes from the recorded switch
currents and the load. This is exact at DC, because the bias lines carry no
DC current, and at tt it agrees with a 32-code transient staircase within
0.007 LSB (doc/design_notes.md explains why the 256-code sweep is not used).
The trim bench searches all sixteen trim codes at 27 C and nominal supplies
in Gray order, checks the trim law (every step 1.6% within 0.4 points, ends
at -12% and +12% within one point) and only then prints the trimmed error,
held at the row's supply and temperature. The search reads code 255 alone,
because code 0 leaves a few nV on IOUT, and the held run reads both.

The hold bench runs the whole converter at the project's own hold corner (ff,
-20 C, VDDA 2.97 V, VDDD 1.32 V), at ff_hot and at ss_hot (ss, 85 C, VDDA
2.97 V, VDDD 1.08 V), and prints the worst time over the nineteen drivers, in
both directions, from the latch closing at the driver's own clock tap to new
data reaching its write stage (the NMOS write gate through 0.40 V or the PMOS
one through VDDA - 0.40 V, whichever comes first). Its row hold_margin asks
for at least 0.3 ns. It also prints the four delays that
flow/kalvi_logic.sdc rests on (latch_open, shifter_slow, latch_close and
shifter_fast), and rows of the project's own hold each to the SDC's number,
the setup pair at ss_hot and the hold pair at the hold corner and ff_hot.
The hold and function benches print the latch clock skew, the largest
difference in closing time over the nineteen taps of the clock line, which
the rows latch_skew (hold corner) and latch_skew_tt hold to 1.5 ps.

The glitch bench starts with a full-scale edge each way and then holds a
major carry each way (127 to 128 and back). It prints the converter's delay,
read from the rising full-scale edge, and the impulse of each carry against
an ideal 1 LSB first-order step (37.5 ohm with 5.84 pF) placed at that delay,
which the row glitch_budget holds. The old figure, which counted the delay as
glitch, stays beside it for the locked stretch row. The glitch and step
benches also print the lowest of the nineteen switch common-source lines, the
largest forward bias of any switch's drain-to-well junction, the largest
move of VOFF on a full-scale edge and the peak to peak of the on-chip VDDA -
VSSA in the clock period of each full-scale edge and carry (bounce). The S
lines and VOFF are read against the on-chip VSSA, which is the substrate.

The headroom bench (benches/headroom.sp) holds the bias, schematic units and
their switch pairs at full scale into each load, IOUT at code 255 and IOUTB
at code 0, at TRIM 1111b and 1000b, from one operating point with two copies
of the bias. It prints the smallest Vds - Vdsat of a unit's M1 and M2, which
the row headroom holds to 0.15 V at ss_cold, ss_hot and ff_hot, and how far
VOFF sits above the S node of an on switch. The on switch's own Vds - Vdsat
goes to the run's log only, since above about 0.75 V of output the switch is
in triode by design.

Five more benches are commands. The power bench (tools/power_bench.py) runs
benches/power.sp with the converter opened down to its blocks and prints each
block's power beside the total. The model bench (tools/model_bench.py inl)
runs benches/inl.sp in one ngspice session for each of the 20 tt samples and
the nominal run, writes the model's parameters from it (the time constant from
the deck's code 255 to 0 step), and runs the model in Icarus over the 256
codes. It prints the largest difference between the model's INL curve and the
transistors' curve of the same session, and the model's own INL and DNL.
`tools/model_bench.py sfdr` plays a 4096-sample record of 821 cycles (20.04
MHz) through the model with the nominal parameters. The logic bench
(tools/logic_bench.py) runs the self-checking Icarus bench in tests/logic/
(every code, full-scale and one-LSB steps, the major carries, a seeded random
run and reset mid-run, 1586 checks) and the reset test. The flow bench
(flow/run_flow.py) runs the kit's stock OpenROAD flow on the logic and times
the routed block at the slow and fast corners. The noise deck
(benches/noise.sp) gives the output noise from a .noise analysis at codes 255
and 0.

## Crossings

Each block's shortest bench (inl, reset, hold, headroom and trim) was run
once, outside CI, at the crossings that the specification's ranges allow:
slow and cold, fast and hot at low supplies, the level shifters' worst case
(ss, -20 C, VDDD 1.08 V with VDDA 3.63 V), the latch hold race, slow devices
at 85 C with low supplies, and fast and slow passives against slow and fast
devices. `make crossings` runs them from crossings/kalvi_crossings.toml,
which sits outside signoff/ so that CI does not. On the netlists of commit
f00f670 every row is met at every crossing (schematic blocks with the
extracted array, reset and hold through the package, doc/crossings.md). The
smallest hold margin is 0.448 ns and the smallest M1 or M2 margin 0.171 V,
both at the hold crossing. At ss_hot_low the slower write gate settled
1.994 ns after its logic output, over the SDC's 1.98 ns, which is now
2.00 ns.

## Run times

The clean-clone `.ci/run` of 27cd0b4 on 2026-12-25 took 26 minutes 13 s of
wall time (1,573 s) on 8 cores (AMD EPYC, under KVM), with nothing else
running. The shell's `time` gave 8,813 s of user and 70 s of system CPU
time for `.ci/run` and all of its children, which includes the build, the
layout, the rule script, the 519 pytest tests, DRC, LVS and the
extractions. The table gives the CPU seconds of each bench, summed over its
processes from /proc every second, so each process is low by up to a second
and one that lives less than a second can be missed. Every ngspice run is
one thread.

| Bench | Runs | CPU a run | CPU sum |
|---|---|---|---|
| function | tt, ss_cold, ff_hot | 573 to 584 s | 1,737 s |
| sfdr | tt | 1,171 s | 1,171 s |
| reset | tt, ss_cold, ff_hot | 324 to 336 s | 992 s |
| inl | 20 samples at each of 3 corners | 12 to 18 s | 948 s |
| trim | 15 (3 corners, each at its own condition and the 4 temperature and supply extremes), each a search and a held run | 43 to 51 s | 721 s |
| hold | hold, ff_hot, ss_hot | 188 to 253 s | 667 s |
| glitch | tt, ss_cold, ff_hot | 205 to 215 s | 626 s |
| step | ss_cold | 479 s | 479 s |
| model | 20 samples and the nominal run at tt | 13 to 16 s | 291 s |
| power | tt, ideal supplies | 208 s | 208 s |
| flow | once | 56 s | 56 s |
| noise | tt | 19 s | 19 s |
| model_sfdr | tt | 14 s | 14 s |
| headroom | ss_cold, ss_hot, ff_hot | under 1 s | 1 s |
| logic | once | under 1 s | 0 s |
| fault clock_line_end_fed (latch_skew) | its build, then the hold corner | | 235 s |
| fault trim_slices_swapped (trim_step_min) | its build, then tt, ss_cold, ff_hot | | 136 s |
| fault b0_b1_lines_crossed (model_dnl) | its build, then tt | | 25 s |
| fault thermometer_off_by_one (logic_bench) | once | | 1 s |
| dac_array: segments | 20 samples at each of 3 corners | 2 to 4 s | 179 s |
| dac_array: LVS fault bus_via_last_column | once | | 12 s |

The benches sum to 8,516 s, against the plan's 6,000 s for a machine of this
kind, and the wall time of 26 min 13 s is over the 20 minutes that the plan
allows, so neither budget is met. The package costs the most. Against the
run of 714956e (6,280 s) the reset runs cost 2.7 times as much, the step run
2.4 times, the hold runs 1.9 times, the glitch runs 1.6 times and the
function and sfdr runs 1.2 to 1.3 times, because the truncation error check
follows the bond wires' ring against the decoupling after every edge
(doc/design_notes.md, "Simulation cost of the package"). The spec stage took
1,268 s of wall time, set by the sfdr run, which starts first and ends last.
A 2-core machine of this speed would need at least 75 minutes (half the CPU
time), and one 2.3 times slower about 170 minutes, past the 120 minutes
after which CI stops. Neither was run. Four attempts to cut the bench CPU
time without weakening a check, made before the package went in (a looser
truncation check, a looser Newton test, a coarser hold ceiling and
nodesets for the inl deck), are recorded in doc/design_notes.md ("Bench CPU
time against the 5,500 s budget"), and none was kept. The cause of the
'timestep too small' stops that hold the whole-converter decks at trtol=200
is in the note before it.

An earlier clean-clone run of f00f670, which differs from 27cd0b4 in the
SDC's shifter_slow (1.98 ns, which the row then failed at 1.994 ns) and in
the glitch_budget records, took 29 min 37 s while other runs shared the
machine, and wrote the same values.csv but for flow_setup and setup_slack
(2.878 ns against 2.858 ns).

## Design documents

- [doc/design_review.rst](doc/design_review.rst): the failing cases found in
  reviews of the plan, their fixes and the runs that cover them.
- [doc/design_notes.md](doc/design_notes.md): design failures met on the way,
  with cause and fix.
- [doc/floorplan.md](doc/floorplan.md): the floor plan of the converter and
  the wire loads estimated from it.
