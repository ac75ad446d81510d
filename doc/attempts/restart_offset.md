# Restart offset

The row restart_offset reads `restart.offset_ps` from the command bench `restart` (qpll/restartbench.py)
and must stay at or below 160 ps at typ, slow and fast. The bench releases the ÷2/3 chain from standby
through the restart cell (spice/restart.sp) and measures the first divider edge against the converted
reference edge.

## Bench

The tap buffer is driven with the tank's 3.07 GHz sine, 0.3 V peak about vdd, through 200 ohm and 15 fF
on each side, as in the divider bench. The reference reaches the converter through a kit inverter
(sg13g2_inv_4) fed by a source with 100 ps edges, and the converter output carries 35 fF for the
detector, the sampler and its route. The request, p[3:0], the converter code (0) and the enables come
through sg13g2_buf_2 cells. The tap, the chain and the restart cell each take a 50 uA reference.

Request rises at 0.4 ns, and the reference's first edge enters the converter at 1.0 ns. Each ratio (24
and 25 at the first division) is run at 8 phases of the tap against the reference, one eighth of a VCO
period apart, in one deck per ratio, and the two decks run side by side. The latency is the mean over
the 16 runs of (first divider edge - converted edge - ratio x T_VCO), and the offset is the largest
distance of a run from that mean.

## Results

All figures come from schematic runs by hand of `python3 -m qpll.restartbench` with the signoff corner
headers and the library netlists. The last column gives the first divider edge after the converted edge in
VCO periods, over the 8 phases.

| Corner | offset_ps | latency_ps | CPU | Wall | First edge, ratio 24 | First edge, ratio 25 |
|---|---|---|---|---|---|---|
| typ | 283.55 | -4126.20 | 609 s | 352 s | 11.46 to 12.20 | 11.50 to 12.27 |
| slow | 276.04 | -3943.87 | 580 s | 352 s | 12.05 to 12.74 | 12.09 to 12.78 |
| fast | 271.91 | -4455.04 | 602 s | 335 s | 10.43 to 11.16 | 10.49 to 11.23 |

`signoff sim signoff/pll.toml restart --corner typ` gave the same figures at typ (570 s CPU, 333 s
wall).

The retime works. Over the 8 phases the first edge spans 0.68 to 0.77 of a VCO period, the spread that
a retime at the tap must leave, and en_div rises 616 to 857 ps after the converted edge at typ, 802 to
1024 ps at slow and 491 to 758 ps at fast (ratio 24), stepping with the tap phase. The row is missed
because the first count doesn't follow p. Ratios 24 and 25 give the same first edge within 10 to 26
ps, 10.4 to 12.8 periods after the converted edge, where the model assumes 24 and 25 periods. The
spread about the mean is then half a period plus half the phase spread.

## Cause

The divider cells reset into a fixed point of their count cycle (div23_tspc holds co and modout low,
div23_cml's latches start from both sides high as their tails come up). The cells read p only in the
end-of-cycle window, so the partial count from that state to the first output is the same for every
ratio. p sets only the divisions after the first edge.

The chain's first divisions also run on a rising bias. Releasing en_div opens the clamp on the mirror
of div23_cml, and its gate charges from 50 uA for about 6 to 8 ns at typ (0.38 V at the first divider
edge against 0.56 V settled). A run to 30 ns at typ (phase 0, ratio 24) gave the first three divisions
as 11.71, 25.15 and 24.00 periods.

## Attempts

1. Restart cell with a converter-clocked flop and a CML master-slave retime at the tap, releasing
   en_div of all four cells: offset 283.55 ps at typ (above).
2. The same deck with div23_cml enabled from the start (its en on the tap's enable) and only the three
   div23_tspc cells released by the restart cell, run by hand at typ, phase 0, to 20 ns (not a bench).
   The first divider edge came 19.853 and 19.855 periods after the converted edge for ratios 24 and 25,
   and the second divisions were exactly 24.000 and 25.000. With the bias settled the later divisions
   follow p, but the first count is still fixed by the cells' reset state.

## Fix

Two changes to the divider cells are needed before the first count can follow p, and both lie outside
the restart cell. The chain must reset into the state that follows an output edge, so that the first
division after release reads p like every later one. div23_cml must keep its tails biased while the
chain is held, with en_div acting only on the latch state and the output converters, so that the first
divisions don't run on a rising mirror.

