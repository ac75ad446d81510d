# PLL logic

The logic sets the division ratio of every divider cycle, the DTC code of every reference edge, and the static settings of the analog blocks. Its top is `pll_core` (rtl/pll_core.sv, file list rtl/pll_core.f): the fractional accumulator (rtl/accumulator.sv) with the register block, the start-up and standby sequencer, band search, the offset servo, the LMS of the DTC gain and lock detection. It is tested in Icarus on its own and closed around the model in cocotb, and it is the logic of spice/pll.sp in every transistor deck, where it runs in a d_cosim instance compiled by Icarus Verilog.

## Fractional division

The division is N = NINT + FRAC / 2^24, with NINT 24 or 25 and FRAC 24 bits. Division k is the interval between divider edges k-1 and k. The accumulator adds FRAC once per division:

a(k) = (a(k-1) + FRAC) mod 2^24, with carry c(k)

Division k uses the ratio M(k) = NINT + c(k). The ÷2/3 chain divides by 16 + 8 p3 + 4 p2 + 2 p1 + p0, so p is M - 16:

| Ratio | p[3:0] |
|---|---|
| 24 | 1000 |
| 25 | 1001 |
| 26 | 1010 |

Divider edge k then arrives early by r(k) = a(k) / 2^24 VCO periods. The DTC delays reference edge k by GAIN / 4 steps times (1 - r(k)), so the detector sees a constant offset instead of a sawtooth:

code(k) = round(GAIN x (2^24 - a(k)) / 2^26), saturated at 255

GAIN is given in quarter DTC steps, so GAIN / 4 is the number of DTC steps in one VCO period. With the behavioural DTC (2.5 ps a step) at 3.07 GHz, GAIN is 521.

After reset the accumulator holds zero. Division 1 (up to the first divider edge after reset) therefore uses NINT, and reference edge 1 gets code round(GAIN / 4).

## Pipeline

The divider output (div) is a pulse one VCO period wide, and every ÷2/3 cell reads its p bit about two VCO periods (0.64 ns) after the divider edge. A value that changes on a divider edge can therefore land in either division, depending on the corner. The accumulator runs two divisions ahead to avoid this:

| Signal | Launched on | Value | Stable |
|---|---|---|---|
| a, c | rising edge of div k-1 | a(k+1), c(k+1) | until div k |
| p | falling edge of ref after div k-1 | NINT + c(k+1) - 16, for division k+1 | from about 4 ns before div k until about 4 ns after it |
| code | rising edge of div k | code(k+1), for reference edge k+1 | from after edge k has left the DTC until edge k+1 has passed |
| q | falling edge of the DTC output after edge k (in the sampler) | early or late of divider edge k | until the same edge one period later |

In lock the divider edge sits just after the reference rising edge (by the DTC delay), so the reference falling edge is about 4 ns away from every divider read. The code changes after the DTC output edge that the detector compares with div k, and before the reference falling edge enters the DTC.

Note that p, code and the residue must be paired exactly. A pairing off by one division still locks, but leaves a sawtooth of up to one VCO period at the detector.

The code is the one signal whose margin depends on the loop's phase. Divider edge k launches code(k+1), which must reach the converter after reference edge k has passed through it. In lock divider edge k comes after the converter's output edge, so on the chip the margin is the logic's delay from div to the code pins plus the phase error. A divider edge earlier than that hands code(k+1) to reference edge k, which moves that edge by up to one VCO period for one cycle. Out of lock this only lengthens acquisition, because the next edge is paired correctly again.

A loop model in which the logic has no delay and the converter takes its code at its input edge has a margin of only the converter's delay at that edge's code plus the phase error. It must therefore give the converter its delay at code 0 (1029, 1350 and 1755 ps at fast, typ and slow in the dtc bench on the converter with its fixed ramp load), not only its delay per code. With zero delay at code 0, the divider edge of a residue near 1 coincides with the reference edge, and a phase error of a few ps puts the wrong code on it.

In `pll_core` the one-period pulse clocks nothing but a 2-bit Gray counter in `div_clock`. The module stretches the pulse into the logic's clk_div, which rises with the divider edge and falls on the next falling edge of ref, the same edge that launches p. The stretched clock is about 3 to 3.8 ns wide in lock. It is the XOR of two flip-flops that never change together, so it can't glitch, but a divider edge that arrives just before a falling edge of ref gives a short pulse (which happens only out of lock). The Gray count is also brought into the reference domain through two flip-flops, so band search and lock detection count divider edges without using clk_div. 

