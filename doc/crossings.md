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

Run `make crossings` from the repository root. It takes about an hour of wall time and never keeps
more than three ngspice processes running at once. qpll/crossings.py holds the crossing table, builds
the kit's model lines for each crossing the way the block testbenches do for the locked corners, and
runs these benches of signoff/pll.toml:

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
Every figure below is from the schematic, by `make crossings` on commit 9b58810.

| Block | Bench | Crossing | Row | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|---|
| restart cell | restart | slow_cold | restart_offset | restart.offset_ps |  | at most 160 ps | no figure (exit 1) |
| restart cell | restart | fast_hot_low | restart_offset | restart.offset_ps |  | at most 160 ps | no figure (exit 1) |
| restart cell | restart | slow_bcs | restart_offset | restart.offset_ps |  | at most 160 ps | no figure (exit 1) |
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
| restart | slow_cold | 744 | 372 | exit 1 |
| restart | fast_hot_low | 667 | 336 | exit 1 |
| restart | slow_bcs | 650 | 327 | exit 1 |
| restart | fast_wcs | 706 | 355 | finished |
| vco | slow_cold | 211 | 111 | finished |
| vco | fast_hot_low | 199 | 101 | finished |
| vco | slow_bcs | 197 | 103 | finished |
| vco | fast_wcs | 199 | 105 | finished |
| divider | slow_cold | 297 | 297 | finished |
| divider | fast_hot_low | 258 | 259 | finished |
| divider | slow_bcs | 7 | 7 | finished |
| divider | fast_wcs | 302 | 302 | finished |
| dtc | slow_cold | 85 | 85 | finished |
| dtc | fast_hot_low | 88 | 88 | finished |
| dtc | slow_bcs | 78 | 78 | finished |
| dtc | fast_wcs | 94 | 94 | finished |
| detector_pump | slow_cold | 51 | 52 | finished |
| detector_pump | fast_hot_low | 48 | 49 | finished |
| detector_pump | slow_bcs | 48 | 48 | finished |
| detector_pump | fast_wcs | 52 | 52 | finished |
| sampler_trim | slow_cold | 43 | 44 | finished |
| sampler_trim | fast_hot_low | 40 | 40 | finished |
| sampler_trim | slow_bcs | 41 | 42 | finished |
| sampler_trim | fast_wcs | 41 | 42 | finished |
| sampler | slow_cold | 15 | 16 | finished |
| sampler | fast_hot_low | 15 | 16 | finished |
| sampler | slow_bcs | 16 | 16 | finished |
| sampler | fast_wcs | 18 | 19 | finished |
<!-- end of results -->
