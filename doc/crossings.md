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
| slow_bcs | ss | 1.14 V | 125 C | bcs |
| fast_wcs | ff | 1.26 V | -40 C | wcs |

The two passive crossings keep the supply and temperature of the locked slow and fast corners and
swap only the passives, so a difference from the sign-off figures at those corners comes from the
resistors, MIM capacitors and HBTs alone.

## Running it

Run `make crossings` from the repository root. It takes about 30 minutes of wall time and 80 to 90
CPU-minutes, and never keeps more than three ngspice processes running at once. qpll/crossings.py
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
Every figure below is from the schematic, by `make crossings` on commit 64584ba.

| Block | Bench | Crossing | Row | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|---|
| restart cell | restart | slow_cold | restart_offset | restart.offset_ps |  | at most 160 ps | no figure (exit 1: restart: ratio 24, phase 10: 2 divider edges before the hold) |
| restart cell | restart | fast_hot_low | restart_offset | restart.offset_ps |  | at most 160 ps | no figure (exit 1: restart: ratio 25, phase 0: no divider edge after the converted edge) |
| restart cell | restart | slow_bcs | restart_offset | restart.offset_ps |  | at most 160 ps | no figure (exit 1: restart: ratio 24, phase 0: no divider edge after the converted edge) |
| restart cell | restart | fast_wcs | restart_offset | restart.offset_ps | 168.7 | at most 160 ps | missed |
| QVCO and buffers | vco | slow_cold | range_low | vco.fmin_ghz | 2.736 | at most 3 GHz | met |
| QVCO and buffers | vco | slow_cold | range_high | vco.fmax_ghz | 3.213 | at least 3.14 GHz | met |
| QVCO and buffers | vco | slow_cold | band_overlap | vco.overlap_mhz | 27.99 | at least 5 MHz | met |
| QVCO and buffers | vco | fast_hot_low | range_low | vco.fmin_ghz | 2.951 | at most 3 GHz | met |
| QVCO and buffers | vco | fast_hot_low | range_high | vco.fmax_ghz | 3.435 | at least 3.14 GHz | met |
| QVCO and buffers | vco | fast_hot_low | band_overlap | vco.overlap_mhz | 34.73 | at least 5 MHz | met |
| QVCO and buffers | vco | slow_bcs | range_low | vco.fmin_ghz | 2.977 | at most 3 GHz | met |
| QVCO and buffers | vco | slow_bcs | range_high | vco.fmax_ghz | 3.469 | at least 3.14 GHz | met |
| QVCO and buffers | vco | slow_bcs | band_overlap | vco.overlap_mhz | 39.73 | at least 5 MHz | met |
| QVCO and buffers | vco | fast_wcs | range_low | vco.fmin_ghz | 2.707 | at most 3 GHz | met |
| QVCO and buffers | vco | fast_wcs | range_high | vco.fmax_ghz | 3.176 | at least 3.14 GHz | met |
| QVCO and buffers | vco | fast_wcs | band_overlap | vco.overlap_mhz | 25.91 | at least 5 MHz | met |
| divider chain | divider | slow_cold | divider_count | divider.miscounts | 0 | at most 0 | met |
| divider chain | divider | fast_hot_low | divider_count | divider.miscounts | 104 | at most 0 | missed |
| divider chain | divider | slow_bcs | divider_count | divider.miscounts | 128 | at most 0 | missed |
| divider chain | divider | fast_wcs | divider_count | divider.miscounts | 0 | at most 0 | met |
| converter | dtc | slow_cold | dtc_range | dtc.range_ps | 856.2 | at least 333.4 ps | met |
| converter | dtc | slow_cold | dtc_error | dtc.inl_lsb | 0.9412 | at most 1 LSB | met |
| converter | dtc | fast_hot_low | dtc_range | dtc.range_ps | 450.9 | at least 333.4 ps | met |
| converter | dtc | fast_hot_low | dtc_error | dtc.inl_lsb | 0.6685 | at most 1 LSB | met |
| converter | dtc | slow_bcs | dtc_range | dtc.range_ps | 534.7 | at least 333.4 ps | met |
| converter | dtc | slow_bcs | dtc_error | dtc.inl_lsb | 0.594 | at most 1 LSB | met |
| converter | dtc | fast_wcs | dtc_range | dtc.range_ps | 676.2 | at least 333.4 ps | met |
| converter | dtc | fast_wcs | dtc_error | dtc.inl_lsb | 0.4162 | at most 1 LSB | met |
| detector and pump | detector_pump | slow_cold | pump_offset | detector_pump.offset_ps | -3.46 | -10 to 10 ps | met |
| detector and pump | detector_pump | fast_hot_low | pump_offset | detector_pump.offset_ps | -4.06 | -10 to 10 ps | met |
| detector and pump | detector_pump | slow_bcs | pump_offset | detector_pump.offset_ps | -7.174 | -10 to 10 ps | met |
| detector and pump | detector_pump | fast_wcs | pump_offset | detector_pump.offset_ps | 7.507 | -10 to 10 ps | met |
| sampler | sampler_trim | slow_cold | sampler_reach | sampler_trim.reach_ps | 42.19 | at least 16 ps | met |
| sampler | sampler_trim | fast_hot_low | sampler_reach | sampler_trim.reach_ps | 17.71 | at least 16 ps | met |
| sampler | sampler_trim | slow_bcs | sampler_reach | sampler_trim.reach_ps | 41.25 | at least 16 ps | met |
| sampler | sampler_trim | fast_wcs | sampler_reach | sampler_trim.reach_ps | 22.88 | at least 16 ps | met |
| sampler | sampler | slow_cold | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |
| sampler | sampler | fast_hot_low | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |
| sampler | sampler | slow_bcs | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |
| sampler | sampler | fast_wcs | sampler_sign | sampler.sign_ok | 1 | at least 1 | met |

