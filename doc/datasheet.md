# Kalvi 8-bit 100 MS/s video DAC

Kalvi is a current-steering digital-to-analog converter for the display
output of a graphics accelerator, delivered as hard IP on IHP SG13G2. It
converts an 8-bit straight binary code at up to 100 MS/s into a current that
gives 0.7 V full scale across a doubly terminated 37.5 ohm load with 5 pF.
It runs from a 3.3 V analog supply and a 1.2 V logic supply over -20 to
85 C. The four upper bits steer fifteen thermometer segments of sixteen unit
cells and the four lower bits steer binary weights of 8, 4, 2 and 1 unit,
so every code is made of one cascoded sg13_hv_pmos unit cell. A 4-bit trim
on pins sets the full scale over +-12% in 1.6% steps.

Every figure on this sheet names the run that made it and whether it comes
from the transistor schematics, from the extracted layout of the unit array
or from the real-number model. Run 078c197 on this sheet means the
clean-clone `.ci/run` of commit 078c197 on 2026-12-24, which
ran `signoff run` on signoff/kalvi.toml and signoff/dac_array.toml on
8 cores and ended SIGNOFF PASS on both. The commits after it change
documents only. In that run the unit array is simulated
from its capacitance-only extraction in every bench that holds it. The bias,
clock buffer, drivers, switches and dummy load are schematics, and the logic
runs as kit standard-cell transistors. Such a figure is marked "extracted
array".

## Block diagram

```
D[7:0] --> input register --> decoder --> output register ==19==> level shifters --> retiming latches --> switch pairs --+--> IOUT --> 37.5 ohm || 5 pF
CLK -----------+-------------------------------+                   clock buffer (3.3 V) --+               ^              +--> IOUTB (dummy load)
              (kalvi_logic, 1.2 V standard cells)                                                        |
IREF, TRIM[3:0] --> bias mirror --> VBP, VBC --> 16 x 16 unit array ==19==================================+
```

The logic registers D on the rising edge of CLK, decodes the upper nibble
and registers the nineteen switch controls on the next rising edge. Each
control is level shifted to 3.3 V and held in its own latch, which is
transparent while CLK is low. All nineteen switch pairs move together on
the falling edge of CLK, timed by one 3.3 V clock line, so the output
follows D one and a half clock periods after the rising edge that took it.
The complementary output IOUTB drives an on-chip dummy load matched to the
external one, so the array sees the same load whatever the code.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.3 V | array, switches, drivers, clock buffer, bias |
| VDDD | supply | 1.2 V | logic and level-shifter inputs |
| VSS | ground | 0 V | common ground and substrate |
| CLK | input | 1.2 V CMOS | sample clock |
| RST_N | input | 1.2 V CMOS | asynchronous reset, active low; forces code 0 at the output, also with CLK stopped high |
| D[7:0] | input | 1.2 V CMOS | straight binary code, registered on the rising edge of CLK |
| TRIM[3:0] | input | 1.2 V CMOS, static | full-scale trim, 1000b at mid scale |
| IREF | input | about 1 V | 100 uA reference current, sourced into the pin |
| IOUT | output | 0 to 0.85 V | current output into the external doubly terminated load |

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 2.97 | 3.3 | 3.63 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| CLK frequency | | | 100 | MHz |
| CLK duty cycle | 45 | 50 | 55 | % |
| IREF | | 100 | | uA |
| Load on IOUT | | 37.5 in parallel with 5 pF | | ohm |

Full scale is proportional to IREF, so the reference sets the accuracy
that the trim starts from. The input timing of D and RST_N assumed by the
logic's flow is given under "Timing".

## Choosing and holding the trim code

The full scale is (55 + TRIM) / 62.5 of 0.7 V at 100 uA into IREF, so TRIM =
0 gives -12%, TRIM = 15 gives +12% and the mid code 1000b gives +0.8%. To
trim a part, measure the full scale (the output at code 255 less the output
at code 0) for each of the sixteen codes at 27 C and nominal supplies, and
choose the code that comes closest to 0.7 V. Then hold that code on the
TRIM pins, from straps or a register, across supply and temperature. The
trim bench does exactly this at each process corner: it searches all sixteen
codes at 27 C and nominal supplies and holds the chosen code at the four
extremes of supply and temperature.

