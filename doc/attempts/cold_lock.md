# cold_lock

The model bench runs pll_core around the loop model in cocotb at each corner's own parameters
(every band measured at mid-window, the restart offsets of the restart bench and the converter's
delay at code 0 of the dtc bench). Cold lock is judged at N = 24.00, 24.002, 24.56, 24.995,
25.0025 and 25.12, each with the latest and the earliest restart offset. At slow, N = 25.12 never
settles within its 32 us record, so its figure is the least it can be, 29.96 us (schematic,
build/cosim_h/slow_rows, the bench's lock rows run by hand on the parameters of the model bench
run build/cosim_h/signoff_slow2, which its 20 minute limit stopped). The other ratios settle in
4.6 to 11.7 us.

## Cause

Band search keeps the highest band whose count at vtune 0.60 V lies below the target. At slow,
band 14 runs at about 3.1425 GHz at 0.60 V, just above 3.14 GHz, so band 13 is kept. Band 13
reaches only about 3.136 GHz at the window's top (0.80 V), so vtune climbs to the model's bound
(0.845 V) and the phase error grows by about 1.5 ps a reference cycle (190 ppm) for the rest of
the run. The model bench's own search for the range ends puts N = 25.12 in band 14 at 0.586 V.

The lock flag is still set after 2086 cycles, with the frequency 190 ppm off.

## Attempts

| Run | Change | N = 25.12 at slow |
|---|---|---|
| build/cosim_h/signoff_slow | cosim bounds, detector kept through the preset, plan converter table | not settled (at least 29.96 us); 24.002 and 25.0025 not settled either, from single-cycle steps of one VCO period at each wrap of the residue |
| build/cosim_h/slow_delay | the converter's delay at code 0 (449.8 ps) added to its table | not settled (at least 29.96 us); 24.002 and 25.0025 settle in 11.6 us |

The band kept is set by the logic (rtl/band_search.sv), which the architecture asks to keep the
band nearest the target. The miss stays until band search keeps a band that holds the target
inside the window at every corner.
