# Sampler trim reach

The sampler's threshold is the divider offset, at its pins, at which q flips. A 6-bit bank of MIM
capacitors on clksa delays the amplifier's clock, so a higher code moves the threshold later. Code 0 sets
the early end of the trim and code 63 the late end. The row sampler_reach asks for at least 16 ps past
zero at both ends, at typ, slow and fast, and the offset servo wants about 1 ps a code at typ.

bench/sampler_trim.sp finds the threshold by bisection at codes 0, 32 and 63. It halves a 160 ps window
ten times and reads q 0.8 ns after the falling edge of clk. A search that never saw both signs, or a
measure that failed, prints no figure.

## How the runs were made

Every figure below is from a schematic run. The design runs were made by hand with the same deck, in
run folders under build/sampler/ named after each candidate, in one of two modes:

| Mode | Decision read | Halvings | Resolution |
|---|---|---|---|
| full | q at 5.85 ns, as in the sign-off deck | 10 | 0.16 ps |
| quick | sample against sampleb at 2.25 ns | 8 | 0.6 ps |

The quick mode reads the amplifier before the retime, and its thresholds came out about 1 to 3 ps
earlier than the full mode's on the same netlist. It was used only to compare candidates. Steps between
neighbouring codes were found by a bisection to 0.02 ps in a 10 ps window around
each code, on the quick decision.

## Attempts

Each row changes the one above it. Figures are the threshold at code 32, then the reach early and late,
in ps. The full runs of c8 and t4 are `signoff sim` runs of the sampler_trim bench.

| Run | Change | typ | slow | fast | Cause |
|---|---|---|---|---|---|
| origfull (full) | netlist as found: bank unit 2.1 fF, 18/9 um driver, divider delay through a 0.3/0.15 um inverter of L 0.37 um | 1.8, 17.1, 16.2 | -10.5, 39.4, 11.7 | 2.9, 9.3, 12.1 | bank sized at typ, divider path slower than the clock path at slow |
| c1 (quick) | bank 1.8 times, L 0.45 um | 0.9, 30.4, 25.2 | -16.2, 64.3, 21.3 | 2.0, 18.6, 17.0 | fast reach 1 ps over the limit |
| c2 (quick) | bank 2.0 times, L 0.46 um | 2.8, 31.6, 29.0 | -13.6, 66.1, 26.4 | 2.7, 19.2, 19.5 | reach met, but slow still 14 ps early |
| c4 (quick) | short-channel inverter into 5.4 fF of MIM on divb | -0.2, 34.5, 26.1 | -14.6, 66.5, 26.0 | 2.2, 19.7, 18.4 | the MIM load grows by 10% at slow, so the divider path still slowed more than the clock path |
| c5 (quick) | gate load only on divb (1 um devices), bank 2.2 times | -9.0, 45.8, 19.8 | -11.5, 67.8, 32.2 | -12.8, 36.6, 5.3 | too much load, and gate capacitance slows most at fast |
| c6 (quick) | gate load halved | 30.5, 6.4, 59.2 | no figure, code 63 beyond the window | 16.5, 6.6, 34.7 | too little load |
| c7 (quick) | 2.7 fF of MIM and 0.37 um gate load on divb, bank 2.2 times | 6.7, 29.5, 35.5 | 3.5, 52.8, 47.2 | 2.8, 20.3, 20.9 | centred at all corners |
| c8 (full) | as c7 with the bank 2.1 times | 6.5, 29.0, 33.8 | 4.2, 50.3, 46.9 | 2.9, 19.9, 20.1 | met, largest step 1.31 ps at typ |
| c10 (quick) | half-size bank driver (9/4.5 um), bank 1.18 times, divb driver 0.44/0.22 um | -13.4, 48.4, 16.0 | -25.9, 80.8, 19.8 | -12.4, 33.6, 5.7 | the faster clkb edge took 26 ps off the clock path |
| t1 (quick) | divb driver 0.6/0.3 um | 2.7, 32.3, 31.5 | -0.2, 54.5, 46.1 | -1.3, 23.1, 16.2 | fast slightly early of its balance point |
| t3 (quick) | gate load 0.33 um | 4.6, 30.4, 34.0 | 3.6, 51.4, 49.2 | 0.0, 21.2, 18.1 | carries 15 to 16 and 31 to 32 stepped 1.47 and 1.45 ps at typ |
| t4 (full, sign-off) | every switch built from the unit's two fingers | 5.8, 29.1, 35.3 | 6.3, 48.2, 52.7 | 1.3, 20.4, 19.3 | met |

The block testbench, with its coarser search (1.5 ps) on the amplifier's output, had put the netlist as
found at -13.9 ps at slow (-43.9 to +7.1 ps over the codes) and +2.0 ps at fast (-10.0 to +11.0 ps).

## Why the threshold moved

Edge times inside the sampler at code 32 (probe run origp, a single transient near the threshold) showed
the divider path, up to the toggle crossing, slowing by 1.50 times from typ to slow, while the clock path
and the amplifier's aperture slowed by only 1.40 times. The divider path's first stage is what differs.
A minimum-width inverter into MIM slowed by 1.58 times (probe run c4p), because MIM is 10% larger at slow
and 10% smaller at fast, while the same stage into gate capacitance slowed by 1.47 times (probe run
c5p). Only a mix of the two loads meets typ, slow and fast together, because every other element
available moves slow and fast in the same proportion, and moving slow with those costs fast reach.

The bank's delay comes from a MOS driver into MIM, so its range at fast is 0.62 times that at typ and at
slow 1.57 times (run t4). The bank must therefore be sized for fast, which gives about 1 ps a code at typ.

## Steps

Steps between neighbouring codes, in ps, on the quick decision (schematic). The netlist as
found is run origsteps and the final netlist is run t4steps at typ and finsteps at slow and fast.

| Netlist | Corner | 0 to 1 | 15 to 16 | 31 to 32 | 47 to 48 | 62 to 63 | Mean of 63 |
|---|---|---|---|---|---|---|---|
| as found | typ | 0.72 | 0.74 | 0.66 | 0.59 | 0.44 | 0.53 |
| as found | slow | 1.06 | 1.14 | 1.02 | 0.91 | 0.66 | 0.81 |
| as found | fast | 0.49 | 0.54 | 0.43 | 0.37 | 0.29 | 0.34 |
| final | typ | 1.19 | 1.19 | 1.13 | 1.02 | 0.92 | 1.02 |
| final | slow | 1.86 | 1.87 | 1.75 | 1.63 | 1.41 | 1.59 |
| final | fast | 0.78 | 0.76 | 0.67 | 0.60 | 0.56 | 0.63 |

The steps fall with the code. With a light bank, clksa crosses while clkb is still falling and the
driver is only partly on, so each capacitor adds more delay than it does on a heavy bank. Halving the bank
driver made this less steep, since a lighter load keeps clkb's edge fast. With switches of one, two, four and more fingers, the single-finger switches carried
more drain capacitance per unit than the wide ones, which made the carries step about 1.45 ps at typ
(run t3). Building every switch from the unit's two fingers removed that. Only the five pairs above were
measured, so a step elsewhere can be slightly larger.
