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
or from the real-number model. Run 27cd0b4 on this sheet means the
clean-clone `.ci/run` of commit 27cd0b4 on 2026-12-25, which ran
`signoff run` on signoff/kalvi.toml and signoff/dac_array.toml on 8 cores.
signoff/dac_array.toml ended SIGNOFF PASS. signoff/kalvi.toml ended SIGNOFF
OPEN, because the glitch impulse at the major carry misses its limit at
ss_cold (see "Limitations"). In that run the unit array is simulated
from its capacitance-only extraction in every bench that holds it. The bias,
VOFF rail, clock buffer, level shifters and latches, gate stages, switch
pairs and dummy load are schematics with the floor plan's estimated wire
loads (doc/floorplan.md), and the logic runs as kit standard-cell
transistors. Such a figure is marked "extracted array", although signoff's
own table calls it a schematic figure. The whole-converter benches (function,
step, sfdr, glitch, reset and hold) reach every supply and ground pin through
a package model of 1 nH, 0.2 ohm and 0.5 pF, and the power bench runs on
ideal supplies.

## Block diagram

```
D[7:0] --> input register --> decoder --> output register ==19==> level shifters --> retiming latches --> gate stages --> switch pairs --+--> IOUT --> 37.5 ohm || 5 pF
CLK -----------+-------------------------------+                   clock buffer (3.3 V) --+               VOFF rail --^         ^          +--> IOUTB (dummy load)
              (kalvi_logic, 1.2 V standard cells)                                                                             |
IREF, TRIM[3:0] --> bias mirror --> VBP, VBC --> 16 x 16 unit array ==19==============================================================+
```

The logic registers D on the rising edge of CLK, decodes the upper nibble
and registers the nineteen switch controls on the next rising edge. Each
control is level shifted to 3.3 V and held in its own latch, which is
transparent while CLK is low. All nineteen switch pairs move together on
the falling edge of CLK, timed by one 3.3 V clock line that is fed at the
middle of the switch row and tapped at every latch, so the output follows D
one and a half clock periods after the rising edge that took it. The
complementary output IOUTB drives an on-chip dummy load matched to the
external one, so the array sees the same load whatever the code.

Each switch pair is sized to its weight, 3.75 um of sg13_hv_pmos for each
unit it steers, so every pair runs at the same current density. Its gates do
not swing the full 3.3 V. A gate stage of four hv NMOS a pair
(spice/dac_gate.spice) pulls one gate to VSSA and lets a follower lift the
other to VOFF, an internal rail about 0.27 V above the common source of a
saturated switch, and both gates move on the same latch edge. A MIM
capacitor of about 1.1 fF a unit from each gate to the opposite drain
returns the charge that the falling gate takes from the output. VOFF comes
from a replica switch in spice/dac_voff.spice, whose 3.66 kohm resistor sets
the 0.27 V, and is decoupled by 140 pF of hv MOS gate. An on switch that
drains into a high output runs in triode and its common source rises, so
over the corners of the headroom bench VOFF sits 0.21 to 0.27 V above the
common source of an on switch (the row VOFF above S below).

The dummy load is the kit's rppd (37.5 ohm at tt, 170 ppm/K) with a 5 pF MIM
capacitor, on a ground pin of its own (VSSL), so it follows the external
load over process and temperature and its 18.7 mA step never crosses the
analog ground. VBC comes from an open-loop replica in the bias that holds
each unit's M1 about 0.2 V above its Vdsat at every corner. On chip, 396 pF
decouple VDDA from VSSA (129 pF direct, the rest behind 2.4 ohm, which
damps the ring of the bond wires) and 60 pF decouple VDDD from VSSD
(spice/dac_decap.spice). The three grounds must be joined on the board.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.3 V | array, switches, gate stages, VOFF rail, level shifters and latches, clock buffer, bias |
| VDDD | supply | 1.2 V | logic and level-shifter inputs |
| VSSA | ground | 0 V | analog ground and substrate: array, switches, gate stages, VOFF rail, level shifters and latches, clock buffer, bias |
| VSSD | ground | 0 V | logic ground |
| VSSL | ground | 0 V | return of the on-chip dummy load alone (18.7 mA at code 0, none at code 255) |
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
| tt | 0111b | +1.33% | 0.32% (-20 C, 2.97 V) |
| ss_cold | 0111b | +1.28% | 0.33% (-20 C, 2.97 V) |
| ff_hot | 0111b | +1.39% | 0.30% (-20 C, 2.97 V) |

