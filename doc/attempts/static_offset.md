# static_offset

The cycles bench (qpll/cyclesbench.py) gave no figure at typ (schematic, hand run in
build/cycles_h/typ with the presets of the signoff run: band 8, vtune 0.5844 V, converter
332.0 ps at code 0 and 2.232 ps a step).

## What was tried

The divider was held for 14 reference cycles and released by en_div. The bench logic measured
the second divider edge after the release against its converted reference edge and moved the
accumulator's phase by that error, held to six VCO periods a move, then did the same at the
fourth edge. The late and the early run were meant to start the pumped cycles 60 ps either side
of the converted reference.

## Result

The oscillator was 56 ppm above the target at the release, with 0.8 ppm of drift still to come,
so the hold was long enough. The first edge was measured 3019 ps late and the second 4153 ps
early, both moves hit the six-period limit, and both runs were the same. The pumped cycles
started with the divider 2.1 to 3.4 ns early. Every cycle's charge had the sign of its error
(-269 to -553 fC), and the two runs gave no line for the zero.

## Cause

The divider did not follow the ratios of the move. Division 1 counted 25 against 24, division 3
counted 27 against 24 or 19, and division 5 counted 28 against 31, while every pumped division
held its programmed ratio. The counts suggest that the chain takes p in over the division
rather than at its output edge, so a ratio that jumps by several periods is not taken up as one
division, which is not yet confirmed on the divider alone. The move must
therefore be spread over divisions within one period of the nominal ratio, or the coarse part
must be taken out by a reference shift as in the loop bench, with only the fraction in the code.

# Attempt 2: start from CLOSE and move the code through the gain

The cycles bench now starts the whole deck from CLOSE as the loop bench does. A preset run up to
the first compared edge gives the first divider edge and the converter's delay at code 0 in the
held cycles, and the reference moves from the first compared edge on so that the first divider
edge would meet a converted edge of the table's delay for the first code. Two runs write the gain
high and low by the quarter steps of 60 ps (40 ps in the first run at typ), which moves each
converted edge by that much times what is left of the VCO period. Every cycle's charge is set
against its own measured error, so the oscillator's creep moves the points along the line
rather than off it, and the first compared cycle, in which the presets let go, is left out.

## Result

| Corner | Run | First errors | Zero | Slope | Divisions | Signs |
|---|---|---|---|---|---|---|
| typ | by hand on a0b528d, 40 ps | -43.5 / +34.4 ps | +9.96 ps | 0.230 fC/ps | all counted | right, 6 and 5 judged |
| fast | by hand on 6ba2e07 and in the sign-off run of 44aed70, 60 ps | -62.2 / +57.4 ps | +10.43 ps | 0.254 fC/ps | all counted | right, 8 and 7 judged |
| slow | signoff sim on 1bf7ee8, 60 ps | -64.7 / +56.1 ps | +6.77 ps | 0.186 fC/ps | all counted | right, 7 and 7 judged |
| typ | signoff sim on 1bf7ee8, 60 ps | -64.8 / +55.8 ps | +9.95 ps | 0.227 fC/ps | all counted | right, 7 and 6 judged |
| fast | signoff sim on 1bf7ee8, 60 ps | -62.3 / +57.4 ps | +10.41 ps | 0.254 fC/ps | all counted | right, 8 and 7 judged |

Figures are from the schematic. At typ the loop bench's final phase in lock was +8.43 ps in its
run by hand on 62d7530, which agrees with the zero. The detector driving the pump alone gives
+3.8 ps at typ and +7.5 ps at fast (detector_pump, schematic, sign-off run of 44aed70), so 3 to 6 ps come from the rest of the deck.
At zero error the filter loses 2.3 fC a cycle at typ, a mean current of 0.29 uA. The varactors'
gate current is smaller than that (38.4 nA at most, at 125 C and 0.35 V, in the model bench's
standby leakage run at fast, schematic, sign-off run of 44aed70), and the pump's current when off and the mean current through R3 under the
oscillator's ripple on vtune are not measured yet.
At slow the preset run's first division counted about 8 VCO periods too many before the first
divider cell was mended (failures, Divider restart), so the bench stopped there. With the cells of
59ecd66 the slow preset run's first error was -179.2 ps, and the rows of 1bf7ee8 in the table
above come from `signoff sim signoff/pll.toml cycles --corner X` (build/h_cyc_typ, slow and fast).

