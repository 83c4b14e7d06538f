# Crossings

The converter's rows are signed off at tt, ss_cold and ff_hot, where process,
temperature and both supplies move together. A block can be at its worst
where they do not, for example a level shifter with a weak 1.08 V input
against a strong 3.63 V load. We therefore run each block's shortest bench
once at the crossings below. These runs are not part of CI:
crossings/kalvi_crossings.toml defines the corners, reuses the benches of
signoff/kalvi.toml and repeats the locked limits as its rows, and it sits
outside signoff/, where CI runs every configuration. Every figure here comes
from the schematic blocks with the drawn array extracted, with the logic as
kit standard-cell transistors and without mismatch, so inl and dnl show the
systematic error alone.

| Crossing | Process | Temperature | VDDA | VDDD | Resistors, capacitors | What it stresses |
|---|---|---|---|---|---|---|
| ss_cold | ss | -20 C | 2.97 V | 1.08 V | wcs | the ss_cold corner of signoff/kalvi.toml, repeated here |
| ff_hot_low | ff | 85 C | 2.97 V | 1.08 V | bcs | fast and hot devices on both low supplies |
| shifter | ss | -20 C | 3.63 V | 1.08 V | wcs | the level shifters, weakest input drive against the strongest pull-up |
| hold | ff | -20 C | 2.97 V | 1.32 V | bcs | the latch hold race, fastest logic against the slowest latch clock |
| ss_hot_low | ss | 85 C | 2.97 V | 1.08 V | wcs | the slowest level-shifter edge, which must settle before the latches open |
| ff_hot_wcs | ff | 85 C | 3.63 V | 1.32 V | wcs | slow passives with fast devices |
| ss_cold_bcs | ss | -20 C | 2.97 V | 1.08 V | bcs | fast passives with slow devices |

The benches are chosen so that each block is covered by the shortest run
that exercises it.

| Bench | Blocks | Kind |
|---|---|---|
| inl | bias, array, switches, drivers, clock buffer, dummy load | DC, by slow output sweeps |
| reset | the whole converter with its logic | transient, 100 ns |
| hold | logic, level shifters, latches, clock buffer | transient, 56 ns |
| trim | the bias law over all sixteen trim codes | transient search at 27 C and nominal supplies, then held at the crossing |

## Results

The crossings were run by `signoff sim crossings/kalvi_crossings.toml inl
reset hold headroom trim -j 3 --out build/crossings` (the command of `make
crossings` with three cores instead of two) on the netlists of commit
f00f670, with the logic as kit standard-cell transistors, the drawn array
extracted, the other blocks from schematic and no mismatch, so inl and dnl
show the systematic error alone. The reset and hold benches run through the
package (benches/include/package.inc). Every row of the configuration is met
at every crossing.

| Crossing | inl (LSB) | dnl (LSB) | unit headroom (V) | M1, M2 margin (V) | reset (mV) | hold margin (ns) | latch skew (ps) | trim steps (%) | fs_trimmed (%) | fs_untrimmed (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.0016 | 0.00010 | 1.515 | 0.211 | 0.0025 | 0.551 | 0.63 | 1.5725 to 1.6277 | 0.333 | 1.277 |
| ff_hot_low | 0.0044 | 0.00018 | 1.661 | 0.175 | 0.0026 | 0.638 | 0.70 | 1.5816 to 1.6199 | 0.271 | 1.342 |
| shifter | 0.0010 | 0.00005 | 2.175 | 0.223 | 0.0029 | 0.469 | 0.60 | 1.5725 to 1.6277 | 0.287 | 1.323 |
| hold | 0.0023 | 0.00010 | 1.677 | 0.171 | 0.0025 | 0.448 | 0.65 | 1.5816 to 1.6199 | 0.297 | 1.312 |
| ss_hot_low | 0.0039 | 0.00023 | 1.501 | 0.213 | 0.0026 | 0.782 | 0.64 | 1.5725 to 1.6277 | 0.326 | 1.287 |
| ff_hot_wcs | 0.0027 | 0.00008 | 2.321 | 0.224 | 0.0031 | 0.477 | 0.70 | 1.5757 to 1.6254 | 0.233 | 1.382 |
| ss_cold_bcs | 0.0018 | 0.00012 | 1.515 | 0.174 | 0.0024 | 0.551 | 0.63 | 1.5780 to 1.6218 | 0.331 | 1.278 |

The limits are those of the locked rows: inl at most 1 LSB, dnl at most
0.5 LSB, reset at most 1.4 mV, hold margin at least 0.3 ns, trim steps 1.2 to
2.0%, fs_trimmed at most 2%, and the project's headroom row, at least
0.15 V for the smaller of a unit's M1 and M2 margins over both outputs and
TRIM 1111b and 1000b. The unit headroom is the inl bench's voltage across
M1 and M2 of segment T0 at code 255. VOFF sits 0.209 to 0.272 V above the S
node of an on switch, least at ff_hot_low. Trim code 7 was chosen
everywhere.

The smallest hold margin is at the hold crossing, as intended, and the
level shifters' crossing (ss, -20 C, VDDA 3.63 V, VDDD 1.08 V) comes next at
0.469 ns. At ss_hot_low, which has the conditions of the ss_hot corner, the
slower write gate settles 1.994 ns after the logic output, over the 1.98 ns
that flow/kalvi_logic.sdc assumed, so the SDC now takes 2.00 ns; the package moved it from 1.976 ns. The
smallest M1 or M2 margin, 0.171 V, is at the hold crossing.

## Failures

The first run of the new drivers at the crossings, at a working commit with
the clock buffer's M7 at 100u, read a hold margin of 0.121 ns at the shifter
crossing, where the clock buffer's level shifter closed the latches 1.25 ns
after CLK. M7 is now 200u (doc/design_notes.md, "Hold at the level shifters'
crossing"). The same run's trim search at ss_cold_bcs stopped with
'timestep too small' at IREF in its power-up ramp, and the inl and trim decks
now start from their operating point instead (doc/design_notes.md, "Power-up
of the inl and trim decks").

Earlier, with the first drivers, the hold margin first read 0.121 ns at the
hold corner and 0.247 ns at ff_hot, and the level-shifter pull-ups were
lengthened, which this design undid (doc/design_notes.md, "Hold margin of
the retiming latches" and "Level shifter fast, hold kept by the latch").

## Run times

The run took 30 min 6 s of wall time and 4,356 s of CPU time (user and
system, the shell's `time`), with three runs at a time, while other runs
shared the machine.
