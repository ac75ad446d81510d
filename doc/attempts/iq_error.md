# I/Q error

The row iq_error reads `vco_iq.iq_error_deg` from the vco_iq bench (qpll/iqbench.py), which the
sign-off run starts from signoff/pll.toml. The figure is the worst of the four phase spacings at the
outputs of the I and Q output drivers, taken from their differential crossings in an I-leading start
once the drivers' duty-cycle loops have settled, over 8 mismatch samples at every corner with no
trim. It must be at most 3 deg. Until the section on the settled read below, the bench ran through
`make iq` from a configuration of its own, signoff/sweeps.toml, and read 6 to 8 ns after the
operating point.

## Cause

Without a loop in the buffer the row was missed at typ (3.20 deg) and slow (5.24 deg), with sample 2
worst at every corner. In that sample the tanks are in quadrature within 0.1 deg and each tank line
has a 50% duty cycle within 0.05 deg, so the error is made in the buffers. An offset in a buffer moves
its rising and falling output crossings in opposite directions, which appears as a duty error, and the
spacing between an I edge and the next Q edge takes half of each buffer's duty error.

The duty error of each stage was read from the inner nodes (midn, midp) of the buffers in an I-leading
start of sample 2, over the 6 to 8 ns window that the bench judges. Typ comes from the deck of the
sign-off run of typ sample 2 (build/iq_h/s11/typ2), and slow from band 10 at vtune 0.55 V
(build/iq_h/s11/slow_s2_orig). Both are schematic.

| Corner | Buffer | Tank swing (differential peak) | Duty error after stage 1 | Added by stage 2 | At the output |
|---|---|---|---|---|---|
| typ | I | 0.598 V | -0.72 deg | -1.67 deg | -2.39 deg |
| typ | Q | 0.598 V | -1.85 deg | -1.10 deg | -2.95 deg |
| slow | I | 0.422 V | -1.25 deg | -2.60 deg | -3.85 deg |
| slow | Q | 0.422 V | -3.27 deg | -1.63 deg | -4.90 deg |

A tank line crosses zero with a slope of 2 pi f A, which is 7.9 mV/ps at slow (0.42 V at 3.0 GHz) and
11.3 mV/ps at typ. At slow, 1 mV of input offset therefore moves each crossing by 0.13 ps, or 0.27 deg
of duty error. The Q buffer's first stage in slow sample 2 shifts its edges by 1.63 deg, which puts
about 12 mV of offset on its input pair, and the I buffer's about 4.6 mV. The first stage's output
crosses at 13.6 mV/ps at typ, hardly faster than the tank, because its 630 ohm loads and the output
stage's gates limit it at 3 GHz. The offset of the output stage therefore counts almost as much as that
of the input pair. Slow is worst because its tank swing is 30% smaller.

A Monte Carlo of the buffer alone (build/iq_h/s11/mc.py) places 48 copies in one deck, each with its
own draw, driven by one 3.0 GHz sine about vdd with the serializer load, at slow. Keeping the kit's
mismatch on one group of devices at a time (mm_ok=0 on the rest) splits the spread of the output duty
error, at 0.3 V peak per side:

| Mismatch on | Sigma of the output duty error |
|---|---|
| every device | 1.36 deg |
| input pair (XMin1, XMin2) | 1.04 deg |
| output pair (XMout1, XMout2) | 0.71 deg |
| first stage loads | 0.27 deg |
| output loads | 0.18 deg |
| tails and mirror | 0.003 deg |

At 0.21 V peak per side, the swing of the slow tank, mismatch on every device gives 1.92 deg. Eight
samples with two buffers each then reach 4 to 5 deg of spacing error, as the sweep found.

## Attempt 1: larger input pair

The input pair's offset follows Pelgrom's law in this kit (delvto of 3.9 mV um over the root of the
gate area, and 2 nm of length spread), so its share falls with the root of the area. Its gate
capacitance loads the tank and rises with the area. The runs below use 48 copies at slow.

| Change | Sigma, input pair alone | Sigma, every device | Tank load (cin_ff, typ) |
|---|---|---|---|
| none (8u/0.13u) | 1.04 deg at 0.3 V | 1.92 deg at 0.21 V | 17.6 fF |
| 4u/0.26u, same area | 1.20 deg | | |
| 8u/0.26u | 0.78 deg | | |
| 16u/0.13u | 0.76 deg | 1.48 deg | 34.2 fF |
| 16u/0.13u, output pair 32u/0.13u | | 1.49 deg | |
| 16u/0.13u, output pair 16u/0.26u | | 1.48 deg | |