The untrimmed error is at the corner's own temperature and supply. Code
0111b gives 0.6980 V at tt, 27 C and 3.3 V, so the trimmed error is a
shortfall of 0.22% to 0.33% over all fifteen conditions (each corner at its
own condition and at the four extremes), against the specification's 2%. The
untrimmed excess is +1.28% to +1.39% over the same conditions. Both come
from the trim bench of run 27cd0b4 with the extracted array.

The steps of the trim law are 1.573% to 1.628% over the three corners, both
extremes at ss_cold (trim_step_min and trim_step_max, run 27cd0b4, extracted
array). The trim law at the three corners is plotted below.

## Electrical characteristics

Over the recommended operating conditions, at the three corners tt (27 C,
3.3 V, 1.2 V), ss_cold (slow devices, -20 C, 2.97 V, 1.08 V) and ff_hot
(fast devices, 85 C, 3.63 V, 1.32 V), with 100 uA at IREF, TRIM = 1000b
unless the row says otherwise, and the 37.5 ohm, 5 pF load. Min and max are
the extremes over the corners (and over the 20 mismatch samples a corner
where the row has them). The rows of the headroom bench are at ss_cold,
ss_hot (slow devices, 85 C, 2.97 V, 1.08 V) and ff_hot instead, where the
unit's headroom is least. Every figure is from run 27cd0b4.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | | | 8 | | bit | |
| Update rate | | | | 100 | MS/s | |
| Full-scale span | code 255 less code 0, TRIM = 1000b, nominal devices | 0.7088 | 0.7091 | 0.7096 | V | function bench, extracted array |
| Full-scale span over mismatch | the same, 20 samples a corner | 0.7038 | | 0.7130 | V | inl bench, extracted array |
| Full-scale error, untrimmed | TRIM = 1000b, 15 supply and temperature conditions | +1.28 | +1.33 | +1.39 | % | trim bench, extracted array |
| Full-scale error, trimmed | code chosen at 27 C and nominal supplies, held | -0.33 | -0.29 | -0.22 | % | trim bench, extracted array |
| Trim step | every step of the 16 codes | 1.573 | | 1.628 | % | trim bench, extracted array |
| INL | 20 mismatch samples a corner, endpoint line | 0.019 | 0.049 | 0.081 | LSB | inl bench, extracted array |
| DNL | the same runs | 0.023 | 0.037 | 0.070 | LSB | inl bench, extracted array |
| Dynamic error | 64 updates at 100 MS/s (38 codes), each sampled 9 ns after the output edge, against the endpoint line | 0.045 | 0.045 | 0.055 | LSB | function bench, extracted array |
| Settling time | code 0 to 255, within 1.4 mV (half an LSB), ss_cold | | | 3.36 | ns | step bench, extracted array |
| Undershoot / overshoot | the same step, below code 0 / above the final value | | | 7.2 / 8.4 | mV | step bench, extracted array |
| Output delay | falling CLK edge to the output's move on the rising full-scale edge | 0.78 | 0.92 | 1.35 | ns | glitch bench, extracted array |
| Glitch impulse | major carry, 127 to 128 and back, against an ideal 1 LSB step (37.5 ohm, 5.84 pF) placed at the output delay | 4.38 | 4.88 | 5.60 | pV s | glitch bench, extracted array |
| Glitch impulse from the CLK edge | the same carries, integrated from the falling CLK edge, delay included | 5.93 | 6.67 | 8.78 | pV s | glitch bench, extracted array |
| Supply bounce | peak to peak of the on-chip VDDA - VSSA in the clock period of each full-scale edge and major carry | 27.3 | 33.6 | 39.9 | mV | glitch bench, extracted array |
| VOFF droop | largest move of VOFF against the on-chip VSSA on a full-scale edge | 25.5 | 31.9 | 43.3 | mV | glitch bench, extracted array |
| Lowest switch common-source line | lowest of the 19 S lines against the on-chip VSSA, glitch runs and the ss_cold step | 1.26 | 1.34 | 1.42 | V | glitch and step benches, extracted array |
| Switch junction bias | largest V(IOUT or IOUTB) - V(S) of any switch, the same runs | -0.65 | -0.60 | -0.58 | V | glitch and step benches, extracted array |
| Unit headroom | smallest Vds - Vdsat of a unit's M1 and M2, code 255 into IOUT and code 0 into IOUTB, TRIM = 1111b and 1000b, ss_cold, ss_hot and ff_hot | 0.185 | | 0.213 | V | headroom bench, schematic units |
| VOFF above S | smallest VOFF - V(S) of an on switch, the same states and corners | 0.210 | | 0.271 | V | headroom bench, schematic units |
| SFDR | 5.47 MHz full-scale sine, DC to 50 MHz, tt | | 59.0 | | dBc | sfdr bench, extracted array |
| SFDR | 20.04 MHz full-scale sine, DC to 50 MHz, tt parameters | | 68.3 | | dBc | model_sfdr bench, model |
| Output noise | 1 kHz to 50 MHz at code 255, tt, estimate | | 61.5 | | uV rms | noise bench (.noise), extracted array |
| Output noise density | 1 MHz at code 255, tt, estimate | | 22.8 | | nV/rtHz | noise bench (.noise), extracted array |
| Output noise | 1 kHz to 50 MHz at code 0, tt, estimate | | 5.57 | | uV rms | noise bench (.noise), extracted array |
| Output after reset | RST_N asserted with CLK stopped high on code 255 | 0.0025 | 0.0027 | 0.0030 | mV | reset bench, extracted array |
| Power | codes 0 and 255 alternating at 100 MS/s, loads included, ideal supplies, tt | | 73.1 | | mW | power bench, extracted array |
| Latency | rising CLK edge that registers D to the output step | | 1.5 | | CLK periods | logic bench, model |