The Gray counter counts only while en_div is high. A running chain that is held forces its output high, which gives a rising edge on div about 0.54 ns after its enable falls (DR31), and that edge is no divider edge. en_div falls on the falling edge of ref, ahead of that edge by the round trip through the output cell, the restart cell, the chain and the input, so the held chain's edge reaches neither the accumulator nor the counts of band search and lock detection. The flow must keep the delay from en_div's flip-flop to the counter's enable below that round trip. The release gives no edge on div. Instead `div_clock` steps clk_div once on the falling edge of ref after the edge that the restart cell takes, and ends the step on the next rising edge of ref, before the first divider edge can come. In lock the first divider edge comes with the next converted edge, so the step ends ahead of it by at least the converter's delay at code 0 less the restart offset (1029 - 143 ps at fast). That step is not counted as a divider edge.

```
              ref edge k                      ref edge k+1
ref        ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾
DTC out    _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾
div        ______/\______________________________/\____
clk_div    ______/‾‾‾‾‾‾‾‾‾‾‾‾\__________________/‾‾‾‾‾
code       =======X== code(k+1) ==================X====
p          ===================X== division k+2 ========
q          ======================X== q(k) =============
LMS                                              ^ q(k) with r(k)
```

The LMS runs on clk_div. At divider edge k+1 it takes q(k) together with r(k), which it gets from its own copy of the residue delayed twice. That copy shares the accumulator's clock, reset and fraction, so the two can't part. The reference domain reads q at the rising edge of ref, half a period after the sampler launched it.

## Logic core

### Modules

| Module | Clock | Function |
|---|---|---|
| regs | clk_ref | register port, settings and status |
| sequencer | clk_ref | start-up, standby and wake, calibration flags |
| div_clock | div, clk_ref | stretched clk_div with one step at each release, divider edges counted in the reference domain while en_div is high |
| band_search | clk_ref | successive approximation over the 4 band bits |
| offset_servo | clk_ref | sampler trim until early and late balance |
| dtc_lms | clk_div | sign-sign LMS of the DTC gain, training fraction, fraction and N used by the accumulator |
| accumulator | clk_div, clk_ref | ratio and DTC code |
| lock_detect | clk_ref | lock and loss of lock |

Every flip-flop has the asynchronous active-low reset rst_n. The controls that cross from clk_ref to clk_div (load, train and track of the LMS) and the flags that cross back (done, fail) each pass two flip-flops. The gain read back in register 15 is taken straight from the divider domain, so a read can be torn while the gain moves.

### Start-up sequence

After reset the control register has run set, so the logic starts the cold lock with the reset values of the registers. Clear run to hold the logic in OFF, write the settings, and set run again to start.

| State | Code | What happens | Leaves after (reset values) |
|---|---|---|---|
| OFF | 0 | bias and QVCO asleep, every enable low, trim and gain loaded from their registers | run set |
| BIAS | 1 | bias, QVCO, buffers and DTC on, divider held | bias_wait cycles (63, 0.5 us) |
| SEARCH | 2 | band search | 4 steps of 85 cycles and a pair step of 149, with an end check of 85 beyond an end band (428 to 577 cycles, 3.4 to 4.6 us) |
| CLOSE | 3 | vtune preset to mid-window with the divider held for 16 cycles, divider restarted, pump on one cycle later | settle_wait cycles after that (250, 2 us) |
| SERVO | 4 | offset servo in its fast mode | servo_wait cycles (125, 1 us) |
| LMS | 5 | LMS training at the training fraction, then the target loaded and the gain scaled, servo slow | lms_train divider cycles and the scaling (4.1 us) |
| TRACK | 6 | LMS and servo keep running, lock detection on | standby set, or loss of lock |
| STANDBY | 7 | pump off, then divider, DTC, buffers and QVCO off one cycle later | standby cleared |
| WAKE | 8 | QVCO, buffers and DTC on, divider restarted after wake_wait cycles, pump on one cycle later | wake_wait + 2 cycles (21, 0.17 us), then TRACK |
| FAIL | 9 | pump off, divider held, QVCO asleep, output drivers and DTC off, cal_fail_band or cal_fail_lms set | run cleared |
| RESYNC | 10 | pump off, divider held for two cycles and restarted, pump on one cycle later | 5 cycles, then TRACK |

