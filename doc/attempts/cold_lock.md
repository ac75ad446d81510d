# cold_lock

The model bench runs pll_core around the loop model in cocotb at each corner's own parameters
(every band measured at mid-window, the restart offsets of the restart bench and the converter's
delay at code 0 of the dtc bench). Cold lock is judged at N = 24.00, 24.002, 24.56, 24.995,
25.0025 and 25.12, each with the latest and the earliest restart offset.

With band search keeping the band nearest the target at mid-window, every ratio settles at every
corner. The worst case is 12.54 us at typ, 12.85 us at slow and 12.33 us at fast (schematic,
build/band_h/rows_typ, rows_slow and rows_fast, the lock rows run by hand on the parameters that
the model bench kept in the sign-off run of 85cc331). Relock takes at most 0.85, 0.99 and 0.72 us.

| Corner | 24.00 | 24.002 | 24.56 | 24.995 | 25.0025 | 25.12 | Relock, carry 0 and 1 | CPU |
|---|---|---|---|---|---|---|---|---|
| typ | 5.51 | 12.54 | 12.52 | 12.51 | 12.51 | 12.53 | 0.85, 0.85 | 69 s |
| slow | 5.89 | 12.78 | 12.78 | 12.78 | 12.85 | 12.79 | 0.99, 0.99 | 72 s |
| fast | 5.24 | 12.32 | 12.33 | 12.31 | 12.30 | 12.30 | 0.72, 0.72 | 69 s |

Times are in us, the worst of both restart offsets. The pair step of the search adds 149
reference cycles (1.2 us) to every cold lock. At slow, N = 24.995 and 25.0025 lie within 1 MHz of
the middle between bands 13 and 14, and the search kept band 14 with the latest restart offset
and band 13 with the earliest. Both bands hold the target inside the window (0.49 to 0.72 V).

## Cause of the miss

Band search kept the highest band whose count at vtune 0.60 V lay below the target. At slow,
band 14 runs at about 3.142 GHz at 0.60 V, just above 3.14 GHz, so band 13 was kept. Band 13
reaches only about 3.136 GHz at the window's top (0.80 V), so vtune climbed to the model's bound
(0.845 V) and the phase error grew by about 1.5 ps a reference cycle (190 ppm) for the rest of
the run. The lock flag was set all the same, because a count of 64 can't see that error.

## Attempts

| Run | Change | N = 25.12 at slow |
|---|---|---|
| build/cosim_h/signoff_slow | cosim bounds, detector kept through the preset, plan converter table | not settled (at least 29.96 us); 24.002 and 25.0025 not settled either, from single-cycle steps of one VCO period at each wrap of the residue |
| build/cosim_h/slow_delay | the converter's delay at code 0 (449.8 ps) added to its table | not settled (at least 29.96 us); 24.002 and 25.0025 settle in 11.6 us |
| build/band_h/rows_slow | band search keeps the nearer of the highest band below the target and the band above it, from the sign of their mean error over a pair step of two windows | settles in 12.79 us in band 14 at 0.587 V |
