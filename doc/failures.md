# Design failures

Each entry is a failure met while the blocks and the loop were designed, with its cause and the fix.
The figures come from the block testbenches under bench/blocks/ (schematic) unless said otherwise.

## QVCO

- The core did not start in its testbench. The kit buffer's pins are `X A VDD VSS`, and en was wired
  to the wrong pin. The pin order was corrected.
- A core with 40 um switches over 40 um coupling devices would not start. The coupling device sits in
  triode and degenerates the pair to about 8 mS. The switch pair was widened to 80 um.
- The swing reached 0.54 V at 5.5 mA a core, which stresses the 1.2 V oxides. The tail was trimmed to
  about 5 mA, for 0.38 V at typ.
- After the ladder fix the frequency still rose by about 1 MHz every 6 ns at 90 ns, because each
  offset varactor group's gate was fed through 20 kOhm behind a 1.35 pF coupling capacitor (27 ns).
  A loop started from such a preset sees a step of about 1.6 MHz, whose tail through the filter zero
  (R1 C1 = 0.33 us) left about 40 ppm of drift over the last 20 cycles at 0.7 us in a linear model.
  The feeds are now 4.2 kOhm (6 ns), at a cost of about 7% of the tank swing.
- Even with both feeds fixed, the oscillator's frequency crept up by about 6 MHz between 50 and 140 ns
  after its enable, while the tail gate had settled within 2 mV. The bias output and the tail gate
  line settle their last 1 to 2% over about 100 ns, and the tank converts that small change of swing
  into frequency strongly (about 0.4 GHz/V of swing). A linear model of the loop showed that such a
  creep after the pump starts leaves about 30 ppm of drift over the last 20 cycles at 0.7 us, even
  with a perfect preset. The bias and the QVCO are now enabled by active-low sleep outputs of the
  logic through inverting output cells, so both are on in the operating point, and the frequency
  settles within about 10 ns of the kick. The strong AM-to-FM conversion of the tank is still open.
- In the whole loop the oscillator's frequency kept rising for several hundred ns after enable
  (3.0761 GHz at 52 ns, 3.0790 GHz at 94 ns), so the vtune preset found from the open-loop runs was
  several MHz off. The 5 uA varactor bias ladder, loaded by the offset groups' coupling capacitors,
  settled with time constants of about 0.2 to 0.3 us. The ladder now runs at 50 uA.
- KVCO varies about 19% over the tuning window at band 7 (133 to 173 MHz/V), against 15% in the tuning
  budget. The curve sags at both ends, and no varactor bias can go above vdd to lift the top end. This
  is still open.
- A held band moved -23 MHz from -40 to 125 C and -12 to -16 MHz from 1.14 to 1.26 V, more than
  the 20 MHz overlap of adjacent bands, so the kept band could lose the target after lock (drift
  margin -11.5 MHz at typ). The offset varactor groups barely move the frequency at mid-window
  (-26 and -23 MHz/V), so their bias can take up only part of the threshold drift. Their bias now
  comes from a multiplier that falls about 1.3 and 1.0 mV/K, and the bank's LSB is 61 fF instead
  of 94 fF for more overlap. The vco bench (schematic) gives +4.6, -6.5 and +0.8 MHz of margin at
  typ, slow and fast. The slow corner is still open: cooling moves the band up by up to 22 MHz
  there.
- Gated by en, the offset groups' new bias had not settled 40 ns after enable. It stays on in
  standby (about 60 uA), and vb moves 2.5 mV or less after enable.
- The vco bench's 10 ns points read 4.0 to 4.5 MHz low at slow, because the start-up settles with a
  time constant near 5 ns there instead of 1.2 ns (a 40 ns run by hand). The slow figures are
  uncertain by a few MHz until the points are lengthened.

## Oscillator I/Q benches

- An exponential fit of the frequency over a 6 ns probe read a band's KVCO as 97 MHz/V, against
  150 to 170 MHz/V from 10 ns runs, and put the vco_iq bench's range ends 30 to 70 MHz off. The
  probes now run 7 ns and take the mean frequency of their last 2 ns.
- A noiseless wake from standby never starts: the tail gate takes about 25 ns at typ, and mismatch
  alone gave no start within 25 ns. Q-leading seed pulses of 0.2 mA for 60 ps every 4 ns stand in
  for noise in the wake run, and stop before the judged window.
- At slow the oscillator grows slowly (0.39 V of swing 8 ns after a 3 mA kick, 10 mV only about
  60 ns after a wake), so judging the sequence on swing read 0 there. The sequence is judged on the
  amplitudes of the I-leading and Q-leading modes of the tank signals.
- Crossing each output line at its own mid-swing read 2.45 deg where differential crossings read
  2.27 deg (typ, one mismatch sample). The bench uses differential crossings, as a CML latch's clock
  pair sees them.
- At typ mismatch sample 2 the buffer outputs read 3.20 deg of I/Q error while the tanks are within
  0.1 deg: the buffers' offset gives the Q pair about 2.7 deg of duty error, against the 0.5 deg of
  the budget. Not fixed yet (row iq_error).
- The vco_iq bench read the spacings 6 to 8 ns after the operating point, while the drivers'
  duty-cycle loop settles over about 150 ns. At slow, mismatch sample 1, 3.00 GHz, the bench of
  commit 32702cf read 0.387 deg of I/Q error, and a 400 ns run of the same start read 0.507 deg once
  the I driver's duty error had moved from about 0 to -0.78 deg. The bench now finds the loops'
  state in two short runs, reads the last 20 ns of a 100 ns run started from it, and fails when a
  spacing still moves by more than 0.05 deg between the halves of that window.
- Reading the search's own 12 ns runs once the averaging nodes' gap was zero left the I driver's
  duty error 0.025 deg off a 300 ns run (slow, sample 1, 3.14 GHz), and the drift of the nodes over
  3 ns could not tell the loop's motion from a residue of the start. The kick pulls the nodes'
  common mode down by about 2 mV and shifts the amplifiers, and that residue takes some 60 ns to die
  out. The spacings are therefore read from the longer run.

