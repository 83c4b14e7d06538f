Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a
second reading of the plan against the specification. Each finding below is
a failing case that was worked through by hand. The table keeps the case, its
severity, what was changed and the run or test that now covers it. Findings
R1 to R7 come from the first review and C1 and C2 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the switch n-wells on VDDA the body effect lifts the common
       source of a segment switch to about 1.7 V, which leaves 1.28 V for
       M1 and M2 at ss_cold against the 1.35 to 1.45 V they need.
     - high
     - Each switch pair sits in its own n-well tied to S, so S stays near
       1.1 V. Above about 0.8 V of IOUT the switch leaves saturation, so the
       unit's output resistance rests on M2 alone.
     - The inl row at ss_cold, whose INL is solved from every switch pair's
       current over the whole output range on the extracted array, so a unit
       that leaves saturation shows as INL near full scale. The inl bench
       also prints unit_headroom_v, the voltage across M1 and M2 of segment
       T0 at code 255 (1.93 V at tt). The devices' own saturation margins
       can no longer be probed, because the extracted array renumbers them.
   * - R2
     - A model bench that draws its own mismatch gives every unit other
       draws than the inl bench at the same seed, so a perfect model misses
       the 0.2 LSB agreement in about three seeds out of four.
     - high
     - The model bench runs one ngspice session on the inl netlist and
       extracts the segment currents, output conductance and time constant
       before the 256-code sweep.
     - The model bench (tools/model_bench.py) and its row model_inl at tt
       on the 20 seeds of the inl row. Each run writes benches/inl.sp with a
       step added after its two sweeps and runs it in one ngspice session,
       takes the model's parameters from that session and compares the
       model's INL curve in Icarus with the transistors' curve of the same
       session. The transistors' INL over the 20 seeds equals the inl
       bench's own at tt (0.0333 to 0.0795 LSB), so the session sees the
       inl bench's draws, and the worst difference is 0.0015 LSB
       (tt sample 14) in the clean-clone CI run of commit 078c197.
       ``test_planted_unit_offset_shows_in_both_inl_curves`` in
       tests/test_model.py plants one extra unit and finds it in both
       curves, and the planted fault b0_b1_lines_crossed moves the model's
       DNL at tt from 0.0007 to 2.00 LSB, which fails the project's own
       row model_dnl.
   * - R3
     - The run times of the whole-converter benches were undercounted, and
       the fallback of moving the logic into d_cosim would have dropped it
       from the sfdr, power and hold figures.
     - medium
     - Every whole-converter bench runs the synthesised logic as kit
       transistors. The sfdr bench has a 90 minute allowance.
     - The measured CPU time of each bench, in the README's run table.
   * - R4
     - An extraction with capacitance only is the schematic at DC, so the
       inl row cannot see a drop of several mV along a VDDA strap.
     - medium
     - A 1 mV drop budget, a VDDA mesh fed from both sides and a gradient
       bench on the layout script's own strap resistances.
     - ``make gradient`` (tools/gradient_bench.py) on the drawn mesh: 0.85 mV
       worst drop at full scale and 0.007 LSB of INL with the
       common-centroid map, against 0.067 LSB with a row-by-row map
       (doc/design_notes.md). The planted fault bus_via_last_column and
       the array's LVS cover the segment wiring.
   * - R5
     - A host that stops CLK high on code 255 and asserts RST_N leaves
       18.7 mA in the load, because the latches are opaque while CLK is
       high and have no reset.
     - medium
     - RST_N is level shifted into the clock buffer and forces the latch
       clock into its transparent phase.
     - The reset bench and its row reset, at every corner.
   * - R6
     - A frozen output (a stuck clock level shifter) gives a flat endpoint
       line, err_lsb of 0 and settle_ns of 0.
     - medium
     - function gives no value unless V(255) - V(0) lies within 15% of
       0.7 V; step needs the same span and a half-scale crossing.
     - The measurement tests, which include a frozen output for the
       function, inl and step measurements.
   * - R7
     - The latches close on the edge that launches new logic data, and no
       timing tool sees this race because the latches sit outside the
       logic.
     - medium
     - The data path is made slower than the clock path by at least 0.3 ns.
     - The hold bench (benches/hold.sp) and its row hold_margin, at least
       0.3 ns at the project's hold corner (ff, -20 C, VDDA 2.97 V, VDDD
       1.32 V) and at ff_hot, with the synthesised logic's flip-flops as kit
       transistors feeding all 19 drivers. It first read 0.121 ns and
       0.247 ns, and the level-shifter pull-ups were lengthened to 2 um
       (doc/design_notes.md). The hold tests in tests/test_measure.py cover
       its measurement. The logic's own flow (flow/run_flow.py) times the
       block alone, with output delays in flow/kalvi_logic.sdc taken from
       hold bench runs at the hold corner and at ss, 85 C with low
       supplies. In the clean-clone CI run of commit 078c197 it meets
       flow_hold with 0.108 ns of hold slack at the fast corner and
       flow_setup with 0.0775 ns of setup slack at the slow corner.
   * - C1
     - Swapping the TRIM[2] and TRIM[3] slices keeps the sixteen available
       full-scale values, so a search over all codes still passes
       fs_trimmed while TRIM = 1000b gives 0.944 instead of 1.008. Slices
       that reach only 8% pass too where the corner spread is small.
     - medium
     - The trim bench measures all sixteen codes at each process corner and
       prints no fs_error_pct unless every step is 1.6% within 0.4 points
       in code order and the ends reach -12% and +12% within one point.
     - The trim law test cases in tests/test_measure.py, the rows
       trim_step_min and trim_step_max at every corner, and the planted
       fault trim_slices_swapped, which crosses the two slices in dac_bias
       and must fail trim_step_min.
   * - C2
     - If the step kicks VBP and VBP recovers with a time constant of
       150 ns, the mean over 50 to 60 ns is itself still off by 2.7 mV and
       the bench passes a step that has not settled.
     - medium
     - The step bench stops CLK low after the step and holds code 255 for
       more than five bias time constants. The final value is the mean of
       the last 5 ns of that hold.
     - The step bench and the settle row, with a slow-tail case among the
       measurement tests.

