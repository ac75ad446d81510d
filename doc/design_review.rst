Design review
=============

The plan was read by reviewers who had no part in it and who had only the specification and the
plan. Each finding below was shown with a concrete case and numbers, and the plan was fixed before
design work began. The second table holds the cases of a later reading of the same plan. Nothing
in either table was settled by easing a limit.

Severity is high where the finding would break a binding row, medium where it eats margin or makes
a row unable to fail.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The first filter (100 uA, 36 kOhm, 6 pF) gave a closed-loop bandwidth of 6.4 MHz and 37 degrees
       of margin at N = 24.56, because the 2.8 MHz of the plan was a crossover and the varactors'
       1 to 1.5 pF on vtune was left out.
     - high
     - Icp 200 uA, R1 8.2 kOhm, C1 40 pF, C2 0.5 pF, R3 1 kOhm, the varactors as C3. The bias makes
       Icp x R1 follow only the supply. The pump has a 2-bit trim.
     - Values built into the loop filter and pump schematics. Rows bandwidth and phase_margin are
       pending until the model exists.
   * - DR2
     - The pump loop settles 3 to 15 ps away from the sampler's threshold, so in a noiseless run the
       sign never changes and LMS stalls with a 2 to 4% gain error.
     - high
     - A 6-bit sampler threshold trim, moved by an offset servo before LMS and lock detection. Lock
       is declared from agreeing counts and a settled servo.
     - The trim is in the sampler schematic. The servo, its logic bench cases and the model's offset
       terms are pending.
   * - DR3
     - Near an integer (N = 24.995 or 25.0025) the residue moves so slowly that sign-sign LMS runs
       away or converges once per wrap, and the start gain can be 40 to 70% off.
     - high
     - Train at the target fraction offset by 1/16, scale the gain by the ratio of the two N, update
       only just after r crosses 1/2, and freeze near an integer after training.
     - Pending with the LMS logic: logic bench and model cold lock at N = 24.002, 24.995, 25.0025
       and 25.12.
   * - DR4
     - Deciding the band at mid-window can keep a band that cannot reach the target, and sampling the
       one-period divider pulse gives the wrong tie-break sign from 0.25 to 3.1% of error.
     - high
     - Search with vtune at vlow and keep the band just below the target, check the end bands at
       vhigh. The sampler samples a toggle of the divider.
     - The toggle is in the sampler schematic. Band search and its cases are pending.
   * - DR5
     - Both I/Q sequences are solutions of a coupled QVCO, and a noiseless start repeats one outcome,
       so "I leads Q" could never fail on a single-kick bench.
     - high
     - A phase shift in the coupling path makes the Q-leading mode unstable. The bench starts from
       several kick phases, from Q leading at full amplitude, and through wake.
     - The phase shift is in the QVCO schematic. Rows iq_sequence and iq_error (vco_iq bench) are
       pending.
   * - DR6
     - The moment at which p, the converter code and the sampler bit change was undefined, so the
       ratio read by the divider and the residue paired with q could change with the corner.
     - high
     - p is computed two divisions ahead and launched away from the divider's read window, the code
       changes between the passages of the rising and falling edges, and q is retimed on the falling
       edge of the converted reference.
     - The pipeline is in the logic and its Icarus testbench. Row lock_typical fails on a wrong
       pairing (a sawtooth of up to one VCO period). Rows divider_count and lock_cycles_count are
       pending.
   * - DR7
     - A 4.5 us transistor loop at every corner would take 19 to 58 minutes a corner, and CI would
       need 158 to 395 CPU-minutes.
     - medium
     - The whole transistor loop runs at the typical corner only. Settling runs and ten transistor
       cycles stand in at each corner.
     - The loop bench runs at typ only. A time point of the whole deck costs about 30 ms (about 540
       PSP103 instances, 3.5 Newton iterations a point), several times the plan's estimate. The lock
       rule needs the closed-loop run to last about 1 us (a linear model, qpll/settle.py), so the
       bench takes about 95 minutes against the plan's 30 and is allowed 115 (see the design
       failures). This is open.
   * - DR8
     - A detector of kit flip-flops has a reset pulse of 0.5 to 0.75 ns, which multiplies the pump's
       mismatch offset and its noise.
     - medium
     - The detector has its own fast flip-flops with a reset pulse of 300 ps or less at the slow
       corner.
     - The detector's block testbench prints the reset pulse. The spur bench is pending.
   * - DR9
     - Measuring the converter at codes 0 and 255 alone gives the model no INL, and the converter
       spreads about 2.5 times over corners.
     - medium
     - All 256 codes at each corner and a run with the code changing every cycle. The step at the
       slow corner is 4 ps or less.
     - Row dtc_range and its bench are pending.
   * - DR10
     - The jitter row named no fraction, and R3's noise was left out.
     - medium
     - Jitter is the worst of a fraction sweep that includes fractions within 1/64 of an integer,
       with R1, R3 and leakage noise.
     - Row jitter is pending with the model.
   * - DR11
     - Limiting QVCO models give 2.2 to 4 times the I/Q error that the small-signal formula predicts
       at m = 0.3.
     - medium
     - Sweep couplings of 0.5 or more and detunings of 0.05 to 0.5%, with m measured from the
       oscillation and tank frequencies.
     - Row iq_formula is pending.
   * - DR12
     - A 20% error in KVCO moves the largest difference of two step responses by only 16%, so a
       loose comparison passes a wrong model.
     - medium
     - Fit bandwidth and damping of each step response and compare those.
     - Rows model_phase_step and model_freq_step and their typical twins are pending.
   * - DR13
     - The first filter needed 1.6 to 2.3 us to relock from 10 mV of droop, and the varactors' gate
       current at 125 C droops 40 pF by several mV in tens of microseconds.
     - high
     - The filter of DR1, a divider restart within half a VCO period, and a stated longest standby.
     - Row relock is pending with the model and the sequencer.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The p registers were clocked by the 320 ps divider pulse itself, so at the fast corner p
       could change inside the cells' read window (a change from 25 to 26 flips two bits, giving 24
       or 27), and so narrow a pulse is a poor logic clock after a clock tree.
     - high
     - p is launched on the falling edge of the reference clock, which in lock lies about 4 ns away
       from any divider edge. The accumulator stays on the divider edge.
     - Fixed in the logic and checked by its Icarus testbench. The flow's pulse-width and p delay
       checks are pending with the flow.
   * - R2
     - The sampled toggle gives 0101 or 1010 for a steadily early or late divider, depending only on
       the toggle's unknown start state, so the servo would see balance or a sign that flips with
       each power-up.
     - high
     - Inside the sampler, the sample is compared with the toggle's value at the falling edge of the
       clock, so q = 1 means the divider was early whatever the start state.
     - Fixed in the sampler. Row sampler_sign of the project's configuration (bench/sampler_sign.sp)
       runs both start states and four running periods at every corner.
   * - R3
     - A band kept just below the target at vlow can lock near 0.40 V, and a cooling of 165 K moves
       the needed vtune by about 115 mV, out of the pump's matched range. The band is never searched
       again.
     - high
     - Decide at vlow as DR4 requires, then keep the band that puts the target nearest mid-window,
       and size the band steps so that a held band covers drift over -40 to 125 C and 1.14 to
       1.26 V, measured in the vco bench.
     - Not built yet (band search and vco bench). Listed as pending.
   * - R4
     - Near-integer channels freeze the converter gain, and a later 1.6% drift of its delay is enough
       to use the whole jitter limit.
     - medium
     - Keep LMS running near an integer, updating only in the cycles just after r wraps, and freeze
       only at fraction 0.
     - Not built yet (LMS). Listed as pending.
   * - R5
     - The divider restart must land within 160 ps of the converted reference edge, but its enable
       comes through routed logic whose delay varies by hundreds of ps, which biases band search by
       up to 6 MHz and lengthens relock.
     - high
     - Release the divider from a flip-flop clocked by the converter output and retimed by the VCO,
       with a fixed count to the first edge, and measure the offset on transistors at each corner.
     - Not built yet (restart retiming). Listed as pending.