# Attempt 3: the detector and pump

The detector driving the pump (detector_pump bench) gives +3.8 / +0.7 / -2.2 ps at typ,
-3.8 / -7.5 / -4.8 ps at slow and +7.5 / +6.2 / -1.1 ps at fast for vtune 0.40 / 0.60 / 0.80 V
(schematic, `signoff sim signoff/pll.toml detector_pump --corner C` on c1db069, reset pulse
90 / 122 / 61 ps). This attempt looked for what sets the swing from slow to fast and tried to
bring every figure within about 3 ps without a longer reset pulse, more on-time or a lower gain.
No change was kept, so spice/pfd.sp and spice/chargepump.sp are those of c1db069.

Unless a figure names `signoff sim`, it comes from a run by hand of the bench's own netlist on
c1db069 (schematic), with the corner's model cards as signoff writes them and a 0 V source in
series with each of the four pump switches.

## Current mismatch

With both switches of each side held on and out held by a source, the pump's DC currents agree
within 1.03% at every corner (operating point, schematic, c1db069).

| out | typ | slow | fast |
|---|---|---|---|
| 0.40 V | +0.57% | +0.46% | +0.86% |
| 0.60 V | +0.05% | -0.13% | +0.32% |
| 0.80 V | -0.20% | -0.79% | 0.00% |

The figures are the up current less the dn current, over the dn current (about 201 uA). Over the
150 to 220 ps that the switches conduct, 1% is about 1.5 ps, so the mismatch adds at most about
1.7 ps to the spread over vtune at slow and cannot give the 15 ps between slow and fast.

## Conduction times

The charge through each main switch at zero offset and vtune 0.60 V was divided by its DC
current, and each transition's share was read on either side of the middle of the pulse. The run
used a 2 ps cap on the time step.

| Corner | Up switch on, later than dn | Up switch off, later than dn | Up conducts longer by | Net charge |
|---|---|---|---|---|
| typ | 7.2 ps | 5.6 ps | -1.6 ps | -0.20 fC |
| slow | 4.4 ps | 11.9 ps | +7.5 ps | +1.62 fC |
| fast | 9.5 ps | 2.8 ps | -6.7 ps | -1.31 fC |

Most of the swing comes from the turn-off: from fast to slow the up switch turns off 9.1 ps later
against the dn switch, and it turns on 5.1 ps earlier. It turns off when upb, pulled up weakly by
MP8u, rises past the common node less a PMOS threshold, while the dn switch turns off when dn,
pulled down weakly by MN5d, falls past its common node plus an NMOS threshold. The weak PMOS edge
loses more against the weak NMOS edge at slow than at typ, and gains at fast. The half-supply
crossings of the gate pairs miss this, because the switches steer near the rails. The crossings of
up and upb and of dn and dnb give the up side 5 to 7 ps more than the dn side at every corner.

With the time step capped at 2 ps, the charge at zero offset moved by -0.11 fC at typ, +0.04 fC at
slow and +0.31 fC at fast against the bench's 10 ps cap, which is about 1.2 ps of offset at fast.

## Sensitivity

Each driver device was widened by 25% alone and the charge at zero offset read at vtune 0.60 V.
The offset change below is that charge over the bench's slope at c1db069 (0.246 / 0.220 /
0.248 fC/ps), with the sign of the bench's offset. The reset pulse is read as the bench reads it.

