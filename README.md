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
timed by one 3.3 V clock line, and the delay from D to IOUT is one and a half
clock periods. The latch output stage lets the falling gate of a pair move
before the rising one, so one switch of each pair is always on.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit
888f11c on 2026-12-24 (8 cores, empty HOME), which ran `signoff run` on
signoff/dac_array.toml and signoff/kalvi.toml. The array is simulated from
its capacitance-only extraction in every bench that holds it (read from the
run folders' netlists, which hold "dac_array, extracted by Magic" and no
schematic copy). The other analog blocks are schematics, and the logic runs
as kit standard-cell transistors. Each figure is the worst over the corners
and samples that its row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, sampled error against the endpoint line at 100 MS/s | at most 0.5 LSB | 0.033 LSB | tt | extracted array |
| function, the same at every corner | at most 0.5 LSB | 0.044 LSB | ff_hot | extracted array |
| inl, mid trim code, 20 mismatch samples a corner | at most 1 LSB | 0.082 LSB | ss_cold sample 11 | extracted array |
| dnl, the same runs | at most 0.5 LSB | 0.052 LSB | ss_cold sample 11 | extracted array |
| fs_trimmed, code chosen at 27 C and nominal supplies | at most 2 % | 0.33 % | ss_cold, -20 C, 2.97 V | extracted array |
| fs_untrimmed, mid trim code (no limit) | | 1.27 to 1.37 % | ss_cold, tt, ff_hot | extracted array |
| settle, code 0 to 255 within 1.4 mV | at most 10 ns | 4.70 ns | ss_cold | extracted array |
| step undershoot below code 0 / overshoot above the final value (no limit) | | 81.3 / 60.5 mV | ss_cold | extracted array |
| sfdr, 5.47 MHz full-scale sine | at least 50 dBc | 59.0 dBc | tt | extracted array |
| power at 100 MS/s with load and logic | at most 130 mW | 72.0 mW | tt | extracted array |
| glitch at the major carry (no limit) | | 37.8 pV s | tt | extracted array |
| reset, output with CLK stopped high on 255 | at most 1.4 mV | 0.00015 mV | ff_hot | extracted array |
| trim_step_min / trim_step_max | 1.2 to 2.0 % | 1.5997 / 1.6003 % | ff_hot / tt | extracted array |
| hold_margin, latch closing to new data (project row) | at least 0.3 ns | 0.533 ns | hold (0.642 ns at ff_hot) | extracted array |
| segment_match in signoff/dac_array.toml (project row) | at most 0.9 % | 0.28 % | ss_cold sample 10 | extracted array |
| array_area (no limit) | | 101,381 um2 | | drawn layout |

signoff/dac_array.toml ends `SIGNOFF PASS`: zero DRC errors, an LVS match and
its row met, and its planted layout fault (a bus via left out) is caught by
LVS. signoff/kalvi.toml ends `SIGNOFF OPEN`: every row built is met, and its
planted bias fault (the TRIM2 and TRIM3 slices crossed) is caught by
trim_step_min. The model rows (model_inl, model_sfdr_20mhz), the logic
benches and the flow rows are not built yet and stand in signoff/pending.

![INL of the 60 mismatch samples](doc/plots/inl.png)
![Settling of the code 0 to 255 step at ss_cold](doc/plots/step.png)
![Output spectrum of the sfdr record at tt](doc/plots/sfdr.png)

The plots are drawn by `make plots` (tools/plot_results.py) from the records
of the same run.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The run
ends `SIGNOFF OPEN` for now, and every item that is not met or not built yet
stands in [signoff/pending](signoff/pending) with its reason.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.3 V +-10% | array, switches, drivers, clock buffer, bias |
| VDDD | supply | 1.2 V +-10% | logic and level shifter inputs |
| VSS | ground | 0 V | common ground and substrate |
| CLK | input | 1.2 V | sample clock, up to 100 MHz |
| RST_N | input | 1.2 V | asynchronous reset, active low, forces code 0 even with CLK stopped high |
| D[7:0] | input | 1.2 V | straight binary code, registered on the rising edge of CLK |
| TRIM[3:0] | input | 1.2 V, static | full scale = (0.88 + 0.016 TRIM) x 0.7 V at 100 uA into IREF |
| IREF | input | about 1 V | 100 uA reference current, sourced into the pin |
| IOUT | output | 0 to 0.85 V | current output into the external load |

## Building and testing

The project needs these tools on the machine: `signoff` (the project's
sign-off command, which comes with the machine and is not packaged), ngspice,
xschem, Yosys, Magic, Netgen, KLayout, Python 3 with numpy and pytest, a Python
with the klayout module (`$PYTHON_EXE`, by default /opt/eda/bin/python), and the
ihp-sg13g2 kit under `$PDK_ROOT`. `tools/install_deps.sh` installs whatever of these a package
registry can provide.

```
make        # installs what is missing, builds, and runs the function bench at tt
make layout # draws the array into build/layout/dac_array.gds
make rules  # checks LU.b and the wide-metal spacings on it (layout/check_rules.py)
make gradient   # VDDA drop and threshold gradient on the drawn mesh (outside CI)
make crossings  # the shortest benches at the crossings of process, supply and temperature (outside CI)
make test   # builds, draws, checks the rules, runs the tests and signoff on each configuration, prints signoff/pending
```

