# Model against the settling run, frequency step

The row model_freq_step compares the model with the frequency-step run of the settle bench. Both
start in phase with vtune preset 1.5 MHz / KVCO above the lock voltage, and both records are
fitted with qpll.stepfit. The figure is the larger relative difference of bandwidth and damping,
with the fit of the run as the reference. The model runs from the bench's own presets: the fitted
band and its four tuning points, the converter step and gain, the pump currents and filter values
of short runs at the corner, and C3 as the fitted load on vtune plus the filter's wire.

Every figure below is from the schematic (behavioural oscillator and divider, other blocks on
transistors), made by `signoff sim signoff/pll.toml settle --corner CORNER`. The fast figures come
from the same comparison code run on the records of that corner's bench run, with the pump and
filter run at fast.

| Corner | Run: bandwidth, damping | Model: bandwidth, damping | Figure |
|---|---|---|---|
| typ | 3.324 MHz, 0.749 | 2.640 MHz, 1.018 | 36.00 % (missed) |
| slow | 2.871 MHz, 0.772 | 2.375 MHz, 0.995 | 28.76 % (missed) |
| fast | 3.408 MHz, 0.928 | 2.847 MHz, 0.918 | 16.48 % |

The phase step agrees better (15.67 % at typ, 16.13 % at slow and 16.82 % at fast), but its
bandwidth is also 17 to 20 % above the model's at every corner.

## Attempts

Each change was tried on the model alone. At fast it ran against the records of the run above,
and at typ against those of the sign-off run on commit 6ec0219, which give the same 15.7 and
36.0 % unchanged.

| Change to the model | typ phase / frequency | fast phase / frequency |
|---|---|---|
| none (pump 203 uA at typ, 240 uA at fast, mismatch 0.1 and 0.6 %) | 15.7 / 36.0 % | 16.8 / 16.5 % |
| reset pulse 90 ps at typ and 61 ps at fast (measured) instead of the plan's 150 ps | 15.7 / 36.2 % | 16.8 / 16.4 % |
| sampler offset 5 ps | 15.7 / 36.0 % | 16.8 / 16.5 % |
| C3 at the load fitted at 0.75 V (0.81 and 1.02 pF) instead of the median | 16.7 / 41.4 % | 17.3 / 17.0 % |
| pump current 1.2 times the measured one | 13.9 / 48.2 % | 14.9 / 8.4 % |
| C2 doubled | 13.8 / 23.6 % | 16.2 / 15.8 % |
| pump current 1.2 times and C2 doubled | 4.1 / 34.3 % | 7.4 / 1.6 % |
| pump gain and zero of the detector driving the pump (244 uA, +1.3 ps at typ; 287 uA, +4.0 ps at fast), leakage of the filter alone | 13.4 / 52.1 % | 13.9 / 16.6 % |
| the same, with the pump's output capacitance (60 fF with both switches off, typ) added to C2 | 12.2 / 50.5 % | 13.0 / 15.8 % |
| the same pump gain with its zero moved by -7 ps, so that the model locks near the run's -5.8 ps | 15.7 / 34.8 % | |
| the same pump gain with its zero moved by -4 ps | 14.8 / 41.4 % | |

The reset pulse, the sampler offset and the converter table (linear at the measured step, whose
gain error is below 0.06 %) do not move the figures. A loop about 20 % stronger, with an extra
capacitance at the pump output, matches both fast records and the typ phase step. At typ, the
first cycle of the phase-step run raises vtune 16 % more than the model does, while at fast they
agree within 1 %.

## Pump gain from the detector driving the pump

Here the model's pump gain and offset are taken from the charge a cycle that the detector driving
the pump delivers into the loop filter, at divider offsets of -40 to +40 ps (see doc/model.md).
The model runs were redone on the records of the sign-off run on commit ac3596a at each corner,
without running the transistor decks again, and the pump figures were measured at that corner with
the same kit corner and netlist. The model with the DC pump figures gives exactly the recorded
figures at every corner, so the comparison code and presets are reproduced.

| Bench and corner | Pump: DC / charge gain, zero | Phase step, DC / charge | Frequency step, DC / charge |
|---|---|---|---|
| settle, typ | 203.3 / 243.7 uA, +1.3 ps | 15.67 / 13.39 % | 36.00 / 52.05 % |
| settle, slow | 173.1 / 190.4 uA, -5.4 ps | 16.13 / 9.64 % | 28.76 / 21.26 % |
| settle, fast | 240.5 / 286.7 uA, +4.0 ps | 16.82 / 13.93 % | 16.48 / 16.56 % |
| loop, typ | 203.3 / 243.7 uA, +1.3 ps | 17.08 / 2.97 % | 21.99 / 5.69 % |

