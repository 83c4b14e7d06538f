# Floor plan

The converter is a column of blocks on the drawn array's centre line. The
logic sits at the bottom edge with the data pins, the switch row runs under
the array on the array's own bus pitch, and the bias sits above the array at
its VBP and VBC pins. The dummy load takes the free strip left of the array.
Nothing here is drawn yet except the array. The wire loads in
spice/kalvi_core.spice and spice/kalvi_dac.spice are estimated from this plan
and typed out by spice/gen_core.py, which holds the lengths, widths and via
counts of the table below, and `make build` checks that the two netlists
equal what the script writes.

```
 y (um)
 731.8 +------------------------------------------------+   IREF, TRIM[3:0], VDDA
       |              +------------------+              |
       |              |     dac_bias     |              |
 647.8 |              +----VBP----VBC----+              |
 643.8 |  +------+  +--------------------------------+  |
       |  |      |  |                                |  |
       |  | dac_ |  |           dac_array            |  |
       |  | load |  |   16 x 16 units, dummy ring    |  |
       |  |      |  |       256.4 x 395.4 um         |  |
       |  |      |  |                                |  |
 250.0 |  +------+  |        S0 .. S18 buses         |  |
 248.4 |     IOUTB  +--------------------------------+  |
 246.0 |       +-------------------------------+        |
       |       | switch row, 19 slots of 12.8  |--------|- IOUT
 184.0 |       +-------------------------------+        |
 150.0 |                +--dac_clkbuf--+                |
 140.0 |       ===== T and B channel ==========         |
       |            +------------------+                |
       |            |   kalvi_logic    |                |
       |            |   140 x 140 um   |                |
   0.0 +------------+------------------+----------------+   D[7:0], CLK, RST_N, VDDD, VSSD
       0                                            330.4  x (um)
```

## Blocks

Coordinates are in um from the converter's lower left corner. The array's
own frame (layout/dac_array.tcl, units from its origin) is placed with its
origin at (92, 284), so its drawn outline, from the VDDA feed bars to the
lowest bus, runs from (70, 248.4) to (326.4, 643.8).

| Block | x | y | Width | Height | Notes |
|---|---|---|---|---|---|
| kalvi_logic | 128.2 | 0 | 140 | 140 | DIE_AREA of flow/config.mk, centred on the array |
| T and B channel | 76.6 | 140 | 243.2 | 10 | 19 tracks on Metal3 |
| dac_clkbuf | 174.2 | 150 | 48 | 30 | centred under slot 9 (x 198.2) |
| dac_voff | 230 | 150 | 60 | 30 | replica and follower; its 140 pF of decoupling sits in the decoupling column |
| switch row | 76.6 | 184 | 243.2 | 62 | 19 slots of 12.8 um, slot k holds driver k and switch pair k |
| dac_array | 70 | 248.4 | 256.4 | 395.4 | units from (92, 284) to (304.4, 636.8) |
| dac_bias | 128.2 | 647.8 | 140 | 80 | two 60 x 60 um cmim decoupling capacitors |
| dac_load | 0 | 250 | 64 | 290 | four rsil strips of 10 x 213.4 um and a 57.7 x 57.7 um cmim |
| decoupling column | 340.4 | 0 | 200 | 731.8 | VOFF's 140 pF (31,800 um2 of hv gate) at the bottom, y 150 to 250, beside the switch row; dac_decap above it (81,900 um2 of hv gate, the cmim over it) |
| converter | 0 | 0 | 540.4 | 731.8 | 0.395 mm2 |

The switch row's slot pitch is 12.8 um, which is eight of the array's 1.6 um
bus pitches, and slot k sits under the column span of bus Sk. Inside a slot,
from the bottom, lie the level shifter (184 to 198), the latch (198 to 210)
with CKA and CKAB crossing the row over it, the gate stage (210 to 220) and
the switch pair (220 to 244) in its own n-well. A pair's n-well must keep
1.8 um from its neighbour's (NW.b1, a different net) and enclose the thick
oxide P+ by 0.62 um (NW.c1), which leaves 9.76 um for the devices. A switch
takes one finger of 3.75 um for each unit of its weight, so the 60 um pairs of
the segments have sixteen fingers a device and must be folded into two rows
when the row is drawn. Each pair's S riser climbs on Metal4 in the free strip at
the right of a unit column (x 9.6 to 11.8 in the unit), where no column track
comes down to the buses.

The OUT and OUTB buses run along the row on TopMetal1, 10 um wide, over the
switch pairs. OUT continues to the IOUT pin on the right edge, and OUTB turns
up at the left end into the dummy load.

The converter is 0.395 mm2 with its decoupling column (0.242 mm2 without),
against the 0.15 mm2 that the architecture budgets. The decoupling alone is
0.114 mm2 of hv gate. The array alone is 0.101 mm2, and the strips beside the logic (about
50 um each side) are empty.

## Pins

| Pin | Edge | Position (um) | Layer |
|---|---|---|---|
| D[7:0] | bottom | x 150 to 250, under the logic | the flow's own pins |
| CLK | bottom | x 120 | Metal4 |
| RST_N | bottom | x 112 | Metal4 |
| VDDD, VSSD | bottom | either side of the logic | TopMetal1 |
| IOUT | right | y 222 to 232 | TopMetal1 |
| IREF, TRIM[3:0] | top | x 150 to 250, above the bias | Metal4 |
| VDDA | top | x 70 to 82 and 314.4 to 326.4, the array's feed bars carried up | TopMetal1 |
| VSSA | top | beside each VDDA pin | TopMetal1 |
| VSSL | left | y 380 to 410, at the middle of the dummy load | TopMetal1 |

