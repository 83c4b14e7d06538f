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
reset hold trim -j 5 --out build/crossings` (the command of `make crossings`
with five cores instead of two) at commit 714956e, with the logic as kit
standard-cell transistors, the drawn array extracted, the other blocks from
schematic and no mismatch, so inl and dnl show the systematic error alone.
Every row of the configuration is met at every crossing.

| Crossing | inl (LSB) | dnl (LSB) | unit headroom (V) | reset (mV) | hold margin (ns) | latch skew (ps) | trim steps (%) | fs_trimmed (%) | fs_untrimmed (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.0013 | 0.00007 | 1.515 | 0.0025 | 0.552 | 0.60 | 1.5873 to 1.6147 | 0.334 | 1.274 |
| ff_hot_low | 0.0033 | 0.00011 | 1.661 | 0.0026 | 0.637 | 0.68 | 1.5895 to 1.6121 | 0.272 | 1.338 |
| shifter | 0.0008 | 0.00003 | 2.175 | 0.0029 | 0.469 | 0.57 | 1.5873 to 1.6147 | 0.297 | 1.313 |
| hold | 0.0017 | 0.00006 | 1.677 | 0.0025 | 0.445 | 0.62 | 1.5895 to 1.6121 | 0.307 | 1.302 |
| ss_hot_low | 0.0037 | 0.00021 | 1.501 | 0.0026 | 0.783 | 0.61 | 1.5873 to 1.6147 | 0.323 | 1.286 |
| ff_hot_wcs | 0.0021 | 0.00007 | 2.321 | 0.0031 | 0.478 | 0.66 | 1.5879 to 1.6138 | 0.237 | 1.374 |
| ss_cold_bcs | 0.0013 | 0.00007 | 1.515 | 0.0024 | 0.554 | 0.60 | 1.5891 to 1.6124 | 0.334 | 1.274 |

The limits are those of the locked rows: inl at most 1 LSB, dnl at most
0.5 LSB, reset at most 1.4 mV, hold margin at least 0.3 ns, trim steps 1.2 to
2.0%, fs_trimmed at most 2%. The unit headroom is the inl bench's voltage
across M1 and M2 of segment T0 at code 255. The reset figure is now a few
uV rather than well under one, because the off switches' gates sit at VOFF,
about 0.2 V above their source, instead of VDDA. Trim code 7 was chosen
everywhere.

The smallest hold margin is at the hold crossing, as intended. The level
shifters' crossing (ss, -20 C, VDDA 3.63 V, VDDD 1.08 V) comes next at
0.469 ns. At ss_hot_low the slower write gate settles 1.98 ns after the logic
output, 2.7 ns before the latches can open at 45% duty.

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

The run took 6 min 23 s of wall time and 1,784 s of CPU time (user and
system, the shell's `time`), with five runs at a time.