Review of the landed design
---------------------------

The landed design was read again, block by block, with its benches, layout
and model, and findings D1 to D12 are faults of that design. P1 to P10 are
faults of the plan's second revision, which draws the rest of the core.
Rows that later work adds are named where they are planned, and an entry
stays open until its run or test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At the major carry the falling gates drag S4 to S10 from 1.37 V to
       0.72 V and S0 to S2 below ground, forward-biasing the switches'
       drain-to-well junctions by about 0.8 V. The glitch is 37.8 pV s and
       the ss_cold step falls 81 mV below code 0 and overshoots 61 mV,
       because nineteen equal 60 um switches swing their gates the full
       3.3 V.
     - high
     - Switch pairs sized to their weight, the gate's off level on a rail
       VOFF from a replica of the S node, about 1.6 V of swing.
     - The rows glitch_budget (tt, ss_cold, ff_hot), step_edges (ss_cold),
       s_line_min and junction_bias (glitch run at three corners, step run
       at ss_cold) and voff_droop (three corners), all of the clean-clone
       CI run of 714956e named in the README.
   * - D2
     - The rsil dummy load is about 50 ohm at ss and 85 C, so at code 0
       IOUTB sits near 0.95 V and its on switch enters triode, and VBC
       falls to 0.44 V, leaving the cascode 0.14 V. No CI row reads a
       saturation margin since the array was extracted.
     - high
     - An rppd dummy load, VBC from a replica, the project corner ss_hot.
     - The row headroom (benches/headroom.sp, at least 0.15 V at ss_cold,
       ss_hot and ff_hot, both outputs, TRIM 1111b and 1000b, on
       schematic units whose devices can be probed) and the printed row
       voff_above_s, in the clean-clone CI run named in the README; the
       dummy load is rppd and VBC comes from an open-loop replica in
       dac_bias. tests/test_headroom_measure.py covers the measurement.
   * - D3
     - Every supply and ground is ideal, while a full-scale edge draws about
       11 pC from VDDA in 0.5 ns, about 100 mV on 1 nH.
     - medium
     - A package model in every whole-converter bench, separate grounds,
       on-chip decoupling.
     - The row bounce (glitch run at tt, ss_cold and ff_hot, at most 50 mV
       peak to peak of the on-chip VDDA - VSSA), with the glitch, step,
       function, sfdr, reset and hold benches through
       benches/include/package.inc, in the clean-clone CI run named in the
       README. The power bench keeps ideal supplies, because its block
       probes stop the run with the package in (doc/design_notes.md).
   * - D4
     - CLK comes from a zero-impedance source in the inl, noise and trim
       benches, and only IOUT, IOUTB, CKA and CKAB carry a wire load, none
       with resistance, so the clock skew across the latches reads zero.
     - medium
     - Every bench feeds CLK through its 100 ohm source resistance. A floor
       plan gives every net between blocks an estimated wire load, the
       latch clock line as a distributed RC driven from its middle.
     - doc/floorplan.md places the blocks and gives each net between them
       its estimated wire load in spice/kalvi_core.spice and
       spice/kalvi_dac.spice. The inl, noise and trim benches feed CLK through
       100 ohm like the others. Partly open: the latch clock lines are
       still one node each with their capacitance, because a line with a
       tap and a resistance for each latch stopped the operating point, and
       with the resistances shunted by inductors the function and power
       runs stopped at CLK edges (doc/design_notes.md). The benches print
       no clock skew yet.
   * - D5
     - The model's INL agreement passes model slips (the conductance sign
       flipped, one extra cycle of latency, the trim law inverted), because
       both INL curves come from the same DC currents.
     - high
     - Compare the model with transistor figures that it was not fitted on.
     - Open. Model rows on the function record, the step and a 20 MHz record
       are later work.
   * - D6
     - The model's time constant is the decay of the step's overshoot, not
       the output pole, the model has no output delay, its 20 MHz SFDR
       equals the ideal held quantiser's, and only tt is characterised.
     - medium
     - Delay and step response from the step bench, parameters at each
       corner, the trim law from a trim sweep.
     - Open, later work on the model rows. The model bench now reads its
       step at the inl deck's own code change, after the bias has settled
       for 5 us (0.569 ns at tt against 0.637 ns before).
   * - D7
     - A swap of two units between segments passes LVS, the DC rows and the
       array's count checks, and the gradient bench uses index coordinates.
     - medium
     - The gradient bench in um as a CI row, and a planted unit swap.
     - Open, later work.
   * - D8
     - Switch tracks on Metal4 cross VBP and VBC on Metal3 1,338 times each,
       147 fF to VBP.
     - medium
     - Bias lines under a VDDA shield in the redrawn unit.
     - Open, later work on the drawn core.
   * - D9
     - LU.b passed on the array with nothing to measure and the rule script
       said "keeps LU.b". The array has no fill and Metal1 at 12.5% against
       the kit's 35% minimum.
     - medium
     - The rule script says when a rule had nothing to measure. Fill on the
       unit pitch in the redrawn unit.
     - Partly. layout/check_rules.py now prints "LU.b had nothing to
       measure, the layout holds no N+ outside a well" on the array, and
       ``test_nothing_to_measure_is_said`` in tests/test_check_rules.py
       covers it. Fill is open, later work on the drawn core.
   * - D10
     - flow/kalvi_logic.sdc rests on level-shifter delays measured once
       outside CI, so a driver change would leave it stale and nothing
       would fail.
     - medium
     - The hold bench prints those delays, and rows hold them to the SDC's
       numbers.
     - The project corner ss_hot and the rows latch_open and shifter_slow at
       ss_hot and latch_close and shifter_fast at the hold corner, whose
       limits are the SDC's own numbers (doc/design_notes.md gives how they
       moved with the wire loads). In the clean-clone CI run of d7c8344 they
       read 0.441 and 4.133 ns at ss_hot and 0.4963 and 0.8495 ns at the hold
       corner, against 0.437, 4.147, 0.497 and 0.849 ns, and the flow met
       flow_setup by 0.0775 ns and flow_hold by 0.108 ns.
   * - D11
     - The benches took 8,949 s of CPU time, so a 2-core CI machine 2.3
       times slower would need about 175 minutes, past the 120 at which CI
       stops.
     - high
     - One transient for both inl sweeps and the model's step, a cheaper
       trim search, a looser truncation error check for the function deck.
     - The README's run table, from the clean-clone CI run of d7c8344: the
       benches took 4,883 s of sampled CPU time (8,949 s before) and the
       run 13 min 12 s on 8 cores. The sampling can miss up to 2 s of each
       process, so the margin under 5,000 s is thin (README, Run times).
   * - D12
     - The noise grid ends at 44.67 MHz, so the printed noise figures are
       about 5% low.
     - low
     - Integrate to 50 MHz.
     - benches/noise.sp integrates one sweep of 20 points a decade that
       ends at 50 MHz exactly. At tt the code 255 figure moved only from
       62.9 to 63.1 uV, because its noise lies mostly at low frequency, and
       the code 0 figure from 5.27 to 5.57 uV (single `signoff sim` runs on
       the extracted array).
   * - P1
     - With the dummy load returning through VSSA, each full-scale edge
       steps VSSA by 18.7 mA and moves VDDA - VSSA by 69 mV with 100 pF of
       decoupling.
     - high
     - The dummy load on its own ground pin VSSL, a bounce budget of 50 mV.
     - The row bounce with the dummy load on VSSL in every packaged bench,
       in the clean-clone CI run named in the README.
   * - P2
     - The 6,000 s CPU budget was already spent before the second revision
       adds its benches.
     - high
     - Cuts from inl, function, trim and model first.
     - The README's run table, from the clean-clone CI run of d7c8344: the
       benches took 4,883 s of sampled CPU time (8,949 s before) and the
       run 13 min 12 s on 8 cores. The sampling can miss up to 2 s of each
       process, so the margin under 5,000 s is thin (README, Run times).
   * - P3
     - One channel's full scale spreads with sigma about 0.37%, so three
       channels differ by more than 1% in 26% of samples.
     - medium
     - Copies, masters and slices sized for sigma at most 0.2% a channel.
     - Open, later work on the RGB channel.
   * - P4
     - With its gate at VSSA the on switch is saturated only below about
       its own threshold, so a switch row fails by construction at ff_hot.
     - medium
     - The headroom row on M1 and M2 with the switch allowed into triode.
     - The row headroom, which reads M1 and M2 alone; the on switch's own
       margin goes to the headroom run's log. The VOFF replica's resistor
       was raised so that VOFF stays at least 0.2 V above the S node of a
       switch in triode at 0.88 V of output (row voff_above_s, printed).
   * - P5
     - One shared register bank for three cores adds about 51 fF to the
       outer channels' outputs, against 78 ps of setup slack.
     - medium
     - Each channel's decoder and output register beside its drivers.
     - Open, later work on the RGB logic.
   * - P6
     - VOFF and VBC built as amplifier loops could meet their rows at 20
       degrees of phase margin with nothing to show it.
     - medium
     - Both stay open-loop, and an amplifier, if one is needed, gets
       phase-margin and start-up rows.
     - VOFF (spice/dac_voff.spice) is a replica unit into a resistor and a
       follower of switch replicas, with no amplifier and no loop, read in
       this review. The VBC replica is later work.
   * - P7
     - The S-line row at 0 V guards only the well-to-substrate junction, so
       an S line at 0.5 V under IOUTB at 0.88 V forward-biases a drain-to-
       well junction by 0.38 V and passes.
     - medium
     - The row junction_bias.
     - The rows junction_bias and junction_bias_step, over the glitch runs
       at three corners and the step run at ss_cold.
   * - P8
     - With capacitance-only extraction the latch clock line is one node,
       so a clock skew row on it reads 0 ps whatever is drawn.
     - medium
     - clock_skew is the drawn switch row's own row, on its extraction with
       resistance.
     - Open, later work on the drawn switch row. Until then the hold and
       function benches print the skew of the floor plan's estimated clock
       line, which is no extraction, and the row latch_skew holds it.
   * - P9
     - The converter's configuration runs no DRC or LVS, so a strap of the
       assembled core too close to a neighbour would land unseen.
     - medium
     - The core gets a configuration of kind analog of its own.
     - Open, later work on the drawn core.
   * - P10
     - Benches share no results, so a model row cannot take its parameters
       from the step or glitch benches, and a model fitted on the step and
       compared on it checks the fit.
     - medium
     - Each model row fits and plays the model in its own command bench,
       fitted on a 0 to 128 edge and compared on the 0 to 255 step and a
       short random record.
     - Open, later work on the model rows.