SEARCH is skipped when skip_search is set, and the band register is then used as written. LMS is skipped at fraction 0 or when skip_lms is set, and the gain register is then used as written. The skip bits are taken only in OFF, and the band in use is latched on entry to CLOSE, so no later write of the control or band register can switch the band under a running loop (DR33). The standby write (control = 3) therefore keeps a band that was written with skip_search. In FAIL the output drivers are off, so the serializer gets no clock from the PLL until run is cleared and set again. With the other reset values the lock flag was set 15.2 us after run at N = 24.56 and 13.4 us at N = 24.0 in the testbench.

A loss of lock in TRACK takes the sequencer through RESYNC, which restarts the divider as a wake does. The sampler compares the parity of the divider edges with that of the reference edges, so an edge that the loop loses and does not put back turns its sign over. The servo then walks the trim to its end and the LMS trains the wrong way. In a by-hand run of the cosim at N = 24.5 (build/band_h/dbg, schematic typ parameters) one swallowed edge moved the trim from 33 to 43 in 3000 cycles without RESYNC, and from 33 to 31 with it, with the lock flag back.

The restart request is en_div, launched with en_cp on the falling edge of ref. The restart cell takes a rising en_div on the next DTC output edge, retimes it at the VCO tap and releases the chain with the count that p holds. The first divider edge then comes that count of VCO periods after the converted edge, plus the cell's latency: 1298 / 1459 / 1207 ps at 3.00 GHz and 1266 / 1458 / 1174 ps at 3.14 GHz at typ / slow / fast, 3.7 to 4.6 VCO periods, with a spread of about ±T/2 with the VCO's phase against the reference (restart bench, schematic, 16 tap phases and first ratios 24 and 25, `signoff sim` on commit 9904146). en_cp follows one cycle later, so the detector's first comparison pairs a reference edge with its own divider edge.

While en_div is low, p holds the first count less the cell's latency in whole VCO periods (p = NINT + c - 16 - latency), with latency from register 1 (reset value 4). The first divider edge then lands within one VCO period of the converted edge plus the first count: the latency exceeds 4 periods by -35 / +126 / -126 ps at 3.00 GHz and -7 / +184 / -100 ps at 3.14 GHz at typ / slow / fast (same runs). The falling edge of ref after the restart edge steps the accumulator once, so the next converted edge carries the code that pairs with the first count. The released chain starts from its reset state, and its last cell reads p of the first division up to 3.1 ns after the converted edge at slow (restart bench), past that falling edge. p therefore keeps the first count until the next rising edge of ref, which launches the second division's ratio from the carry of the step, 0.4 to 1.8 ns before the first divider edge, and the falling edge after it hands p back to the usual launch. Both carry values then give the same first pair. In the cycles bench's preset run at slow (whole transistor deck with pll_core, schematic), the last cell read p3 of the first division 1.0 ns before p moved on that rising edge, so the hand-off holds in the whole loop as well. Every restart works this way: the wake, each step of band search, CLOSE and RESYNC.

Without the step the first pair would be off by (c - f) VCO periods, and a held chain's edge that stepped the accumulator would shift the pairing by one more division. The testbench's restart cell and chain gave these first phases after a wake at N = 24.56, against a settled phase of 10 ps:

