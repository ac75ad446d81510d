# Whole transistor loop at the typical corner

Each run below is a run of the loop bench (qpll/loopbench.py) at the typical corner on the
schematic netlists, made by hand with the netlists of that moment. The figures are those that the
bench printed.

| Run | Netlists and bench | Outcome | Cause |
|---|---|---|---|
| 1 | first-cut blocks (about 690 MOS instances), oscillator kicked 44 ns after enable, restart offset taken out by a ramp of 0.4 ns a cycle | stopped before the closed loop: the open-loop runs found band 8 and 0.6487 V for 3.069999 GHz, and a converter gain of 570, but the divider restarted 3.19 ns from the converted reference, more than the ramp could take out | the divider restart offset is set by the enable path, and the ramp was limited so that the falling edge of the reference could not cross a divider read |
| 2 | slimmed blocks (about 540 instances), restart offset taken out before the oscillator starts | stopped by hand: the long open-loop runs gave 3.0785 GHz where the short ones predicted 3.07 GHz, so the vtune preset was several MHz off | the oscillator's frequency crept up for hundreds of ns after enable (varactor ladder of 5 uA) |
| 3 | ladder at 50 uA | stopped by hand: the creep was still about 12 MHz between the short and the long runs | the offset varactor feeds (20 kOhm behind 1.35 pF) and the last percent of the bias and tail settling |
| 4 | feeds of 4.2 kOhm, 0.8 us | stopped by hand: the open-loop runs still showed the creep, and a linear model of the loop showed that it leaves about 30 ppm of drift at the end | the tail current's slow final settling after enable, converted to frequency by the tank's AM-to-FM |
| 5 | bias and QVCO on in the operating point through sleep outputs, 0.7 us | stopped by hand: the converter gain came out 685 instead of about 590 | open-loop edges whose code changed shortly before the reference edge, with their new capacitors only partly precharged, were taken into the fit |
| 6 | converter points only where the code held from the falling edge before | presets band 8, vtune 0.4879 V, gain 589; in the sign-off run of CI the bench was stopped by its 90-minute time-out inside the 0.7 us closed-loop run, so no lock figure came out | ngspice had cut trtol to 1 for the whole deck because it holds XSPICE devices, so the steps averaged 3.7 ps against the 6.5 ps cap; and the linear settling estimate (qpll/settle.py) shows that 0.7 us would have left about -16 ppm in the last 20 cycles anyway |
| 7 | `set xtrtol=7` (steps of 6.1 ps on average, half the run time), closed loop to 1.0 us | stopped by the bench after its window runs: no converter points to fit | with the new time step the divider restarted 660 ps before the converted reference, so every divider edge loaded the next code while the converter was still passing its edge, and such edges are left out |
| 8 | window ends for the band, converter points from the vtune runs, divider landed 200 ps late before the ramp, closed loop to 0.95 us (the sign-off run of CI on a clean clone) | locked = 0: presets band 8, vtune 0.5012 V, gain 587; lock_error_ps 7.89, final phase 83.1 ps, frequency_error_ppm -10.254, power 30.0 mW; 4796 s CPU for the closed-loop run, 91 minutes for the bench | the pump was enabled with the detector and took about 60 ns to settle its bias lines and its held dummy node; in that time each detector pulse took about 25 fC off the filter although the divider was late, vtune fell from 0.50 to 0.35 V and the phase error grew to 450 ps, so the loop settled from a large excursion instead of the 50 ps step |
| 9 | pump biased with the bias block, closed loop to 1.0 us (the sign-off run of .ci/run on a clean clone of commit 4bd0a93) | locked = 1: presets band 8, vtune 0.5010 V, gain 585; initial error 49.5 ps, final phase 85.0 ps, lock_error_ps 6.76, frequency_error_ppm +6.39, power 30.05 mW; 5330 s CPU for the closed-loop run, 100 minutes for the bench | |
