# Integrated jitter (row jitter)

The row jitter holds the integrated jitter of the output from 10 kHz to 100 MHz at the slow corner,
after LMS, to 1.5 ps rms. The model bench estimates it at slow as described in doc/model.md (Noise
and jitter): the random shares come from the ISF and `.noise` runs of the blocks through the linear
loop, and the converter's quantization, INL and gain residue come from noiseless runs of the
event-driven model with the converter table that the bench measures at the corner. The worst of a
sweep of fractions is the figure.

## Figures

Every figure is a model estimate on parameters measured on the schematic at slow, from
`signoff sim signoff/pll.toml model --corner slow`.

| Attempt | Converter | jitter_ps | Worst ratio | Largest share |
|---|---|---|---|---|
| 1 | without the fixed ramp load, endpoint INL 6.27 LSB at slow | 6.230 | 25 - 1/512 | INL 6.217 ps |
| 2 | with the fixed ramp load (spice/dtc.sp), endpoint INL 0.54 LSB at slow | 1.107 (met) | 25 - 0.00005 | quantization 0.897 ps |

In attempt 2 the shares at the worst ratio are 0.897 ps from the quantization staircase, 0.530 ps
from the INL, 0.251 ps from the pump, 0.181 ps from the gain after LMS, 0.123 ps from R1 and R3,
0.114 ps from the QVCO, 0.110 ps from the reference floor and 0.048 ps from the converter's thermal
noise. The random shares add to about 0.33 ps at every ratio.

| Ratio | Attempt 1 total (ps) | Attempt 2 total (ps) | Attempt 2 INL share (ps) |
|---|---|---|---|
| 24 + 0.00005 | 5.049 | 1.103 | 0.528 |
| 24 + 1/512 | 6.203 | 0.895 | 0.798 |
| 24 + 1/64 | 4.004 | 0.713 | 0.598 |
| 24 + 1/16 | 0.984 | 0.377 | 0.155 |
| 24.25 | 0.322 | 0.313 | 0.018 |
| 25 - 1/512 | 6.230 | 0.909 | 0.810 |
| 25 - 0.00005 | | 1.107 | 0.530 |
| 25.12 | 0.527 | 0.349 | 0.041 |

## Cause in attempt 1

The converter's INL passed to the output. Its endpoint INL was 6.27 LSB at slow, a bow of about
18 ps over the codes. When the fraction lies within about 1/64 of an integer, the code pattern
sweeps all codes more slowly than the loop bandwidth, so the output follows the bow. At 1/512 the
code pattern repeats every 4.1 us (244 kHz), and the output carried 6.2 ps rms of it. Gain LMS
can't remove a bow. The fixed ramp load of the converter (doc/attempts/dtc_error.md) cut the INL
to 0.54 LSB at slow, which met the row in attempt 2.

## Margin

At 0.00005 from an integer the quantization staircase of the code is the largest share (0.90 ps),
because the code steps by one LSB every few hundred cycles, inside the loop bandwidth. Noise
shaping of the truncated code bits (design review DR24) would move it above the bandwidth. It is
not built.