| Logic | Carry 0 | Carry 1 |
|---|---|---|
| pll_core of commit 32702cf (full first count, held chain's edge counted, no step at the release) | 1441 ps | 1115 ps |
| pll_core with the rules above | -5 ps | -6 ps |

You can set the latency field to the cell's measured whole periods. At slow the latency lies half a period from either whole count, so the first pair there starts about 160 ps late with 4 and about 160 ps early with 5. The field holds 0 to 7, and the first count must stay at 16 or more.

### Band search

The search keeps the band whose frequency at mid-window lies nearest the target. It runs a successive approximation from band 8 over the 4 band bits, which finds band b, the highest band below the target, and then measures b against b + 1 in a pair step. Each step holds the divider with vtune preset to mid-window (both presets on) for 16 cycles, restarts the divider, and counts divider edges over the next 64 reference cycles. More than 64 edges means the QVCO is fast, fewer means slow, and on exactly 64 the sampler's sign at edge 64 decides (q = 1, early, means fast).

The pair step runs band b for 64 cycles and band b + 1 for the next 64 without a restart, so the divider's phase runs on across the change of band. The count of both windows against 128, with the sampler's sign at edge 128 on a tie, then gives the sign of the two bands' mean error at mid-window. A fast sum keeps b, a slow sum keeps b + 1. Because the phase is carried over both windows, the decision rests on the sign alone and is not limited to one count (about 48 MHz at the QVCO). The band changes on the reference edge whose converted edge is compared with divider edge 64, so both bands run for the same time to within the converter's delay.

The restart offset about the cell's mean latency biases every decision, since the first count already takes off the latency's whole periods. Over one window an offset of 330 ps moves a decision by 644 ppm (2.0 MHz at 3.07 GHz), and over the pair step by half that, well inside a quarter of the smallest band overlap (17 MHz). In a by-hand sweep of tb_band_search (45 MHz steps, build/band_h/old/tb_res.sv), the pair step kept the nearer band for every target 1.0 MHz or more from the middle between two bands at an offset of ±330 ps, and 0.6 MHz or more at none.

| Result of the successive approximation | Next step | Band kept |
|---|---|---|
| b from 0 to 14 | pair step on b and b + 1 | the nearer of the two |
| 0, with band 0 fast on its own in the pair step | end check of band 0 at vlow (preset_low alone) | 0, with cal_fail_band set if it is still fast |
| 15 | end check of band 15 at vhigh (preset_high alone) | 15, with cal_fail_band set if it is still slow |

The search takes 492 cycles (3.9 us) in the usual case, 428 with the end check of band 15, and 577 with that of band 0. Note that the filter must hold vtune at mid-window while both preset switches are on.

### Offset servo

The servo counts early (q = 1) and late sampler signs over a window and steps the 6-bit trim by one code at the end of each window. Too many early signs step the trim down, because a higher code loads the sampling clock and reads more divider edges as early. An exact balance holds the trim. The window is 4 reference cycles in the fast mode (SERVO state) and 256 in the slow mode (LMS and TRACK). The servo counts as settled after three reversals or balanced windows, and a run of six steps in one direction clears that. at_end is set when the trim sits at 0 or 63 and the votes still push outward.

### DTC gain LMS

The LMS trains at the target fraction moved 1/16 towards one half (subtracted from a fraction of one half or more, added otherwise), where the residue moves fast. The step starts at step_coarse LSB and halves every eighth of the training, down to step_fine sixteenths of an LSB, and the gain keeps 4 fraction bits. After lms_train divider cycles the target fraction is loaded in the same divider cycle as the scaled gain, gain x N_train / N_target. The two N differ by exactly 1/16, so the correction is gain / (16 N), found by a 7-step restoring division.

An update lowers the gain when q reads early with r below one half, or late with r at one half or more, and raises it otherwise. Updates are taken only in the cycles just before and just after r wraps (a carry for a fraction below one half, no carry above), at the two ends of r. A gain error shows there as nearly half a converter sweep, with opposite signs on the two sides of the wrap. An error that reads the same on both sides turns the two updates in opposite directions and cancels. That covers the offset that the servo leaves and the loop's swing after N moves to the training fraction (up to 250 ps, settling over about 250 divider cycles). Near r = 1/2 a gain error hardly shows, and updates there would follow such an offset instead. Within 1/64 of an integer the residue creeps and the loop follows the error pattern, so only the cycle just after r wraps is taken. The LMS keeps running in TRACK with step_fine, and through standby it keeps its gain. At fraction 0 it never updates. When 32 updates in a row push the gain beyond full scale or below zero, cal_fail_lms is set and training stops with the gain at that end. A sampler that reads inverted drives the gain to zero. The release step and the first divider edge after a restart each come with a sign that belongs to no compared pair, so `div_clock` marks both as unpaired and the LMS takes no update at them. The mark falls on the falling edge of ref after the first divider edge.

### Lock detection

Lock detection counts divider edges over windows of 64 reference cycles and notes whether the sampler's sign took both values in each window. Lock is set at the end of a window when that window and the one before it both held exactly 64 edges, two windows in the run of agreeing windows saw both signs, and the offset servo has settled. Lock is lost on a window with any other count or on at_end of the servo, and each loss sets the held loss-of-lock bit of the status register.

A count of 64 can't see a frequency error below about 1.5%, which the loop can't hold when vtune sits at a rail. The phase then runs away from the sampler's threshold, and the sign changes only when the phase crosses a whole period. Between two such crossings the divider edge also crosses the reference edge that the count is sampled on, which costs or adds a count, so a drift can never give two windows with both signs in one run. In lock the servo keeps the threshold on the phase. At a fraction of 0 or 1/2 the phase is steady, and the sign changes only as the slow servo steps the trim, once in 256 cycles, so the lock flag can come up to 512 cycles later there.

A lock that was declared stays proven through STANDBY, WAKE and RESYNC, which keep the band and vtune, so a wake needs only the two agreeing counts. A cold start or a loss of lock clears it.

### Registers

Write with we high for one rising edge of clk_ref. rdata is combinational from addr. Bits not listed read 0.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | 0 run, 1 standby, 2 skip_search, 3 skip_lms | 0x0001 | run starts the cold lock, standby enters standby from TRACK, the skip bits act from OFF only |
| 1 | divider | 4:0 nint, 10:8 latency | 0x0418 | integer part of N, and the restart cell's latency in whole VCO periods (4), taken off the first count after each restart |
| 2 | frac_low | 15:0 | 0x5c29 | fraction bits 15:0 |
| 3 | frac_high | 7:0 | 0x8f | fraction bits 23:16 (N = 24.56 with the reset values) |
| 4 | band | 3:0 | 8 | band used with skip_search, taken until the loop closes |
| 5 | gain | 9:0 | 521 | DTC gain before training, in quarter DTC steps per VCO period |
| 6 | lms_step | 7:0 step_coarse, 15:8 step_fine | 0x0420 | first LMS step in LSB (32), last step in sixteenths of an LSB (4) |
| 7 | trims | 1:0 icp, 13:8 trim_init | 0x2002 | pump current trim, sampler trim before the servo |
| 8 | bias_wait | 15:0 | 63 | reference cycles of BIAS |
| 9 | settle_wait | 15:0 | 250 | reference cycles of loop settling in CLOSE |
| 10 | servo_wait | 15:0 | 125 | reference cycles of the fast servo |
| 11 | lms_train | 15:0 | 500 | divider cycles of LMS training |
| 12 | wake_wait | 15:0 | 19 | reference cycles from QVCO on to the divider restart |
| 13 | status | 0 lock, 1 loss_of_lock, 2 cal_fail_band, 3 cal_fail_lms, 4 vtune_low, 5 vtune_high, 11:8 state | | read only. Write 1 to bit 1 to clear loss_of_lock |
| 14 | live_trim | 5:0 trim, 11:8 band | | band and trim in use, read only |
| 15 | live_gain | 9:0 | | gain in use, read only |

vtune_low and vtune_high come from comparators on vtune at the inner edges of the window, through two flip-flops. They only flag lost margin. To search again, clear and set run.

### Ports of pll_core

| Port | Direction | Bits | Function |
|---|---|---|---|
| clk_ref | in | 1 | reference |
| div | in | 1 | divider output pulse |
| q | in | 1 | sampler sign, 1 when the divider edge is early |
| rst_n | in | 1 | asynchronous reset, active low |
| vtune_low, vtune_high | in | 1 each | window comparators |
| addr, wdata, we | in | 4, 16, 1 | register write port |
| rdata | out | 16 | register read data |
| preset_high, preset_low | out | 1 each | filter presets, both for mid-window |
| en_cp | out | 1 | detector and pump enable, on the falling edge of ref |
| en_div | out | 1 | restart request, on the falling edge of ref |
| en_dtc, en_buf | out | 1 each | DTC and buffer enables |
| vco_sleep, bias_sleep | out | 1 each | high turns the QVCO or the bias off |
| icp | out | 2 | pump current trim |
| band | out | 4 | QVCO band |
| trim | out | 6 | sampler trim |
| code | out | 8 | DTC code |
| p | out | 4 | ratio - 16 |

## Ports for d_cosim

spice/pll.sp runs `pll_core` itself in one d_cosim instance (`Alogic`, image pll_core.vvp, which a bench compiles from rtl/pll_core.f into its run folder). The shim takes the module's ports in their declared order, inputs first and outputs after, and maps the first node of each port onto its most significant bit. No port may be wider than 32 bits, because the shim stalls on a wider one. The instance therefore has one input vector of 27 nodes (clk_ref, div, q, rst_n, vtune_low, vtune_high, addr[3:0], wdata[15:0], we) and one output vector of 48 nodes (rdata[15:0], then preset_high, preset_low, en_cp, en_dtc, en_div, en_buf, vco_sleep, bias_sleep, icp[1:0], band[3:0], trim[5:0], code[7:0] and p[3:0]).

ref, div, q and rst_n reach the logic through an adc_bridge, and every output that drives an analog block leaves through a dac_bridge and a kit buffer (sg13g2_buf_2), which stands for the logic's own output cell. The sleep outputs drive inverting cells (sg13g2_inv_2), so en_bias and en_vco are high when the sleep bits are low. en_div is the restart request, which the restart cell takes on the next converted reference edge. The vtune comparators are not built, so vtune_low and vtune_high read vss. The register port stays digital: addr, wdata and we are pins of the subcircuit `pll` after vss, followed by rdata, so a bench drives them from a d_source and can read rdata through its own bridge. Every bridge delay and the d_cosim delay are set explicitly (1 ps, 20 ps and 40 ps edges), because XSPICE defaults to 1 ns.

The path in sim_args is relative to the directory in which ngspice runs.

The shim sets the inputs to 0 at the start without an event, so an rst_n that is low from t = 0 never triggers the asynchronous resets, and band search's busy flag then stays unknown, which holds preset and en_div unknown for the whole run. Every transistor bench therefore pulses rst_n low after the operating point (high until 0.5 ns, low until 2 ns).

### Starting a transistor bench by register writes

A bench starts the loop as the chip will, with the writes of qpll/registers.py taken one a reference cycle from edge 1: control with run low and skip_search and skip_lms set (run resets high, and the skip bits are taken only in OFF), then the divider, the fraction, the band, the gain, the pump and sampler trims and bias_wait, and control with run set. Every register is written, at its reset value too, so the sequencer's timing does not depend on the values. With bias_wait 0 the sequencer spends one cycle in BIAS, then CLOSE holds both presets for 17 cycles, releases the divider at the converted edge of the 17th edge after entering CLOSE and enables the pump on the falling edge after it. The first compared edge is the next one. The loop bench and the cycles bench take these edges from loopbench.Schedule and cyclesbench.WakeSchedule, whose tests give the sequence that an Icarus run of `pll_core` gave.

## Building and testing

| Command | Result |
|---|---|
| `make logic` | build/logic/pll_core.vvp, the image that the transistor decks load |
| `make test-logic` | every logic testbench below, failing if any check fails |
| `make test-core` | the testbenches of `pll_core` and its modules alone |
| `make test-NAME` | one of them, for example `make test-band_search` |

The sources are listed in rtl/pll_core.f, which also sets the time scale to 1 ps. The shim advances Icarus in units of the time scale, and the default of 1 s would never let it advance.

Every testbench prints each check as it runs and ends with the line `N passed, N failed`. The make target reads the last such line of the log, so a crash or a missing line fails as well. The analog side is stood in for by behavioural models inside each testbench: a divider whose edges follow a QVCO frequency per band and vtune, a sampler that compares the parity of the divider edges with that of the reference edges at a trimmed threshold, and a loop that removes the mean phase error. The testbench of `pll_core` closes that loop through a proportional and integral update of vtune at every pair of edges, with the QVCO of the behavioural bench (f = 2.75 GHz + 45 MHz x band + 175 MHz/V x (vtune - 0.35 V)) and a DTC of 150 ps + code x step.

| Testbench | What it checks | Checks passed |
|---|---|---|
| tb_accumulator | five fractions with the divider edge 200 and 900 ps after ref: every ratio, p held through the read, every code, known outputs | 35 of 35 |
| tb_regs | reset values (latency 4 included), write and read back of every register, unused bits, read-only status, held loss of lock and its clear, comparator synchronisers | 60 of 60 |
| tb_div_clock | edges counted in the reference domain, two edges in one period, clk_div rising with div and falling with ref, nothing while the divider is held, the held chain's edge neither counted nor clocked, one step at the release from the falling edge of ref to the next rising edge, the release step and the first divider edge marked unpaired and the second not | 13 of 13 |
| tb_offset_servo | balance at +10, -10, 0 ps and +3 ps with 2 ps rms noise, settled flag, slow and fast rates, hold when disabled, at_end at both ends, load | 23 of 23 |
| tb_lock_detect | no lock before the servo settles, lock within three windows, loss on one missing edge and on at_end, no lock with one extra edge in 40 cycles, relock, no lock while the phase runs off at 190 ppm either way or the sign holds still, lock with the sign turning every 256 cycles, lock after a wake on the counts alone but not after a cold start | 19 of 19 |
| tb_band_search | N = 24.56, 24.00, 25.12, targets 0.5 MHz either side of the mid-window frequency of bands 5, 8 and 9, 2 MHz below band 14, 2 MHz either side of the middle between bands 5 and 6 at restart offsets of 0 and ±330 ps, 5 MHz from band 5 at ±330 ps, both end bands inside and outside the bank, nearer the inner neighbour of each end band, a bank with 60 MHz steps. Band, cal_fail_band, at most 6 restarts and 600 cycles, presets. The QVCO takes the band one edge after the search, as in pll_core, the divider's phase runs on across a change of band, and the held chain raises div at the end of every step | 127 of 127 |
| tb_dtc_lms | training and scaling at N = 24.56 (from the right gain, 40% low and 70% high), 24.002, 24.995, 25.0025, 25.12 and with a 3.7 ps converter step, training through a 250 ps phase swing after each step of N at 24.002, 24.56 and 25.0025, updates only in their own cycles, tracking of a 5% converter change after training at 24.002 and 24.995, frozen gain at fraction 0, cal_fail_lms with a 1 ps step at full scale, and with the sampler's sign inverted at zero, no update while unpaired | 114 of 114 |
| tb_pll_core | unknown outputs counted in reset and 5 cycles after it, cold lock at N = 24.56, 24.0, 24.002, 24.995, 25.12 with static offsets of 5 to 25 ps (band, lock time, phase, trim, gain), p held from 1 ns before every divider edge until the read and code changed only between the converted edge and the falling edge of ref (in lock), standby and wake (state kept, enable order, wake wait, first phase, lock flag), a hold from the running divider and a wake at both carry values (one held edge on div, accumulator not stepped by it, first count 24 + c - 4, first phase), p holding the first count until 4.7 ns after the release's converted edge at both carry values, the first edge 4 periods late with the latency field at 0, a wake with skip_search at band 5 through the standby write and a write of band 9, skip bits written while running, a 3.7 ps converter, q retimed 300 ps late, cal_fail_band above the bank and cal_fail_lms with a 1 ps converter step, each with the QVCO, drivers and DTC off | 120 of 121 |

The reset test of tb_pll_core counts the output bits that are x or z (rdata included) and found none in reset and none 5 cycles after it. After a wake the lock flag was set 224 reference cycles after the pump came on, most of it the two windows that lock detection needs. The testbench's restart cell gives the first divider edge 4 VCO periods and -4.9 ps after the first count (1298 ps at 3.07 GHz, the restart bench's typical mean), so the first phase after the restart (-5 to -6 ps) lies near zero rather than at the static offset of 10 ps.