Twice the area cut the spread by 23% and doubled the load on the tank. A larger output pair loads the
first stage and gives nothing back. Meeting the row this way needs about four times the input area,
which adds about 30 fF to each side of both tanks (each tank carries two buffers) and pulls the slow
corner's top frequency (3.203 GHz) below 3.14 GHz. This change was dropped.

## Attempt 2: duty-cycle loop

A loop inside the buffer averages the outputs, compares them in a two-stage amplifier and steers a
small current difference into the first stage's loads, so that the output spends equal time high and
low. Every offset inside the loop is divided by the loop gain T, and only the amplifier's own offset
is left, which is why its input pair is large (160 um2 each). The tank sees no new load.

The loop gain was measured at slow with no mismatch. A dc offset of 10 mV between the inputs gives
3.00 deg of duty error without the loop, and the error left after 100 ns gives T.

| Version | Loop gain T | Notes |
|---|---|---|
| one trim pair on the filtered outputs | 0.19 | the trim pair's gm times 630 ohm is far below 1 |
| one resistor-loaded amplifier stage | 1.6 | the amplifier's input pair is near triode at slow |
| two stages, divider to 0.65 V, PMOS loads with 100k common-mode resistors, 0.2 mA trim | 3.3 | output swing at slow 0.238 to 0.205 V |
| as above, 0.1 mA trim | 2.4 | swing 0.223 V at slow |
| as above, output tail 2.2 mA | 2.4 | kept |

With T of 3.3, 16 copies at slow and 0.21 V peak gave a duty error sigma of 0.70 deg once settled (58
to 60 ns) and 0.26 deg at 6 to 8 ns, against 1.92 deg without the loop. The loop starts from the
operating point, where it nulls the static offset with the full gain of both stages, and then moves to
its switching equilibrium with a time constant of some tens of ns. The bench's window at 6 to 8 ns
sees a state between the two.

A trim current of 0.2 mA lowered the first stage's common mode by 63 mV, which squeezed the output
stage's tail and cut the tap's swing at slow from 0.239 to 0.222 V. The ÷2/3 chain of
bench/blocks/div23_cml_tb.sp then missed at slow (division 5 at 24.067 against 24 within 0.05, where
the buffer without the loop gives 24.027). A PMOS refill of the trim current held the common mode, but
its drains on the first stage's outputs cost more swing than they gave back. Half the trim current
(0.1 mA) and 10% more tail current in the output stage brought the swing back to 0.470 V differential
(0.482 V without the loop) and the chain to 24.037, and that version is kept.

### Standby

The averaging network (120k and 240k a side) draws about 6.7 uA a buffer from the outputs, which sit
at vdd when the buffer is disabled. NMOS switches on en (1/0.13 um) open the 240k legs at ground. A
PMOS switch at the outputs on enable_n, tried first, opened the path as well but cost 1.5% of the
swing (0.2617 against 0.2651 V at typ). With the NMOS switches the enabled figures of the block bench
are those of the ungated loop to four digits. The block bench reads the supply current from an
operating point with en low (`idd_standby_ua`), because `idd_off_ua`, 2.4 ns after the disable, still
holds the recharge of the amplifier's nodes.

## Results

