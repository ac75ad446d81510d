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

The last results come from `signoff sim signoff/sweeps.toml vco_iq --samples 8` at each corner,
on the schematic, with the bench as committed:

| Corner | iq_error_deg over the 8 samples | Worst sample | i_leads_q |
|---|---|---|---|
| typ | 0.471 to 3.199 | 2 | 1 in every sample |
| slow | 0.565 to 5.239 | 2 | 1 in every sample |
| fast | 0.582 to 2.859 | 2 | 1 in every sample |

Row iq_error (at most 3 deg) is missed at typ and slow. In typ sample 2 the tanks are in
quadrature within 0.1 deg, and the Q pair's duty error of about 2.7 deg comes from the CML output
buffers' offset (spacings 90.8, 86.8, 90.3 and 92.1 deg). Row iq_sequence is met in every sample.
Both rows stay on the pending list, because sign-off doesn't run the bench.
