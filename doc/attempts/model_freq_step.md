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
| fast | 3.408 MHz, 0.928 | 2.847 MHz, 0.918 | 16.48 % |

The phase step agrees better (15.67 % at typ and 16.82 % at fast), but its bandwidth is also 17 to
20 % above the model's at both corners.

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

The reset pulse, the sampler offset and the converter table (linear at the measured step, whose
gain error is below 0.06 %) do not move the figures. A loop about 20 % stronger, with an extra
capacitance at the pump output, matches both fast records and the typ phase step. At typ, the
first cycle of the phase-step run raises vtune 16 % more than the model does, while at fast they
agree within 1 %.

## Cause

The typ frequency step stays off in damping (0.749 against about 1.0) whatever is changed. That
run locks with a static offset of -5.8 ps, against -1.4 ps in the model, whose mismatch comes from
the pump's DC currents alone. Its vtune first rises by 0.4 mV in the second cycle although the
error is already negative, so the detector and pump deliver net up charge at zero phase error.
That offset charge adds a transient that the second-order fit reads as lower damping. The
bandwidth gap at both corners points to a charge a cycle per ps of error about 20 % above the
pump's DC current. The next step is to take the model's pump gain and offset from the charge a
cycle against phase error of the detector driving the pump (as measured by the cycles bench),
instead of from the pump's DC currents.
