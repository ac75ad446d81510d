# Converter INL (row dtc_error)

The converter (spice/dtc.sp) discharges its ramp node through XR1 when the reference rises, and
the restoring inverter (XMP5, XMN5) turns the ramp into an edge. Each code bit connects a cmim to
the ramp through its switch, so the ramp's time constant, and with it the delay, grows with the
code. The row dtc_error holds the endpoint INL, the largest deviation of any code's delay from the
straight line through codes 0 and 255, to 1 LSB at every corner.

## Bench

bench/dtc.sp (bench `dtc` in signoff/pll.toml) drives the converter as the loop does. The
reference comes from a source with 100 ps edges through a kit sg13g2_inv_4, and each code bit
comes through a kit sg13g2_buf_2 and changes 3 ns after a rising edge at the converter's input,
after the converted edge has left and before the input falls. The output carries the measured
input charge of the detector's ref input and the sampler's clk input (11.6 to 12.5 fF and 13.2 to
13.6 fF over the corners, 25 fF in the deck) and 10 fF of route, so the bench holds the converter
alone and serves a drawn converter unchanged.

The first transient sweeps codes 0 to 255 at the 8 ns reference period, one code a period, and
writes the code-to-delay table to dtc_table.txt in the run folder. The second runs a 32-cycle
sequence in which the code changes every cycle (full-scale jumps, an accumulator with fraction
0.3871 and a pseudo-random run) and compares each delay with the table. The bench prints:

| Figure | Meaning |
|---|---|
| range_ps | delay at code 255 less the delay at code 0 |
| step_max_ps | largest step between neighbouring codes, in magnitude |
| step_mean_ps | range_ps / 255, the LSB |
| inl_lsb | endpoint INL, largest magnitude |
| inl_pwl16_lsb | largest residue after a correction by 16 chords through codes 0, 16, 32 ... 240, 255 |
| history_ps | largest difference between a delay of the every-cycle run and the table |

A run takes about 4 CPU-minutes a corner. The sweep can't use a shorter period, because the delay
depends on it. With the final design at the slow corner, a 6 ns period (3 ns high) moved codes 0,
128 and 255 by +1.9, +0.9 and 0.0 ps against 8 ns, and a 5 ns period (3 ns high, 2 ns low) moved
code 255 by -1.5 ps. The lower plates of the off capacitors are clamped by their switch junctions
while the ramp is low and are lifted by the reset, so their level when the ramp trips (0.15 V for
bit 7 at 8 ns, 0.06 V at 6 ns, typical corner, code 0) follows the timing and changes the
off-state load.

The time step is capped at 50 ps with reltol 2e-4 and trtol 1, which keeps the noise of single
steps near 0.15 ps (32 neighbouring codes at typ). A 35 ps cap with the default tolerances left a
ripple of 0.8 LSB with a period of about 8 codes, the beat of the time grid against the step, and
a 1 ns cap with reltol 1e-3 gave steps from -0.8 to 7 ps.

## Cause of the bow

The first design had an INL of 5.6, 6.3 and 5.2 LSB at typ, slow and fast, a smooth bow
with codes in the middle late. Probing the ramp showed that it stays linear in the code to about
1%: the time to reach 0.7 VDD grew by 37.0 to 37.3 ps every 32 codes at typ. The bow comes from
the restoring inverter. Its output crosses half supply 28 ps after the ramp crosses 0.5 VDD at
code 0 and 30 ps before it at code 255, because the lag of an inverter driven by a ramp grows more
slowly than the ramp's duration. The ramp's time constant spanned 9:1 over the codes, so the lag
bent the whole transfer.

## Attempts

Figures marked (9 codes) are from hand runs of codes 0, 32 ... 224, 255 at the 8 ns period on the
schematic, without the gate loads. All others are from the dtc bench through `signoff sim` on the
schematic.

