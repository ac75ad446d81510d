Design review
=============

The plan was read by reviewers who had no part in it and who had only the specification and the
plan. Each finding below was shown with a concrete case and numbers, and the plan was fixed before
design work began. The later tables hold a second reading of the same plan, the review of the
first closed loop and a reading of the plan as changed after it. Nothing in any table was settled
by easing a limit.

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
     - Train at the target fraction offset by 1/16 and scale the gain by the ratio of the two N.
       Updates are taken just before and just after r wraps, where a gain error shows with opposite
       signs, rather than just after r crosses 1/2, where it barely shows and the updates followed
       the servo's leftover offset (3.8 LSB off at N = 25.0025 in the logic bench). Within 1/64 of
       an integer only the update after the wrap is taken, and the gain is frozen only at fraction 0.
     - dtc_lms Icarus testbench (with a 250 ps phase swing during training), the logic bench's cold
       locks at N = 24.002, 24.995, 25.0025 and 25.12 (row logic_bench), and the model bench's cold
       lock at each corner (row cold_lock).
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

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR14
     - p was clocked by the one-period divider pulse that the cells read it after. With clock-tree
       and flip-flop delay it changes 0.3 ns (fast) to 1 ns (slow) later, inside the read at fast,
       and a change from 25 to 26 flips two bits, giving 24 or 27. A 320 ps pulse may not survive a
       clock tree at slow.
     - high
     - The logic's clock is the divider pulse stretched to about half a reference period, and p is
       launched on its falling edge. The flow checks the pulse width and the delay to p.
     - The divider bench (bench/divider.sp) changes p through kit buffers 4.0 to 5.0 ns after each divider
       edge, at every eighth of a VCO period (row divider_count). pll_core stretches the divider
       pulse into its clock and launches p on the falling edge of ref, and it is the logic of
       every transistor deck. The flow's checks are pending with the flow.
   * - DR15
     - The sampled toggle reads 0101 for a steadily early divider and 1010 for a late one, so the
       sign depends on the toggle's unknown start state.
     - high
     - Inside the sampler the sample is compared with the toggle's state at the falling edge of the
       clock, so q = 1 means early from either start state.
     - Row sampler_sign (bench/sampler_sign.sp): both start states and four running periods at
       every corner. Met.
   * - DR16
     - A band kept just below the target can lock 50 mV from the window's end, and a cooling of
       165 K moves the needed vtune by about 115 mV, out of the pump's matched range. Standby keeps
       the band.
     - high
     - Measure the drift of a held band and vtune over temperature and supply in the vco bench, and
       leave that drift to spare at both window ends (see DR23).
     - Own row drift_margin of the vco bench at every corner.
   * - DR17
     - A gain frozen after training at N = 24.01 leaves a 17 ps sawtooth at 1.25 MHz after a 5%
       drift of the converter's delay, worth 4 to 5 ps rms.
     - medium
     - LMS keeps running near an integer, updating only just after r wraps, and freezes only at
       fraction 0.
     - dtc_lms in pll_core. Its Icarus testbench moves the converter's delay by 5% after training at N =
       24.002 and 24.995 and checks that the gain follows. The logic bench (cocotb around the model)
       moves it by 5% at N = 24.995 and checks that LMS follows without a loss of lock (row
       logic_bench).
   * - DR18
     - The divider restart must land within 160 ps of the converted reference edge, but its enable
       comes through routed logic whose delay moves by hundreds of ps, which biases band search by
       up to 6 MHz and lengthens relock.
     - high
     - Release the divider's enable from a flip-flop clocked by the converter output and retimed in
       CML at the VCO tap, with the first count loaded from the pipeline (DR25, DR26), and measure
       the offset on transistors at each corner.
     - Restart bench (qpll/restartbench.py) and its own row restart_offset at every corner, met at
       143 to 147 ps with the chain reset into the state after an output edge. The cell is wired into
       the PLL. The wake and band-search restarts of pll_core run in the model, not yet on
       transistors.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR19
     - The first loop settled with the divider 85 ps late of the converted reference. The detector
       driving the pump alone gave -25 fC a cycle at zero offset (typ), so the charge came from the
       interface between the detector's outputs and the pump's switches.
     - high
     - Each detector output has its own driver two stages from the edge node, skewed so that both switches
       of a side conduct through the crossing, and the pump's dummy node is held by a symmetrical
       OTA.
     - Own row pump_offset (bench/detector_pump.sp) at every corner, and own row static_offset
       (cycles bench, whole deck, every corner), which reads +9.96 ps at typ and +10.43 ps at fast
       (schematic, sign-off run of 44aed70) and is pending. The loop bench prints its final phase
       (+8.43 ps at typ, same run).
   * - DR20
     - The CML divider cell with the TSPC chain miscounted at the slow corner (ratios 26.7 and 26.0,
       then no edge).
     - high
     - The CML cell's tails hang on its bias diode, without the enable pass switch that left them short of
       current for about 30 ns at slow.
     - div23_cml_tb (chain_ok) at every corner, and row divider_count (bench/divider.sp) at every corner.
   * - DR21
     - The loop bench took 100 minutes and CI 104 of its 120, with 11 minutes of whole-deck preset
       runs.
     - high
     - The loop bench runs its frequency step beside the phase step, fits bandwidth and damping to
       both and compares them with the model. Its deck is solved with KLU, and every other
       simulation of the project runs at niceness 10, so that the loop keeps its cores on a loaded
       machine. Its presets still come from whole-deck open-loop runs, because in the loop deck the
       restart cell releases the divider before the oscillator has started.
     - The CI log, which prints the wall time of the whole run. Presets from block runs are listed as
       pending.
   * - DR22
     - make test needed pytest, scipy and matplotlib, which only .ci/run installed.
     - medium
     - make test and make lock install the packages of requirements.txt, and .ci/run calls them.
     - .ci/run on a clean clone.
   * - DR28
     - The sampler's threshold at trim code 32 lay at -13.9 ps at slow, where the trim reached only
       -43.9 to +7.1 ps, and at fast the trim spanned only -10.0 to +11.0 ps.
     - high
     - The trim bank is sized for the fast corner, and the divider delay is loaded by a mix of MIM and gate
       capacitance, so code 32 sits within +1 to +7 ps at every corner.
     - Own row sampler_reach (bench/sampler_trim.sp) at every corner.
   * - DR29
     - The TSPC cell restarted twice from reset at the same clock phase gave first edges 556 ps
       apart at fast.
     - high
     - The TSPC cell's footer takes en through a latch that is transparent while ci is low.
     - div23_tspc_tb (restart_ok) at every corner (restart_diff_ps 0.1 at fast). The restart bench
       sweeps 8 tap phases through the restart cell (row restart_offset).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR23
     - A held band drifts by 36 MHz between the worst pair of temperature and supply (band 8,
       vtune 0.6 V, tt), more than the 17 to 43 MHz overlap, so no search point can hold it.
     - high
     - The offset varactor groups are biased from a CTAT multiplier, and the bank's LSB is 61 fF for more
       overlap. Band search runs at mid-window and keeps the nearer of the two bands around the
       target, and pll_core has status bits for vtune comparators at the window's inner edges.
       The comparators are not built yet.
     - Own row drift_margin (vco bench) at every corner, still missed at slow and listed as pending.
   * - DR24
     - The converter's INL of 5.3 to 6.2 LSB passes to the output near an integer (N = 24 + 1/512
       sweeps the codes at 244 kHz), about 6 ps rms, and the quantization staircase at
       N = 24.00005 about 1 ps.
     - high
     - A fixed load on the converter's ramp cuts the bow to 0.56, 0.54 and 0.54 LSB at typ, slow and
       fast. The jitter sweep of the model bench includes 1/512 and 0.00005 from an integer. The
       noise shaping of the truncated code bits is not built, and the quantization staircase at
       0.00005 is the largest share of the jitter at slow (0.90 of 1.11 ps).
     - Own row dtc_error (dtc bench, endpoint INL at most 1 LSB) at every corner, and row jitter
       (model bench at slow). Row frac_spur is pending.
   * - DR25
     - A CMOS flip-flop can't retime the restart at 3 GHz, and even in CML the first-edge error
       spans one VCO period with the VCO's phase against the reference.
     - high
     - Retime in CML at the tap, sweep at least 8 VCO phases in the restart bench, and count over
       64 reference cycles in band search.
     - Restart bench over 8 tap phases at every corner (row restart_offset). Band search in
       pll_core counts over 64 reference cycles and ends with a pair step that keeps the nearer
       band.
   * - DR26
     - A fixed first count is one VCO period off whenever the pending carry differs, on half of all
       wakes at N = 24.5.
     - high
     - Load the first count from the pipeline's ratio for that division.
     - Restart bench with first ratios 24 and 25 (row restart_offset), and the logic bench's
       standby and wake at N = 24.5 with both carry values. The model's relock runs both carry
       values at every corner (row relock).
   * - DR27
     - The cycles bench would measure the static offset through the oscillator's start-up creep,
       about 5 ps a reference cycle.
     - medium
     - Run bias and oscillator first with the divider held until the drift is under 20 ppm, release
       through the restart path, apply offsets larger than the static offset in both signs, and fit
       the pump charge against the offset with the drift removed.
     - Cycles bench (qpll/cyclesbench.py): the whole deck started from CLOSE with the divider
       held through the preset, released through the restart cell, with the converter gain
       written 60 ps of first code high and low, and every cycle's charge set against its own
       measured error, so the creep moves the points along the line (rows lock_cycles_count,
       lock_cycles_sign and static_offset at every corner); at typ also a wake (own rows
       wake_count and wake_sign).