`.ci/run` calls `make test`.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (dac_unit, dac_switch, dac_driver, dac_clkbuf, dac_bias, dac_load) |
| spice/ | the array (typed out by gen_dac_array.py), kalvi_core and the top level kalvi_dac |
| layout/ | the array's Magic script, its placement (typed out by gen_dac_array.py) and the rule script |
| rtl/, synth/ | the logic and its synthesis to a SPICE netlist of kit cells |
| benches/ | ngspice testbenches, their shared sources and the generated code sources |
| tools/ | post scripts of the benches and the trim search |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossings configuration, run by make and not by CI |
| tests/ | measurement and rule-script tests, their cases, and the planted faults |
| doc/ | design notes and the design review table |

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

Every bench but trim, which is a command (tools/trim_bench.py), is a plain
ngspice deck in benches/. Signoff runs each at the corners that its rows name
in the locked limits (the run table below lists them), with the KLU solver;
the inl deck selects Sparse 1.3 (doc/design_notes.md). The whole-converter
benches (function, step, sfdr, power, glitch, reset) simulate the logic as
kit standard-cell transistors, feed CLK and D through 100 ohm with 100 ps
edges, source IREF through its own 100 Mohm and load IOUT with 37.5 ohm and
5 pF. Each sets its own step ceiling and truncation error tolerance (trtol),
as the design notes explain, and the step bench also prints how far
the output falls below code 0 and rises above its final value.

The inl bench holds all nineteen switch pairs on IOUT and then on IOUTB, and
in each state ramps a current into the output over 5 us, after 1.3 us of
settling, so that IOUT covers its range. The post script solves the 256 codes from the recorded switch
currents and the load. This is exact at DC, because the bias lines carry no
DC current, and at tt it agrees with a 32-code transient staircase within
0.007 LSB (doc/design_notes.md explains why the 256-code sweep is not used).
The trim bench searches all sixteen trim codes at 27 C and nominal supplies,
checks the trim law (every step 1.6% within 0.4 points, ends at -12% and +12%
within one point) and only then prints the trimmed error, held at the row's
supply and temperature.

The hold bench runs the whole converter at the project's own hold corner (ff,
-20 C, VDDA 2.97 V, VDDD 1.32 V) and at ff_hot, and prints the worst time
over the nineteen drivers, in both directions, from the latch closing to new
data reaching its write pair. Its row hold_margin asks for at least 0.3 ns.

## Crossings

Each block's shortest bench (inl, reset, hold and trim) was run once, outside
CI, at the crossings that the specification's ranges allow: slow and cold,
fast and hot at low supplies, the level shifters' worst case (ss, -20 C, VDDD
1.08 V with VDDA 3.63 V), the latch hold race, slow devices at 85 C with low
supplies, and fast and slow passives against slow and fast devices.
`make crossings` runs them from crossings/kalvi_crossings.toml, which sits
outside signoff/ so that CI does not. Every row is met at every crossing
(schematic runs, doc/crossings.md). Two benches needed mending on the way:
the hold margin first read 0.12 ns at the hold crossing, so the driver's
level-shifter pull-ups were lengthened and the hold corner became a row of
the project's own, and the inl bench's settling wait was too short at ss,
85 C with low supplies.

## Run times

CPU seconds of each ngspice run in the same CI run, read from `ps` every
3 s (so each figure is low by up to 3 s), one thread a run, 8 cores. The
whole `.ci/run` took 24 minutes 40 s of wall time. The sum of the bench runs
below, planted faults included, is 6,814 s, against a budget of 2.5 hours
(9,000 s), so a 2-core machine needs about 60 minutes. The CPU time of the
whole run (signoff itself, Yosys, xschem, Netgen and the tests besides the
benches) was not measured in this run.

| Bench | Runs | CPU time a run | Sum |
|---|---|---|---|
| function | tt, ss_cold, ff_hot | 534 to 539 s | 1609 s |
| inl | 20 samples at each of 3 corners | 24 to 41 s | 2004 s |
| trim | at each of 3 corners, its own condition and the 4 temperature and supply extremes | search 51 to 61 s, held 16 to 22 s | 1127 s |
| sfdr | tt | 718 s | 718 s |
| step | ss_cold | 161 s | 161 s |
| power | tt | 241 s | 241 s |
| glitch | tt | 145 s | 145 s |
| reset | tt, ss_cold, ff_hot | 91 to 97 s | 281 s |
| hold | hold, ff_hot | 91 to 98 s | 189 s |
| planted fault trim_slices_swapped (trim_step_min) | tt, ss_cold, ff_hot | search 51 to 54 s, held 15 to 16 s | 206 s |
| dac_array: segments | 20 samples at each of 3 corners | up to 2 s | 61 s |
| dac_array: DRC, extraction and LVS, and its planted fault | | stage wall times | 72 s |

Signoff starts the runs in the order of the locked rows, so sfdr, the
longest single run, starts about 11 minutes into the kalvi spec stage and
ends it. Its deck's truncation error setting is chosen for that reason
(doc/design_notes.md).

## Design documents

- [doc/design_review.rst](doc/design_review.rst): the failing cases found in
  reviews of the plan, their fixes and the runs that cover them.
- [doc/design_notes.md](doc/design_notes.md): design failures met on the way,
  with cause and fix.
