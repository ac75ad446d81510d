# Quadrature clock PLL for IHP SG13G2

This is a fractional-N charge-pump PLL, delivered as hard IP for the transmit side of a 12.0 to
12.56 Gb/s serial link. It multiplies a 125 MHz reference to 3.00 to 3.14 GHz and delivers four
phases (I+, Q+, I-, Q-) to a quarter-rate serializer from a series-coupled LC quadrature VCO. A
first-order accumulator picks each division ratio (24, 25 or 26), and its residue drives a
digital-to-time converter (DTC) on the reference edge, so the phase detector sees a constant offset
instead of the fractional sawtooth. Sign-sign LMS keeps the converter's gain equal to one VCO period.
The circuits use the kit's 1.2 V devices only, on one supply of 1.14 to 1.26 V over -40 to 125 C.

```
 ref 125 MHz ──► DTC ──► PFD ──► CP ──► loop filter ──► vtune ──► QVCO (2 tanks, coils outside) ──► CML drivers ──► I+ Q+ I- Q-
                  ▲   │    ▲                                          │ band[3:0]        │ I tap, Q dummy
        code[7:0] │   └─► sampler (early/late, trimmed)               ▼                  ▼
                  │        │ q           div ◄── ÷2/3 CML ◄─ ÷2/3 TSPC ×3 ◄── p[3:0] ── divider buffer
                logic: registers, sequencer, band search, accumulator, offset servo, LMS, lock detection
```

## Results

Every figure below names the run that made it. "Schematic" means ngspice on the hand-written
transistor netlists in spice/ with junction areas and estimated wire loads; no block is drawn or
extracted yet. "Model" means the Python loop model (qpll/model) with parameters that its bench
measured on the schematic blocks at the same corner, and "estimate" marks a noise figure built from
simulated sensitivities and device noise. Unless a row says otherwise, the run is the sign-off run
of .ci/run on a clean clone of commit 81d5cf4 (94 minutes on 8 cores, empty HOME, nothing beside
the clone), and the figures are given for typ / slow / fast. The block benches' rows are also judged
at the crossing slow_bcs (ss, 1.14 V, 125 C, bcs passives), whose figures follow the others. Rows marked "by bench" come from `signoff sim signoff/pll.toml
BENCH --corner CORNER` on the commit named in the row. Rows that are not met or not built are
listed in signoff/pending with their reasons, and CI prints that list. That run ended in SIGNOFF
OPEN: 33 of 40 spec items passed, every failed item stands on signoff/pending, and the three
planted faults were caught in 349 s. Its lock check read N/A, because nothing lay beside the clone. Only SIGNOFF PASS is signed off.