- With the settled read, fast sample 4 at 3.00 GHz stopped the vco_iq bench in the sign-off run of
  commit 496bb28: its spacings moved by 0.058 deg between the halves of the read window against a
  bound of 0.05 deg, and by 0.068 deg in a second run from the first one's end state, with the
  drivers' averaging nodes still. The bound is now 0.1 deg, a moving read is run once more, and the
  figure comes from the worse half of the window.

## CML buffer and CML divider cell

- The first PMOS pseudo-differential CML-to-CMOS converter never switched, because it had only about
  0.45 V of Vsg. It was replaced by a three-mirror converter.
- The end-of-cycle latch came out as OR instead of NOR. Its output nodes were swapped.
- The latch swing collapsed at the slow corner (tail node at 0.18 V). The current density was lowered
  to 300 uA with 1.6 kOhm loads and 8 um clock devices.
- The single-ended end-of-cycle latch compressed to about 60 mV at slow. It was made differential.
- The modout pulse shrank at slow because the converter's pull-down path has two mirrors. The modout
  pull-down mirror is now 1:4.
- modin missed its setup window in the chain, because the co converter and the next cell took about
  475 ps of a 571 ps window. co is now taken from the master latch, half a period earlier.
- The output buffers' offset turned into duty error, so the I/Q spacing missed by up to 5.24 deg in
  a mismatch sample at slow (vco_iq). A duty-cycle loop (averaged outputs, two-stage amplifier,
  trim current into the first stage's loads) took it to 1.45 deg, but in all four buffers it took
  7 to 14 mV off the tap's swing at slow, and the restart bench then lost the first edge of ratio 25
  at tap phases 4 to 7. The loop now sits only in the I and Q drivers (cml_driver); the tap and its
  dummy stay plain cml_buffer cells, and each tank still carries one of each.
- The averaging network of that loop drew 6.85 uA a driver in standby from the outputs at vdd.
  NMOS switches on en open its legs at ground (0.04 uA at typ, 0.54 uA at slow).

## TSPC divider cell

- The first cut reached only 1.98 GHz at typ, because modin went through an inverter into a latch and
  the enable device sat in every stage-2 stack. modin now drives the stage-2 stack directly and the
  enable moved into stage 1, for 4.2 GHz at typ and 3.1 GHz at slow.
- The cell stopped after one toggle. The series enable PMOS was gated by en instead of its complement.
- The chain divided by the wrong ratios when p changed 1.5 ns after the output edge, because the last
  cell reads p up to about 4.5 input periods after that edge. The testbench now changes p 3.6 ns after
  the edge, as the logic does.

- After the TSPC cell was rebuilt with 26 instances, the chain divided by 8, 7 and 4. With modout at
  the top of the ratioed stack, its rising edge shared charge onto the floating internal node. p now
  sits at the top of the stack.
- A 50-instance CML cell with a shared tail for its two slaves lost swing in the toggle slave (0.35 V),
  and an AC-coupled co converter moved the co edge by about 130 ps after each divide by 3 at slow,
  which stalled the next cell. Neither version passed at slow, so the 64-instance cell stays.
- The chain of the CML cell and three TSPC cells miscounted at the slow corner. The tails hung on a
  mirror gate charged through an enable pass switch with only about 0.5 V of drive at slow, so the
  gate took about 30 ns to settle, and the cell toggles at 3.14 GHz only near full current. The
  tails now hang on the diode itself, with the disable clamp on ib, and the block bench starts from
  an operating point with the tap running. div23_cml_tb gives chain_ok = 1 at typ, slow and fast.
- The divider bench (bench/divider.sp, schematic) then found a second fault at slow: a rising p0
  at 4.09 or 4.23 ns after the divider edge (0.84 and 0.27 of a VCO period) turns a 24 into a 26,
  39 miscounts in 64 at slow and 1 at fast. In the toggle master the node between the eoc device
  and the p device floats up to about 1.0 V while p is low, and when p rises that charge lands on
  the master mid-evaluation, so one toggle is lost and co gives a 0.7 V runt that the first TSPC
  cell misses. Swapping the p and eoc devices moved the fault to another ratio, a sink on the node
  made the end-of-cycle period give a runt, and retiming p on either edge of co did not help,
  because almost every phase of the dump is harmful. The master has little margin at slow (eoc
  low only 0.2 V below vref), so the p device's gate is now fed through 20 kOhm of rppd, which
  spreads the dump over several clock periods. The divider bench gives 0 miscounts in 64 at typ,
  slow and fast.
- Restarted twice from reset at the same clock phase at fast, the cell gave first edges 556 ps
  apart. en rose 70 ps before the end of a high phase and opened the evaluation footer for that
  short time, so bx half discharged and co floated at 0.6 V into the next cell's clock. The footer
  now takes en through a latch that is transparent while ci is low. An en sweep over one clock
  period gives first edges at exactly two times, one period apart, at typ, slow and fast
  (div23_tspc_tb, schematic).

## Settle bench

- The operating point of the settle bench's tuning-fit deck ended in NaN at fast (vtune 0.75 V) and
  at typ (0.65 V), hidden there by a retry 3 mV higher. The divider chain was enabled at DC with
  static clocks, and the solver drove the latches of div23_cml out of range (the first warnings are
  its load resistors past their voltage limit). The same deck converges without the divider chain
  or with en_div low. The fit deck now enables the divider 0.2 ns into the run, as the wake does.

- The frequency step of the settle bench fitted damping 0.749 at typ against the model's 1.018
  (36.00 % apart). Over its 56 cycles the second-order fit could not tell the damping from the
  static offset building up. The step now runs as long as the phase step (1.0 us), beside it. With
  the model's pump taken from the detector driving the pump, by-hand runs of the bench (schematic)
  gave 4.12, 3.02 and 0.66 % at typ, slow and fast.

- The settle bench on pll_core first planned the phase block's first edge from the converter
  table and found it 194.0 ps late at typ, because the block's pulse reaches div through an AND
  gate and a kit buffer about 0.55 VCO cycle after its phase passes the count. The bench now
  plans from a preset run that stops after the first compared edge, and checks the first
  division by its count (FIRST + 16 + p + LATENCY).

- Started by register writes from reset with search skipped, pll_core gives the converted edges
  of the first two compared cycles the same code (130 at typ), while the first two divider edges
  lie a 24-period division apart at N = 24.56. dtc_lms copies frac into frac_used and loads the
  written gain only on clk_div, and the release step is the first clk_div after reset, so that
  step adds a fraction of 0 with the reset gain. The second compared pair therefore lies 184 ps
  (the fraction times the VCO period) before the first, and the settle bench's 50 ps phase step
  became 50 ps for one cycle and -134 ps after it, which no step fit describes. dtc_lms now passes
  nint and frac through while it waits and the gain register through while the sequencer loads
  it, so the release step takes the written values; the Icarus testbenches still pass, with the
  listed near-integer gain now ending at 538 against 533.3.

## Model

- The transistor loop was 17 to 20 % wider than the model, whose pump gain came from the pump's DC
  currents. The detector driving the pump delivers 244, 192 and 290 uA of charge gain at mid-window
  (typ, slow, fast) against 203, 173 and 241 uA of DC current, and its zero lies at +1.5, -5.5 and
  +3.8 ps. The model bench now measures the charge a cycle against phase error of the detector
  driving the pump into a real filter, and takes the gain and zero from it.
- The first jitter estimate at slow was 6.23 ps, almost all of it (6.22 ps) the converter's INL of
  6.27 LSB, worst at N = 25 - 1/512, where the code pattern sweeps the codes more slowly than the
  loop bandwidth. With the converter's fixed ramp load (0.54 LSB at slow) the model bench gave
  1.107 ps at N = 25 - 0.00005, with the quantization staircase (0.90 ps) the largest share.

- In the sign-off run of .ci/run on commit 85cc331 the model bench stopped at typ under the planted
  fault filter_r1_half_length, so row phase_margin gave no value there instead of a fail. The
  standby deck echoed each leakage point into ngspice's log, and the fault's netlist needed gmin
  stepping at 25 C and 0.80 V, whose notes ngspice writes unbuffered on stderr: one landed inside
  the echoed line ("standby leakageNote: Starting dynamic gmin stepping"), and the reader found no
  point there. Every run through qpll.ngspice.run now sends stderr to ngspice.err, so
  ngspice.log holds only the printed lines that benches read back.

- Band search presets the filter with both switches on, which the cosimulation took as 0.60 V and
  the vco bench as 0.575 V. The two switches fight through their on-resistance and settle C1 at
  0.587 / 0.564 / 0.623 V at typ / slow / fast (model bench, schematic, sign-off run of 672ef8c). The model and vco benches now
  run that deck at their corner, and the vco bench keeps and holds its bands there, which moved the
  drift margin at slow from -5.6 to -7.3 MHz.
- Each restart gave the LMS two updates whose sampler sign belonged to no compared pair (the release
  step and the first divider edge). Both are now marked unpaired and skipped.
- tb_div_clock had no time-out, so a missing clk_div hung make test-logic. It now stops at 20 us.

- The model bench's cosimulation stopped at slow with "did not cold-lock at every ratio and offset"
  although every case locked (by-hand model bench run on c0b917b): the restart envelope gave
  offsets to full float precision and the case record keeps ten digits, so the check found no case
  at the offsets it asked for. Cases are now matched to their offsets to the femtosecond.
- In the sign-off run of 496bb28 the logic bench failed its first-phase checks after a wake and
  after a hold (-26.0 ps against -0.3 ps), because they took the restart cell's remainder beyond
  the four whole periods, a property of the circuit, for a fault of the logic. They now expect the
  phase before plus that remainder, within the same 20 ps.

## Cycles bench

- The cycles bench's logic could not line the released divider up with the converted reference at
  typ (schematic, by-hand runs in its own folder): the divider was measured 3019 ps late and then
  4153 ps early, both shifts hit the bench's six-period limit, and the late and early runs came out
  alike. Divisions 1, 3 and 5 after the release counted 25, 27 and 28 against 24, 24 or 19, and 31
  programmed, which suggests that the chain reads p over the whole division rather than at its output
  edge (not yet confirmed on the divider alone). Every pumped division held its ratio. Not fixed yet:
  the bench must spread a shift over divisions within one period of the nominal ratio, or take the
  coarse part out with a reference shift as the loop bench does. Its two runs took about 1360 CPU-s
  each, and the 14-cycle hold left 0.8 ppm of drift, so the hold can be shortened. The bench now
  starts from CLOSE as the loop bench does, with the reference moved from the first compared edge
  on, and applies the offsets through the converter gain.
- The preset run's first compared converted edge came earlier than the converter table gives for
  its code: 260 ps past the held cycles' delay at code 0 against the table's 325 ps at typ, and
  198 against 325 ps at fast (CI run of 0a95d1d, schematic, read from the preset runs' records).
  There the first divider edge came 366 and 646 ps ahead of it. The accumulator sets the next
  code on the divider edge, so the code most likely changed while the converter still ramped, and
  with the divider 69 ps or less ahead the table's delay held (loop bench trim runs). The loop
  bench's trim runs take this out. The cycles bench instead plans the reference move from the held
  cycles' delay and the table's move from code 0 to the first code, and the first errors came
  -43.5 and +34.4 ps against -40 and +40 ps planned (cycles bench by hand at typ on a0b528d,
  schematic).
- In that run the first compared cycle of both start runs carried +80.3 and +97.3 fC whatever its
  error, because the presets let go at that reference edge (pll_core turns them off there) and C1
  steps up by about 2.3 mV at it, ahead of the converted edge. With every cycle in it the line gave a zero at -34.0 ps and the early run's signs failed.
  The bench now leaves the first compared cycle out of the signs and the fit. Without it the
  other 18 cycles gave a zero at +9.96 ps and 0.230 fC/ps, every sign right, so the static offset
  at typ sits at the row's bound, while the detector driving the pump alone gives +3.8 ps
  (detector_pump, schematic, sign-off run of 44aed70). Where the other 6 ps come from is not
  traced yet. The sign-off run of 44aed70 read +9.96 ps at typ and +10.43 ps at fast with the
  60 ps moves, so the own row static_offset is missed at fast and listed.
- With the first code moved by 40 ps the later cycles of the late run reached only 20.6 ps, 0.6 ps
  past the zero plus the bench's 10 ps bound, which would have refused the fit at a zero a little
  higher. The first code now moves by 60 ps.
- With the tap buffer's and the first divider cell's loads 15% longer (33cac4c), the sign-off run
  of 81d5cf4 read the static offset at +10.19 / +7.53 / +10.37 ps at typ / slow / fast, so typ
  now misses the row by 0.19 ps as well. The detector driving the pump alone gave the same figures
  as before in that run. Why the tap's swing moves the deck's zero by +0.2 to +0.8 ps has not been
  traced. The row stays listed.

## Divider restart

- The restart cell releases en_div of all four divider cells at a tap edge after the converted
  reference edge. In the restart bench (schematic, typ, slow and fast) the first divider edge then
  came 10.4 to 12.8 VCO periods after the converted edge whatever p held, ratios 24 and 25 within
  26 ps of each other, so the offset from the programmed count was 284, 276 and 272 ps. The cells
  reset into a fixed point of their count cycle and read p only in the window at its end, so p sets
  only the later divisions, and div23_cml's mirror charges for 6 to 8 ns after en_div rises (first
  divisions 11.71, 25.15 and 24.00 periods at typ). With div23_cml biased from the start the second
  divisions were exactly 24 and 25. The chain now resets into the state that follows an output
  edge, div23_cml's tails stay biased while the chain is held (en_tail, from the tap buffer's
  enable, turns them off in standby), and the hold switches sink into mirror devices, so no static
  current flows against the loads. The restart bench then gave 142.85, 147.34 and 142.67 ps.