| Attempt | Change | INL typ / slow / fast (LSB) | Range typ / slow / fast (ps) | Outcome |
|---|---|---|---|---|
| 0 | first design | 5.55 / 6.27 / 5.19 | 560 / 726 / 423 | bows |
| 1 | trip PMOS XMP5 8 um | 5.77 / - / - (9 codes) | 520 / - / - | no better, a stronger trip stage barely shortens its lag |
| 2 | trip NMOS XMN5 0.25 um | 6.53 / - / - (9 codes) | 540 / - / - | worse |
| 3 | fixed cmim of 14 x 14 um on the ramp | 1.75 / - / - (9 codes) | 521 / - / - | the span of time constants falls to 2.4:1 |
| 4 | 17 x 17 um, reset PMOS XMP4 8 um | 1.26 / - / - (9 codes) | 515 / - / - | |
| 5 | 20 x 20 um, XR1 12.9 um long for range | 0.74 / 0.94 / 1.01 (9 codes) | 570 / 727 / 436 | too close at fast |
| 6 | 22 x 22 um, XR1 14 um | 0.74 / 0.83 / 0.24 (9 codes) | 606 / 768 / 464 | |
| 7 | attempt 6 with XMP4 16 um, full bench | 0.55 / 0.66 / 0.43 | 607 / 771 / 465 | step_max 4.1 ps at code 128 at slow: bits 5 to 7 were 0.2 to 0.7% heavy against the lower bits |
| 8 | attempt 7 with bits 4 to 7 trimmed by 0.1 to 0.26% in side and bit 0 at 1.145 um | 0.56 / 0.54 / 0.54 | 604 / 768 / 463 | the design |

The fixed cmim keeps the span of the ramp's time constant under 2.4:1. It raises the delay at
code 0 from 0.33, 0.45 and 0.25 ns to 1.35, 1.75 and 1.03 ns at typ, slow and fast, lowers the
ramp's slope at the trip and takes about 75 uA more supply current at the 8 ns period. XR1 was
lengthened from 11.2 to 14 um to win back the range that the fixed load takes, and XMP4 was
widened to 16 um so that the ramp, now about 1.4 pF, is reset within 3 ns at slow.

## Results

Schematic, bench dtc through `signoff sim` (first design run by hand on the same deck).

| Figure | First design typ / slow / fast | Design typ / slow / fast |
|---|---|---|
| range_ps | 560.2 / 725.6 / 423.3 | 604.0 / 767.8 / 463.1 |
| step_max_ps | 2.74 / 3.81 / 2.03 | 2.60 / 3.35 / 1.99 |
| step_mean_ps | 2.20 / 2.85 / 1.66 | 2.37 / 3.01 / 1.82 |
| inl_lsb | 5.55 / 6.27 / 5.19 | 0.56 / 0.54 / 0.54 |
| inl_pwl16_lsb | 0.31 / 0.30 / 0.19 | 0.25 / 0.31 / 0.30 |
| history_ps | 2.71 / 3.24 / 1.87 | 1.42 / 1.85 / 1.02 |
| CPU seconds | 254 / 239 / 252 | 248 / 236 / 257 |

The largest history error at slow is code 0 after code 127 in both designs (3.2 ps in the first,
1.9 ps in the design), where seven capacitors have just been switched off with their lower plates
at vss. The design's delay at code 0 is 1.35, 1.75 and 1.03 ns at typ, slow and fast, and the
longest delay (code 255 at slow) is 2.53 ns, so every converted edge has left before the bench
changes the code at 3 ns.

## In the loop

The design with the fixed ramp load was first run in the whole transistor loop in the sign-off run
of .ci/run on commit fb843dd (schematic, typ). Its delay at code 0 is 1.35 ns at typ against
0.33 ns without the load. The loop bench's open-loop runs landed the divider 0.32 ns before the
converted edge and found no converter point that it could use, so the bench stopped before its
closed loop, and the converter went back to the design without the load.

The cause was in the loop bench. Its window runs estimate where the divider restarted against the
converted reference, and with the divider edge before the converted edge each code had already been
replaced by the next one when the converter passed its edge, so the estimate was off by up to the
converter's range. The window runs now hold the code at 0, and the restart margin is 600 ps. With
the fixed load back in spice/dtc.sp, a by-hand run of the loop bench at typ (`signoff sim
signoff/pll.toml loop --corner typ`, schematic) found its presets (2.388 ps a step, 1344.6 ps at
code 0, gain 546), and by-hand runs of the settle bench locked at typ, slow and fast.

The dtc bench on the design (`signoff sim signoff/pll.toml dtc` at each corner, schematic) gives
inl_lsb 0.562, 0.543 and 0.537 at typ, slow and fast, range 604.0, 767.8 and 463.1 ps, and the delay
at code 0 1350.0, 1754.9 and 1029.3 ps. Row dtc_error is met.
