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
<!-- end of results -->
