current_design kalvi_logic

# clock
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# The clock's jitter is not specified; we allow 50 ps.
set_clock_uncertainty 0.05 [get_clocks CLK]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# inputs
# We assume the host drives D and RST_N from registers on the same CLK, each
# through a buffer of drive 4, and that its clock reaches them no later than
# ours. Its clock-to-output and wiring take between 0.1 ns and 2 ns.
set data_inputs [get_ports {D[*] RST_N}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock CLK -max 2.0 $data_inputs
set_input_delay -clock CLK -min 0.1 $data_inputs

# outputs
# Each output carries at most 11 fF of wire (118 um to slot 0 or 18, as in
# spice/kalvi_dac.spice from doc/floorplan.md) and the level shifter's input
# gates in dac_driver (XM1, XM2 and the 4u/0.45u XM3, about 12 fF). We keep
# 20 fF for the wire, because the kit's figures hold no coupling to the
# neighbouring tracks.
set_load 0.030 [all_outputs]

# The outputs are judged against the CLK port, not the tree inside this
# block, because the latches get their clock from the port through
# dac_clkbuf. The four delays below are printed by the hold bench and held
# to these numbers by the rows latch_open, shifter_slow, latch_close and
# shifter_fast of signoff/kalvi.toml, so a change of the drivers or of the
# wire loads (doc/floorplan.md) that moves one fails its row. They were read
# from `signoff sim signoff/kalvi.toml hold --corner ss_hot` (ss, 85 C, VDDA
# 2.97 V, VDDD 1.08 V), `--corner hold` (ff, -20 C, VDDA 2.97 V, VDDD
# 1.32 V) and `--corner ff_hot`, logic and drivers from schematic, array
# extracted, with the estimated wire loads, the tapped latch clock line and
# the supplies through the package, and rounded towards the safe side.

# Setup: new data must have settled at both write gates of the latch (the
# NMOS one above 90% and the PMOS one below 10% of VDDA) before the latch
# opens, so that every switch moves on the falling edge. The falling edge
# comes as early as 45% of the period (CLK duty cycle 45 to 55%), and CKAB
# rises through 0.40 V at least 1.13 ns after it at ss_hot (1.2073 ns). The
# slower write gate settles at most 2.00 ns after its logic output crosses
# VDDD/2 (1.9943 ns; 1.9756 ns before the package).
set duty_min 0.45
set latch_open 1.13
set shifter_slow 2.00
set_output_delay -clock CLK -max \
    [expr {$clk_period - ($duty_min * $clk_period + $latch_open - $shifter_slow)}] [all_outputs]

# Hold: the latch closes where CKA rises through CKAB, at most 0.445 ns after
# the rising edge (0.4288 ns at ff_hot, 0.3769 ns at the hold corner), and
# the first write gate to turn on passes its threshold at least 0.663 ns
# after its logic output crosses VDDD/2 (0.6837 ns at the hold corner,
# 0.7607 ns at ff_hot). The outputs may change early only as far as still
# leaves the 0.3 ns that the hold_margin row asks for.
set latch_close 0.445
set shifter_fast 0.663
set hold_margin 0.3
set_output_delay -clock CLK -min \
    [expr {$shifter_fast - $latch_close - $hold_margin}] [all_outputs]