The logic's outputs T0 to T14 and B0 to B3 are taken on its top edge in slot
order (B0 leftmost), 5 um apart and centred on x 198.2. The flow places its
pins itself today, so this order still has to be given to it as a pin
constraint.

## Wire loads

Resistance and capacitance per um come from the kit's tech LEF
(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef). The capacitance of a wire of
width w is w times the area term plus twice the edge term. These figures are
to the substrate and hold no coupling to neighbouring wires, so in a dense
channel the real load is higher.

| Layer | Sheet resistance (ohm/sq) | Area capacitance (aF/um2) | Edge capacitance (aF/um) |
|---|---|---|---|
| Metal2 | 0.103 | 18.1 | 44.7 |
| Metal3 | 0.103 | 12.0 | 44.8 |
| Metal4 | 0.103 | 8.94 | 45.0 |
| TopMetal1 | 0.021 | 5.64 | 50.8 |

Via1 to Via4 have 20 ohm a cut. Signal lines take two cuts a via (10 ohm a
level), and the S lines and the clock risers take arrays of eight (2.5 ohm a
level). Each R below includes its vias.

| Net | Layer, width (um) | Length (um) | R (ohm) | C (fF) | Model |
|---|---|---|---|---|---|
| Gk, GBk, gate stage to switch pair | Metal2, 0.3 | 25, matched | 29 | 2.4 | R, half the C at each end |
| Sk, bus to switch pair | Metal4, 2.0 | 55 at most | 12.8 | 5.9 | R, half the C at each end |
| VBP, VBC | Metal3, 0.5 | 16 | 3.3 | 1.5 | C alone |
| IOUT, row to pin | TopMetal1, 10 | 255 | 0.5 | 40, and 0.8 pF of pad and protection | C alone |
| IOUTB, row to dummy load | TopMetal1, 10 | 280 | 0.6 | 44 | C alone |
| Tk, Bk, logic to level shifter | Metal3 and Metal4, 0.3 | 48 + 7.8 per slot from the middle | 56.5 to 80.6 | 4.5 to 11.0 | R, half the C at each end |
| CKA, CKAB riser, buffer to slot 9 | Metal4, 2.0 | 24 | 8.7 | 2.6 | R, half the C at each end |
| CKA, CKAB along the row | Metal3, 1.0 | 12.8 a segment, 230.4 in all | 1.32 a segment | 1.30 a segment | R, half the C at each end, a tap for each latch |
| VOFF along the row | Metal3, 2.0 | 243.2 | | 27.6 | C alone |
| VOFF, row end to its decoupling | Metal3, 4.0 | 40 | 1.0 | 2.3 | not in the netlist, the decoupling is lumped with dac_voff |
| VDDA, VSSA, VDDD, VSSD to dac_decap | TopMetal1, 20 | 100 | 0.1 | 13 | not in the netlist, under the bank's own 0.36 ohm of gate resistance |
| CLK, pin to dac_clkbuf | Metal4, 1.0 | 220 | 53 | 21.8 | R, half the C at each end |
| RST_N, pin to dac_clkbuf | Metal4, 1.0 | 220 | | 22 | C alone |

The T and B lines rise 48 um from the logic's top edge to the level shifter
inputs and run sideways 7.8 um for every slot between the line and the
middle, so B0 and T14 (slots 0 and 18) are the longest at 118 um and T5
(slot 9) the shortest.

The clock lines are fed at slot 9, with one segment of R and C between
neighbouring slots and a tap node for each latch, and each driver's CKA and
CKAB pins sit on its own taps. The benches read the closing skew over the
nineteen taps: 0.55 to 0.68 ps in the CI run of 714956e and at the
crossings (hold and function benches, schematic blocks), under the 1.6 ps
that the Elmore sum gave with the old drivers' 10u write tails on every tap. The same line fed
at slot 0 gives 2.40 ps at tt (by hand) and 2.46 ps at the hold corner (the
planted fault clock_line_end_fed).

VOFF runs along the row to the nineteen gate stages and is taken as a
capacitance alone, because it is a DC rail on its own 140 pF. Its decoupling
sits at the bottom of the decoupling column, 40 um from the right end of the
row, so the strap to it adds about 1 ohm, which the netlist leaves out; at
2 um of Metal3 the 243 um run along the row is about 12.5 ohm.

The supply decoupling (spice/dac_decap.spice) fills the rest of the column,
with its straps on TopMetal1 to the VDDA and VSSA pins at the top and to the
VDDD and VSSD pins at the bottom. The grounds meet only on the board: VSSA
holds every substrate tap, VSSD returns the logic, and VSSL, on the left
edge beside the dummy load, carries the dummy's 18.7 mA alone and keeps off
the substrate. The kit's standard cells tap the substrate from their own
ground rail, so the logic as the flow places it joins VSSD to the substrate,
and the drawn core must settle that (its own rows of taps on VSSA, or the
logic in an isolated well) before LVS can tell the grounds apart.

A line is taken as a capacitance alone where its resistance cannot matter.
VBP and VBC are DC nodes on 5.4 pF of decoupling in the bias. IOUT and IOUTB
carry the output current, so a series resistance of about half an ohm only
moves the switch drains by 10 mV at full scale. RST_N does not move while the
converter runs. The D pins meet the logic at its own edge and carry no wire.
The IOUT figure keeps the 0.8 pF of pad and protection that the earlier
estimate held, and IOUTB, which has no pad, now carries its wire alone
instead of 0.9 pF.