The one miss is the gain at N = 24.002, which reads 530 at the lock flag against 533.3 ± 3. The LMS tracks it to 531 within 1000 cycles, where it stays for 10000 cycles, 2.3 LSB below the ideal. The trained gain near an integer depends on the residue and the loop's phase when training starts: with the restart cell's latency 100 ps shorter in the testbench the gain read 532 at the lock flag, and with the restart that the testbench modelled before DR31 (no latency, a pulse on div at the release) 531. The check is kept as it stands and listed as a miss in tests/logic/misses.txt, which `make test-logic` reads: a testbench passes when every check that fails is listed there.

Note that Icarus 13 can return 1 from `$isunknown` on a concatenation whose bits are all known, so the testbenches reduce the concatenation with XOR instead.

## Logic bench around the model

The `logic` bench of sign-off (qpll/logicbench.py) runs the reset count of tb_pll_core and then a cocotb test (qpll/cosim) in which Icarus runs `pll_core` and Python stands in for the analog side with the model's equations: the tuning table of all 16 bands, the filter driven by the pump, the converter table, the sampler (q = 1 when the divider edge comes before its trimmed threshold) and the divider restart, stepped at every reference and divider edge. The restart is modelled as the restart bench measured it: a chain held from running raises div 0.54 ns after en_div falls and keeps it high until 1.0 ns after the release, the release gives no edge, and the first divider edge comes the held count of VCO periods after the converted edge, plus 4 periods and the remainder of the cell's mean latency and the restart offset about it. qpll/cosim/restart_offsets.json holds, for each corner, the mean latency latency_s (the first edge less the converted edge less the count that the chain holds, with the chain loaded with the full ratio) and the latest and earliest first edge about it (late_s, early_s), with the oscillator frequency of the runs and their source. The whole periods come from the reset value of the latency field, which the bench writes with NINT, and follow the oscillator, while the remainder is taken as a fixed time. The hold and release figures come from a run of the chain alone (tap buffer and four cells from a 3.14 GHz source, ratio 24, schematic, typ) listed under DR31 of the design review. Its parameters are qpll/cosim/typ_parameters.json, written by `python3 -m qpll.cosim.parameters` from the model and vco benches of a typical sign-off run, as the file says. Bands without their own five-point tuning table take the shape of the nearest tabled band, stretched between their own window ends, and the converter table, reset pulse, sampler offset, trim step and restart offset are plan values. The bench takes the restart cell's typical mean latency from qpll/cosim/restart_offsets.json with no offset about it, while the model bench runs its cold locks and wakes at each corner's latest and earliest offset. The bench writes the converter's nominal gain at 3.07 GHz before each cold start, because the gain register's reset value (521) assumes a 2.5 ps converter step.