| Corner | Code chosen | Untrimmed error (TRIM = 1000b) | Worst error after trim, over supply and temperature |
|---|---|---|---|
| tt | 0111b | +1.31% | 0.32% (-20 C, 2.97 V) |
| ss_cold | 0111b | +1.27% | 0.33% (-20 C, 2.97 V) |
| ff_hot | 0111b | +1.37% | 0.31% (-20 C, 2.97 V) |

The untrimmed error is at the corner's own temperature and supply. Code
0111b gives 0.6979 V at tt, 27 C and 3.3 V, so the trimmed error is a
shortfall of 0.24% to 0.33% over all fifteen conditions, against the
specification's 2%. The untrimmed excess is +1.27% to +1.37% over the same
conditions. Both come from the trim bench of run 078c197 with the extracted
array.

The steps of the trim law are 1.5997% to 1.6003% at every corner (trim_step_min
and trim_step_max, run 078c197, extracted array). The trim law at the three
corners is plotted below.

## Electrical characteristics

Over the recommended operating conditions, at the three corners tt (27 C,
3.3 V, 1.2 V), ss_cold (slow devices, -20 C, 2.97 V, 1.08 V) and ff_hot
(fast devices, 85 C, 3.63 V, 1.32 V), with 100 uA at IREF, TRIM = 1000b
unless the row says otherwise, and the 37.5 ohm, 5 pF load. Min and max are
the extremes over the corners (and over the 20 mismatch samples a corner
where the row has them). Unless named, every figure is from run 078c197.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | | | 8 | | bit | |
| Update rate | | | | 100 | MS/s | |
| Full-scale span | code 255 less code 0, TRIM = 1000b, nominal devices | 0.7088 | 0.7091 | 0.7095 | V | function bench, extracted array |
| Full-scale span over mismatch | the same, 20 samples a corner | 0.7038 | | 0.7137 | V | inl bench, extracted array |
| Full-scale error, untrimmed | TRIM = 1000b, 15 supply and temperature conditions | +1.27 | +1.31 | +1.37 | % | trim bench, extracted array |
| Full-scale error, trimmed | code chosen at 27 C and nominal supplies, held | -0.33 | -0.29 | -0.24 | % | trim bench, extracted array |
| Trim step | every step of the 16 codes | 1.5997 | | 1.6003 | % | trim bench, extracted array |
| INL | 20 mismatch samples a corner, endpoint line | 0.033 | 0.056 | 0.082 | LSB | inl bench, extracted array |
| DNL | the same runs | 0.020 | 0.033 | 0.052 | LSB | inl bench, extracted array |
| Dynamic error | 64 updates at 100 MS/s (38 codes), each sampled 9 ns after the output edge, against the endpoint line | 0.030 | 0.033 | 0.044 | LSB | function bench, extracted array |
| Settling time | code 0 to 255, within 1.4 mV (half an LSB), ss_cold | | | 4.70 | ns | step bench, extracted array |
| Undershoot / overshoot | the same step | | | 81.3 / 60.5 | mV | step bench, extracted array |
| Glitch impulse | major carry, 127 to 128 and back, tt | | 37.8 | | pV s | glitch bench, extracted array |
| SFDR | 5.47 MHz full-scale sine, DC to 50 MHz, tt | | 59.0 | | dBc | sfdr bench, extracted array |
| SFDR | 20.04 MHz full-scale sine, DC to 50 MHz, tt parameters | | 68.3 | | dBc | model_sfdr bench, model |
| Output noise | 1 kHz to 50 MHz at code 255, tt, estimate | | 62.9 | | uV rms | noise bench (.noise), extracted array |
| Output noise density | 1 MHz at code 255, tt, estimate | | 22.8 | | nV/rtHz | noise bench (.noise), extracted array |
| Output noise | 1 kHz to 50 MHz at code 0, tt, estimate | | 5.27 | | uV rms | noise bench (.noise), extracted array |
| Output after reset | RST_N asserted with CLK stopped high on code 255 | 0.000002 | 0.000005 | 0.00015 | mV | reset bench, extracted array |
| Power | codes 0 and 255 alternating at 100 MS/s, loads included, tt | | 72.0 | | mW | power bench, extracted array |
| Latency | rising CLK edge that registers D to the output step | | 1.5 | | CLK periods | logic bench, model |