| Device | Width | typ | slow | fast | Reset pulse, typ |
|---|---|---|---|---|---|
| MP6u | 2 to 2.5 um | -3.6 ps | -4.6 ps | -4.0 ps | +0.1 ps |
| MN6u | 1 to 1.25 um | +6.0 ps | +9.6 ps | +4.2 ps | +0.2 ps |
| MP7u | 1.3 to 1.625 um | +1.0 ps | +0.9 ps | +0.9 ps | -2.6 ps |
| MN7u | 0.65 to 0.81 um | -4.0 ps | -6.7 ps | -3.2 ps | +12.5 ps |
| MP5u | 2.5 to 3.125 um | -4.4 ps | -5.4 ps | -3.8 ps | +14.9 ps |
| MN5u | 6 to 7.5 um | +6.3 ps | +9.2 ps | +5.0 ps | -16.4 ps |
| MP8u | 2.5 to 3.125 um | +2.9 ps | +3.2 ps | +1.2 ps | 0.0 ps |
| MN8u | 6 to 7.5 um | -2.6 ps | -5.3 ps | -1.5 ps | -0.1 ps |
| MP6d | 2 to 2.5 um | +6.6 ps | +10.1 ps | +5.0 ps | +0.8 ps |
| MN6d | 1 to 1.25 um | -4.7 ps | -5.0 ps | -5.2 ps | +0.4 ps |
| MP7d | 2 to 2.5 um | -2.2 ps | -4.6 ps | -0.6 ps | +0.6 ps |
| MN7d | 1 to 1.25 um | +2.9 ps | +2.2 ps | +2.7 ps | +2.1 ps |
| MP5d | 12 to 15 um | +0.4 ps | +3.0 ps | -1.5 ps | +1.1 ps |
| MN5d | 1.2 to 1.5 um | -3.9 ps | -6.8 ps | -2.0 ps | +0.2 ps |
| MP8d | 12 to 15 um | -7.5 ps | -11.6 ps | -5.1 ps | -0.2 ps |
| MN8d | 1.2 to 1.5 um | +4.2 ps | +6.5 ps | +3.4 ps | 0.0 ps |

Every device moves the offset by several picoseconds, and most move it 1.5 to 2.5 times more at
slow than at fast, so the balance set at typ by the up-side TG does not hold at the corners. Only
MP5d moves slow and fast apart in opposite directions. The reset pulse as the bench reads it (up
and dn at half supply) follows MP5u, MN5u and MN7u, which set the half-supply edges of up alone.
Linear combinations of these figures predicted 2 to 3 ps at all nine points, but the changes do not
add: the combinations below were run and missed their predictions by up to 8 ps.

## Changes tried

Figures are from `signoff sim signoff/pll.toml detector_pump --corner C` on c1db069 with the
widths of the row in spice/pfd.sp (schematic), for vtune 0.40 / 0.60 / 0.80 V. On-time is the
charge through both main switches at zero offset and vtune 0.60 V, against c1db069, from the
runs by hand.

| Change | typ | slow | fast | Reset pulse | Slope at 0.40 V | On-time |
|---|---|---|---|---|---|---|
| none (c1db069) | +3.8 / +0.7 / -2.2 ps | -3.8 / -7.5 / -4.8 ps | +7.5 / +6.2 / -1.1 ps | 90 / 122 / 61 ps | 0.237 / 0.204 / 0.249 fC/ps | |
| MP5d 18 um, MP5u 3.4 um, MP6d 2.5 um, MP7d 2.2 um | +0.8 / +1.3 / -1.1 ps | -2.3 / -1.7 / +1.5 ps | +2.0 / +2.0 / -2.4 ps | 112 / 152 / 76 ps | 0.224 / 0.206 / 0.223 fC/ps | +7% / +7% / +6% |
| MP5d 18 um, MP6d 2.55 um, MP7d 2.2 um, MP8d 14 um | +4.8 / +3.9 / +2.0 ps | +0.4 / -0.4 / +4.4 ps | +6.6 / +5.6 / +0.3 ps | 93 / 126 / 63 ps | 0.230 / 0.208 / 0.232 fC/ps | |
| MP7u 1.6 um, MP6d 2.55 um, MN6d 1.2 um, MP7d 2.2 um, MP5d 18 um, MP8d 14 um | -0.8 / +0.3 / +2.0 ps | -7.5 / -4.4 / +3.1 ps | +1.8 / +1.6 / +1.0 ps | 90 / 123 / 62 ps | 0.217 / 0.199 / 0.217 fC/ps | |
| MP6u 2.5 um, MP7u 1.45 um, MP6d 2.15 um, MN6d 1.35 um, MP7d 1.4 um, MP5d 10 um, MP8d 9 um | -1.0 / +0.9 / -1.3 ps | -5.1 / -2.1 / +1.3 ps | +0.5 / +1.0 / -2.1 ps | 88 / 118 / 59 ps | 0.201 / 0.187 / 0.206 fC/ps | +3% / +5% / +2% |