Typ is the tt figure, and for the rows with mismatch samples the median of
the 20 tt samples. The rows with one condition were run at that condition
only, and the headroom rows have no tt run. The glitch against the ideal
step is the project's row glitch_budget (at most 5 pV s), and it is not met
at ss_cold, where the major carry gives 5.60 pV s. The figure from the CLK
edge is the older measure, which counts the output delay as glitch and is
kept as a stretch row at tt. The project also holds the step's undershoot
and overshoot to 14 mV (step_edges), the supply bounce to 50 mV, the VOFF
droop to 50 mV, every S line above 0 V, the junction bias below 0.3 V and
the unit headroom to at least 0.15 V. VOFF above S is printed beside the
headroom and has no limit. The bounce, the VOFF droop and the S lines are
read against the on-chip VSSA, behind the package, and not against the
board's ground. The noise figures are small-signal estimates from
a .noise analysis of the converter held at one code (Sparse 1.3 solver, not
KLU). ngspice has no periodic noise analysis and its devices are silent in
transient, so the switching of a clocked output is not in them. The 20 MHz
SFDR comes from the model, which the inl runs at tt characterise. The ideal
8-bit quantiser gives 67.4 dBc on the same record (tests/test_model.py).

## Power

At tt, with the code alternating between 0 and 255 at 100 MS/s, the
converter draws 73.09 mW, 72.81 mW from VDDA and 0.27 mW from VDDD, against
the specification's 130 mW. The power bench (tools/power_bench.py, run
27cd0b4, extracted array) opens the converter down to its blocks and
averages each block's power over six clock periods. It runs on ideal
supplies, because its block probes stopped the run with the package in
(doc/design_notes.md, "Power probes with the package"). The array draws the
same current at every code, because each unit is steered to IOUT or IOUTB
and never turned off. The groups add to 72.90 mW, 0.19 mW under the total,
because the floor plan's wire resistors belong to no group, less what the
bench's own input sources supply.

| Block | Power at tt (mW) |
|---|---|
| External load on IOUT and dummy load on IOUTB | 13.16 |
| Unit array | 36.28 |
| Switch pairs | 12.72 |
| Gate stages (19) | 0.62 |
| Level shifters and latches (19) | 2.11 |
| VOFF rail | 3.61 |
| Clock buffer | 2.36 |
| Bias, with the VBC replica | 1.88 |
| Logic (VDDD) | 0.15 |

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
| Setup slack of the logic | 2.858 ns (at least 0.5 ns, setup_slack) | slow | flow, run 27cd0b4 |
| Hold slack of the logic | 0.108 ns | fast | flow, run 27cd0b4 |
| Route violations | 0 | | flow, run 27cd0b4 |
| Retiming latch hold margin | 0.448 ns (0.477 ns at ff_hot) | hold corner: ff, -20 C, VDDA 2.97 V, VDDD 1.32 V | hold bench, extracted array, run 27cd0b4 |
| Latch clock skew over the 19 taps | 0.65 ps (0.58 ps at tt, at most 0.70 ps over the six runs that print it) | hold corner | hold and function benches, extracted array, run 27cd0b4 |

