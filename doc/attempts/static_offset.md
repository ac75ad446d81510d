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