The bench starts the converter table at the converter's delay at code 0 from the dtc bench at typ (1350.0 ps, code 0 of the table in qpll/cosim/block_figures.json), as the Pipeline section asks. It prints each case as it runs and ends with `failures`, `band_fail_flagged` and `lms_fail_flagged`. A cold lock passes with the band nearest the target at mid-window, or either of two bands when the target lies within 1.5 MHz of the middle between them, which covers the restart offset's bias on the pair step. The count slip case swallows a divider edge 48 cycles into a lock window, so that the edge which the loop puts back falls into the next window, and it checks that the trim stays within 2 codes of its value before the slip for 1024 cycles after the lock flag is back. Three cases cover the restart and the registers. The hold from a running divider puts a loop locked at N = 24.5 into standby until both carry values have been held, and checks the held chain's one edge on div, the accumulator left alone by it, the first count of 24 + c - 4 and the first phase after the wake. The wake with skip_search locks at N = 24.0 in band 5 with skip_search set, writes the documented standby value (control = 3, which clears skip_search) and band 8 before the wake, and checks that band 5 stays in use throughout (DR33). The LMS case locks at N = 24 + 1/3, where only three residues occur, and checks the gain against the ideal with the bench's bound of 3 LSB. If that case settles further off, it stays in the bench as a miss.

