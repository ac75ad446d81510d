# Settling run at every corner

The whole transistor loop runs only at the typical corner, because 1 us of closed loop takes about
90 minutes. At every corner the settle bench (qpll/settlebench.py, bench `settle`) closes the same
loop with the oscillator, its output and tap buffers and the divider chain replaced by one
phase-domain block, fitted at the corner. The bias, converter, detector, pump, filter and sampler
stay on transistors, and pll_core runs in d_cosim, started by register writes from the preset
voltage as in the loop bench.

## Phase-domain block

The block is bench/behavioural/phase_vco.sp with its count in bench/behavioural/phase_divider.sv.

| Part | Function |
|---|---|
| `Bexcess`, `Aphase` | the excess frequency f(vtune) - fnom, integrated by an XSPICE `int` into the excess phase in VCO cycles |
| `Bcount` | the count of the next divider edge, 13 bits from the cosimulation |
| `Blead` | the phase past that count, fnom x time + excess phase + preset phase - count |
| `Bout` | the divider pulse, high while the lead lies between 0 and 1 cycle, with tanh edges 0.1 cycle wide |
| `Cload` | the varactors' load on vtune, measured with the fit |
| `phase_divider` | holds the count out of reach (all ones) until the release, then loads FIRST + 16 + p + LATENCY on the rising edge of ref after en_div rises, and adds N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 on every falling edge of the divider output, with p and en_div taken from pll_core |

The pulse passes an AND gate and a kit buffer (sg13g2_buf_2), whose output is the divider node
`div` of the detector, the sampler and the logic. The gate opens once a flip-flop clocked by
dtc_out has taken pll_core's en_div, as the restart cell releases the chain. The count is held in
the logic's cosimulation, so that no analog state is reset and the phase keeps full accuracy. The
top module `settle_logic` (bench/behavioural/settle_logic.sv) wraps `pll_core` and the counter,
with pll_core's inputs first, then the count, then pll_core's outputs. The count is an output port
of its own, because a d_cosim instance of Icarus stalls at time zero on an output port wider than
32 bits.

While en_div is low, pll_core holds the first count less the restart latency on p
(p = NINT - 16 - LATENCY from a cleared residue), because the restart cell adds LATENCY whole VCO
periods before the chain's first edge. The counter therefore counts 16 + p + LATENCY for the first
division after the release, so a first count that the logic got wrong moves the first edge by
whole VCO periods, and the bench stops on it.

Between edges the time step is set by the step cap, since nothing in the block forces a point.
ngspice's truncation-error control does not cut the step through the pulse edge, so the edge time
depends on how the time points fall on it. With vtune held, tests/test_settlebench.py checks that
each edge comes (16 + p) / f after the one before for a set ratio sequence.

| Step cap | Pulse edge | Worst interval error |
|---|---|---|
| 25 ps | 0.03 cycle | 0.56 ps |
| 10 ps | 0.03 cycle | 0.30 ps |
| 5 ps | 0.03 cycle | 0.04 ps |
| 10 ps | 0.1 cycle | 0.12 to 0.32 ps |
| 20 ps | 0.1 cycle | 0.50 ps |

The bench runs with a cap of 20 ps (MAX_STEP) and a pulse edge of 0.1 cycle, to keep a corner
near 20 minutes. In its open-loop run the lead of the block's phase past the count at each divider
edge, which would be constant for exact edges, spreads by 0.45 ps at typ.
## Bench

1. The filter deck with both presets on gives C1's voltage at the corner (the preset voltage,
   as in the loop bench). Short runs of the QVCO with its four buffers, the divider chain as the
   tap load and the bias block then give the frequency of bands 4 and 11 at that voltage, and the
   band step between them picks the band whose frequency there lies nearest 3.07 GHz. Four points
   of that band at 60 and 20 mV either side of the preset give a cubic f(vtune), and the load on
   vtune comes from a 20 mV step of vtune through 1 kOhm. The band moves while the fit at the
   preset lies nearer another band, at most three times. The divider is enabled 0.2 ns into each
   of these runs. The dtc bench's sweep of every code runs beside the two anchor bands.