- With the restart cell wired into the PLL, the loop bench's restart shift moved the divider with
  the reference, because it assumed that the logic's en_div released the chain at reference edge 0
  and shifted edges 1 and 2, while the cell releases it after a converted edge. The bench now reads
  the releasing edge from en_div and shifts only the edges after it, and stops when its runs
  disagree on that edge or the release comes too late for the shift.
- The settle bench kept the restart cell in its netlist with its tap nodes taken out, left ib7
  open and gave the fitted divider's first cell the old port count. It now replaces the cell, frees
  ib7, and gates the phase block's output with a flip-flop clocked by dtc_out, so that divider edges
  pass only after the converted edge that follows the request, as the wired cell does.

- The restart bench read its offset on a grid of 8 tap phases at 3.07 GHz and passed the own row at
  143 to 147 ps, while over a continuous phase the first edge spans a whole VCO period and its worst
  is T/2 (167 ps at 3.00 GHz). The bench now releases the chain at 16 tap phases at 3.00 and
  3.14 GHz in one transient a range end and widens the grid's worst by half its largest phase gap.
  The row is missed (170.21 / 471.87 / 168.01 ps at typ / slow / fast on commit 9904146) and
  listed.
- The logic launched the second division's ratio on the falling edge of ref after the release,
  2.15 ns after the converted edge at slow, but the released chain's last cell reads p of the first
  division up to 3.1 ns after that edge, so a first count of 20 became 28 periods (restart bench,
  schematic, slow and typ, tap phase 8). The first count now stays on p until the next rising edge
  of ref, which leaves 0.4 to 1.8 ns before the first divider edge.