| Row | Limit | Value | Source | Bench |
|---|---|---|---|---|
| lock_typical | locked = 1 | 1 (every phase error of the last 20 cycles within 2.29 ps of a final phase of 8.74 ps, mean frequency -8.97 ppm over them, 1.0 us after a step whose first error was 46.81 ps) | schematic | loop (typ only) |
| power | at most 90 mW | 31.71 mW (QVCO 12.03, output drivers 7.33, divider with tap, dummy and restart cell 10.86, loop 0.68, bias 0.80, logic outputs 0.01) | schematic | loop (typ only), last 10 reference cycles |
| model_phase_step_typical | at most 20% | 8.25% (run 2.92 MHz with a damping of 0.97; model from the loop's own presets, pump gain from the detector driving the pump) | schematic and model | loop (typ only) |
| model_freq_step_typical | at most 20% | 8.05% (run 3.09 MHz with a damping of 1.08, 1.0 us step) | schematic and model | loop (typ only) |
| lock_corners | locked = 1 | 1 / 1 / 1 (spread 2.2 / 2.6 / 1.9 ps about a final phase of -4.1 / -14.8 / +2.2 ps, mean frequency -5.7 / -6.5 / +0.6 ppm) | schematic, with the phase-domain oscillator and divider | settle |
| model_phase_step | at most 20% | 5.45 / 5.10 / 7.61% (run 3.01 / 2.49 / 3.13 MHz with a damping of 0.91 / 0.91 / 0.90) | schematic and model | settle |
| model_freq_step | at most 20% | 6.40 / 3.16 / 3.26% (run 3.06 / 2.37 / 3.38 MHz with a damping of 1.08 / 1.02 / 1.02, 1.0 us step) | schematic and model | settle |
| range_low | at most 3.00 GHz | 2.838 / 2.726 / 2.948 GHz and 2.977 GHz at slow_bcs, with the QVCO on the vco bench's 50 uA bench source. At slow on the bias block's current the lowest bands do not oscillate at the low end of the window (band 0 at vdd/3 does not start; a schematic run with ib0 from the bias block, wired and loaded as in spice/pll.sp at 1.14 V on the cells of b0047f5, made outside the project's benches and not rerun), so the slow figure is not an output frequency | schematic | vco |
| range_high | at least 3.14 GHz | 3.323 / 3.203 / 3.437 GHz, 3.469 GHz at slow_bcs | schematic | vco |
| band_overlap | at least 5 MHz | 32.2 / 26.8 / 43.7 MHz, 39.7 MHz at slow_bcs | schematic | vco |
| drift_margin (own row) | at least 0 MHz | +1.30 / -7.35 / +8.80 MHz with the band kept and held at the measured both-on preset of 0.5872 / 0.5639 / 0.6232 V, and -4.67 MHz at slow_bcs (0.5636 V), unmet at slow and slow_bcs (pending) | schematic | vco |
| bandwidth | 2 to 4 MHz at both range ends | 2.88 / 2.59 / 3.56 MHz at N = 24.00, 3.30 / 2.70 / 3.67 MHz at N = 25.12 | model, pump gain from the detector driving the pump | model |
| phase_margin | at least 50 deg at both range ends | 63.9 / 65.8 / 61.7 deg at N = 24.00, 64.0 / 65.9 / 61.7 deg at N = 25.12 | model | model |
| loop_gain_bandwidth, loop_gain_phase_margin (own rows) | 2 to 4 MHz, at least 50 deg | the model bench's figures at every corner (2.59 to 3.67 MHz, 61.7 to 65.9 deg) | model | loop_gain |
| cold_lock | at most 20 us | 12.54 / 12.80 / 12.33 us, worst of N = 24.00, 24.002, 24.56, 24.995, 25.0025 and 25.12 at the latest and earliest restart | model around pll_core in cocotb, with the converter table, reset pulse, sampler threshold, both-on preset voltage and restart latency and spread that the model bench measured at the corner | model |
| relock | at most 2 us | 0.93 / 1.18 / 0.71 us after 8.75 / 10.53 / 2.98 us of standby (3 mV of droop at 125 C), both carry values, at the restart's remainder of +313 / +451 / -112 ps and offsets of +-169 / 171 / 177 ps about it | model around pll_core in cocotb | model |
| jitter | at most 1.5 ps at slow | 1.107 ps at N = 25 - 0.00005 (quantization 0.897, INL 0.530, pump 0.251, LMS 0.181, R1 and R3 0.123, QVCO 0.114, reference 0.110, converter thermal 0.048 ps) | model, estimate | model (slow only) |
| dtc_range | at least 333.4 ps | 604.0 / 767.8 / 463.1 ps, 534.7 ps at slow_bcs | schematic | dtc |
| dtc_error (own row) | endpoint INL at most 1 LSB | 0.56 / 0.54 / 0.54 LSB, 0.59 LSB at slow_bcs | schematic | dtc |
| divider_count | 0 miscounts | 0 / 0 / 0 and 0 at slow_bcs in 64 random ratios, each run with p moved 4.0 to 5.0 ns and 1.9 to 3.0 ns after the divider edge | schematic | divider |
| pump_offset (own row) | -10 to 10 ps | +3.8 / -7.5 / +7.5 ps (reset pulse 90 / 122 / 61 ps), -7.2 ps at slow_bcs (121 ps) | schematic | detector_pump |
| sampler_sign (own row) | 1 | 1 / 1 / 1, 1 at slow_bcs | schematic | sampler |
| sampler_reach (own row) | at least 16 ps | 29.1 / 48.2 / 19.3 ps (code 32 at +5.8 / +6.3 / +1.3 ps), 41.2 ps at slow_bcs (+3.0 ps) | schematic | sampler_trim |
| logic_reset | 0 unknown outputs | 0 | Icarus | logic |
| logic_bench | 0 failed cases | 1 of 14 fails (pending): the cold lock at N = 25.0025, started from the previous case's state, settles but raises no lock flag within 20 us; the hold from a running divider at both carry values, the wake with skip_search at band 5 and LMS at N = 24 + 1/3 pass; in that run | Icarus with cocotb, model at typ parameters and the restart cell's typical latency | logic |
| cal_fail_band, cal_fail_lms | 1 | 1, 1 | Icarus with cocotb, model at typ parameters | logic |
| iq_error | at most 3 deg, 8 mismatch samples | worst 1.573 / 1.701 / 1.558 deg (typ sample 3, slow and fast sample 4), the worse half of 80 to 100 ns of a run started at the drivers' settled loop state | schematic | vco_iq |
| iq_sequence | I leads Q in every start, 8 mismatch samples | 1 in all 24 samples | schematic | vco_iq |
| iq_formula | measured over predicted I/Q error 0.5 to 2 | 0.520 (0.67 at the drawn coupling width, m = 0.88, and 0.52 at 0.75 of it, m = 0.98; tank Q 7.6) | schematic | iq_theory (typ only) |
| restart_offset (own row) | at most 160 ps | 170.11 / 169.21 / 168.07 ps and 177.81 ps at slow_bcs, unmet (pending): worst over 16 tap phases and first ratios 24 and 25 at 3.00 and 3.14 GHz, first count 4 less than the ratio, widened by half the phase gap, with the tap, chain and restart cell on the bias block's currents; every release lies on the tap's staircase, so the worst is T/2 | schematic | restart |
| lock_cycles_count, lock_cycles_sign | 1 | 1 / 1 / 1 and 1 / 1 / 1: every division of both start runs counted, every cycle beyond 10 ps corrected with its sign (7 and 6 / 7 and 7 / 8 and 7 judged) | schematic | cycles |
| static_offset (own row) | -10 to 10 ps | +10.19 / +7.53 / +10.37 ps, unmet at typ and fast (pending): zero of a line through the judged cycles of two runs, 0.227 / 0.186 / 0.254 fC/ps | schematic | cycles |
| wake_count, wake_sign (own rows) | 1 | 1 and 1 at typ: ten divisions after a standby and a wake counted, 9 cycles judged, first error -107.4 ps | schematic | cycles (typ only) |
| logic_setup, logic_hold, logic_route | no negative slack, no violation | pending: the flow script is not built | | |

The stretch rows frac_spur (-40 dBc) and ref_spur (-45 dBc) are not measured yet: the model has no
spur run and the spur bench is not built. Both are listed under their own keys in signoff/pending.

The loop bench of that run (schematic) found the presets at typ by register writes from CLOSE's both-on
preset: band 8, C1 at 0.5843 V at the release (local KVCO 183 MHz/V), a converter gain of 549
quarter steps (2.372 ps a step) and N = 24.555081 from the deck's own frequency there. It moved the
reference by -140.4 ps from the first compared edge for a planned step of 50 ps, closed the loop
with a first error of 46.81 ps and locked: doc/plots/lock_typ.png (generated by qpll/plot_lock.py
from that run's lock.csv) shows the phase error per reference cycle and vtune. The final phase is
8.74 ps, near the whole deck's static offset of +10.19 ps at typ (cycles bench), and the mean
frequency of the last 20 cycles lies 8.97 ppm low.

## Ports

The IP's top level is the subcircuit `pll` in spice/pll.sp. Its logic, pll_core, runs inside it in
d_cosim, and its register port is a set of digital pins after vss.

| Pin | Direction | Domain | Level |
|---|---|---|---|
| ref | in | vdd_dig | CMOS, 125 MHz |
| rst_n | in | vdd_dig | CMOS, active low, asynchronous |
| oip, oin | out | vdd_buf | CML, I+ and I- to the serializer's clock input |
| oqp, oqn | out | vdd_buf | CML, Q+ and Q- to the serializer's clock input |
| vdd_vco | supply | | 1.14 to 1.26 V, QVCO |
| vdd_buf | supply | | 1.14 to 1.26 V, output buffers |
| vdd_div | supply | | 1.14 to 1.26 V, divider tap, dummy and divider chain |
| vdd_loop | supply | | 1.14 to 1.26 V, converter, detector, pump and sampler |
| vdd_bias | supply | | 1.14 to 1.26 V, bias |
| vdd_dig | supply | | 1.14 to 1.26 V, logic and its output cells |
| vss | ground | | |
| addr3 to addr0, wdata15 to wdata0, we | in | digital | register port, taken on the rising edge of ref |
| rdata15 to rdata0 | out | digital | register read-back of addr |

The register port stays digital at the pins, so a bench drives it from a d_source and the chip's
own logic drives it in the integration. The vtune comparator inputs of pll_core read vss, because
the comparators are not built yet. doc/logic.md has the register table, the pipeline and the
writes with which a bench starts the loop.

## Benches

Each bench runs through `signoff sim signoff/pll.toml BENCH --corner CORNER`, and `signoff run
signoff/pll.toml` runs them all at every corner of their rows.

| Bench | Block | Figures | Corners |
|---|---|---|---|
| loop | whole PLL, every block on transistors, pll_core in d_cosim started by register writes from the both-on preset; band and converter gain from block runs at the preset voltage, the ratio and the first phase from one run of the deck up to its first compared edge | locked, power_mw, final_phase_ps, n_ratio, bandwidth and damping fitted to a phase step and a frequency step, and their difference from the model | typ |
| cycles | whole PLL as in the loop bench, started from CLOSE with the reference moved so that the first divider edge meets its converted edge, in two runs with the converter gain written 60 ps of first code high and low; at typ also put into standby and woken by register writes | count_ok and sign_ok over the ten divisions after the release of both runs, static_offset_ps from a line of the pump's charge a cycle against the phase error (first compared cycle left out), and at typ wake_count_ok, wake_sign_ok and wake_first_error_ps after the wake's release | every corner (wake at typ) |
| settle | every block on transistors but the QVCO and divider, which are one phase-domain block fitted at the corner | locked, bandwidth and damping of both steps, and their difference from the model | every corner |
| model | detector driving the pump, filter, varactor load, tuning curves and every band at mid-window, then the model; the dtc, detector_pump and sampler_trim decks, the filter with both presets on and the restart bench's runs at both range ends, which the cosimulation takes; cold lock and relock with cocotb around pll_core; at slow also the ISF, `.noise` and converter runs of the jitter estimate | bw_mhz and pm_deg at N = 24.00 and 25.12, dtc_code0_ps, dtc_step_ps, reset_pulse_ps, sampler_offset_ps, trim_step_ps, preset_v, restart_remainder_ps, restart_late_ps, restart_early_ps, cold_lock_us, relock_us, standby_us, droop_mv, jitter_ps and its share from each source (slow) | every corner |
| loop_gain | the model bench's first part alone: detector driving the pump, filter, varactor load and the tuning curves of the range ends' bands, then the model's linear figures | bw_mhz and pm_deg at N = 24.00 and 25.12 | every corner |
| vco | filter with both presets on, then the QVCO with its two output drivers, tap buffer, dummy and loads | preset_v, fmin_ghz, fmax_ghz, overlap_mhz, drift_temp_mhz, drift_supply_mhz, drift_margin_mhz (band kept and held at preset_v), kvco_spread_pct | every corner |
| vco_iq | QVCO with its two output drivers, tap buffer, dummy and loads, 8 mismatch samples | iq_error_deg once the drivers' duty-cycle loops have settled, iq_drift_deg, i_leads_q over kicks at several phases, Q leading at full swing and a wake from standby, at both range ends | every corner |
| dtc | converter with its driver and load | range_ps, step_max_ps, inl_lsb, history_ps | every corner |
| divider | divider chain from the tap buffer | miscounts in 64 random ratios, with p moved 4.0 to 5.0 ns and 1.9 to 3.0 ns after the divider edge | every corner |
| detector_pump | detector driving the pump into the filter | offset_ps, charge_fc_at_zero, reset_pulse_ps | every corner |
| sampler | sampler | sign_ok from both toggle start states | every corner |
| sampler_trim | sampler | threshold_mid_ps, reach_ps | every corner |
| restart | divider chain from the tap buffer released through the restart cell, converter for dtc_out, one transient a range end | offset_ps (worst of both range ends), and at 3.00 and 3.14 GHz latency_ps, residual_ps, late_ps, early_ps, gap_ps and the hold's edge on div, over 16 tap phases and first ratios 24 and 25 with the first count 4 less, and a hold from a running chain at each ratio | every corner |
| iq_theory | QVCO with its buffers, one tank detuned, two coupling widths | formula_ratio | typ |
| logic | pll_core in Icarus: the reset count, then cocotb around the model (doc/logic.md) | x_outputs, failures, band_fail_flagged, lms_fail_flagged | none |

`make iq` runs the vco_iq bench at every corner with 8 mismatch samples, as the sign-off run
does. The vco_iq bench finds the state of the output drivers' averaging nodes from two 12 ns
search runs, starts a 100 ns run there and reads the spacings over its last 20 ns. It fails when a
mean spacing moves by more than 0.1 deg between the halves of that window.

The block testbenches in bench/blocks/ are for design work: `make block BENCH=pfd_tb CORNER=slow`.

## The lock run

The loop bench (qpll/loopbench.py) runs the whole transistor deck, every block of spice/ with
pll_core in d_cosim, at the typical corner only, because one time point of the deck costs about
30 ms on this machine (about 540 PSP103 instances). The deck starts as the chip would, by register
writes: stop, the ratio, band, gain, trims and waits, then a start with search and LMS skipped, so
that the sequencer runs BIAS and CLOSE. CLOSE holds vtune at the both-on preset with the divider
held, restarts the divider through the restart cell and turns the pump on one cycle later.

The bench first finds what it writes. The filter with both presets on gives the preset voltage
(0.5872 V at typ, schematic, sign-off run of 44aed70), two anchor bands and three points of the chosen band give the band nearest
3.07 GHz there, and the converter table gives the gain in quarter steps of a VCO period. One run of
the deck up to its first compared edge then gives the oscillator's settled frequency, from which N
follows, and the first phase error. The closed runs start from that run's filter voltage, because
their first compared edge depends on it. The reference then moves from the first compared edge on,
as in the cycles bench, so that the first divider edge comes 50 ps (phase step) or 0 ps (frequency
step, with N lowered by 1.5 MHz / 125 MHz) after a converted edge planned from the held cycles'
code-0 delay and the converter table's move to the first code (`loopbench.in_lock_shift`).

The two closed runs then run side by side for 1.0 us from the first compared edge, which a linear
model of the loop (`python3 -m qpll.settle`) puts 0.18 us past the time at which the mean
frequency of the last 20 cycles stays within 10 ppm; over 0.5 us the frequency step's fit could
not tell the damping from the static offset building up. Both runs use trap with at most T_VCO / 50
a time step and the KLU solver. Every run of the project sets `xtrtol`, because ngspice would
otherwise cut trtol to 1 for the whole deck once it holds XSPICE devices: 7, the default, in every
bench but this one, and 10 here, where the time step is then set by its cap rather than by the
truncation error of the fast edges, which saves 15% of the time.

The bench prints `locked = 1` when the last 20 reference cycles of the phase step all lie within
20 ps of their mean phase error and the oscillator's mean frequency over them, from a straight line
through its zero crossings, is within 10 ppm of N x 125 MHz. It fits the bandwidth and damping of a
second-order loop to the phase error of each step (qpll/stepfit.py), runs both steps on the model
from the same presets (doc/model.md), and prints the larger relative difference of bandwidth and
damping for each step. It also prints the supply power of every domain over the last 10 reference
cycles. It exits non-zero when a simulation fails. Because the bench sets the length of a sign-off
run, every other ngspice run of the project's Python benches starts at niceness 10, and the bench
raises its own priority where the user may.

Reset is pulsed low after the operating point, because the cosimulation starts its inputs at 0
without an event and pll_core's asynchronous reset would otherwise never act. The oscillator is
started by a 3 mA, 130 ps current kick into each tank 30 ns after the sequencer wakes the bias
and the oscillator, because a noiseless run has nothing else to start it. The kick is the
bench's, outside the IP.

The cycles bench (qpll/cyclesbench.py) starts the same deck the same way at every corner, with the
reference moved from the first compared edge on so that the first divider edge meets a converted
edge of the table's delay. It plans that move from the converted edges of the held cycles and the
converter table rather than from the preset run's own first compared edge, whose code changes on
the divider edge while the converter still ramps. Two runs write the gain 60 ps of first code high
and low, every division of both is counted, each compared cycle's pump charge is set against its
measured error, and a line through them gives the static offset. The first compared cycle is left
out, because the presets let go in it. At typ it also puts the deck into standby, wakes it and
counts the ten divisions after the wake's release.

## Open design issues

These were found in the benches and are not yet fixed:

- A held band loses the target at the slow corner after the worst drift (row drift_margin, -7.33 MHz
  in the vco bench at the measured preset of 0.5639 V): cooling from 125 to -40 C raises band 11 by
  21.4 MHz, and its lowest kept target lies 14.1 MHz above its bottom. Typ keeps only +1.28 MHz.
- KVCO spreads by 64 to 68% over the bands and window that cover 3.00 to 3.14 GHz (vco bench,
  (max - min) / mean of the local gain), against 15% in the tuning budget. The bandwidth and phase
  margin rows are met at both range ends all the same.
- Over a continuous phase of the oscillator against the reference, the restart's first divider edge
  spans a whole VCO period about its mean, so its worst offset is T/2 (166.7 ps at 3.00 GHz) at
  every corner (row restart_offset). Retiming on either tap polarity, with the divider's first cell
  started on that polarity, would halve it and is not built yet.
- At ff, 1.14 V, 125 C with bcs passives the first divider edge after a release at 3.14 GHz lands
  about one VCO period earlier at ratio 25 than at ratio 24, and one release comes two periods late
  (restart bench, make crossings on 40c03bc, doc/crossings.md).
- The released chain's last cell reads p of the first division up to 3.1 ns after the converted
  edge at slow, past the falling edge of ref that launches p in lock. pll_core keeps the first
  count on p until the next rising edge of ref, 0.4 to 1.8 ns before the first divider edge. The
  flow that would time that window is not built.
- The first count of ratio less 4 leaves the mean first divider edge after a release -0.40 to
  +1.41 VCO periods from the converted edge plus the ratio over the corners and range ends (+1.41
  at slow, 3.14 GHz, and -0.40 at fast, 3.00 GHz; restart bench, schematic, signoff sim on
  59ecd66), so at slow it lies more than one period off. Ratio less 5 would move the worst to
  fast. The model carries the remainder and the spread about it into relock.
- The whole deck's static offset lies at +10.19 ps at typ and +10.37 ps at fast (cycles bench,
  schematic, sign-off run of 81d5cf4), against +3.8 and +7.5 ps from the detector driving the
  pump alone (detector_pump, same run). About 0.29 uA leaves
  the filter at zero error for a reason not yet traced.
- The varactors' gate current leaks 13 to 38 nA from vtune at 125 C in standby (model bench), so
  the filter droops by 3 mV in only 3.0 us at fast, 8.8 us at typ and 10.5 us at slow. That sets
  the longest standby after which relock is judged.
- The quantization staircase of the converter code is the largest share of the jitter at slow
  (0.90 of 1.11 ps at N = 25 - 0.00005, model bench), because the truncated code bits are not
  noise-shaped.
- The sampler's retime stages are clocked inverters without feedback, so q can stay between the
  rails when the divider edge sits exactly at the threshold, as the offset servo makes it do.
- The divider tap and its dummy take 6.7 mW against 5 mW in the power budget, and the enable pass
  switch of cml_buffer settles in about 40 ns at slow.
- The vco and divider benches feed the blocks' ib ports from 50 uA bench sources rather than from
  the bias block, and the divider and restart benches drive the tap with a 0.3 V sine where the
  QVCO gives 0.22 V at slow (whole deck's preset run at slow, schematic, rerun by hand from the
  CI run of 0a95d1d). The restart bench takes its currents from the bias block. At the slow corner
  the QVCO's lowest bands do not start on the bias block's current (band 0 at vdd/3), although they
  do on the bench's 50 uA (a schematic run with ib0 from the bias block, wired and loaded as in spice/pll.sp at 1.14 V on the cells of b0047f5, made outside the project's benches and not rerun). The bias block's currents follow the rppd corner (42.3 / 50.4 / 51.6 uA
  to the tap and chain at slow / typ / slow_bcs, operating point of spice/bias.sp by hand on
  5dad608), so on the chip the divider's swings at slow match those of the divider bench at
  slow_bcs, and the bench at slow gives about 18% more.
