# Loop model

The loop model is a Python package (`qpll.model`) that steps through every reference and divider edge of the PLL. It is used for the loop figures of sign-off (bandwidth and phase margin), for the comparison with transistor step responses, and as your integration model of the IP. It runs on numpy, scipy and numba, and a few thousand reference cycles take a few seconds.

## Loop

The pump drives the passive third-order filter: R1 in series with C1, in parallel with C2 at the pump output (cp), and R3 from cp into C3 at vtune. C3 is the varactors' load on vtune with its wires. The filter's node voltages x = (v_c1, v_cp, v_vtune) follow

    dx/dt = A x + b i,   i = Icp_up [up] - Icp_down [dn] + I_leak

where A and b come from the network. Between two events the current i is constant, so the model advances the filter exactly through the modes of A. One mode has a rate of zero, because the network has no DC path to ground.

The oscillator frequency is the least-squares cubic through the tuning table f(band, vtune) of the band in use (five points a band), and the local KVCO is its slope. The varactor groups give an S-shaped curve, on which a quadratic would miss the local gain at mid-window by about 15%. The oscillator phase is the integral of f(vtune(t)), taken by Simpson's rule on 25 ps sub-steps with vtune exact at each node. A divider edge fires when the phase reaches its count, found by Newton steps on that integral.

A first-order 24-bit accumulator sets the counts. With N = I + F / 2^24, divider edge k fires at count

    C_k = k I + floor(k F / 2^24) = k N - r_k

so it comes early by the residue r_k of a VCO period. The converter delays reference edge k by its table entry at code round(g (1 - r_k)), where g is the gain in codes per VCO period. With the correct gain the detector sees a constant offset of one VCO period instead of the sawtooth.

The tri-state detector sets up on the converted reference edge and dn on the divider edge. Both are cleared one reset pulse after the later of the two, so both pump currents flow during the reset pulse. The sampler's output is 1 when the divider edge comes earlier than its threshold, the sampler offset plus (trim - 32) trim steps, so a higher trim code reads more edges as early, as the sampler circuit does.

## Linear figures

The open-loop gain is

    G(s) = Icp / (2 pi) Z(s) 2 pi KVCO / (N s) exp(-s T_ref / 2)
    Z(s) = (1 + s R1 C1) / (s [C1 (1 + s R3 C3) + C2 (1 + s R1 C1)(1 + s R3 C3) + C3 (1 + s R1 C1)])

Z(s) is the exact impedance of the network from cp to vtune, with C3 loading cp through R3. The exponential stands for the detector sampling the phase once a reference period, taken as a delay of half a period. The phase margin is 180 degrees plus the phase of G at its unity-gain crossover, and the bandwidth is the closed-loop -3 dB frequency of G / (1 + G). Both are given at N = 24.00 and N = 25.12, each with the local KVCO of the band that holds that frequency, at its lock voltage.

With the plan's values (Icp 200 uA, R1 8.2 kOhm, C1 40 pF, C2 0.5 pF, R3 1 kOhm, C3 1.3 pF) and KVCO 169 MHz/V the model gives 2.69 MHz and 62.4 degrees at N = 24.56, against the 2.8 MHz and 62 degrees of the frequency plan. With KVCO 175 MHz/V it gives 2.79 MHz and 62.5 degrees. Note that qpll/settle.py keeps its own estimate, which takes R3 into C3 as an unloaded pole.

For small steps the event-driven model and the linear one agree. After a 20 ps phase step at N = 24.00 the per-cycle errors differ by at most 7% of the step, mostly in the first cycles, and by 2.6% of the peak after a 1.5 MHz frequency step. The fitted bandwidths differ by 1 to 3%.

## Parameters

A run reads its parameters from a JSON file (`Parameters.load`). The defaults are the plan's values, and the `model` bench writes `model_parameters.json` at each corner into its run folder.