2. The loop can only be preset to that voltage, so N is the fit's frequency at the preset over
   125 MHz, and the converter gain comes from a straight line through the converter's table at
   one period of that frequency (loop bench, converter_gain).
3. A preset run of the settling deck, with the register writes of the loop bench (search and LMS
   skipped), runs to 4 ns past the first compared reference edge. The block's first edge is
   planned from the converter table at the first code (a quarter of the gain). The run gives the
   release, which must come after the edge that the sequencer's schedule names, the converted edge
   of the first compared cycle, and the first divider edge, whose count must be the planned first
   division. Until that edge the pump has not acted, and neither the first count nor the first
   code depends on the fraction.
4. The phase-step run (N, first divider edge 50 ps late) and the frequency-step run (N lowered by
   1.5 MHz / 125 MHz, in phase) run side by side for 0.92 us from their first compared edge. The
   block's preset phase places each first divider edge, moved from the preset run's edge by the
   phase that the preset run had between it and its target, so no reference shift is needed. Each
   run stops when its first division's count or its first phase error misses the plan by half a
   VCO period.
5. Short runs of the pump, driven by the detector through the bias block, and of the filter run
   beside the preset run and give the pump currents and the filter values at the corner. The
   model (qpll.model) then runs both steps at the bench's N from the same presets: the fitted band
   with its four points, the preset voltage, the converter step and gain, and C3 as the fitted
   load plus the filter's wire on vtune. phase_step_error_pct and freq_step_error_pct are the
   larger relative difference of fitted bandwidth and damping, with the fit of the run as the
   reference. The model's runs are cut to the length of each record, because the frequency-step
   fit of one model run moves by about 15% when its record is cut from 62 to 50 cycles.

The lock rule is that of the loop bench (qpll.edges.judge_lock), with N x 125 MHz as the target.
The oscillator's mean frequency comes from the whole cycles of the block's phase. The per-cycle
phase errors are written to lock.csv and frequency_step.csv in the run folder.

## Runs

Every figure below is from the schematic with the behavioural oscillator and divider, made by
`signoff sim signoff/pll.toml settle --corner CORNER`.

| Corner | Outcome | Cause |
|---|---|---|
| typ, first run | stopped before the closed loop: no converter points | the converter's delay at code 0 had grown to 1.35 ns with a new spice/dtc.sp, and the open-loop divider edges, placed 1.2 ns after the reference, came before the converted edges. The open-loop divider now lands 2.4 ns after the reference |
| typ | locked = 1: band 8, vtune 0.5866 V, KVCO 182.1 MHz/V, 1.019 pF on vtune, gain 548 (2.38 ps a step); initial error 51.32 ps, final phase -4.91 ps, lock_error_ps 2.08, frequency_error_ppm -5.413; phase step 3.202 MHz and damping 0.83 (fit rms 1.14 ps), frequency step 3.257 MHz and damping 0.831 (fit rms 0.92 ps); about 1800 s of CPU (fit 421 s, open loop 74 s, frequency step 428 s, phase step about 870 s) | |
| slow | locked = 1: band 12 (band 8 gave 2.9252 to 2.9753 GHz and band 11 3.0123 to 3.0658 GHz), vtune 0.5865 V, KVCO 171.7 MHz/V, 0.949 pF on vtune, gain 430 (3.029 ps a step, 1746 ps at code 0); initial error 51.96 ps, final phase -15.06 ps, lock_error_ps 1.81, frequency_error_ppm -5.8; phase step 2.987 MHz and damping 0.83 (fit rms 1.23 ps), frequency step 2.872 MHz and damping 0.761 (fit rms 0.99 ps); 1784 s of CPU (eight fit runs 724 s, open loop 61 s, frequency step 340 s, phase step 659 s) | |
| typ, with the model comparison | locked = 1: band 8, vtune 0.5868 V, KVCO 182.0 MHz/V, 1.016 pF on vtune, gain 577 (2.259 ps a step); initial error 50.35 ps, final phase -5.82 ps, lock_error_ps 4.31, frequency_error_ppm -7.031; phase step 3.211 MHz and damping 0.807, frequency step 3.324 MHz and damping 0.749; model 2.708 MHz and 0.865, 2.640 MHz and 1.018, so phase_step_error_pct 15.67 and freq_step_error_pct 36.00 (missed, see model_freq_step.md); 1234 s of CPU, 14 minutes wall | |
| fast | locked = 1: band 4 (band 8 gave 3.1469 to 3.2107 GHz, band 6 3.0980 to 3.1598 GHz and band 5 3.0733 to 3.1339 GHz), vtune 0.5395 V, KVCO 182.5 MHz/V, 1.227 pF on vtune, gain 766 (1.700 ps a step, 250.8 ps at code 0); initial error 51.72 ps, final phase 1.97 ps, lock_error_ps 5.39, frequency_error_ppm -9.578; phase step 3.427 MHz and damping 0.764 (fit rms 2.78 ps), frequency step 3.408 MHz and damping 0.928 (fit rms 2.71 ps); 2163 s of CPU (ten fit runs 1112 s, open loop 64 s, frequency step 368 s, phase step 619 s), 28 minutes wall | |

