# Crossings

The converter's rows are signed off at tt, ss_cold and ff_hot, where process,
temperature and both supplies move together. A block can be at its worst
where they do not, for example a level shifter with a weak 1.08 V input
against a strong 3.63 V load. We therefore run each block's shortest bench
once at the crossings below. These runs are not part of CI:
crossings/kalvi_crossings.toml defines the corners, reuses the benches of
signoff/kalvi.toml and repeats the locked limits as its rows, and it sits
outside signoff/, where CI runs every configuration. Every figure here comes
from the schematic netlists (the runs were made before the array was drawn),
except the one ss_hot_low inl run named below, with the logic as kit
standard-cell transistors and without mismatch, so inl and dnl show the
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

The crossings were run by `make crossings`, which calls
`signoff sim crossings/kalvi_crossings.toml inl reset hold trim -j 2 --out build/crossings`,
at commit 2d600a2, a working commit that is not in the history: its
changes were committed again, together with later ones, as 888f11c. The ss_hot_low crossing was added after that run and was
run alone, with `--corner ss_hot_low -j 1 --out build/crossings_ss_hot`.
Every row of the configuration is met at every crossing. In that run the
inl bench gave no figure at ss_hot_low; the figure in the table comes from
the later deck described under Failures.

| Crossing | inl (LSB) | dnl (LSB) | M1 / M2 margin (V) | reset (mV) | hold margin (ns) | trim steps (%) | fs_trimmed (%) | fs_untrimmed (%) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.0032 | 0.0012 | 0.366 / 0.384 | 3.9e-7 | 0.961 | 1.5998 to 1.6005 | 0.333 | 1.274 |
| ff_hot_low | 0.0033 | 0.0012 | 0.449 / 0.327 | 6.8e-5 | 0.940 | 1.5997 to 1.6006 | 0.271 | 1.337 |
| shifter | 0.0060 | 0.0008 | 0.381 / 1.032 | 4.0e-7 | 0.982 | 1.5998 to 1.6005 | 0.297 | 1.312 |
| hold | 0.0020 | 0.0007 | 0.369 / 0.568 | 8.3e-6 | 0.533 | 1.5997 to 1.6006 | 0.306 | 1.303 |
| ss_hot_low | 0.0048 (later deck, extracted array) | 0.0025 (same run) | 0.439 / 0.143 | 1.9e-5 | 1.288 | 1.5998 to 1.6005 | 0.321 | 1.285 |
| ff_hot_wcs | 0.0037 | 0.0006 | 0.466 / 0.973 | 1.7e-4 | 0.642 | 1.5997 to 1.6003 | 0.237 | 1.372 |
| ss_cold_bcs | 0.0023 | 0.0012 | 0.366 / 0.384 | 5.8e-7 | 0.961 | 1.5998 to 1.6006 | 0.333 | 1.275 |

The limits are those of the locked rows: inl at most 1 LSB, dnl at most
0.5 LSB, reset at most 1.4 mV, hold margin at least 0.3 ns, trim steps 1.2 to
2.0%, fs_trimmed at most 2%. The M1 and M2 margins are the inl bench's
saturation margins of a unit cell at code 255. Every reset run reached
0.709 V on code 255 before RST_N fell, so every latch flipped at every
crossing. Trim code 7 was chosen everywhere.

The smallest hold margin is at the hold crossing, as intended. The price of
the slow level-shifter edge shows at ss_hot_low, where the new data reaches
90% of VDDA 4.5 ns after the rising CLK edge, 0.5 ns before the latches open,
and stands at 96% of VDDA when they do. At ss_cold and ff_hot_low it reaches
90% after 3.5 ns. The smallest cascode margin (M2, 0.14 V) is also at
ss_hot_low. The passive corners hardly move anything, since the kit's
resistors and capacitors sit only in the bias decoupling and the dummy load:
ss_cold_bcs differs from ss_cold by under 0.001 LSB and 0.001%.

## Failures

The first hold runs, with the driver's level-shifter pull-ups M5 and M6 at
0.5u/1u, missed the hold margin row:

| Command | Corner | margin_ns |
|---|---|---|
| `signoff sim signoff/kalvi.toml hold --corner hold` | hold | 0.121 |
| `signoff sim signoff/kalvi.toml hold --corner ff_hot` | ff_hot | 0.247 |

Those runs used the hold bench of the working commit 2d600a2 on the driver
of commit 2ad9bbc. M5 and M6 are now 0.5u/2u (doc/design_notes.md, "Hold margin of
the retiming latches"), and every crossing above was run with them. The hold
corner and the hold_margin row (at hold and ff_hot) are kept in
signoff/kalvi.toml.

At ss_hot_low the inl post script refused the all-on sweep ("no single
positive load resistance", worst residual 0.330 mV against 0.2 mV). The
bench starts its sweep 300 ns into the run, but at this crossing the switch
currents were still 6% high at 295 ns and settled only by about 410 ns, so
the first points of the sweep carry charging current of the output node. The
same deck with the sweep moved 1000 ns later, run by hand on the same
netlist, gives 0.0042 LSB of inl and 0.0025 LSB of dnl. benches/inl.sp now
starts its sweep at 1.3 us for every run. With that deck and the drawn array
extracted, `signoff sim crossings/kalvi_crossings.toml inl --corner ss_hot_low`
gives 0.0048 LSB of inl and 0.0025 LSB of dnl (52 CPU s), and the same deck
at tt in signoff/kalvi.toml gives 0.0021 LSB and 0.0007 LSB (54 CPU s).

## Run times

CPU seconds of each ngspice run, read from `ps` every 2 s while other
simulations shared the 8 cores. The `make crossings` run took 2512 CPU
seconds and 24 minutes of wall time on two cores, and the ss_hot_low run 318
CPU seconds.

| Crossing | inl | reset | hold | trim search | trim held |
|---|---|---|---|---|---|
| ss_cold | 26 | 88 | 92 | 163 | 27 |
| ff_hot_low | 20 | 87 | 85 | 179 | 26 |
| shifter | 25 | 104 | 102 | 172 | 27 |
| hold | 19 | 101 | 97 | 184 | 25 |
| ss_hot_low | 30 | 85 | 74 | 105 | 17 |
| ff_hot_wcs | 21 | 88 | 94 | 177 | 26 |
| ss_cold_bcs | 22 | 89 | 90 | 171 | 26 |