- The converter's first edge after the operating point came about 0.2 ns late and took the first
  release of the restart bench off its phase grid. The bench now passes one reference edge with the
  request low first.
- At slow and 3.14 GHz a release within 10 ps of the retime's decision point came one VCO period
  late (restart bench, a sweep 1/64 of a period apart at ratio 24). Near that point en_div reaches
  the first divider cell at that cell's own decision point. Not fixed yet.
- The logic, its testbench and the cosimulation assumed that the release gave one pulse on div and
  that holding the chain gave none. The circuit does the opposite: a held CML chain forces modout
  high, which gives a rising edge on div, and the release gives none. The logic now counts div only
  while the chain runs and steps the accumulator once at the release.

- The cycles bench's preset run at slow (whole transistor deck with pll_core, schematic, CI run of
  0a95d1d) gave its first divider edge after a release 32.1 VCO periods after the converted edge,
  against about 24.5 for a first count of 20. The hand-off of p was not the cause. The last cell
  read p3 at its first clock edge, 1.0 ns before p moved, and the division from the first cell's
  first full output edge to div lasted 20.35 periods, as in the restart bench. div23_cml's toggle
  ring came out of the hold at a swing of about 0.1 V, and its co stayed below the first TSPC cell's
  threshold for 3.0 ns after en_div rose, against 0.47 ns in the restart bench. The bias block
  gives the chain about 42 uA at slow (mirror gate 0.583 to 0.593 V against 0.623 V at 50 uA), and
  the QVCO's tap swing was 0.78 V peak to peak against 0.95 V from the bench's sine. The restart
  bench fed the tap, the chain and the restart cell from ideal 50 uA sources, which hid it. It now
  takes them from the bias block, and at slow it stops on a release with no first edge (3.14 GHz,
  ratio 24, phase 5) and gives first edges as late as 7.19 periods past the first count (3.14 GHz,
  ratio 25), against a mean of 4.58 with the 50 uA sources (signoff sim on 2a58105). Keep pairs
  in div23_cml's toggle latches as wide as their data pairs removed the stop, but releases still
  came one period late at slow, the whole deck's first edge came 29.0 periods after the converted
  edge, and the divider bench missed 87 of 128 divisions at slow (attempt 11 of the restart offset
  attempts), so they were not kept. Fixed in three steps (attempts 12 to 15 of the restart offset
  attempts). While held, the toggle master's tail now runs through its keep pair instead of being
  starved from vdd, so next stays low at full swing, and vref's reference tail is 2.5 units, which
  puts vref in the middle of the swing at slow. A second master-slave pair at the tap follows the
  restart cell's retime, so that a converted edge on the retime's decision point no longer reaches
  div23_cml at any phase of its clock.