## Runs on pll_core

These runs start pll_core by register writes (search and LMS skipped) and plan the block's first
edge from a preset run, as described above. Every figure is from the schematic with the behavioural
oscillator and divider, made by `signoff sim signoff/pll.toml settle --corner typ`.

| Commit | Outcome |
|---|---|
| 823e242 | stopped after the preset run: the first divider edge came 194.0 ps after the converted edge of edge 25, where the converter table's plan put it, and the bench refused anything beyond half a VCO period. The block's pulse passes the AND gate and the kit buffer about 0.545 cycle after its phase passes the count (lead at the crossing of div), which the table's plan leaves out. The bench now checks the first division by its count and takes the plan from the preset run |
| 491a904 | locked = 0: band 8, N = 24.559993 at the preset of 0.5872 V, KVCO 184.8 MHz/V, 1.031 pF on vtune, gain 549 (2.372 ps a step, 1350.0 ps at code 0); first compared edge 25; initial error 50.04 ps, final phase -0.37 ps, lock_error_ps 1.63, frequency_error_ppm 11.328 (bound 10); phase step fitted 26.219 MHz and damping 1.483 (fit rms 7.31 ps), frequency step 24.935 MHz and damping 1.698 (fit rms 5.15 ps); model 3.217 MHz and 0.916, 3.265 MHz and 1.162, so phase_step_error_pct 87.73 and freq_step_error_pct 86.91; divider_edge_spread_ps 1.433; 952 s of ngspice CPU (preset voltage 2 s, six fit runs 183 s, converter 69 s, preset run 48 s, pump and detector 74 s, phase step 282 s, frequency step 294 s), 8 min 53 s wall |

