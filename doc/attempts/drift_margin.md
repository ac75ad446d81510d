# Drift margin of the held band

The band search keeps the band whose mid-window frequency (vtune 0.575 V) is nearest the target and
never searches again, so a drift of temperature or supply after lock must stay inside the kept
band's window. The vco bench (qpll/vcobench.py) holds each kept band at mid-window at the four
corners of -40 to 125 C and 1.14 to 1.26 V, with the process of the corner, and takes the moves
against the corner's own point. `vco.drift_margin_mhz` is the least distance, over targets across
3.00 to 3.14 GHz and over those moves, between the target and either window end (0.35 and 0.80 V)
of its kept band. It must be 0 or more at every corner.

Every figure below is schematic. Runs marked "bench" are `signoff sim signoff/pll.toml vco` at the
corner; runs marked "by hand" use the bench's own deck and fit on a scratch netlist, band 8, typ.

| Attempt | Netlist | Figure | Cause |
|---|---|---|---|
| 1 | ladder of rppd from vdd (vb1 1.0 V, vb2 0.75 V), bank of 94 fF per LSB | bench, typ: margin -11.47 MHz; the bench's own code by hand at slow on this netlist: margin -21.56 MHz (band 11 moves -4.2 to +30.7 MHz, -26.6 MHz over temperature); band 8 held at 0.575 V moves -23.6 to +12.2 MHz, -23.4 MHz from -40 to 125 C and -12.4 MHz from 1.14 to 1.26 V; band steps 38 to 45 MHz around 3.07 GHz, window 67 to 76 MHz | the varactors' threshold falls about 0.7 mV/K, which moves every group's capacitance-voltage curve like a fall of vtune, and the main group's gate sits at the tank's dc level (vdd); half a band step (about 21 MHz) plus the drift exceeds half a window (about 35 MHz) |
| 2 | offset groups' gates forced from ideal sources (by hand, sensitivity only) | at 0.575 V: -26 MHz/V for vb1 and -23 MHz/V for vb2; at 0.35 V: -18 and -65 MHz/V; at 0.80 V: -8 and -3 MHz/V; -22 MHz from -40 to 125 C with the gates held | the offset groups carry a small part of KVCO in the middle and upper part of the window, so cancelling the whole temperature coefficient at mid-window needs the gates to fall by about 3.7 mV/K, which would take vb1 above vdd at -40 C |
| 3 | CTAT bias: a multiplied gate-source voltage (40/0.5 um device) sets vb1 and vb2, bank of 94 fF per LSB (by hand) | band 8 held at 0.575 V moves -17.2 to +10.2 MHz (-15.2 MHz over temperature, -12.2 MHz over supply) | vb1 and vb2 fall by 1.1 and 0.8 mV/K, which takes up about a third of the temperature drift; the supply drift stays, because it comes from the main group |
| 4 | multiplier device 80/0.5 um (vb1 and vb2 fall by 1.3 and 1.0 mV/K), bank of 61 fF per LSB (steps 23 to 33 MHz), fixed capacitor for band 8 at 3.07 GHz | bench, typ: margin +4.60 MHz, least at 3.112 GHz in band 9 (19.6 MHz below its top, drift down to -15.0 MHz); -13.3 MHz over temperature, -13.2 MHz over supply. Bench, slow: margin -6.51 MHz, least at 3.024 GHz in band 11 (15.2 MHz above its bottom, drift up to +21.7 MHz); -18.2 MHz over temperature, -11.2 MHz over supply. Bench, fast: margin +0.84 MHz; -9.4 MHz over temperature, -13.4 MHz over supply | at the slow corner the held band is measured against 125 C, so a cooling to -40 C moves it up by the whole temperature drift, which the multiplier takes up less at ss than at tt; the window is also narrower there (51 to 66 MHz against 55 to 79 MHz at typ) |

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