Review of the landed corners
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR30
     - The restart cell's first divider edge comes 1.17 to 1.47 ns (3.6 to 4.5 VCO periods) after
       the converted edge plus the programmed count, but the co-simulation carried only the spread
       about that mean and the logic's testbench no latency at all. A wake was then about 1.2 ns
       late, and band search read the delay as a slow oscillator (about 4 MHz).
     - high
     - The logic loads the first count less a latency field of whole VCO periods (register 1, reset
       value 4). The model bench runs the restart bench's decks at its own corner and hands the
       co-simulation one remainder and spread that covers both range ends.
     - tb_pll_core (first count 24 + c - 4, first phase within 20 ps); the restart bench prints
       the latency at both range ends (1207 to 1459 ps at 3.00 GHz, schematic, sign-off run of
       672ef8c); relock and cold_lock in the
       model bench with that corner's restart runs.
   * - DR31
     - Holding a running CML chain forces modout high and gives a rising edge on div, and the
       release gives none, while the logic, its testbench and the co-simulation assumed the
       opposite. The first pair after a wake was then off by up to a whole VCO period.
     - high
     - The logic counts div only while the chain runs and steps the accumulator once at the
       release, on the falling edge of ref after the edge that the restart cell takes. The
       co-simulation gives the held chain's edge and no edge at the release. The released chain
       reads p of its first division up to 3.1 ns after the converted edge at slow, so the first
       count stays on p until the rising edge of ref after the release. At slow the first cell
       came out of the hold at about 0.1 V of swing on the bias block's current, so the first
       division ran long or gave no edge. The restart bench takes its currents from the bias
       block. The toggle master's tail now runs through its keep pair while held, a second
       retime stage follows the restart cell's retime, and a latch in the first cell lets the
       hold go only in the master's hold phase.
     - Restart bench hold from a running chain at both carry values and both range ends (an edge
       0.35 to 0.97 ns after the request falls, schematic, restart bench on 9904146); tb_div_clock,
       tb_pll_core (held edge ignored, p holds the first count through its last read) and the
       logic bench's hold from a running divider at both carry values; the cycles bench's start
       runs at every corner and its wake at typ on the whole transistor deck.
   * - DR32
     - Over a continuous phase of the oscillator against the reference the first edge spans a
       whole VCO period, so its worst offset is T/2 (159 to 167 ps), while eight tap phases show
       7T/16 and passed the own row at 143 to 147 ps.
     - high
     - The restart bench sweeps 16 tap phases at 3.00 and 3.14 GHz and widens the grid's worst by
       half its largest phase gap. The row is missed and listed. Retiming on either tap polarity,
       with the divider's first cell started on it, would halve the spread and is not yet built.
     - Own row restart_offset (restart bench, every corner), pending with its attempts.
   * - DR33
     - With skip_search set and the band register at 5, the standby write that cleared skip_search
       switched the oscillator to the search's band on the next clock, and the loop woke about
       110 MHz high and railed without a flag.
     - high
     - The band in use is latched when the loop closes, and the skip bits are taken only in OFF.
     - tb_regs and tb_pll_core, and the logic bench's standby and wake with skip_search at band 5.
   * - DR34
     - Band search decides with both preset switches on, at a voltage no run measured. The
       co-simulation took 0.600 V and the vco bench 0.575 V.
     - medium
     - The model bench runs the filter with both presets on from the bias block at its corner
       (0.587 / 0.564 / 0.623 V at typ / slow / fast, schematic, sign-off run of 672ef8c) and the
       co-simulation holds band search there.
     - Model bench figure preset_v at every corner, with cold_lock. The vco bench's kept band is
       taken at its own run of the same deck (row drift_margin).
   * - DR35
     - With the pump off, the varactors' gate current droops the held filter by 3 mV in 3.0 to
       11 us at 125 C, while lanes sleep for milliseconds.
     - medium
     - Not built yet. Relock is judged after the longest standby that keeps the droop under 3 mV,
       which the model bench prints.
     - Model bench (standby_us, droop_mv, relock_us).
   * - DR36
     - The vco_iq bench ran outside sign-off and read the spacings 6 to 8 ns after the operating
       point, before the output drivers' duty-cycle loop had settled.
     - medium
     - The bench is in signoff/pll.toml and reads the I/Q error only after the drivers' loops have
       settled, and fails a read that still moves.
     - Rows iq_error and iq_sequence (vco_iq bench, 8 mismatch samples at every corner).
   * - DR37
     - The integration model accepts ratios the IP can't make and hangs on bad numbers.
     - medium
     - Not built yet. It goes with the packaged integration model.
     - Not run yet.
   * - DR38
     - At slow on the bias block's current, band 0 at vdd/3 does not start and bands 0 to 7 swing
       under 0.1 V at a window end (schematic, as in spice/pll.sp, b0047f5). The vco bench's 50 uA hid it.
     - medium
     - README marks slow range_low as no output frequency.
     - No bench yet.
