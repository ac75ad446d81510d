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