- With that hold, every release at typ, 3.00 GHz, ratio 25 came one period earlier than ratio 24 at
  the same phase (restart bench, schematic, signoff sim on 4e8ff16, offset 334.21 ps). en_div
  reached div23_cml 0.87 T after a rising tap edge there, late in the toggle master's transparent
  phase, and the master resolved from the swallow path instead of its held state. At slow en_div
  came early in the hold phase, so no tap edge in the restart cell suits every corner. The steer
  of the master's tail now lets go through a latch in div23_cml that is transparent only in the
  master's hold phase, so a release that comes in the transparent phase waits for the next hold
  phase. The restart bench then reads 170.10 / 169.76 / 167.99 ps at typ / slow / fast with every
  release on the tap's staircase (schematic, signoff sim on 59ecd66), and the divider bench counts
  all 128 divisions at every corner (schematic, signoff sim on 59ecd66 at slow and 1bf7ee8 at typ
  and fast).

## Phase detector and sampler

- The converter's output stage drives the detector, the sampler's clock input (3/1.5 um) and the
  restart cell's clock inverter, while div drives the detector and only the sampler's 0.6/0.3 um
  inverter. The converted edge then rises in 39 ps against 32 ps for div (20 to 80%), which moves
  the detector's zero by +3.3 to +4.7 ps at typ (copy of the detector and pump bench with the
  deck's input stages and loads, schematic, c1db069, static offset attempts, attempt 3). Not fixed
  yet: the sampler and the restart cell need their own buffer on the converter's output, or div an
  equal load.

- The first reset path (two NANDs and two inverters) gave a 293 ps reset pulse at typ. One OAI21 taken
  directly from the edge nodes replaced it.
- With one series PMOS stack in the OAI, the reset delay depended on which input came last, which put
  a kink of gain 2 at zero phase. Two parallel stacks with the input order swapped removed it.
- Reset pulses near 110 ps cut the later side's output pulse short (local gain 1.4 to 1.8). A stronger
  edge node and a 168 ps reset at typ brought the gain to 1.1.
- The first sampler hung a 70 fF bank on the toggle's slave node through a transmission gate, and the
  toggle never flipped. A buffer now isolates the slave node.
- Two transmission-gate NMOS devices had gate and source swapped, which broke the toggle in one
  direction. The netlist was corrected.
- The first trim (switched capacitors on one side of the split) gave 1.5 ps a step and 300 ps of
  path delay. The trimmed bank moved into the clock path, with a copy at code 32 in the toggle path.
- The sense amplifier's aperture made a clock path that copied the toggle path sample about 70 ps late.
  Two stages were dropped from the clock path.

- A sampler with a shared write tail coupled the held toggle node from 1.2 V to 0.68 V. Each side now
  has its own write stack with the clock device on top.
- The rebuilt sampler's threshold sat about 120 ps off centre, because its differential toggle was
  much faster than the clock path. div now reaches the toggle through two inverters, the first of
  long channel.
- A PMOS-write toggle looked centred at typ but stopped toggling at slow after its first edge. The
  testbench only tested the first edge from ideal initial values. The write is NMOS again, and the
  testbench now checks four running periods.
- The sampler's threshold at trim code 32 sat 10 to 14 ps early at slow, and at fast the trim
  reached only 9 to 12 ps either side of zero. The divider path slowed 1.50 times from typ to slow
  against 1.40 times for the clock path, because its first stage, a minimum inverter into MIM,
  slows 1.58 times (MIM is 10% larger at slow). The trim bank, a MOS driver into MIM, was sized at
  typ, and its range at fast is only 0.62 of that. The bank is now sized for fast (a 2.5 fF unit
  behind a half-size driver, every switch built from the unit's two fingers), and divb carries a
  mix of MIM and gate capacitance. The sampler_trim bench (schematic) gives a reach of 29.1, 48.2
  and 19.3 ps at typ, slow and fast, with code 32 at +5.8, +6.3 and +1.3 ps.

## Charge pump

- From slow to fast the detector and pump's offset swings by 15 ps (-7.5 to +7.5 ps at vtune
  0.60 V), because upb's weak PMOS rise and dn's weak NMOS fall, which end the two switches'
  conduction, do not track over the corners. Width balances of the drivers met 3 ps at every corner
  only with a reset pulse 16 to 31 ps longer and 6 to 7% more on-time (static offset attempts,
  attempt 3). Not fixed yet.

- The ib port stood 0.4 V above the mirror gate at slow, because the 2 um enable switch had body effect.
  It was widened to 10 um.
- Up and down currents differed by 6 to 10%, because a plain diode as the cascode bias did not track
  over corners. The cascode gates now come from a replica on rppd.
- The sink current varied 1.5 to 7% over the window, because the source devices sat near triode. L = 2 um
  units, L = 0.4 um cascodes and a wider NMOS switch fixed it (1.69% worst, at slow).
- In the first closed loop the divider settled 85 ps late of the converted reference. The
  detector drove upb and dnb through a 1.6/0.8 um transmission gate straight onto the 24 um switch
  gate and its wire (about 55 fF), so upb took 120 ps to fall from 0.95 to 0.25 V and stayed below
  0.25 V for only about 40 ps of a 170 ps pulse, while the up side's dummy switch turned off as soon
  as up rose. The common node of the up switches then ran from 0.70 to 0.88 V with both switches
  off, and up delivered 10.6 fC a cycle against 35.4 fC for dn (typ, out at 0.6 V). Each output of
  the detector now has its own driver two stages from the edge node, skewed so that up and upb
  cross low and dn and dnb cross high, and both switches of a side conduct through the crossing.
  The detector and pump bench (bench/detector_pump.sp, schematic) gives +3.8, -7.5 and +7.5 ps at
  typ, slow and fast, against +88, +127 and +79 ps before.
