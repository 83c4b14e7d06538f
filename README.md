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

Every figure below comes from one run, `signoff run signoff/kalvi.toml`
inside `.ci/run` on a clean clone of commit 442e401 on 2026-12-24, on the
schematic netlists (no layout is drawn yet) with the logic as kit
standard-cell transistors. Each figure is the worst over the corners and
samples that its row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_tt, sampled error against the endpoint line at 100 MS/s | at most 0.5 LSB | 0.0099 LSB | tt | schematic |
| function, the same at every corner | at most 0.5 LSB | 0.0156 LSB | ff_hot | schematic |
| inl, mid trim code, 20 mismatch samples a corner | at most 1 LSB | 0.075 LSB | ss_cold sample 14 | schematic |
| dnl, the same runs | at most 0.5 LSB | 0.065 LSB | ss_cold sample 5 | schematic |
| fs_trimmed, code chosen at 27 C and nominal supplies | at most 2 % | 0.33 % | ss_cold, -20 C, 2.97 V | schematic |
| fs_untrimmed, mid trim code (no limit) | | 1.27 to 1.37 % | tt, ss_cold, ff_hot | schematic |
| settle, code 0 to 255 within 1.4 mV | at most 10 ns | 4.69 ns | ss_cold | schematic |
| sfdr, 5.47 MHz full-scale sine | at least 50 dBc | 58.9 dBc | tt | schematic |
| power at 100 MS/s with load and logic | at most 130 mW | 72.0 mW | tt | schematic |
| glitch at the major carry (no limit) | | 40.0 pV s | tt | schematic |
| reset, output with CLK stopped high on 255 | at most 1.4 mV | 0.00015 mV | ff_hot | schematic |
| trim_step_min / trim_step_max | 1.2 to 2.0 % | 1.5997 / 1.6006 % | ff_hot | schematic |

The specification holds inl, dnl and settle on the extracted array; they are
met here on the schematic only and stay on the pending list until the array
is drawn. The model rows (model_inl, model_sfdr_20mhz), the logic benches,
the flow rows and array_area are not built yet and are not measured.

![INL of the 60 mismatch samples](doc/plots/inl.png)
![Settling of the code 0 to 255 step at ss_cold](doc/plots/step.png)
![Output spectrum of the sfdr record at tt](doc/plots/sfdr.png)

The plots are drawn by `make plots` (tools/plot_results.py) from the same
run's records.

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
xschem, Yosys, Python 3 with numpy and pytest, and the ihp-sg13g2 kit under
`$PDK_ROOT`. `tools/install_deps.sh` installs whatever of these a package
registry can provide.

```
make        # installs what is missing, builds, and runs the function bench at tt
make test   # builds, runs the measurement tests and signoff on each configuration, prints signoff/pending
```

`.ci/run` calls `make test`.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (dac_unit, dac_switch, dac_driver, dac_clkbuf, dac_bias, dac_load) |
| spice/ | the array (typed out by gen_dac_array.py), kalvi_core and the top level kalvi_dac |
| rtl/, synth/ | the logic and its synthesis to a SPICE netlist of kit cells |
| benches/ | ngspice testbenches, their shared sources and the generated code sources |
| tools/ | post scripts of the benches and the trim search |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |

## Benches

Every bench but trim, which is a command (tools/trim_bench.py), is a plain
ngspice deck in benches/. Signoff runs each at the corners that its rows name
in the locked limits (the run table below lists them), with the KLU solver;
the inl deck selects Sparse 1.3 (doc/design_notes.md). The whole-converter
benches (function, step, sfdr, power, glitch, reset) simulate the logic as
kit standard-cell transistors, feed CLK and D through 100 ohm with 100 ps
edges, source IREF through its own 100 Mohm and load IOUT with 37.5 ohm and
5 pF.

The inl bench holds all nineteen switch pairs on IOUT and then on IOUTB, and
in each state ramps a current into the output over 5 us so that IOUT covers
its range. The post script solves the 256 codes from the recorded switch
currents and the load. This is exact at DC, because the bias lines carry no
DC current, and at tt it agrees with a 32-code transient staircase within
0.007 LSB (doc/design_notes.md explains why the 256-code sweep is not used).
The trim bench searches all sixteen trim codes at 27 C and nominal supplies,
checks the trim law (every step 1.6% within 0.4 points, ends at -12% and +12%
within one point) and only then prints the trimmed error, held at the row's
supply and temperature.

## Run times

CPU seconds of each ngspice run in the same CI run, read from `ps` every
15 s (so each figure is low by up to 15 s), one thread a run, 8 cores. The
whole `.ci/run` took 71 minutes of wall time, of which signoff's spec stage
took 58 (3465 s).

| Bench | Runs | CPU time a run | Allowance |
|---|---|---|---|
| function | tt, ss_cold, ff_hot | 1104 to 1134 s | 90 min |
| inl | 20 samples at each of 3 corners | 21 to 34 s | 30 min (signoff default) |
| trim | at each of 3 corners, its own condition and the 4 temperature and supply extremes | search 142 to 154 s, held 13 to 20 s | 30 min (signoff default) |
| step | ss_cold | 227 s | 40 min |
| sfdr | tt | 2591 s | 90 min |
| power | tt | 459 s | 30 min (signoff default) |
| glitch | tt | 300 s | 30 min (signoff default) |
| reset | tt, ss_cold, ff_hot | 92 to 97 s | 30 min (signoff default) |

## Design documents

- [doc/design_review.rst](doc/design_review.rst): the failing cases found in
  reviews of the plan, their fixes and the runs that cover them.
- [doc/design_notes.md](doc/design_notes.md): design failures met on the way,
  with cause and fix.