| Key | Unit | Plan value | Source at the corner |
|---|---|---|---|
| icp | A | 200e-6 | charge a second of phase error of the detector driving the pump, at the lock voltages |
| mismatch | | 0 | set so that the model's net charge is zero at the phase error where the same runs give zero |
| leakage | A | 0 | filter with its presets open, into cp, at the lock voltages |
| r1, c1, c2, r3 | ohm, F | 8.2e3, 40e-12, 0.5e-12, 1e3 | filter devices of the netlist, each simulated alone with the kit's models |
| c3 | F | 1.3e-12 | charge run of the running QVCO plus the filter's vtune wire |
| n | | 24.56 | |
| f_ref | Hz | 125e6 | |
| tuning | V, Hz | three bands of 169 MHz/V | QVCO with its buffer loads, five vtune points in the bands that hold 3.00 and 3.14 GHz |
| converter | s | 256 codes of 1.5 ps | plan value; the lock rows take the dtc bench's sweep, run in the model bench |
| reset_pulse | s | 150e-12 | plan value; the lock rows take the detector_pump bench's, run in the model bench |
| sampler_offset, trim_step | s | 0, 0.5e-12 | plan value; the lock rows take the sampler_trim bench's, run in the model bench |
| restart_offset | s | 0 | plan value; the lock rows take the restart bench's |
| preset_voltage | V | 0.60 | filter with both presets on, fed by the bias block, run in the model bench |

The loop figures don't depend on the last five keys. A parameter file without `preset_voltage` (written before the key was added) takes 0.60 V. The lock rows in cocotb take them from the block benches, as described under Lock rows in cocotb.

## Pump gain and offset

The pump's gain and offset are taken from the detector driving it, because the charge it delivers for a phase error is not its DC current times the error. The detector and pump run into the loop filter from kit inverters with a divider pulse, at vtune 0.35, 0.575 and 0.80 V, for divider offsets of -40 to +40 ps. The net charge into cp over the third compared cycle is fitted with a straight line against the phase error measured at the detector's inputs. Its slope is icp, and its zero is the detector's static offset. The model's pump carries that offset as a mismatch, because both currents flow for the reset pulse

    mismatch = -e0 / (reset_pulse + |e0| / 2)

which puts the model's zero of net charge at e0. The pump's own off current is part of the measured charge, so the leakage is the filter's alone.

| Corner | Charge gain at 0.35 / 0.575 / 0.80 V | Zero at 0.35 / 0.575 / 0.80 V | DC current (up, down) at 0.575 V |
|---|---|---|---|
| typ | 223.0 / 244.2 / 234.8 uA | +3.04 / +1.46 / -2.62 ps | 203.4, 203.2 uA |
| slow | 166.0 / 191.6 / 168.9 uA | -6.30 / -5.46 / -3.83 ps | 173.1, 173.0 uA |
| fast | 268.8 / 290.0 / 287.0 uA | +5.00 / +3.82 / -2.26 ps | 241.1, 240.1 uA |

These figures are from the schematic, made by `qpll.model.bench.pump_job` with the corner headers and netlist of the sign-off run on commit ac3596a. The charge gain is 11 to 21 % above the DC current at mid-window.

## Running the model

A run starts from a filter preset, with every filter node at one voltage:

```python
from qpll.model import Parameters
from qpll.model.timedomain import simulate
from qpll.model.linear import range_ends

parameters = Parameters.load("model_parameters.json")
record = simulate(parameters, 1000, initial_error=50e-12)   # 50 ps phase step
fractional = simulate(parameters, 1000, n=24.56, gain_error=0.05)
for end in range_ends(parameters):
    print(end.n, end.bandwidth, end.phase_margin)
```

`simulate` returns, for each compared reference edge, its time, the phase error (divider edge less converted reference edge, positive when the divider is late), the mean oscillator frequency of the reference period before it, vtune, the sampler output, the converter code and the residue. `frequency_offset` presets the filter at the voltage that puts the oscillator that far above its target, and `vtune` and `band` set the preset directly.

`qpll.model.steps.model_steps` runs the loop bench's two runs on the model: a 50 ps phase step for 1.0 us, and a 1.5 MHz frequency step through a vtune preset offset (1.5 MHz over the local KVCO), in phase at the first compared edge, for 0.5 us. `compare_steps(parameters, "lock.csv", "frequency_step.csv")` fits bandwidth and damping to both the model and the loop bench records and returns the larger relative difference for each step, with the transistor fit as the reference. The loop bench runs it at the end of every run: the model then takes the loop's own band, its four open-loop tuning points (both window ends and the vtune pair) and its converter step, and the pump's charge gain and zero at the preset vtune, the filter values and the varactor load from the model's block runs at the corner, made beside the presets. It prints the two differences as `phase_step_error_pct` and `freq_step_error_pct`.