Typ is the tt figure, and for the rows with mismatch samples the median of
the 20 tt samples. The rows with one condition were run at that condition
only. The noise figures are small-signal estimates from a .noise analysis
of the converter held at one code (Sparse 1.3 solver, not KLU). ngspice has
no periodic noise analysis and its devices are silent in transient, so the
switching of a clocked output is not in them. The 20 MHz SFDR comes from
the model, which the inl and step runs at tt characterise. The ideal 8-bit
quantiser gives 67.4 dBc on the same record.

## Power

At tt, with the code alternating between 0 and 255 at 100 MS/s, the
converter draws 72.0 mW, 71.74 mW from VDDA and 0.27 mW from VDDD, against
the specification's 130 mW. The power bench (tools/power_bench.py, run
078c197, extracted array) opens the converter down to its blocks and
averages each block's power over six clock periods. The array draws the same
current at every code, because each unit is steered to IOUT or IOUTB and
never turned off. The two loads take 13.3 mW at either end of the range and
half that at mid scale. The block figures add to 72.1 mW, and the 0.1 mW
above the total is supplied by the bench's own input sources.

| Block | Power at tt (mW) |
|---|---|
| External load on IOUT and dummy load on IOUTB | 13.31 |
| Unit array | 37.01 |
| Switch pairs | 12.54 |
| Level shifters, latches and drivers (19) | 5.55 |
| Clock buffer | 2.06 |
| Bias | 1.48 |
| Logic (VDDD) | 0.17 |

## Timing

D and RST_N are registered on the rising edge of CLK and the output
changes on the following falling edge, one and a half periods later. The
logic's flow (flow/run_flow.py) places and routes kalvi_logic with the kit's
stock OpenROAD flow and times it at the slow and fast Liberty corners with a
5% derate and 50 ps of clock uncertainty. It assumes that the host drives D
and RST_N from registers on the same CLK through a buffer of drive 4, so
that they change 0.1 ns to 2 ns after the rising edge at the pins.

| Check | Figure | Corner | Source |
|---|---|---|---|
| Setup slack of the logic | 0.0775 ns | slow | flow, run 078c197 |
| Hold slack of the logic | 0.108 ns | fast | flow, run 078c197 |
| Route violations | 0 | | flow, run 078c197 |
| Retiming latch hold margin | 0.533 ns (0.642 ns at ff_hot) | hold corner: ff, -20 C, VDDA 2.97 V, VDDD 1.32 V | hold bench, extracted array, run 078c197 |

The flow's output constraints come from the level shifters and latches of
the converter (flow/kalvi_logic.sdc), so its slacks hold only with the
shifters that the constraints were read from. RST_N is asynchronous. While
it is low the latches are transparent whatever CLK does, so the output goes
to code 0 also with CLK stopped high.

## Area

The unit array is drawn (layout/dac_array.tcl) and measures 256.4 um by
395.4 um, 101,381 um2, of which the 16 x 16 units take 212.4 um by 352.8 um.
The logic, placed and routed by the flow, holds 80 cells with 1,994 um2 of
cell area in a 140 um by 140 um block (19,600 um2). The other blocks are not
drawn yet, so the area of the whole core is an estimate, about 0.23 mm2. The
estimate sums each schematic block's device area from the netlists that run
078c197 built, taking each finger's width plus 1 um by its length plus
0.62 um; this sum was worked out once outside CI, and its script is not in
the repository. A drawn unit cell (231 um2) is 3.4 times the device area of
its two transistors, so the other transistors are scaled by 3.4 and the
resistors and MIM capacitors by 1.3.

| Block | Device area (um2) | Estimated drawn area (um2) |
|---|---|---|
| Unit array | | 101,381 (drawn) |
| 19 switch pairs | 3,078 | 10,500 |
| 19 level shifters, latches and drivers | 3,306 | 11,200 |
| Clock buffer | 714 | 2,400 |
| Bias transistors | 3,247 | 11,000 |
| Bias filter capacitors (2 MIM, 60 um by 60 um) | 7,200 | 9,400 |
| Dummy load (rsil resistors and MIM capacitor) | 11,865 | 15,400 |
| Logic | | 19,600 (flow block) |
| Sum | | 180,900 |
| With 25% for wiring between blocks and the supply ring | | 226,000 |

