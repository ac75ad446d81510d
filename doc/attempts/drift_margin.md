# Drift margin of the held band

The band search keeps the band whose frequency at the preset voltage is nearest the target and
never searches again, so a drift of temperature or supply after lock must stay inside the kept
band's window. The preset voltage is where the filter settles with both preset switches on (C1 tied
to the bias block's vlow and vhigh at once). The vco bench (qpll/vcobench.py) measures it at its
corner with the model bench's preset deck and prints it as `preset_v`, keeps each target's band
there, and holds each kept band at that vtune at the four corners of -40 to 125 C and 1.14 to
1.26 V, with the process of the corner, taking the moves against the corner's own point.
`vco.drift_margin_mhz` is the least distance, over targets across 3.00 to 3.14 GHz and over those
moves, between the target and either window end (0.35 and 0.80 V) of its kept band. It must be 0
or more at every corner. Attempts 1 to 4 kept and held the band at mid-window (0.575 V).

Every figure below is schematic. Runs marked "bench" are `signoff sim signoff/pll.toml vco` at the
corner; runs marked "by hand" use the bench's own deck and fit on a scratch netlist, band 8, typ.

| Attempt | Netlist | Figure | Cause |
|---|---|---|---|
| 1 | ladder of rppd from vdd (vb1 1.0 V, vb2 0.75 V), bank of 94 fF per LSB | bench, typ: margin -11.47 MHz; the bench's own code by hand at slow on this netlist: margin -21.56 MHz (band 11 moves -4.2 to +30.7 MHz, -26.6 MHz over temperature); band 8 held at 0.575 V moves -23.6 to +12.2 MHz, -23.4 MHz from -40 to 125 C and -12.4 MHz from 1.14 to 1.26 V; band steps 38 to 45 MHz around 3.07 GHz, window 67 to 76 MHz | the varactors' threshold falls about 0.7 mV/K, which moves every group's capacitance-voltage curve like a fall of vtune, and the main group's gate sits at the tank's dc level (vdd); half a band step (about 21 MHz) plus the drift exceeds half a window (about 35 MHz) |
| 2 | offset groups' gates forced from ideal sources (by hand, sensitivity only) | at 0.575 V: -26 MHz/V for vb1 and -23 MHz/V for vb2; at 0.35 V: -18 and -65 MHz/V; at 0.80 V: -8 and -3 MHz/V; -22 MHz from -40 to 125 C with the gates held | the offset groups carry a small part of KVCO in the middle and upper part of the window, so cancelling the whole temperature coefficient at mid-window needs the gates to fall by about 3.7 mV/K, which would take vb1 above vdd at -40 C |
| 3 | CTAT bias: a multiplied gate-source voltage (40/0.5 um device) sets vb1 and vb2, bank of 94 fF per LSB (by hand) | band 8 held at 0.575 V moves -17.2 to +10.2 MHz (-15.2 MHz over temperature, -12.2 MHz over supply) | vb1 and vb2 fall by 1.1 and 0.8 mV/K, which takes up about a third of the temperature drift; the supply drift stays, because it comes from the main group |
| 4 | multiplier device 80/0.5 um (vb1 and vb2 fall by 1.3 and 1.0 mV/K), bank of 61 fF per LSB (steps 23 to 33 MHz), fixed capacitor for band 8 at 3.07 GHz | bench, typ: margin +4.60 MHz, least at 3.112 GHz in band 9 (19.6 MHz below its top, drift down to -15.0 MHz); -13.3 MHz over temperature, -13.2 MHz over supply. Bench, slow: margin -6.51 MHz, least at 3.024 GHz in band 11 (15.2 MHz above its bottom, drift up to +21.7 MHz); -18.2 MHz over temperature, -11.2 MHz over supply. Bench, fast: margin +0.84 MHz; -9.4 MHz over temperature, -13.4 MHz over supply | at the slow corner the held band is measured against 125 C, so a cooling to -40 C moves it up by the whole temperature drift, which the multiplier takes up less at ss than at tt; the window is also narrower there (51 to 66 MHz against 55 to 79 MHz at typ) |
| 5 | netlist of attempt 4, unchanged; band kept and held at the measured preset voltage (0.5872 / 0.5639 / 0.6232 V at typ / slow / fast) in place of 0.575 V | bench, commit af0cc17. Slow: margin -7.33 MHz, least at 3.023 GHz in band 11 (14.1 MHz above its bottom, drift up to +21.4 MHz at -40 C and 1.14 V); -17.7 MHz over temperature, -11.0 MHz over supply. Typ: margin +1.28 MHz, least at 3.085 GHz in band 8 (16.9 MHz below its top, drift down to -15.6 MHz at 125 C and 1.26 V); -14.3 MHz over temperature, -13.5 MHz over supply. Fast: margin +8.83 MHz, least at 3.020 GHz in band 2 (26.4 MHz above its bottom, drift up to +17.6 MHz at -40 C and 1.14 V); -13.7 MHz over temperature, -14.6 MHz over supply | at slow the preset sits 11 mV below mid-window while every large move is upward (cooling), so the kept targets lie about 1.7 MHz lower in the window (at 153 MHz/V) than at 0.575 V, against -5.6 MHz in the sign-off run on commit 8bbf6cf at 0.575 V. At typ the preset sits 12 mV above mid-window and the margin is set at the top (+4.7 MHz in that run). At fast it sits 48 mV above and the margin, set at the bottom, gains (+1.6 MHz in that run) |

