# Sweeps outside CI

Some benches run too long or too many times to sit in the sign-off run, so they run from make
targets and their last results are recorded here, misses included.

## Oscillator I/Q over mismatch

`make iq` runs the vco_iq bench (qpll/iqbench.py) through signoff/sweeps.toml over 8 mismatch
samples with fixed seeds at every corner. Sign-off starts its benches in the order of the
specification's rows, and these 24 runs come ahead of the whole transistor loop, which they would
hold back by about 20 minutes.

Each run finds the band and vtune that hold 3.00 and 3.14 GHz at its corner and sample, kicks the
tanks with I leading, and measures the worst of the four phase spacings at the buffer outputs from
their differential crossings. It also starts the oscillator from a kick at 0 or 180 degrees, from
Q leading I at full swing, and, at the low end, through a wake from standby, and prints
`i_leads_q = 1` when every start ends with I leading Q.

The last results come from `signoff sim signoff/sweeps.toml vco_iq --samples 8 -j 2` at each
corner, on the schematic, with the duty-cycle loop in the I and Q drivers (spice/cml_driver.sp) and
the plain cml_buffer on the tap and its dummy:

| Corner | iq_error_deg over the 8 samples | Worst sample | i_leads_q | CPU | Wall |
|---|---|---|---|---|---|
| typ | 0.258 to 1.643 | 4 | 1 in every sample | 1544 s | 520 s |
| slow | 0.148 to 1.594 | 4 | 1 in every sample | 1490 s | 493 s |
| fast | 0.290 to 1.581 | 4 | 1 in every sample | 1545 s | 522 s |

Rows iq_error (at most 3 deg) and iq_sequence are met in every sample. Without the loop the
buffers' offset turned into duty error and iq_error reached 3.199 deg at typ and 5.239 deg at slow
(doc/attempts/iq_error.md). The bench reads the spacings 6 to 8 ns after the operating point,
before the loop has settled. Both rows stay on the pending list, because sign-off doesn't run the
bench.