With the charge gain, the model's bandwidth lies within 10 % of every run's (within 6 % except at
slow). Against the whole transistor loop at typ, both steps agree within 6 % (bandwidth 3.217
against 3.289 MHz and damping 0.937 against 0.966 for the phase step, 3.334 against 3.535 MHz and
1.095 against 1.118 for the frequency step). The settling runs are damped less than both the model
and the whole transistor loop at the same corner. The typ frequency step of the settling run fits a
damping of 0.749, where the whole loop fits 1.118 and the model 1.095 to 1.139. The model's higher
gain raises its damping with its bandwidth, so the typ figure of the settling bench grows from 36.0
to 52.1 %.

## Cause

The bandwidth gap came from the pump gain. The detector driving the pump delivers 11 to 21 % more
charge a ps of error than the pump's DC current, and with that gain the model's bandwidth meets
every run's within 10 %.

The typ and slow frequency steps of the settling bench stay off in damping. These runs lock with
static offsets of -5.8 ps (typ) and -15.8 ps (slow), while the detector driving the pump crosses
zero at +1.3 and -5.4 ps at the preset vtune. The whole transistor loop at typ locks at +7.5 ps.
The offsets of the closed runs therefore come mostly from the edges that reach the detector (the
converter's output and the phase-domain block or the divider), which the detector deck replaces
with kit inverters. The settling decks cap the step at 20 ps, but the detector deck run with that
cap gives 249.1 uA and +1.57 ps at 0.575 V (typ), against 244.2 uA and +1.46 ps at 10 ps, so the
cap is not the cause.

On a record of 56 cycles the fit can't tell damping from the transient by which a static offset
builds up, so an offset lowers the fitted damping. The fits of the typ and slow runs put an offset
of -15.6 and -27.9 ps with a phase term of +16.7 and +30.2 ps, although both runs start in phase.
The model shows the same bias: with its zero moved by -15 ps its fitted damping falls from 1.139 to
0.911 on 56 cycles, but only from 1.146 to 1.066 on 118 cycles. The fast run, which locks within
2 ps of zero, fits an offset of -0.6 ps and agrees with the model in damping within 17 %.

The next step is a frequency-step record long enough to fix the offset (118 cycles, as the phase
step), or a fit whose offset is held at the final phase of the lock run. The settling bench's
frequency-step run then takes about as long as its phase-step run, which runs beside it.

## Longer frequency step

The settle bench's frequency step now runs for 1.0 us (118 compared cycles), as long as its phase
step and beside it, and the model takes its pump from the detector driving the pump. By-hand runs
of `signoff sim signoff/pll.toml settle --corner CORNER` on the schematic gave:

| Corner | Converter | Frequency step: run / model | Figure | Phase step figure |
|---|---|---|---|---|
| typ | without the fixed ramp load | 3.050 MHz, 1.082 / 3.228 MHz, 1.145 | 5.88 % | 13.44 % |
| typ | with the fixed ramp load | 3.085 MHz, 1.096 / 3.198 MHz, 1.141 | 4.12 % | 11.24 % |
| slow | with the fixed ramp load | 2.525 MHz, 1.063 / 2.497 MHz, 1.095 | 3.02 % | 8.59 % |
| fast | with the fixed ramp load | 3.480 MHz, 1.051 / 3.457 MHz, 1.049 | 0.66 % | 10.10 % |

Row model_freq_step is met at every corner in these runs.

The loop bench's frequency step (row model_freq_step_typical) still runs for 0.5 us. On the
records of a by-hand run of the loop bench at typ with the fixed ramp load (schematic), the run
fits 4.198 MHz with a damping of 0.715, and the model with the detector-driven pump gives
38.5 % against it (phase step 5.8 %). The DC-current model gave 36.2 % and 19.8 % on the same
records. Lengthening that step to 1.0 us would keep the loop bench's wall time, because the step
runs beside the 1.0 us phase step, but it adds about 1800 s of CPU and has not been run yet.

## Loop bench with a 1.0 us frequency step

The loop bench's frequency step now runs for 1.0 us beside the phase step. A by-hand run of
`signoff sim signoff/pll.toml loop --corner typ` on a clean clone of commit fd0af56 (schematic,
restart cell wired, output buffers without the duty-cycle loop) fits 3.455 MHz with a damping of
1.188 to the frequency step and 3.272 MHz with 0.850 to the phase step. Against the model from the
same presets the figures are 6.93 % and 8.50 %, so row model_freq_step_typical is met. The closed
and frequency-step runs took 3842 and 3874 s of ngspice CPU side by side, and the whole bench 73.7
minutes of wall time on a machine shared with other runs.