- The settle bench's phase-domain divider places its edges to 0.5 ps with its 20 ps step cap, its
  closed-loop divider edges spread by 3.4 to 5.0 ps for a reason not yet found, and it costs 30 to
  37 ngspice CPU-minutes a corner against the 10 of the architecture. The vco bench costs 16 to 22
  ngspice CPU-minutes a corner against 8, and its 10 ns points read 4 to 4.5 MHz low at slow.
- In the sign-off run on commit 672ef8c the loop bench's closed and frequency-step runs took 2273
  and 2271 ngspice CPU-s (2686 and 2687 s wall) side by side, against 4240 and 4237 s on 8bbf6cf,
  and the whole .ci/run 56 minutes, with the spec check 52 minutes and the three faults 4. The
  locked rows now start the loop's benches first, and the vco_iq bench (about 4 CPU-minutes a
  sample, 24 samples) and the longer model bench (the restart runs add about 11 CPU-minutes a
  corner) run in its shadow. The filter fault reruns only the loop_gain bench.

## Set-up and use

Two commands do all the set-up on a fresh machine, after the tools below are installed, and each
installs the Python packages of requirements.txt:

| Command | What it does |
|---|---|
| `make lock` | runs the typical whole-transistor loop through signoff and draws doc/plots/lock_typ.png (phase error per reference cycle and vtune) |
| `make crossings` | runs each block's shortest bench once, outside CI, at the three crossings of the specification's ranges that sign-off leaves out (33 minutes and 92 CPU-minutes on 40c03bc) and writes the results table of doc/crossings.md |
| `make test` | runs the logic testbenches in Icarus and the Python tests of the measurements and the model |

`make build` compiles the logic for ngspice's d_cosim. `bash .ci/run` is what CI runs: it installs the
Python packages, builds, runs `make test`, runs `signoff run signoff/pll.toml` whole and prints
signoff/pending and its own wall time.

You need these tools, which the project does not install itself: ngspice 45 with d_cosim and the
Icarus shim, Icarus Verilog 13, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off
command of this machine. signoff is the project's sign-off: only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and pll.sp, the top level with the logic interface |
| rtl/ | the logic in SystemVerilog: pll_core and its modules |
| qpll/ | the benches written in Python, their measurements, and the loop model (qpll/model) |
| bench/ | the sign-off decks; bench/blocks/ holds the block testbenches, bench/behavioural/ the phase-domain oscillator and divider of the settle bench, never part of the product |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | logic, model, design review, design failures, attempts at missed rows, and plots |
| tests/ | Python tests, the logic testbenches, test cases and the planted faults |