The flow's output constraints come from the level shifters and latches of
the converter (flow/kalvi_logic.sdc), so its slacks hold only with the
shifters that the constraints were read from. The hold bench checks the
four delays the constraints rest on against the SDC's figures in the same
run: latch_open 1.207 ns (at least 1.13) and shifter_slow 1.994 ns (at most
2.00) at ss_hot, latch_close 0.429 ns at ff_hot (at most 0.445) and
shifter_fast 0.684 ns at the hold corner (at least 0.663). The hold bench
runs through the package, which slowed the level shifters at ss_hot, so
the SDC's shifter_slow went from 1.98 to 2.00 ns in commit 27cd0b4 and
passes by 6 ps. The SDC holds these figures rounded towards the safe side,
and the circuit's margin is in the flow's slacks, which are computed with
them.
RST_N is asynchronous. While it is low the latches are transparent whatever
CLK does, so the output goes to code 0 also with CLK stopped high.

## Area

The unit array is drawn (layout/dac_array.tcl) and measures 256.4 um by
395.4 um, 101,381 um2, of which the 16 x 16 units take 212.4 um by 352.8 um.
The logic, placed and routed by the flow of run 27cd0b4, holds 80 cells with
1,960 um2 of cell area in a 140 um by 140 um block (19,600 um2). The other
blocks are not drawn yet, so the area of the whole core is an estimate,
about 0.47 mm2, of which the supply and VOFF decoupling take 0.20 mm2. The estimate sums each schematic block's device area from
the netlists that run 714956e built (build/xschem and the signoff netlists
of dac_switch, dac_gate and dac_voff, with each pair's weight from
build/generated/kalvi_core.spice), taking each finger's width plus 1 um by
its length plus 0.62 um, with one more 0.62 um for each finger's diffusion
end. This sum was worked out outside CI, and its script is not in the
repository. A drawn unit cell (231 um2) is 3.4 times the device area of its
two transistors, so the other transistors are scaled by 3.4 and the
resistors and MIM capacitors by 1.3. The VOFF decoupling is a MOS
capacitor, so we scale it by 1.3 as a capacitor rather than by 3.4, and
so is the supply decoupling. The rows for the bias, the dummy load and the
supply decoupling were worked out by hand from the netlists of this
revision, the others are those of run 714956e.

| Block | Device area (um2) | Estimated drawn area (um2) |
|---|---|---|
| Unit array | | 101,381 (drawn) |
| 19 switch pairs (2,704 of transistors, 350 of MIM) | 3,054 | 9,600 |
| 19 gate stages | 1,277 | 4,300 |
| 19 level shifters and latches | 2,251 | 7,700 |
| Clock buffer | 886 | 3,000 |
| Bias transistors, with the VBC replica | 4,350 | 14,800 |
| Bias filter capacitors (2 MIM, 60 um by 60 um) | 7,200 | 9,400 |
| VOFF rail transistors and resistor | 821 | 2,800 |
| VOFF decoupling (53 hv NMOS of 200 um by 3 um, 31,800 um2 of gate) | 42,571 | 55,300 |
| Dummy load (rppd resistors and MIM capacitor) | 4,231 | 5,500 |
| Supply decoupling (273 hv NMOS of 100 um by 3 um, 81,900 um2 of gate; its MIM drawn over them) | 109,640 | 142,500 |
| Logic | | 19,600 (flow block) |
| Sum | | 375,900 |
| With 25% for wiring between blocks and the supply ring | | 469,900 |

The factors 3.4 and 1.3 and the 25% for wiring are the estimate's own
assumptions and come from no run.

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

| Name | Meaning | Run 27cd0b4, tt, no mismatch |
|---|---|---|
| unit_current_a | current of one unit at mid scale | 74.17 uA |
| unit_conductance_s | output conductance of one unit | 1.640 nS |
| mid_v | output voltage of the characterisation point | 0.350 V |
| tau_s | output time constant | 0.234 ns |
| trim_code | trim code of the characterisation | 8 |
| weight PAIR W | current of pair PAIR (B0 to B3, then T0 to T14) in units | 1, 2, 4, 8 and 16 within mismatch |