The offset groups carry too little of the tuning in the middle and the upper part of the window to
cancel the temperature coefficient alone, and the supply drift comes from the main group, whose
gates sit at the tank's dc level. The next steps are a larger share of the varactor in the offset
groups (with a smaller main group, so that KVCO stays within 150 to 200 MHz/V), which gives their
CTAT bias more leverage, and steps near 21 MHz, which the bank's span allows only with about 10 MHz
to spare at the range ends of the slow and fast corners.

At the slow corner the five tuning points of a band scatter by 2 to 3 MHz about a smooth curve
(local KVCO 143 to 184 MHz/V at neighbouring points of one band), where typ and fast give smooth
curves. A 40 ns run of the final netlist at slow (band 10, by hand with the bench's deck) settles
with a time constant near 5 ns instead of 1.2 ns, and the fit over 4 to 10 ns read 4.0 and 4.5 MHz
low at 0.4625 and 0.575 V. The slow figures therefore carry an error of a few MHz until the runs
are lengthened to about 24 ns.

In attempt 5 the bench printed `preset_v` 0.5872 / 0.5639 / 0.6232 V, the same as the model
bench's. The least margin at slow is set by the bottom of band 11. It keeps the targets from 3.023
to 3.054 GHz, which lie 14.1 MHz above its bottom and 19.0 MHz below its top at the corner's own
point (125 C, 1.14 V). Cooling to -40 C raises the band by 21.4 MHz, and the largest fall (125 C,
1.26 V) is 7.1 MHz. The window of 64.0 MHz less the 31 MHz spanned by the kept targets (one band
step) leaves 33 MHz for a drift range of 28.5 MHz. If the kept targets were placed to balance both
ends, about 9.6 MHz higher in the window, the margin would be +2.3 MHz in band 11 and +2.5 MHz in
bands 12 and 13. That takes a preset near 0.627 V at slow, 63 mV above the measured one at a local
KVCO of about 153 MHz/V. A fixed shift of the preset can't fix the row, because at typ the margin is
set at the top of band 8 and balances with a preset about 35 mV lower than 0.5872 V, while fast
balances at its own preset. These figures come from the run's raw files, read back with the
bench's own fit and kept band.

What would fix it is a drift range smaller than the window less one band step with room for the
preset's placement. The two steps named above still apply: a larger share of the varactor in the
CTAT-biased offset groups, which reduces the temperature drift, and band steps near 21 MHz, which
give about 5 MHz more room at each end of every band. A preset that sits higher at slow and lower at
typ would add up to 9.6 MHz at slow, but the bias block's divider gives the opposite order
(0.5639 V at slow, 0.5872 V at typ). The margin leaves out the band search's own error: the search
reads the restart cell's latency as a slow oscillator (about 3.9 MHz towards the upper band at
3.07 GHz), so near the middle between two bands it can keep the other one.
