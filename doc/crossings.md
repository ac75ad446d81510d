# Block benches at the crossings

The sign-off corners pair slow transistors with a hot, low supply and slow passives, and fast
transistors with a cold, high supply and fast passives. The specification's ranges (1.14 to 1.26 V,
-40 to 125 C) also allow the crossings in the table below, and each block's shortest bench runs
once at each of them before the corners count as closed. These runs sit outside CI and outside
sign-off, so a miss here gates nothing by itself. It must be mended and kept as a row, or listed.

| Crossing | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| fast_wcs | ff | 1.26 V | -40 C | wcs |

The crossing fast_wcs keeps the supply and temperature of the locked fast corner and swaps only the
passives, so a difference from the sign-off figures there comes from the resistors, MIM capacitors
and HBTs alone. Its counterpart at the slow corner, slow_bcs, is a locked corner of sign-off, which
judges the block benches' rows there, so it is not run here.

## Running it

Run `make crossings` from the repository root. The run of 40c03bc took 33 minutes of wall time and
92 CPU-minutes, and the command never keeps more than three ngspice processes running at once. qpll/crossings.py
holds the crossing table, builds the kit's model lines for each crossing the way the block
testbenches do for the locked corners, and runs these benches of signoff/pll.toml:

| Block | Bench | Part that runs |
|---|---|---|
| restart cell | restart | the whole bench, both range ends |
| QVCO and buffers | vco | the bank only: every band at both window ends (`python3 -m qpll.vcobench bank`) |
| divider chain | divider | the whole deck |
| converter | dtc | the whole deck |
| detector and pump | detector_pump | the whole deck |
| sampler | sampler_trim, sampler | both decks |

A deck gets the same model lines, cells and .spiceinit as in sign-off, and a command bench gets the
same SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, supply and temperature variables. Each run is
left in build/crossings/CROSSING/BENCH/ with its deck or netlist and its logs.

Every printed `name = value` line whose name is the figure of a row in signoff/pll.limits.toml or
signoff/pll.toml is judged against that row's limits, and the worst value counts. A run that
crashes, times out or logs an ngspice error, a figure that is not printed and a line that does not
read as one finite number all give "no figure", which counts as a failure. The command exits
non-zero unless every row is met.

The loop, settle, model, loop_gain, vco_iq, iq_theory and cycles benches are not run here, because
each takes tens of CPU-minutes a corner or more. The vco bench's preset, tuning and drift runs are
left out for the same reason, so drift_margin is not judged at the crossings (its drift box already
spans the whole temperature and supply range at each corner).

## Results

The table below is written by qpll/crossings.py from the run and must not be edited by hand.

<!-- results: written by python3 -m qpll.crossings -->
Every figure below is from the schematic, by `make crossings` on commit 40c03bc.

| Block | Bench | Crossing | Row | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|---|
| restart cell | restart | slow_cold | restart_offset | restart.offset_ps | 178.2 | at most 160 ps | missed |
| restart cell | restart | fast_hot_low | restart_offset | restart.offset_ps | 617.6 | at most 160 ps | missed |
| restart cell | restart | fast_wcs | restart_offset | restart.offset_ps | 168.6 | at most 160 ps | missed |
| QVCO and buffers | vco | slow_cold | range_low | vco.fmin_ghz | 2.736 | at most 3 GHz | met |
| QVCO and buffers | vco | slow_cold | range_high | vco.fmax_ghz | 3.213 | at least 3.14 GHz | met |
| QVCO and buffers | vco | slow_cold | band_overlap | vco.overlap_mhz | 27.99 | at least 5 MHz | met |
| QVCO and buffers | vco | fast_hot_low | range_low | vco.fmin_ghz | 2.951 | at most 3 GHz | met |
| QVCO and buffers | vco | fast_hot_low | range_high | vco.fmax_ghz | 3.435 | at least 3.14 GHz | met |
| QVCO and buffers | vco | fast_hot_low | band_overlap | vco.overlap_mhz | 34.73 | at least 5 MHz | met |
| QVCO and buffers | vco | fast_wcs | range_low | vco.fmin_ghz | 2.707 | at most 3 GHz | met |
| QVCO and buffers | vco | fast_wcs | range_high | vco.fmax_ghz | 3.176 | at least 3.14 GHz | met |
| QVCO and buffers | vco | fast_wcs | band_overlap | vco.overlap_mhz | 25.91 | at least 5 MHz | met |
| divider chain | divider | slow_cold | divider_count | divider.miscounts | 0 | at most 0 | met |
| divider chain | divider | fast_hot_low | divider_count | divider.miscounts | 0 | at most 0 | met |
| divider chain | divider | fast_wcs | divider_count | divider.miscounts | 0 | at most 0 | met |
| converter | dtc | slow_cold | dtc_range | dtc.range_ps | 856.2 | at least 333.4 ps | met |
| converter | dtc | slow_cold | dtc_error | dtc.inl_lsb | 0.9412 | at most 1 LSB | met |
| converter | dtc | fast_hot_low | dtc_range | dtc.range_ps | 450.9 | at least 333.4 ps | met |
| converter | dtc | fast_hot_low | dtc_error | dtc.inl_lsb | 0.6685 | at most 1 LSB | met |
| converter | dtc | fast_wcs | dtc_range | dtc.range_ps | 676.2 | at least 333.4 ps | met |
| converter | dtc | fast_wcs | dtc_error | dtc.inl_lsb | 0.4162 | at most 1 LSB | met |
| detector and pump | detector_pump | slow_cold | pump_offset | detector_pump.offset_ps | -3.46 | -10 to 10 ps | met |
| detector and pump | detector_pump | fast_hot_low | pump_offset | detector_pump.offset_ps | -4.06 | -10 to 10 ps | met |
| detector and pump | detector_pump | fast_wcs | pump_offset | detector_pump.offset_ps | 7.507 | -10 to 10 ps | met |
| sampler | sampler_trim | slow_cold | sampler_reach | sampler_trim.reach_ps | 42.19 | at least 16 ps | met |
| sampler | sampler_trim | fast_hot_low | sampler_reach | sampler_trim.reach_ps | 17.71 | at least 16 ps | met |
| sampler | sampler_trim | fast_wcs | sampler_reach | sampler_trim.reach_ps | 22.88 | at least 16 ps | met |
| sampler | sampler | slow_cold | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |
| sampler | sampler | fast_hot_low | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |
| sampler | sampler | fast_wcs | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |

