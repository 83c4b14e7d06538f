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