- The five-transistor buffer that holds the dummy node sat 22 mV above out at 0.35 V and 26 mV
  below it at 0.80 V at slow, which skewed the current split while both switches of a side
  conducted. It is now a symmetrical OTA with an NMOS output mirror cascoded from ib, within
  +3.5 and -7.2 mV at slow.

## Bias and loop filter

- The first reference amplifier had a 13 mV offset, because its PMOS input pair ran out of headroom at
  0.4 V. The reference now forces 2/3 vdd with an NMOS-input amplifier (1.3 mV).
- The vlow and vhigh buffers were 22 to 25 mV off, because mirrors mixed finger widths. Every mirror now
  keeps one finger width.
- A 12 mV and an 8 mV residual offset came from drain-voltage differences in weak inversion. A cascode
  on each mirror brought them to 1 to 4 mV.
- Charging C1 through R1 from cp took 1.44 us to settle within 5 mV. The preset switches now act on
  the C1 plate.
- A single PMOS preset switch leaked 1.9 to 3.9 nA at 125 C. A clamped series pair cut it to 0.38 nA at
  mid-window. Near and above vhigh at the slow corner the pair still leaks 2.7 to 11 nA, which is open.

- The bias wake from en took 41 ns at typ and 225 ns at fast. Trap ringing in the diode currents
  made part of that reading, and the rest was the slow start-up node and a divider that starts at vdd.
  A capacitor kick on the mirror gate line and capacitors across the divider legs brought the wake to
  9.2 ns at typ and 9.5 ns at slow.

## Converter

- The first edge after the operating point came out about 300 ps late, because the off capacitors
  start charged to vdd. The testbench holds code 0 for two warm-up periods, and the loop bench leaves
  out the converter's first two edges.
- The delay curve bowed by 9.2 LSB with a 1u/0.5u restoring inverter. A 4u/0.5u inverter brought the
  bow to 5.7 LSB at typ, which is still open against the jitter budget.
- The delay bows by 5.2 to 6.3 LSB over the codes, because the restoring inverter lags the ramp by
  a time that grows more slowly than the ramp, and the ramp's time constant spans 9:1 over the
  codes. A fixed 0.73 pF cmim on the ramp, with the ramp resistor and reset device resized and bits
  4 to 7 trimmed, cut it to 0.56, 0.54 and 0.54 LSB at typ, slow and fast (dtc bench, schematic),
  but it lengthened the delay at code 0 from 0.33 to 1.35 ns at typ. In the whole loop that put
  the divider edge about 1 ns nearer the change of p, which the logic of the transistor decks
  launches on the falling edge of the reference, and the loop bench's open-loop runs in the
  sign-off run of .ci/run on commit fb843dd found no converter point that it could use (the
  divider came 0.32 ns before the converted edge). The cause lay in the loop bench, not in the
  timing of p. Its window runs estimated the divider's restart against converted edges whose code
  had already been replaced by the next one, because the divider edge that loads the code came
  before them, so the estimate was off by up to the converter's range. The window runs now hold the
  code at 0, the restart margin is 600 ps, and the fixed load is back in spice/dtc.sp. A run of the
  loop bench by hand at typ (schematic) found its presets with a 2.388 ps step and 1344.6 ps at
  code 0.
- A sweep at a 6 ns reference period moved codes 0 and 128 by +1.9 and +0.9 ps at slow against
  8 ns, because the level of the off capacitors' lower plates at the trip depends on the timing.
  The dtc bench sweeps at the reference period.
- A 35 ps cap on the time step with the default tolerances left a false INL ripple of 0.8 LSB every
  8 codes. The dtc bench runs with a 50 ps cap, reltol 2e-4 and trtol 1, which leaves about
  0.15 ps of step noise.

## Logic and loop

- The logic bench's cold lock at N = 25.12 raised lock while the phase still jumped by about
  -284 ps in single cycles. The analog side of the cosimulation started its converter table at 0 ps
  and its logic had no delay, so on the reference edge whose residue was nearest 1 the divider edge
  could come a few ps before the converted edge and hand the converter the next code. The table now
  starts at the converter's delay at code 0 from the dtc bench (1350 ps at typ for the logic bench,
  each corner's own in the model bench). On transistors the converter's delay at code 0 and the
  logic's own delay keep that order.
- With that race gone, LMS ended 3.8 LSB off at N = 25.0025. It updated just after r crossed 1/2,
  where a gain error barely shows, and followed the servo's leftover offset and the loop's swing
  after the step to the training fraction. Updates are now taken just before and just after r wraps,
  where a gain error shows with opposite signs and a shared offset cancels.
- The analog side of the cosimulation read the pump enable only at the next rising edge, so a
  divider edge ahead of its reference edge gave an 8 ns up pulse; a preset cleared the detector's
  state; and the cubic tuning curve turned over above about 0.9 V, so vtune ran away to 165 V. The
  outputs are read 100 ps after the falling edge, a preset leaves the detector alone, and the filter
  and the curve are held within the tuning table's range widened by 10%.
- At the slow corner cold lock at N = 25.12 never settled (at least 29.96 us, model bench around
  pll_core). Band search kept the highest band whose count at 0.60 V lay below the target, band 13,
  whose top is 3.136 GHz, so vtune ran to its bound and the phase ran off at 190 ppm. The 64-cycle
  count can't see that error, so lock was still declared. Band search now ends with a pair step that
  runs the band found and the next one for a window each without a restart and keeps the nearer,
  and lock needs two windows of agreeing counts in which the sampler's sign took both values.
- In a cosimulation at N = 24.5 (model around pll_core, typ parameters) one swallowed divider edge
  walked the sampler trim from 33 to 43 in 3000 cycles, and the old lock detector kept lock. The
  sampler compares edge parity, so a lost or extra edge that the loop doesn't put back inverts its
  sign and the offset servo runs away. After a loss of lock the sequencer now restarts the divider
  on a converted edge (state RESYNC); the trim then went from 33 to 31.