A run of `signoff sim signoff/pll.toml logic` on commit 3496e35 (runs in build/signoff/pll.sim.logic/spec, 33 s wall, Icarus with the model at typ parameters) gave:

| Case | Result |
|---|---|
| Cold lock at N = 24.00 | pass, lock at 11.70 us, band 5, gain 869 |
| Cold lock at N = 24.002 | pass, 13.78 us, band 5, gain 887 against 888.8, spread 1.19 ps after the flag |
| Cold lock at N = 24.56 | pass, 13.78 us, band 8, gain 866 against 868.6 |
| Cold lock at N = 24.995 | pass, 13.78 us, band 10, gain 853 against 853.5 |
| Cold lock at N = 25.0025 | pass, 13.78 us, band 10, gain 853 against 853.2 |
| Cold lock at N = 25.12 | pass, 14.28 us, band 10, spread 0.98 ps after the flag |
| Standby and wake at N = 24.5, both carry values | pass, first phase -4.9 ps against -0.3 ps before standby, within 20 ps 0.20 us after the wake, lock flag 217 cycles after it |
| Hold from a running divider at N = 24.5, both carry values | pass, one held edge, accumulator not stepped, first count 20 and 21, first phase -4.9 ps, lock flag after 217 cycles |
| Count slip in lock | pass, loss of lock after 21 cycles, lock again after 385 cycles, trim 31 to 31 |
| Band target outside the bank (N = 28.4) | pass, cal_fail_band, no lock, pump off |
| Converter range too short (255 ps) | pass, cal_fail_lms at gain 1023, no lock |
| Converter delay 5% longer after training at N = 24.995 | pass, the gain follows from 851 to 814 against 812.9 in 232 us |
| Standby and wake with skip_search at band 5 (N = 24.0) | pass, band 5 at lock, in standby and after the wake, first phase -4.9 ps, lock flag 217 cycles after the wake |
| LMS at N = 24 + 1/3 | pass, lock at 17.86 us, band 7, gain 875 against 876.7, spread 0.10 ps after the flag |

The lock time near an integer depends on the residue that the accumulator holds when run is set, because the phase is steady there and the sign changes only as the slow servo steps the trim. In by-hand runs of the bench with an earlier restart model (the whole latency taken as a fixed time), the cold lock at N = 25.0025 set the lock flag at 21.95 us with the residue left by the case before it, and at 14.28 and 14.78 us with the residue set to 0 and 4000000 before run. The cases of the bench start from the residue that the case before left.

In the sign-off run of .ci/run on commit ac3596a the case at N = 25.12 failed, with single-cycle steps of -284 ps after the lock flag. The bench's converter table then started at 0 ps, so at the residue nearest 1 (code 0 or 1) the divider edge arrived 2 ps before the reference edge and the converter took code(k+1) = 188 for that edge. With the delay at code 0 in the table and the LMS updates at the ends of r every case passes. With updates after r crosses one half the gain at N = 25.0025 ended 3.8 LSB from the ideal 853.2. Each run is listed in doc/attempts/logic_bench.md.