The model bench (tools/model_bench.py) writes this file, kalvi_model.params,
into each of its run folders under build/signoff/kalvi/spec/model/, from one
ngspice session of the inl deck, whose code 255 to 0 step between its two
sweeps gives the time constant. tests/logic/ideal_converter.params holds
ideal figures. In run 27cd0b4 the model's INL follows the transistors' INL
of the same mismatch sample within 0.0011 LSB over the 20 tt samples
(model_inl, specification 0.2 LSB), with the model's own INL 0.019 to
0.079 LSB. The model keeps one time constant, fitted to the tail of the
step, so it follows the settling of each update but not the undershoot and
overshoot of the switching transient.

## Limitations

- Only the unit array is drawn. Its extraction holds capacitance only, so no
  bench sees the VDDA drop across the array. An estimate from the drawn
  mesh (`make gradient`, schematic units, tt, outside CI and not rerun for
  run 27cd0b4) puts the worst unit 0.85 mV below VDDA and adds 0.007 LSB of
  INL with a 2 mV linear and 1 mV quadratic threshold gradient.
- The bias, VOFF rail, clock buffer, level shifters, latches, gate stages,
  switch pairs and dummy load are schematics with estimated wire loads, and
  the logic runs as kit standard-cell transistors without its routing.
- The glitch impulse at the major carry does not meet the project's
  glitch_budget at ss_cold. It is 5.60 pV s there against 5 pV s, and 4.88
  and 4.38 pV s at tt and ff_hot. Without the package it was 4.50 pV s at
  ss_cold (signoff/pending), so the package adds about a quarter. Three
  decouplings were tried (doc/attempts/ and doc/design_notes.md, "Supply
  decoupling"), and the row stands in signoff/pending, which is why
  signoff/kalvi.toml ends SIGNOFF OPEN. The specification sets no limit on
  the glitch impulse.
- VOFF is checked on single full-scale edges only. Its follower recovers
  slowly against the clock period, so under full-scale toggling at
  100 MS/s VOFF sits lower than on one edge and the off switch's margin
  shrinks. No bench runs that pattern (doc/design_notes.md, "VOFF rail").
- The step's overshoot of 8.4 mV at ss_cold is within the project's 14 mV
  by 5.6 mV. Settling, power, SFDR and noise were run at one condition each.
- The function, power and sfdr decks run at a truncation error tolerance
  (trtol) of 200, because at looser settings they stopped with "timestep
  too small" where the level shifters flip, and the cause was not traced
  (doc/design_notes.md).
- The noise figures are estimates from .noise.
- Full scale follows IREF, so the reference's own error adds to the
  full-scale error.
- Run 27cd0b4 is over the project's run-time budget. Its benches took
  8,516 s of CPU time against the plan's 6,000 s, and the whole `.ci/run`
  26 min 13 s of wall time against 20 minutes (README, "Run times"). The
  package roughly doubled the cost of the reset, step and hold runs.

## Plots

The plots are drawn by `make plots` (tools/plot_results.py) from the run
folders of run 27cd0b4, and the layout picture by layout/plot_layout.py
from the drawn array, which is the same in run 27cd0b4.

![INL and DNL of the 60 mismatch samples, extracted array, run 27cd0b4](plots/inl.png)

The step plot shows the code 0 to 255 step at ss_cold and, below it, the
error against the final value with the 1.4 mV settling band. The error
panel is clipped at 10 mV, so it shows the 8.4 mV overshoot and the ring
that follows, and the 7.2 mV undershoot below code 0 at the foot of the
edge is too small to see on the upper panel's scale.

![Code 0 to 255 step at ss_cold, extracted array, run 27cd0b4](plots/step.png)
![5.47 MHz spectrum at tt, extracted array, run 27cd0b4](plots/sfdr.png)
![20.04 MHz spectrum on the model, tt parameters, run 27cd0b4](plots/model_sfdr.png)

The trim laws of the three corners lie on top of each other at this scale.

![Trim law at the three corners, extracted array, run 27cd0b4](plots/trim.png)
![The drawn unit array](plots/dac_array_layout.png)