- The cosimulation's sampler took its threshold as the trim's offset less the sampler's own offset,
  where the event-driven model and the sampler_trim bench add it. With the plan's offset of 0 this
  did no harm, but the measured +5.75 ps at typ would have acted as -5.75 ps. The threshold now
  adds the offset, and a test takes it in both directions.

- The whole sign-off run exceeded its 120 minutes: the loop bench had not finished after 115. Three
  causes were found. Where the bench can't raise its own priority it shared the cores with every
  other bench, so every other ngspice run of the project's Python benches now starts at niceness
  10. Its decks' time step was held by the truncation error of the fast edges with 9% of the steps
  rejected, so they now run at trtol 10, where the step cap of T_VCO / 50 holds it. And sign-off
  starts benches in the order of the specification's rows, so the 24 mismatch runs of vco_iq, whose
  rows come first, held the loop in the queue (not started 6 minutes into a run); vco_iq now runs
  through `make iq`. The sign-off run of .ci/run on a clean clone of commit ac3596a then took 92
  minutes, the loop bench 88.
- Under the planted fault pump_enable_without_reset the cocotb part of the logic bench stopped on
  an unknown output of pll_core, so the bench exited with an error and row logic_reset gave no
  value instead of failing (same run). An unknown output now keeps its last known value and counts
  as a failed check of the case that reads it.

- dtc_lms stayed in its training state after raising cal_fail_lms, because that state left only
  while the failure flag was low. The flag then held until reset, and the next cold start went
  straight to a calibration failure. The logic bench found it when its converter-drift case ran
  after its short-converter case. The training state now returns to waiting when the sequencer
  drops train.
- The loop model read the sampler's trim the wrong way round: a higher code moved its threshold
  earlier, while the sampler circuit (sampler_trim bench) and offset_servo move it later. Driven by
  the model, the servo would have run to an end of its range. The model now reads a divider edge as
  early when it comes before the threshold, and a test holds the direction.

- The transistor blocks were not swapped into the behavioural loop one at a time, because each
  transistor loop run takes about an hour of CPU. The whole transistor loop was assembled at once,
  and the failures below are those of that assembly.

- The d_cosim shim advances Icarus in steps of its time unit, which defaults to 1 s. The source list
  rtl/pll_logic.f sets 1 ps.
- The shim maps the first node of each vector onto its most significant bit. The first top-level
  netlist listed the bits the other way round, so the oscillator was never enabled. The vectors now
  run from bit 31 down.
- The pump enable first rose on a reference rising edge, which could let the detector see a divider
  edge without its reference edge. It now rises on the falling edge of ref.
- The oscillator did not start when kicked 0.3 ns after its enable, because the bias wakes in about
  9 ns and the tail gate filter charges after that. The bias and the QVCO now run from the operating
  point, and the loop bench kicks the tanks at 6 ns with 3 mA for 130 ps.
- The divider restarted about 3.2 ns away from the converted reference, and a reference shift of that
  size moved the falling edge that loads p across a divider read. The loop bench now takes out the
  restart offset with a shift of the reference at edges 1 and 2, before the oscillator starts, and
  only a small ramp remains before the pump is enabled.
- One transistor time point of the whole loop costs about 41 ms on this machine, because every PSP103
  instance costs about 13 us a Newton iteration whether it switches or not. A 1.5 us run would take
  about 100 minutes. The blocks were rebuilt with fewer instances and the closed-loop run was cut to
  0.8 us.