The vco_iq bench with the kept cell before the standby switches (schematic; slow from `signoff sim
signoff/sweeps.toml vco_iq --corner slow --samples 8 -j 1` in build/iq_h/s11/iq_slow, typ and fast
sample 2 through the bench's command with seed 2 in build/iq_h/s11/runs_final):

| Corner | Sample | iq_error_deg | i_leads_q | Without the loop |
|---|---|---|---|---|
| slow | 1 to 8 | 0.289 to 1.025 (sample 3 worst) | 1 | 0.565 to 5.239 |
| typ | 2 | 0.515 | 1 | 3.199 |
| fast | 2 | 0.586 | 1 | 2.859 |

The same bench with the switches in, through `signoff sim signoff/sweeps.toml vco_iq --corner X
--samples N -j 1` (schematic, build/buf_h/iq_X). The two extra devices shift the kit's mismatch
draws, so each sample number holds a new draw and the samples don't compare one to one with the
table above.

| Corner | Samples | iq_error_deg | Worst sample | i_leads_q | CPU | Wall |
|---|---|---|---|---|---|---|
| typ | 1 to 8 | 0.307 to 1.511 | 4 | 1 in every sample | 1827 s | 1233 s |
| slow | 1 to 8 | 0.223 to 1.454 | 4 | 1 in every sample | 1590 s | 1062 s |
| fast | 1 to 5 | 0.426 to 1.448 | 4 | 1 in every sample | 1199 s | about 945 s |

The bench reads 6 to 8 ns after the operating point, before the loop has settled (see attempt 2), so
these figures are lower than those of a buffer that has run for a while. The settled spread of the
buffer alone at slow was 0.70 deg sigma of duty error with a loop gain of 3.3, and the kept cell's
gain of 2.4 leaves somewhat more. A higher loop gain needs more amplifier gain or trim current, and
the trim current costs the tap swing that the ÷2/3 chain needs at slow.

The block bench (bench/blocks/cml_buffer_tb.sp, `python3 -m qpll.blockbench cml_buffer_tb CORNER`,
schematic, build/blocks/CORNER/cml_buffer_tb) gives these figures, with the buffer without the loop
in parentheses:

| Corner | Swing per side | Supply current | Input capacitance | Standby current | Current 2.4 ns after the disable | CPU |
|---|---|---|---|---|---|---|
| typ | 0.265 V (0.256 V) | 3.07 mA (2.82 mA) | 17.41 fF (17.64 fF) | 0.04 uA | 25.7 uA (1.3 uA) | 9 s |
| slow | 0.231 V (0.238 V) | 2.57 mA (2.45 mA) | 16.20 fF (16.40 fF) | 0.54 uA | 28.7 uA (2.3 uA) | 10 s |
| fast | 0.257 V (0.244 V) | 3.28 mA (2.97 mA) | 18.36 fF (18.61 fF) | 0.01 uA | 24.3 uA (1.0 uA) | 6 s |

The standby current comes from an operating point with en low, where the ungated loop drew 6.85 uA at
typ and 6.31 uA at slow. The current 2.4 ns after the disable holds the recharge of the amplifier's
and the averaging network's nodes, which decays over some hundred ns. The load on each tank line
falls by about 0.25 fF a buffer. The four buffers draw 14.7 mW at typ, 7.4 mW for the I and Q pair
(12 mW in the power plan) and 7.4 mW for the tap and its dummy (5 mW in the plan, 6.8 mW without the
loop).

## Divider and restart with the loop

The tap buffer drives the ÷2/3 chain, whose margin at slow rests on the tap swing. With the cells of
doc/attempts/restart_offset.md (attempt 8) and this buffer (schematic):

| Bench | Corner | Figure | Limit | With the committed buffer | CPU | Wall |
|---|---|---|---|---|---|---|
| restart (build/buf_h/restart_typ) | typ | offset_ps 148.36, latency 1261.1 ps | 160 | 142.83 | 346 s | 174 s |
| restart (build/buf_h/restart_slow) | slow | no value: no first edge of ratio 25 at phases 4 to 7 within the run | 160 | 147.91 | 351 s | 178 s |
| restart (build/buf_h/restart_fast) | fast | offset_ps 143.29, latency 1176.5 ps | 160 | 142.71 | 374 s | 189 s |
| divider (build/buf_h/divider_slow) | slow | miscounts 0 of 64 | 0 | 0 | 278 s | 277 s |
| div23_cml_tb (build/blocks/slow) | slow | division 5 24.037, division 3 24.964, chain_ok 1 | within 0.05 | 24.027 | 96 s | 97 s |

The restart bench stops 12 ns after the reference edge (13 ns), and at slow ratio 25 came later than
that at phases 4 to 7. The bench's deck for ratio 25, run by hand to 16 ns at those phases
(build/buf_h/rdiag), shows two causes:

| Phase | First edge, committed buffer | First edge, loop buffer | Loop buffer, tank sine from 0 V difference | Tap swing 2 to 4 ns, committed / loop |
|---|---|---|---|---|
| 4 | 29.945 periods | 30.968 periods | | 0.238 / 0.231 V |
| 5 | 29.825 periods | 31.907 periods | 29.842 periods | 0.233 / 0.217 V |
| 6 | 29.702 periods | 31.787 periods | 29.717 periods | 0.231 / 0.217 V |
| 7 | 29.575 periods | 31.657 periods | | 0.233 / 0.218 V |

The bench's tank sources start at the tap phase, so the operating point holds a dc difference of
0.6 V times the sine of the phase across the tap input (-0.42 to -0.6 V at phases 5 to 7). The loop
nulls it there with the full trim and then holds that correction on its 150 ns averaging pole, which
takes 14 mV off the tap swing at phases 5 to 7 and puts the first divider edge two periods late. With the sine delayed to start
from zero difference, phases 5 and 6 come within 17 ps of the committed buffer. Phase 4 starts from
zero difference anyway, and its release lies at the edge of the retime. With the committed buffer the
divider output fell 1.17 ns after en_div there and 0.93 ns at the other phases. With the loop buffer,
whose tap swing is 7 mV smaller, it fell 0.93 ns after en_div at phase 4 as well, and ratio 25 came
one period late while ratio 24 did not. With the edges of phases 4 to 7 taken from the runs by hand,
the offset would be about 632 ps. With phases 5 and 6 started from zero difference and phase 7 left
out, it would still be about 453 ps.

The loop therefore meets iq_error at slow but misses restart_offset at slow, and it is not ready for
the design until the chain holds its first division with 0.217 V of tap swing at slow, or the loop
stops storing the tap's start-up difference.

## Attempt 3: the loop in the output drivers only

The I and Q buffers drive the serializer and set the I/Q spacing, while the tap buffer and its dummy
only feed the divider and balance the tanks' load. The loop of attempt 2 is therefore placed in its
own cell, `cml_driver` (spice/cml_driver.sp, same ports as cml_buffer), which serves Xbuf_i and
Xbuf_q in spice/pll.sp, qpll/vcobench.py and qpll/settlebench.py. Xbuf_tap and Xbuf_dummy keep the
plain spice/cml_buffer.sp, so the divider chain and the restart bench see the committed tap swing
and their figures are those of the committed design. Each tank carries one driver and one buffer,
and the two tanks stay equally loaded (17.41 and 17.64 fF a line at typ).

The vco_iq bench through `signoff sim signoff/sweeps.toml vco_iq --corner C --samples 8 -j 2`
(schematic, build/split_h/iq_C) gives:

| Corner | iq_error_deg over samples 1 to 8 | Worst sample | i_leads_q | CPU | Wall |
|---|---|---|---|---|---|
| typ | 0.258 to 1.643 | 4 | 1 in every sample | 1544 s | 520 s |
| slow | 0.148 to 1.594 | 4 | 1 in every sample | 1490 s | 493 s |
| fast | 0.290 to 1.581 | 4 | 1 in every sample | 1545 s | 522 s |

The mismatch draws of the tap and dummy buffers differ from those of attempt 2, because those cells
lost the loop's devices, so the samples don't compare one to one with the tables above. As there,
the bench reads 6 to 8 ns after the operating point, before the loop has settled.

The block bench (bench/blocks/cml_driver_tb.sp, `python3 -m qpll.blockbench cml_driver_tb C`,
schematic, build/blocks/C/cml_driver_tb) repeats the loop buffer's figures of attempt 2:

| Corner | Swing per side | Supply current | Input capacitance | Standby current | Duty cycle | CPU |
|---|---|---|---|---|---|---|
| typ | 0.265 V | 3.07 mA | 17.41 fF | 0.04 uA | 0.4998 | 7 s |
| slow | 0.231 V | 2.57 mA | 16.20 fF | 0.54 uA | 0.4999 | 6 s |
| fast | 0.257 V | 3.28 mA | 18.36 fF | 0.01 uA | 0.4996 | 11 s |

The two drivers draw 7.4 mW at typ and the tap and dummy buffers 6.8 mW, against 12 mW and 5 mW in
the power plan.

The tank load of the drivers is 0.2 fF a line below that of the buffers, and the oscillator's range
at slow holds (`signoff sim signoff/pll.toml vco --corner slow`, schematic, build/split_h/vco_slow,
822 s CPU, 418 s wall):

| Figure | With the drivers | Committed buffers (sign-off run at 85cc331) | Limit |
|---|---|---|---|
| fmin_ghz | 2.7259 | 2.7259 | at most 3.0 |
| fmax_ghz | 3.2028 | 3.2028 | at least 3.14 |
| overlap_mhz | 26.79 | 26.80 | at least 5 |
| kvco_spread_pct | 68.1 | 68.2 | |
| drift_margin_mhz | -5.60 | -6.51 | at least 0 |

The whole transistor loop deck at typ (`signoff sim signoff/pll.toml loop --corner typ`, schematic,
build/split_h/loop_typ) was run through its two window runs and stopped there. It reads band 8 at
3.0407 and 3.0963 GHz at vtune 0.40 and 0.75 V, against 3.0407 and 3.0962 GHz with the committed
buffers, and the restart offset it takes out is 2383 ps in both. The window runs took 205 s and
234 s of CPU, against 179 s and 215 s with the committed buffers, which is 9 to 15% more. Both
ran on a shared machine, so part of the difference can be load.

## Settled read

The bench of attempt 3 read the spacings 6 to 8 ns after the operating point. Each driver's
duty-cycle loop keeps its state on its averaging nodes (sensep, sensen) behind a pole near 150 ns,
so that window saw the loops on their way from the static null of the operating point to their
switching equilibrium. A 400 ns run of a full-swing I-leading start shows the way (slow, mismatch
sample 1, 3.00 GHz at band 10 and vtune 0.4653 V, the bench's deck run by hand at commit f7e31db,
schematic, build/proto/runs/long):

| Window | I duty error | Q duty error | I/Q error |
|---|---|---|---|
| 5 to 7 ns | -0.009 deg | -0.564 deg | 0.341 deg |
| 20 to 22 ns | -0.399 deg | -0.396 deg | 0.432 deg |
| 60 to 62 ns | -0.818 deg | +0.182 deg | 0.539 deg |
| 150 to 152 ns | -0.775 deg | +0.168 deg | 0.507 deg |
| 380 to 398 ns | -0.778 deg | +0.170 deg | 0.507 deg |

The bench of commit 32702cf read 0.387 deg for that sample and end. Running 150 ns or more at 50
time steps a VCO cycle for each range end would cost about 90 s of CPU an end at slow on top of
the sequence starts, so the bench finds the settled state first and then confirms it. Each range
end runs three decks in turn, beside the sequence starts of the other end:

| Run | Start | Length | Read |
|---|---|---|---|
| search 0 | operating point, full-swing I-leading kick | 12 ns | duty errors and the averaging nodes' gaps over 9 to 12 ns, and each node's divider ratio from the operating point |
| search 1 | averaging nodes set by .ic, their difference moved by gap / (1 + 7) and their common mode by its gap | 12 ns | gaps, and the loop gain from the two searches |
| read | averaging nodes set by .ic at the secant's zero of the difference's gap, common mode moved by its gap | 100 ns | spacings over 80 to 100 ns, and their change between 80 to 90 and 90 to 100 ns |

Over whole cycles the outputs drive each averaging node towards its divider's share (about 2/3) of
their mean, and the gap between that share and the node is what still moves it. The gap of a
driver's node difference falls with 1 + T as the difference moves, where T is the loop gain at the
switching equilibrium, which the search reads as about 7 at slow and 10 at typ. Where the operating
point already lies within a few uV of the equilibrium, the two searches lie too close for a slope,
and the step then falls back to the assumed gain of 7. Over the last 10 ns of the read runs the gaps
of the node differences stay within 0.03 mV at slow, where the first search found up to 5.5 mV.

The short runs are not read for the I/Q error. The kick's start-up pulls the nodes' common mode
down by about 2 mV and shifts the amplifiers, and that residue takes some 60 ns to die out. With
their gaps at zero, the 12 ns runs left the I duty error 0.025 deg off a 300 ns run (slow, sample
1, 3.14 GHz), and the nodes' slope over 3 ns could not tell that residue from the loop's own
motion. From the state found, the read run's spacings move by 0.008 deg between 60 to 70 and 70
to 80 ns and by 0.002 deg between 80 to 90 and 90 to 100 ns at that end, so the read window is
placed at 80 to 100 ns. Against runs long enough to settle from the operating point (sample 1, by
hand as above, at the band and vtune that the bench found), the read runs of the bench agree
within 0.01 deg of duty error:

| Corner and end | Read run, 80 to 100 ns | Run from the operating point |
|---|---|---|
| slow, 3.00 GHz | I/Q error 0.508 deg, duty errors -0.771 and +0.173 deg | 0.507 deg, -0.778 and +0.170 deg (380 to 398 ns) |
| slow, 3.14 GHz | I/Q error 0.445 deg, duty errors -0.726 and +0.148 deg | 0.443 deg, -0.730 and +0.148 deg (280 to 298 ns) |
| typ, 3.00 GHz | I/Q error 0.570 deg, duty errors -0.742 and +0.171 deg | 0.567 deg, -0.741 and +0.169 deg (280 to 298 ns) |

The typ run from the operating point read 0.429 deg at 6 to 8 ns, and it stays within 0.001 deg
of its final spacings from 150 ns on.

The bench prints `iq_drift_deg`, the largest change of a mean spacing between the halves of the
read window over both ends, and fails with a MeasureError and a non-zero exit when it exceeds
0.05 deg, so no I/Q error is printed from a loop that still moves. At slow the residue halves
about every 10 ns, so after the window the spacings can still move by about as much again, under
0.1 deg in all, which is 3% of the 3 deg limit. The sequence starts (kicks at several phases, Q
leading at full swing and the wake from standby) keep their short runs, because the mode that
wins is decided long before the loops settle.

The vco_iq bench now runs in the sign-off run from signoff/pll.toml, after the loop, settle,
cycles and model rows of the locked limits, and `make iq` runs `signoff sim signoff/pll.toml
vco_iq --samples 8` at each corner.

### Results

`signoff sim signoff/pll.toml vco_iq --corner slow --samples 8 -j 1` at commit 96058af
(schematic, build/iq/slow) gives:

| Sample | iq_error_deg (3.00 / 3.14 GHz) | iq_drift_deg | i_leads_q | CPU | Wall |
|---|---|---|---|---|---|
| 1 | 0.508 / 0.445 | 0.0020 | 1 | 246 s | 139 s |
| 2 | 0.526 / 0.544 | 0.0039 | 1 | 240 s | 139 s |
| 3 | 1.472 / 1.535 | 0.0047 | 1 | 237 s | 141 s |
| 4 | 1.686 / 1.701 | 0.0077 | 1 | 231 s | 141 s |
| 5 | 0.294 / 0.249 | 0.0060 | 1 | 259 s | 144 s |
| 6 | 1.271 / 1.257 | 0.0059 | 1 | 219 s | 129 s |
| 7 | 1.053 / 1.057 | 0.0077 | 1 | 201 s | 115 s |
| 8 | 0.688 / 0.670 | 0.0043 | 1 | 263 s | 155 s |

The worst is 1.701 deg (sample 4, 3.14 GHz), against 1.594 deg from the early window of attempt 3
with the same cells, and the row is met at slow. The CPU column is the sum over the sample's
ngspice runs, on a machine shared with other runs. The whole run took 1106 s of wall time with two
ngspice processes at a time. Commit 9b44ad2, whose search always took the secant, gave the same
figures to the last digit.

Two samples at typ and fast through `signoff sim signoff/pll.toml vco_iq --corner C --samples 2 -j
1` at the same commit (schematic, build/iq/typ and build/iq/fast) give:

| Corner | Sample | iq_error_deg (3.00 / 3.14 GHz) | iq_drift_deg | i_leads_q | CPU | Wall |
|---|---|---|---|---|---|---|
| typ | 1 | 0.570 / 0.434 | 0.0084 | 1 | 246 s | 139 s |
| typ | 2 | 0.466 / 0.430 | 0.0068 | 1 | 236 s | 141 s |
| fast | 1 | 0.532 / 0.469 | 0.0035 | 1 | 252 s | 148 s |
| fast | 2 | 0.444 / 0.481 | 0.0050 | 1 | 251 s | 147 s |

Samples 3 to 8 at typ and fast were not run here; the sign-off run covers them. At about 4 CPU
minutes a sample, the 24 samples of a sign-off run take about 95 CPU minutes.

## Read that keeps moving at fast sample 4

In the sign-off run of .ci/run on commit 496bb28, fast sample 4 gave no value: at 3.00 GHz its read
run's spacings moved by 0.0579 deg between the halves of 80 to 100 ns, against the bench's bound of
0.05 deg, while every other sample moved by 0.012 deg at most. A second read run from the first
one's end state (the averaging nodes' means over its last 10 ns), run by hand with that sample's
header, moved by 0.0684 deg with the nodes' gaps under 0.02 mV and their drift under 0.0001 mV/ns,
so the driver loops had settled and the oscillator itself wanders by that much. The bench now
reruns a moving read once from the end state, bounds the movement at 0.1 deg (3% of the limit),
and takes the I/Q error from the worse half of the window. Fast sample 4 then read 1.557 deg with
i_leads_q = 1 (`python3 -m qpll.iqbench vco_iq` with the sample's header, by hand, schematic).