In the run of 491a904 the first compared pair lay where it was planned, but the second lay 184 ps
earlier (-133.9 ps in the phase step, -177.6 ps after 3.4 ps in the frequency step), and from there
on the errors followed the loop (-140, -142, -130 ps). The jump equals the fraction of N times the
VCO period (0.56 x 325.7 ps = 182 ps). A by-hand rerun of the phase-step deck of that run, cut at
235 ns with the code bits saved (59 s of CPU), gave code 130 from the release step at 200 ns, no
change at the first divider edge at 205.74 ns, and 57, 121 and 44 after the next three divider
edges. A by-hand Icarus run of pll_core alone, with the same register writes and divider edges,
gave the same codes and showed the cause. dtc_lms copies frac into frac_used and loads the written
gain only on clk_div, and after reset the release step is the first clk_div. That step therefore
adds a frac_used of 0 with the reset gain of 521, so the residue is still 0 at the first divider
edge, whose code repeats 130, and the gain of 549 arrives at the second divider edge. The first
compared pair then does not belong to the sequence that follows it, and the loop sees 50 ps for
one cycle and -134 ps after it. No step fit or model describes that, so the fitted bandwidths are
meaningless, and the loop has not reached 10 ppm at the end. The codes and counts come from
pll_core, not from the block, so the transistor chain and the loop bench, which shifts the
reference instead of the oscillator's phase, should meet the same pair after a start from reset
with search skipped. No loop bench run on pll_core was made to confirm it. The settle bench keeps
its plan as the loop bench defines it.

In the frequency step the extra write of frac_high (0x8c against its reset value 0x8f) moves the
first compared edge to 26, one cycle after the preset run's, and the plan carries the phase over
that cycle at the nominal frequency, so its first error came out 3.4 ps rather than 0.

## Notes

- A d_cosim instance of Icarus stalled at time zero when the output vector of a wrapper around
  `pll_logic` was wider than 32 bits, and also when a file of the wrapper was compiled without the
  logic's timescale. The count is now a port of its own and the wrapper's files are added to the
  logic's own file list.
- The operating point of the oscillator fit deck ended in NaN when the divider chain was enabled
  at DC: at fast at vtune 0.750, 0.753 and 0.756 V (band 8), and at typ at 0.650 V. The first
  warnings of the failing runs are the rppd loads of xdiv0 past their vmax, so Newton drives the
  regenerative latches of div23_cml out of range while their clocks are static. The same deck
  converges at once without the divider chain (by hand, fast, 0.75 V), and in 5 s of CPU with
  en_div low, while the divider with both tap inputs held at fixed levels still fails. The fit
  deck therefore holds en_div low through the operating point and raises it 0.2 ns into the run,
  before the kick at 1 ns, as the wake sequence releases the divider after the oscillator. The
  retry at 3 mV higher is no longer needed and was removed. spice/ is not at fault.
- At fast the bands lie about 25 MHz apart against a 62 MHz window, so the search, which took a
  band step as 0.78 of the window, moved one band at a time (8, 6, 5, 4) and used its last try.
  After the second band it now moves by the step measured between the last two bands (8, 6, 4).
- The converter's delay at code 0 is 1.35 ns at typ and 1.75 ns at slow, so the open-loop divider
  edges must land well after the reference edge (2.4 ns) for the converter points to count.
- A corner costs about 30 minutes of CPU, three times the plan. The phase-step run (1.0 us at a
  step cap of 20 ps, 13 ms a time point) takes about half of it and the four fit runs about a
  quarter, of which the kit's model parsing and the operating point take about 40 s a run.
- The lead of the phase past the count at the divider edges spreads by 3.78 ps over the closed
  typ run against 0.45 ps in its open-loop run. The cause has not been traced yet. The kit
  buffer's delay may move with the load of the detector and sampler, which are idle in the open
  loop, or the coarse time step may sample the edges differently while vtune moves.

## Sign-off run of .ci/run on commit 6ec0219

| Corner | Outcome |
|---|---|
| typ | locked = 1: initial error 50.4 ps, final phase -5.8 ps, spread 4.3 ps, -7.0 ppm |
| slow | locked = 1: initial error 51.4 ps, final phase -15.7 ps, spread 9.0 ps, -4.0 ppm |
| fast | no figure: the operating point of the tuning-fit deck at band 8 and vtune 0.750 V did not converge (time step too small at the first kit output buffer), nor 3 and 6 mV higher, so the bench stopped before its closed loop |

The converter of this run is the one without the fixed ramp load (delay 0.33 ns at code 0 at typ).
The note above on the 1.35 ns delay holds for the converter with the load.