The `model` bench runs at every corner with `signoff sim signoff/pll.toml model --corner typ`. It measures the pump, filter, varactor load and tuning curves in short ngspice runs, writes the parameters, and prints `icp_up` and `icp_down` (the model's pump currents from the charge gain and zero) at both range ends, and `bw_mhz` and `pm_deg` twice each, for N = 24.00 and for N = 25.12. Sign-off judges both values of each name.

`python3 -m qpll.model.bench loop_gain` runs the same block measurements and the same linear figures and stops there, without the lock rows and the jitter runs. Sign-off runs it as the `loop_gain` bench, whose own rows loop_gain_bandwidth and loop_gain_phase_margin hold the specification's limits (2 to 4 MHz, at least 50 deg), so that a planted filter fault reruns only this short bench. At slow it printed 2.610 and 2.703 MHz and 65.83 and 65.85 deg at N = 24.00 and 25.12, the figures of the full bench, in 2.8 minutes wall and 210 s CPU (`signoff sim signoff/pll.toml loop_gain --corner slow`, schematic, commit b9429a9). With R1 at half its length (the planted fault filter_r1_half_length) the same bench gave 44.28 and 44.64 deg at fast, so it misses its phase margin row there, in 2.2 minutes wall.

## Lock rows in cocotb

After the loop figures, the `model` bench closes `pll_core` in Icarus around the analog side of qpll/cosim, which steps the model's equations at every reference and divider edge, and runs cold lock and relock at the corner's own parameters. It prints `cold_lock_us` for N = 24.00, 24.002, 24.56, 24.995, 25.0025 and 25.12, each the worse of the latest and the earliest restart offset, and `relock_us` for a wake at N = 24.5 with the accumulator's carry at 0 and at 1, after the longest standby in which the leakage of the bench's standby deck droops the held filter by 3 mV.

The analog side starts from `model_parameters.json` of the corner and replaces the keys below. Before the lock rows, the bench runs the sign-off decks of the converter, the detector and the sampler at its own corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and a deck of its own for the preset voltage. Two of these run at a time. qpll/cosim/records.py reads the detector's and the sampler's logs, as it reads their sign-off records. The bench prints what it hands to the co-simulation:

| Figure | Key | Source |
|---|---|---|
| `dtc_code0_ps`, `dtc_step_ps` | converter | sweep of every code of the dtc bench's deck (bench/dtc.sp, without its history run), delay with the converter's driver and load, so its INL is carried; the step is the least-squares slope |
| `reset_pulse_ps` | reset_pulse | the detector_pump bench's deck (bench/detector_pump.sp), both pump switches on, zero offset, 0.6 V |
| `sampler_offset_ps`, `trim_step_ps` | sampler_offset, trim_step | the sampler_trim bench's deck (bench/sampler_trim.sp), threshold at trim code 32, and the chord from code 0 to code 63 over 63 codes |
| `preset_v` | preset_voltage | operating point of the loop filter with both preset switches on, fed by the bias block's vlow and vhigh, with the pump's detector held in reset and the enabled QVCO (band 8) on vtune. This is where band search holds C1 at mid-window |

The co-simulation holds every filter node at `preset_v` while the logic asserts both presets, and at vlow and vhigh when it asserts one. The same voltage should set the vco bench's kept band, which still takes 0.575 V. The restart offsets come from qpll/cosim/restart_offsets.json, or from the `restart` argument of `qpll.cosim.corner.lock_rows` once the model bench runs the restart cell itself.

| Key | typ | slow | fast |
|---|---|---|---|
| tuning: the bench's two tabled bands, and every other band at its own mid-window frequency (vco decks) in the shape of the nearest tabled band | bands 6 and 10 tabled | 10 and 14 | 1 and 7 |
| converter | 1350.0 to 1954.0 ps | 1754.9 to 2522.7 ps | 1029.3 to 1492.4 ps |
| converter step (least squares) | 2.3725 ps | 3.0183 ps | 1.8176 ps |
| reset_pulse | 89.82 ps | 121.52 ps | 60.50 ps |
| sampler_offset | +5.754 ps | +6.330 ps | +1.336 ps |
| trim_step | 1.0218 ps | 1.6019 ps | 0.6298 ps |
| preset_voltage (vlow and vhigh with both presets on) | 0.5872 V (0.5169, 0.6824) | 0.5639 V (0.4845, 0.6507) | 0.6232 V (0.5577, 0.7118) |
| restart_offset, latest and earliest (qpll/cosim/restart_offsets.json) | +142.85, -142.84 ps | +145.96, -147.34 ps | +142.67, -142.63 ps |
| standby leakage: the bench's own standby deck, largest over five vtune points at the corner's temperature and at 125 C | -14.3 nA | -13.0 nA | +38.4 nA |

These figures come from `signoff sim signoff/pll.toml model --corner CORNER` on the schematic, on the tree of commit a6613de. The converter, detector and sampler figures equal those of the sign-off run of 85cc331, whose records the logic bench keeps in qpll/cosim/block_figures.json (`make block-figures`), because the decks and the netlists of those blocks have not changed since. With both presets on, the two switches pull vlow up by 85 to 158 mV and vhigh down by 88 to 149 mV, and C1 settles at 0.564 to 0.623 V over the corners, where the co-simulation assumed 0.60 V before and the vco bench still assumes 0.575 V.

The sampler reads a divider edge as early when it comes before the converted edge plus its threshold, which is the sampler offset plus (trim - 32) trim steps. A positive offset therefore lets a slightly late edge read as early, as the sampler_trim bench finds at code 32.

The lock rows below come from the same runs. Times are in us, each the worse of the two restart offsets.

| Corner | 24.00 | 24.002 | 24.56 | 24.995 | 25.0025 | 25.12 | Relock, carry 0 and 1 | CPU of the lock rows |
|---|---|---|---|---|---|---|---|---|
| typ | 5.51 | 12.54 | 12.52 | 12.52 | 12.50 | 12.53 | 0.73, 0.73 | 123 s |
| slow | 5.73 | 12.78 | 12.78 | 12.80 | 12.77 | 12.79 | 0.85, 0.85 | 112 s |
| fast | 5.26 | 12.32 | 12.33 | 12.32 | 12.31 | 12.31 | 0.61, 0.61 | 126 s |

The limits are 20 us and 2 us. Band search, whose pair step takes 1.2 us, and the lock windows set these times. Against the sign-off run of 8bbf6cf, whose co-simulation held the filter at 0.60 V for band search with the same block figures and restart offsets, the measured preset voltage moved no lock time at typ, and the worst cold lock at slow went from 12.84 to 12.80 us.

The block runs for the co-simulation add 160 to 165 s CPU and 1.5 minutes wall at typ and fast, and 82 s CPU and 1.4 minutes wall at slow, where the converter sweep was already run for the jitter estimate. The whole bench took 5.1 minutes wall and 467 s CPU at typ, 7.6 minutes and 673 s at slow, and 4.9 minutes and 458 s at fast, with a load average of 4 to 5 on the machine's 8 cores, lighter than in a whole sign-off run.

## Noise and jitter

At the slow corner the `model` bench also estimates the integrated jitter of the output from 10 kHz to 100 MHz, in lock and after LMS, and prints it as `jitter_ps`. ngspice devices are silent in transient, so every random share is an estimate built from simulated sensitivities and `.noise` densities, carried to the output by the linear loop of the section above. The converter's quantization, its INL and the residual gain error are deterministic. They come from noiseless runs of the event-driven model and are not random jitter. The bench adds every share in power at each ratio of a sweep, and prints the worst ratio's total, each share at that ratio, and the ratio's fraction as `jitter_worst_fraction`. At the other corners the bench skips these runs, so you get the jitter figures from the slow corner only.

| Share | Figure | How it is found | Transfer to the output |
|---|---|---|---|
| QVCO | `jitter_vco_ps` | ISF from charge kicks, and device noise from `.noise` at eight points of the cycle | 1 / (1 + G) |
| Reference | `jitter_reference_ps` | a flat floor of -150 dBc/Hz at the 125 MHz input | G / (1 + G) |
| Pump | `jitter_pump_ps` | `.noise` of one pump with both switches on, fed by the bias block, gated by its on-time in lock | G / (1 + G), through Icp f_ref |
| R1 and R3 | `jitter_filter_ps` | 4kT/R across each resistor, to vtune through the filter with the pump open | KVCO / (s f_vco) / (1 + G) |
| Converter thermal | `jitter_dtc_thermal_ps` | kT/C on the ramp over its slope at the trip point, white on every reference edge | G / (1 + G) |
| Converter quantization | `jitter_dtc_quantization_ps` | noiseless run with a linear table of the measured step and the fitted gain | in the run |
| Gain after LMS | `jitter_lms_ps` | the same run with the gain one step of the 10-bit register off, less the quantization in power | in the run |
| Converter INL | `jitter_dtc_inl_ps` | noiseless run with the measured table and the gain one step off, less the two above in power | in the run |

### Oscillator

The bench runs the vco bench's deck (QVCO with its buffers, divider tap and serializer loads) at band 12 and vtune 0.575 V, which is near 3.07 GHz at slow, for 52 ns at 200 time steps a cycle. From 6 ns on, 24 differential charge kicks of 10 ps go into the I tank (into ip, out of in). They are spaced 5.618 cycles apart, so their phases spread over the cycle whatever the exact frequency. The phase that each kick leaves is read against an unkicked run on the rising zero crossings of ip - in, over the two cycles before the next kick. This gives the sensitivity h(φ) in rad/C, with φ counted from the rising crossing. One run kicks with 5 fC and one with 10 fC, and the bench fails when their h_rms differ by more than 10%. The printed Γ is h times q_max, the differential capacitance that resonates the coil's 2 nH at the oscillation frequency times the differential swing.

The noise current comes from the same deck with the four tank nodes held, through 1 Ohm noiseless sense resistors, at their voltages at eight evenly spread phases of the unkicked run's last cycle. `.noise` at the oscillation frequency gives the density of (i_ip - i_in) / 2, the white current across the I tank at that point of the cycle, with every device and the coil's loss in it. The free-running phase noise is then

    S_phi(f) = 2 mean_phi[h(phi)^2 S_i(phi)] / (2 pi f)^2

where the factor 2 counts the Q tank, taken as the I tank a quarter cycle later.

### Pump, filter and converter

The pump run holds the output at the lock voltage of N = 24.00 and runs `.noise` at 10 kHz, 100 kHz, 1, 10 and 100 MHz. The level at 10 MHz is taken as white, and it passes in proportion to the on-time fraction, (reset pulse + mean |phase error|) / T_ref. The excess below it (flicker of the mirrors) passes in proportion to the square of that fraction. The reset pulse is the plan's 150 ps, and the phase error is that of the noiseless run at the same ratio.

The converter's edge noise is sqrt(kT C) R / (VDD / 2), where R is its ramp resistor run alone at the corner and RC is the measured table's full-scale range over ln 2. The bench runs the code sweep of bench/dtc.sp at the corner for that table, because benches share no results.

### Deterministic shares

Each ratio runs the event-driven model for 4000 cycles to settle and 32768 recorded cycles, with the measured converter table. The output time deviation is the oscillator's phase (summed from its mean frequency in each reference period) less a straight line, over its frequency. Its Hann-windowed periodogram is summed from 10 kHz to 62.5 MHz, the reference's Nyquist frequency, and the loop removes what lies above. The gain is the least-squares slope of the table. LMS is taken as converged on it with a limit cycle of one gain step, and the worse of the two signs is kept.

The sweep holds ratios near 24 and near 25, inside the two bands that the bench tables. They are N = 24 + 0.00005, 24 + 1/512, 24 + 1/128, 24 + 1/64, 24 + 1/16, 24.25 and 24 - 1/512, then 25 - 1/64, 25 - 1/512, 25 - 0.00005, 25 + 0.00005, 25 + 1/512, 25 + 1/64 and 25.12.

The sampler's trim loads its own clock path inside the block, so the offset servo's one-step limit cycle doesn't move the edge that the detector sees. It reaches the output only through the LMS updates, and its share is the gain step of `jitter_lms_ps`.

### Figures at slow

The figures below come from `signoff sim signoff/pll.toml model --corner slow` on the schematic, with the converter's fixed ramp load, and every one of them is a model estimate. The oscillator ran at 3.077 GHz with 0.565 V of differential swing.

| Figure | Value |
|---|---|
| h_rms from 5 fC and from 10 fC kicks | 0.000480 and 0.000479 rad/fC |
| Γ_rms and Γ_dc (q_max 756 fC) | 0.362 and -0.001 |
| Noise current across the I tank over the cycle | 15.9 to 21.0 pA/sqrt(Hz) |
| Free-running L(1 MHz) | -116.5 dBc/Hz |
| Converter edge noise at full code (ramp 2063 Ohm, 1.11 ns) | 197 fs rms |
| Pump noise with both switches on, 10 kHz, 100 kHz, 1, 10 and 100 MHz | 83.1, 33.1, 22.7, 21.9 and 9.5 pA/sqrt(Hz) |

The worst ratio of the sweep is N = 25 - 0.00005 (`jitter_worst_fraction` 0.99995), with these shares in ps rms:

| Share | ps rms |
|---|---|
| QVCO | 0.114 |
| Reference | 0.110 |
| Pump | 0.251 |
| R1 and R3 | 0.123 |
| Converter thermal | 0.048 |
| Converter quantization | 0.897 |
| Gain after LMS, with the sampler's dither | 0.181 |
| Converter INL | 0.530 |
| Total (`jitter_ps`) | 1.107 |

The random shares add to about 0.33 ps at every ratio. The total is 0.31 ps at N = 24.25 and 0.35 ps at 25.12, and 0.7 to 1.1 ps within 1/64 of an integer, where the code pattern sweeps the converter's INL (0.54 LSB at slow) and its quantization staircase more slowly than the loop bandwidth. The row jitter (1.5 ps at most) is met. doc/attempts/jitter.md gives the sweep and the figures with the converter's earlier bow.

![Phase noise by source at slow](plots/phase_noise.png)

The picture shows the random shares at the worst ratio as L(f) at the output. Redraw it with `python3 scripts/plot_phase_noise.py build/signoff/pll.sim.model/spec/model/slow/phase_noise.csv doc/plots/phase_noise.png`.

### What is not modelled

Flicker noise upconverted in the QVCO is left out. The bench measures Γ_dc, but it takes the noise of the cycle at the oscillation frequency only. The tail's noise at twice the frequency through the common mode, the detector's own edge noise, the buffers, the divider and the supply are not included either. The converter's thermal share is taken at full code for every edge, and its code-history error is left out. The pump's noise is found at one lock voltage, and the reference floor is a stated input, not a measured one.

## Limits of the model

The noise sources are estimates, described under Noise and jitter. The model doesn't contain the logic: band search, the offset servo, LMS of the converter gain, lock detection, standby and wake come with the logic bench, where cocotb closes pll_core in Icarus around an analog side written on the model's equations (qpll/cosim). The logic bench, which has no corner, takes its converter delay from qpll/cosim/block_figures.json, the records of a named sign-off run, so you must generate that file again after a change to the converter. The converter's code-history error (1.4 ps at typ, `history_ps` of the dtc bench) is left out. The sampler's threshold is taken as a straight line through its codes, which misses the measured threshold at codes 0 and 63 by 1.5 to 3.3 ps. The detector ignores an edge that arrives while its reset is pending. The detector's offset is measured with edges from kit inverters, and the converter's and divider's own edges can move it by a few ps. The oscillator follows its static tuning curve at once, without the amplitude creep that follows a start. The leakage leaves out the varactors' gate current, which the charge runs are too short to resolve. C3 is measured at mid-window in one band and used for the whole range, and the pump's own output capacitance is not added to C2. The bench's parameter file tables only the two bands that hold 3.00 and 3.14 GHz, so a run at a ratio in between needs a tuning table of its band, or it stops with an error.