Review of the CI-budget landing
-------------------------------

The landing that brought CI within its budget was run again from a clean
clone and read block by block. Findings D13 to D15 and N1 are faults of that
landing, and P11 to P15 faults of the work planned from it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D13
     - The operating point is reached only through dynamic gmin stepping,
       and any resistance between the latches' CKAB gates or one 8.7 ohm
       clock riser stops it, so the clock line had no resistance and the
       benches saw no skew.
     - high
     - The latch has no loop while it is transparent, and every
       whole-converter bench starts with CLK and RST_N low, so every latch
       has one DC solution. The clock lines are tapped as the floor plan
       draws them. The remaining gmin stepping comes from the kit's PSP
       models, which export no limiting, on every current-fed diode
       (doc/design_notes.md).
     - Every whole-converter bench of the clean-clone CI run of 714956e
       holds the tapped line, and the rows latch_skew (hold corner) and
       latch_skew_tt read its skew.
   * - D14
     - Setup is met by 78 ps, because the level shifters take 4.13 ns at
       ss_hot so that hold is met.
     - medium
     - A fast level shifter with a short inverter delay in front of the
       latch, and a clock buffer whose CKA and CKAB come from one node.
     - The rows setup_slack (2.88 ns against at least 0.5 ns at the slow
       corner) and hold_margin (0.445 ns at the hold corner), and the four
       SDC rows, in the CI run of 714956e; the hold margin at the
       crossings in doc/crossings.md.
   * - D15
     - The floor plan's wire loads are 190 hand-typed lines.
     - low
     - spice/gen_core.py types out kalvi_core and kalvi_dac from the floor
       plan's lengths, widths and vias.
     - `make build` compares both netlists with the script's output.
   * - N1
     - `make` on a fresh clone stops at once, because the function bench
       needs the drawn array and `make` does not draw it.
     - medium
     - `make` draws the array first.
     - `make` on a fresh clone of 714956e with only PATH and an empty HOME
       built, drew the array and ran the function bench at tt (exit 0,
       7 min 20 s).
   * - P11
     - Extraction renumbers devices, so once the switch row is a listed
       cell the inl, model and power benches read nothing.
     - high
     - Those benches move to IOUT, IOUTB and the supply pins first.
     - Open, later work on the drawn switch row.
   * - P12
     - Model rows fitted and compared at three corners in CI would cost
       1,900 to 3,400 s more.
     - high
     - One command bench at tt, the rest as recorded make targets.
     - Open, later work on the model.
   * - P13
     - Decoupling sized from the charge alone rings with the package at
       about 80 mV peak to peak.
     - medium
     - Size for the ring, or damp it.
     - spice/dac_decap.spice: 129 pF direct and 267 pF behind 2.4 ohm on
       VDDA, sized from full glitch runs at three corners (doc/design_notes.md,
       "Supply decoupling"); 300 pF without damping rang to 66 mV at
       ff_hot. The row bounce in the clean-clone CI run named in the
       README.
   * - P14
     - The glitch figure counts the converter's own 0.9 ns delay, about
       3 pV s at a 1 LSB carry, as glitch.
     - medium
     - The impulse is taken against an ideal 1 LSB first-order step at the
       converter's own delay, read from a full-scale edge of the same run.
     - The row glitch_budget, and tests/test_switching_measure.py (a clean
       delayed step reads zero, a 2 pV s triangle reads 2 pV s).
   * - P15
     - A skew row at 10 ps cannot fail, since the centre-fed line gives
       1.6 ps and an end-fed one 5.9 ps.
     - medium
     - A limit at twice the centre-fed figure.
     - The rows latch_skew and latch_skew_tt at 1.5 ps (0.62 and 0.55 ps in
       the CI run of 714956e), and the planted fault clock_line_end_fed,
       which feeds the line from slot 0 and fails latch_skew with 2.46 ps.