| Bench | Crossing | CPU s | Wall s | Run |
|---|---|---|---|---|
| restart | slow_cold | 647 | 325 | exit 1: restart: ratio 24, phase 10: 2 divider edges before the hold |
| restart | fast_hot_low | 617 | 311 | exit 1: restart: ratio 25, phase 0: no divider edge after the converted edge |
| restart | slow_bcs | 595 | 299 | exit 1: restart: ratio 24, phase 0: no divider edge after the converted edge |
| restart | fast_wcs | 682 | 342 | finished |
| vco | slow_cold | 187 | 97 | finished |
| vco | fast_hot_low | 178 | 93 | finished |
| vco | slow_bcs | 211 | 106 | finished |
| vco | fast_wcs | 247 | 130 | finished |
| divider | slow_cold | 270 | 271 | finished |
| divider | fast_hot_low | 265 | 266 | finished |
| divider | slow_bcs | 6 | 7 | finished |
| divider | fast_wcs | 274 | 274 | finished |
| dtc | slow_cold | 75 | 76 | finished |
| dtc | fast_hot_low | 75 | 76 | finished |
| dtc | slow_bcs | 77 | 78 | finished |
| dtc | fast_wcs | 83 | 84 | finished |
| detector_pump | slow_cold | 48 | 49 | finished |
| detector_pump | fast_hot_low | 52 | 53 | finished |
| detector_pump | slow_bcs | 54 | 55 | finished |
| detector_pump | fast_wcs | 49 | 50 | finished |
| sampler_trim | slow_cold | 37 | 37 | finished |
| sampler_trim | fast_hot_low | 36 | 36 | finished |
| sampler_trim | slow_bcs | 39 | 40 | finished |
| sampler_trim | fast_wcs | 37 | 37 | finished |
| sampler | slow_cold | 16 | 17 | finished |
| sampler | fast_hot_low | 19 | 19 | finished |
| sampler | slow_bcs | 20 | 20 | finished |
| sampler | fast_wcs | 16 | 17 | finished |
<!-- end of results -->

## Misses and their causes

Six of the 40 results are not met. Each stays in the table above, and the causes below are read from
the same run (commit 64584ba, schematic) unless a paragraph names another run. The run of commit
9b58810 gave the same figures.

The divider chain fails at both crossings that put the bcs passives at 125 C and 1.14 V. At
fast_hot_low it miscounts 104 of 128 divisions, which come out as 24 or 26 periods whatever was
programmed, or as two or three divisions merged into one. At slow_bcs the divider output never rises
at all. The restart bench shows the same fault from the other side. At fast_hot_low every release
with a first count of 20 (ratio 24) gives its first edge, while every release with a first count of
21 (ratio 25) gives none, so the first cell fails at least whenever its swallow input (p0) is set.
At slow_bcs no release gives an edge. Both benches feed the tap buffer and the chain from fixed 50
uA bench sources, and at the locked slow corner (same transistors, supply and temperature, wcs
passives) the chain miscounts nothing and every release gives its first edge.

A 24 ns diagnostic run of a copy of the divider deck, which only writes the first cell's nodes (not
kept in the project, run on commit 9b58810 with the same header and cells), locates the fault in the
first cell's end-of-cycle latch. Its output eoc swings over 0.644 to 1.070 V at slow, but over 0.705
to 1.001 V at fast_hot_low and only 0.729 to 0.854 V at slow_bcs, where the CMOS stage after it
never switches and div stays at 0 V. The tap buffer's differential swing, which clocks that latch,
falls from 0.47 V at slow to 0.41 V at fast_hot_low and 0.39 V at slow_bcs, because the bcs
resistors are 10% lower (234 against 260 ohm a square) under the same current. Raising both bench
currents to 60 and 70 uA at slow_bcs did not start the chain, so the fixed bench current is not the
whole cause.

At slow_cold the restart bench stopped at 3.14 GHz, ratio 24, tap phase 10. That release gave a
divider edge 6.89 VCO periods after the converted edge and its proper edge at 26.91 periods, two
edges before the hold, so the bench reports no offset. Phases 9 and 11 give their first edge at
23.97 and 24.84 periods, so phase 10 falls on the retime's decision point, where the released chain
gives an early extra edge. An extra divider edge would step the accumulator and clock LMS and the
sampler.

At fast_wcs the restart offset is 168.74 ps (168.74 ps at 3.00 GHz and 160.91 ps at 3.14 GHz). This
is the known spread of T/2 over a continuous tap phase, for which row restart_offset is already
listed as unmet at every locked corner.

The converter's endpoint INL reaches 0.94 LSB at slow_cold against 0.54 to 0.56 LSB at the locked
corners, and the sampler's reach is 17.7 ps at fast_hot_low, both met with little margin.