## Real-number model

model/kalvi_dac_model.sv holds kalvi_dac_model, a real-number model of the
whole converter for system simulation. It takes CLK, RST_N, D[7:0] and
TRIM[3:0] as logic and gives the voltage on IOUT as a real, into LOAD_OHM
(37.5 by default). It instantiates rtl/kalvi_logic.sv itself, holds the
nineteen retiming latches, and gives each switch pair its own weight, so
the latency, the reset and the segment mismatch are those of the converter.
The output current is the sum over the pairs on IOUT of the weight times
the unit current, less each unit's output conductance times the output's
distance from mid scale, scaled by the trim law. The output moves toward the
voltage at which the load carries that current with one time constant,
evaluated every STEP_NS (0.01 ns by default).

Its parameters come from a text file given as PARAMETERS, one name and
value a line.

| Name | Meaning | Run 078c197, tt, no mismatch |
|---|---|---|
| unit_current_a | current of one unit at mid scale | 74.16 uA |
| unit_conductance_s | output conductance of one unit | 0.746 nS |
| mid_v | output voltage of the characterisation point | 0.350 V |
| tau_s | output time constant | 0.637 ns |
| trim_code | trim code of the characterisation | 8 |
| weight PAIR W | current of pair PAIR (B0 to B3, then T0 to T14) in units | 1, 2, 4, 8 and 16 within mismatch |

The model bench (tools/model_bench.py) writes this file, kalvi_model.params,
into each of its run folders under build/signoff/kalvi/spec/model/, from one
ngspice session on the inl netlist with a code 0 to 255 step added.
tests/logic/ideal_converter.params holds ideal figures. In run 078c197 the
model's INL follows the transistors' INL of the same mismatch sample within
0.0015 LSB over the 20 tt samples (model_inl, specification 0.2 LSB), with
the model's own INL 0.032 to 0.078 LSB. The model keeps one time constant,
fitted to the tail of the step, so it follows the settling of each update
but not the undershoot and overshoot of the switching transient.

## Limitations

- Only the unit array is drawn. Its extraction holds capacitance only, so no
  bench sees the VDDA drop across the array. An estimate from the drawn
  mesh (`make gradient`, schematic units, tt) puts the worst unit 0.85 mV
  below VDDA and adds 0.007 LSB of INL with a 2 mV linear and 1 mV
  quadratic threshold gradient.
- The bias, clock buffer, level shifters, latches, switch pairs and dummy
  load are schematics with estimated wire loads, and the logic runs as kit
  standard-cell transistors without its routing.
- The glitch impulse at the major carry is 37.8 pV s, several times what a
  converter with balanced switch edges reaches. The falling gate of each
  pair pulls charge from its common source node before the rising gate has
  turned the other switch off (doc/design_notes.md, "Glitch at the major
  carry"). The specification sets no limit on it.
- The output undershoots code 0 by 81 mV on a full-scale step at ss_cold.
  Settling, power, glitch, SFDR and noise were run at one condition each.
- The logic's outputs meet setup with 78 ps to spare at the slow corner
  (doc/design_notes.md, "Thin setup margin of the logic's outputs").
- The noise figures are estimates from .noise.
- Full scale follows IREF, so the reference's own error adds to the
  full-scale error.

## Plots

The plots are drawn by `make plots` (tools/plot_results.py) from the run
folders of run 078c197, and the layout by `make layout-plot`.

![INL and DNL of the 60 mismatch samples, extracted array](plots/inl.png)
![Code 0 to 255 step at ss_cold, extracted array](plots/step.png)
![5.47 MHz spectrum at tt, extracted array](plots/sfdr.png)
![20.04 MHz spectrum on the model, tt parameters](plots/model_sfdr.png)
![Trim law at the three corners, extracted array](plots/trim.png)
![The drawn unit array](plots/dac_array_layout.png)