The first change meets 3 ps at every point, but it lengthens the reset pulse by 22 / 31 / 16 ps and
the switches' on-time by 6 to 7%, which raises the pump's noise, so it was not kept. Most of the
longer pulse comes from MP5u, which moves up's rising half-supply crossing, and the rest from the
heavier edge node on the dn side. Without MP5u the offset rose by 4 to 9 ps at every point (runs by
hand). The second change lengthens the pulse by 3 to 4 ps and leaves +6.6 ps at fast. The third,
the second with MP7u and MN6d widened to take the typical offset back, keeps the reset pulse and
holds fast within 1.8 ps, but at slow the offset runs from -7.5 to +3.1 ps over vtune. The fourth
keeps the reset pulse and misses 3 ps only at slow and 0.40 V, but it lowers the detector's gain by
5 to 17% (0.218 against 0.246 fC/ps at typ and 0.60 V), which would narrow the loop by as much.

The next attempt should let the dn switch turn off on an edge that tracks upb's weak PMOS rise,
for example by passing dn's falling edge through a stage whose delay is set by a PMOS of the same
kind as MP8u, instead of trimming widths against each other. The spread over vtune (about 6 ps at
typ and 9 ps at fast) comes from the switch thresholds, which move with out, and stays with any
width balance tried here.

## The detector's inputs in the deck

In the whole deck the detector's reference input is the converter's output stage (6/3 um, two
fingers), which also drives the sampler's clock input (3/1.5 um) and the restart cell's clock
input (1/0.5 um), and its divider input is the divider's modout stage (6/3 um), which also drives
the sampler's first inverter (0.6/0.3 um). The bench drives both from kit inverters (sg13g2_inv_2)
with no other load. A copy of the bench (typ, schematic, c1db069, divider offsets -20, 0 and +20 ps)
was run with each input made as in the deck: the pulse source into a kit inverter and then the
deck's output stage, with the sampler (trim code 32), the restart cell's clock inverter and the
10 fF wires as loads. The zero is taken against the half-supply crossings of ref and div, as the
cycles bench takes its phase error, from a line through the three points, so the first row
differs from the bench's five-point figures.

| Inputs | Zero at 0.40 / 0.60 / 0.80 V | Rise of ref / div, 20 to 80% |
|---|---|---|
| kit inverters, as the bench | +1.9 / +0.4 / -1.6 ps | 53.5 / 53.0 ps |
| deck output stages, no other load | +3.0 / +1.1 / -2.1 ps | 27.8 / 29.6 ps |
| deck output stages with the sampler and restart loads | +6.3 / +4.9 / +2.6 ps | 39.1 / 32.2 ps |

The sampler's clock input and the restart cell's clock input slow the converted edge by about
11 ps of rise time and move the zero by +3.3 to +4.7 ps, which accounts for most of the deck's
extra +3 to +6 ps at typ. The fix is to give the detector's two inputs the same edge: drive the
sampler's and the restart cell's clock inputs from their own buffer on the converter's output, or
load div with a copy of those inputs. The bench should then take its inputs from the deck's
output stages and loads, so that the row sees the same edges as the loop.