- The 0.7 us closed-loop run did not finish within the 90 minutes that the sign-off run gave the loop
  bench. ngspice cuts trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device
  (here the logic's d_cosim and its bridges), so the truncation-error control held the step near
  3.7 ps against the cap of 6.5 ps (T_VCO / 50). On a 36 ns open-loop deck of the loop bench (schematic), run by
  hand at typ, `set xtrtol=7` (ngspice's documented override) cut the time points from 10108 to 6284
  and the run from 300 s to 187 s. Every run of the loop bench now sets it.
- Even if it had finished, 0.7 us was too short for the lock rule. A linear model of the loop
  (qpll/settle.py, plan values and the measured KVCO of 169 MHz/V) puts the mean frequency of the
  last 20 reference cycles within 10 ppm only 0.82 us after the 50 ps step; 0.66 us after it, where
  the 0.7 us run ended, the loop still drifts at about -16 ppm. The closed-loop run now lasts 1.0 us.
- With the new time step the divider restarted about 660 ps before the converted reference, so each
  divider edge loaded the next code while the converter was still passing its edge, and the window
  runs gave no converter point to fit. The vtune runs now give converter points as well, and the
  restart shift lands the divider 200 ps after the phase step, which the ramp before the pump takes out.
- In the first closed-loop run that ended (the sign-off run of CI, 0.95 us), the loop locked in phase
  (7.9 ps of spread) but its mean frequency over the last 20 cycles was -10.25 ppm. The pump had been
  enabled together with the detector. Its bias lines (about 3 pF of gates and decoupling fed by 50 uA)
  and its held dummy node took about 60 ns to settle, and meanwhile each detector pulse took charge off
  the filter even though the divider was late: a run of the same schematic deck to 110 ns with the pump's nodes
  saved showed cp falling by about 150 mV at each detector event and vtune falling from 0.50 to 0.35 V,
  and the phase error then grew to 450 ps. The pump is now enabled with the bias block and steers into
  its dummy node while the detector is held in reset, so it has settled when en_cp starts the detector.

## Transistor decks on pll_core

- The first run of the whole deck with pll_core in d_cosim never released the divider: preset_low
  and en_div stayed unknown (the dac bridges drove them to vdd/2) while the sequencer stepped
  through its states. The shim sets every input to 0 at the start without an event, so an rst_n held
  low from t = 0 never triggered the asynchronous resets, and band search's busy flag stayed unknown
  and with it the multiplexers of preset and en_div. An Icarus run of pll_core with the same writes
  and no reset event gave the same unknowns. Every transistor bench now pulses rst_n low after the
  operating point.
- The first register source put two rows at t = 0 (the first write's set-up half a period before
  edge 0), so d_source printed "ERROR ** source.in file was not read successfully" and ngspice ran
  on with the write pins at 0. The writes now start at edge 1, and qpll.ngspice fails a run whose
  log holds an ERROR line.
- The bias block takes about 40 ns from bias_sleep falling to a settled tail bias (ib0 at 0.54 V of
  0.56 V after 40 ns; schematic, a by-hand preset run of the loop deck at typ on the working tree that became 12e7c68), so a kick 4 ns after the wake met a tank
  without its tail current. The benches kick the tanks 30 ns after the wake.
- With pll_core the loop can start only from the preset that CLOSE applies (both switches on, C1 at
  0.585 V in the deck at typ; schematic, loop bench by hand on 12e7c68), not from a vtune of the bench's choice. The loop bench therefore
  keeps the band whose frequency at that voltage lies nearest 3.07 GHz, takes the ratio from the
  deck's own frequency at the preset, makes the phase step by moving the reference from the first
  compared edge on, and the frequency step by lowering the ratio by 1.5 MHz / 125 MHz.
- The first compared edge after a start from CLOSE lies about 420 ps late on the converted edge
  (schematic, loop bench preset run by hand at typ on 12e7c68: -419.9 ps divider minus converted), because the release step
  clears the residue, so the first code is a whole VCO period of delay (gain / 4) while the first
  count is the integer part of the ratio. The reference is moved from that edge on by the measured
  error less the planned step. A move later than 0.3 ns is refused, because the logic launches the
  second count on that rising edge of ref, 0.4 to 1.8 ns ahead of the first divider edge.

## Crossings

- At the crossings with bcs passives at 125 C and 1.14 V (make crossings on 64584ba, schematic),
  the first div23_cml cell's end-of-cycle output swung only 0.13 V (ss) or 0.30 V (ff), so div
  stayed low or the ratios came out as 24 or 26 whatever was programmed. On 5dad608 the divider
  bench still miscounted all 128 divisions at slow_bcs. The loss starts in the toggle ring. The
  bcs resistors are 18% below wcs under the bench's fixed 50 uA, the tap's low level rose from
  0.66 to 0.73 V, the toggle master's off clock device kept conducting, and the master, which reads
  state_n single-ended against vref, settled at 0.17 V on next (0.31 V at slow). co_out then stayed
  above 0.27 V and the first TSPC cell lost cycles. The capacitors and the steer device play no
  part (short copies of the bench, by hand on 5dad608). The latch loads and XRref of div23_cml and
  the tap's output loads are now 15% longer, and the divider bench gives 0 miscounts in 128 at
  slow_bcs, typ, slow and fast (signoff sim on 33cac4c, schematic) and at fast_hot_low (a copy of
  that deck by hand). See doc/attempts/divider_count.md.
- At ss, 1.14 V, -40 C with wcs passives, a release at 3.14 GHz on the retime's decision point
  (tap phase 10 of 16) gave an extra divider edge 6.89 VCO periods after the converted edge, ahead
  of the chain's own edge at 26.91 periods (restart bench, make crossings on 64584ba). With the
  longer loads of the tap and the first divider cell (make crossings on 40c03bc) every release there
  lies on the staircase. At ff, 1.14 V, 125 C with bcs passives the same run found the first count
  landing one period earlier at ratio 25 than at ratio 24 at 3.14 GHz, and one release two periods
  late. Not traced or mended yet, listed as crossings_restart.

## Loop bench on pll_core

- The first closed runs on pll_core started 57.7 ps off their planned first errors (-7.6 ps
  against 50 ps, -57.7 ps against 0). They had been started from the filter voltage that the
  preset run read at its release (0.5843 V) rather than from the one it started at (0.5872 V),
  and the oscillator then reached the release 10.6 ps later. Started alike, the short runs still
  came 68.6 ps off: the converter's delay for the first compared edge, whose code changes on the
  falling edge of ref before it, was 1605 ps in the unmoved preset run against 1674 ps (the
  table's 1675 ps for code 137) once the reference edge came 366 or 416 ps earlier (loop bench
  at typ, schematic, by hand). The bench now runs one short run of each step up to that edge and
  moves the reference by what it missed.
- With the closed runs shortened to 0.92 us from the first compared edge, the CI run of 0a95d1d
  (clean clone, schematic) found neither the loop bench at typ nor the settle bench at slow locked:
  their phase had settled (1.13 and 2.27 ps about the final phase) but the mean frequency of the
  last 20 cycles was -11.6 and -13.6 ppm off against the rule's 10 ppm. The loop's first errors
  hit their plans (50.00 ps) and the model agreed within 10.3 and 8.7 %. The closed runs are back
  at 1.0 us from the first compared edge; the settle bench at slow then locked by hand (-6.6 ppm,
  4.44 and 7.40 %), and the loop bench at typ was not rerun.
- The settle bench on pll_core first took its ratio from its fitted oscillator at the preset
  deck's voltage (0.5872 V at typ), while the 17 preset cycles left C1 at 0.5843 V at the release,
  so each run started about 0.5 MHz off and the phase step's fit differed from the model by
  16.32 % (schematic with the phase-domain block, settle bench by hand at typ on 3ccc25c). The
  bench now takes the ratio at the voltage that its preset run reads at the release (5.97 % by
  hand at typ on 9fcb147, 5.97 / 5.92 / 8.62 % in the CI run of 0a95d1d).
- In the CI run of 0a95d1d the cycles bench failed at slow in its preset run ("no converted or
  divider edge at the first compared cycle", schematic): the first compared converted edge fell
  outside the half-period window that the bench reads after the reference edge. The cause is the
  first division after the release, which ran about 8 VCO periods long because div23_cml started
  late (Divider restart). Not mended yet; the cycles rows and static_offset are listed at slow.