| Bench | Crossing | CPU s | Wall s | Run |
|---|---|---|---|---|
| restart | slow_cold | 1189 | 620 | finished |
| restart | fast_hot_low | 1081 | 547 | finished |
| restart | fast_wcs | 987 | 495 | finished |
| vco | slow_cold | 188 | 99 | finished |
| vco | fast_hot_low | 187 | 95 | finished |
| vco | fast_wcs | 198 | 106 | finished |
| divider | slow_cold | 383 | 383 | finished |
| divider | fast_hot_low | 333 | 334 | finished |
| divider | fast_wcs | 343 | 344 | finished |
| dtc | slow_cold | 92 | 92 | finished |
| dtc | fast_hot_low | 93 | 94 | finished |
| dtc | fast_wcs | 104 | 105 | finished |
| detector_pump | slow_cold | 55 | 55 | finished |
| detector_pump | fast_hot_low | 62 | 63 | finished |
| detector_pump | fast_wcs | 65 | 65 | finished |
| sampler_trim | slow_cold | 44 | 44 | finished |
| sampler_trim | fast_hot_low | 46 | 47 | finished |
| sampler_trim | fast_wcs | 36 | 37 | finished |
| sampler | slow_cold | 15 | 15 | finished |
| sampler | fast_hot_low | 14 | 14 | finished |
| sampler | fast_wcs | 14 | 15 | finished |
<!-- end of results -->

## Misses and their causes

Three of the 30 results are not met, all of them restart_offset. Each stays in the table above, and
the causes below are read from the same run (commit 40c03bc, schematic).

At fast_hot_low the restart bench gives 617.6 ps. At 3.00 GHz its releases lie on the tap's
staircase as at the locked corners (169.06 ps). At 3.14 GHz the first edges of the ratio 24 releases
at tap phases 0 to 14 lie +267 to -10 ps from the mean, and those of ratio 25 at phases 0 to 13 lie
-49 to -308 ps from it, so the first count lands about one VCO period earlier at ratio 25 than at
ratio 24. The release at ratio 24, phase 15 gives its first edge 606.83 ps after the mean, about two
periods late, and the release after the last hold comes 319.75 ps (one period) after the first
release of the same phase. The first edge after a release then depends on the first ratio and on
the phase by a whole period or more, so relock would start up to two periods off. The cause has
not been traced. It is listed as crossings_restart.

At slow_cold (178.17 ps) and fast_wcs (168.59 ps) every release lies on the staircase, and the worst
is the known T/2 over a continuous tap phase, for which row restart_offset is listed at every
locked corner. At slow_cold the release after the last hold at 3.00 GHz comes 330.25 ps before the
first release of the same phase, which lies on the retime's decision point. The extra divider edge
that the run of 64584ba gave there at 3.14 GHz, tap phase 10, no longer appears.

The divider chain counts every division at the three crossings. On 64584ba it miscounted 104 of
128 divisions at fast_hot_low, and the cause and the longer loads of the tap buffer and the first
divider cell that mended it are in doc/attempts/divider_count.md.

The converter's endpoint INL reaches 0.94 LSB at slow_cold against 0.54 to 0.59 LSB at the locked
corners, and the sampler's reach is 17.7 ps at fast_hot_low, both met with little margin.
