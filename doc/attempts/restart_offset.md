# Restart offset

The row restart_offset reads `restart.offset_ps` from the command bench `restart` (qpll/restartbench.py)
and must stay at or below 160 ps at typ, slow and fast. The bench releases the ÷2/3 chain from standby
through the restart cell (spice/restart.sp) and measures the first divider edge against the converted
reference edge.

## Bench

The tap buffer is driven with the tank's 3.07 GHz sine, 0.3 V peak about vdd, through 200 ohm and 15 fF
on each side, as in the divider bench. The reference reaches the converter through a kit inverter
(sg13g2_inv_4) fed by a source with 100 ps edges, and the converter output carries 35 fF for the
detector, the sampler and its route. The request, p[3:0], the converter code (0) and the enables come
through sg13g2_buf_2 cells. The tap, the chain and the restart cell each take a 50 uA reference.

Request rises at 0.4 ns, and the reference's first edge enters the converter at 1.0 ns. Each ratio (24
and 25 at the first division) is run at 8 phases of the tap against the reference, one eighth of a VCO
period apart, in one deck per ratio, and the two decks run side by side. The latency is the mean over
the 16 runs of (first divider edge - converted edge - ratio x T_VCO), and the offset is the largest
distance of a run from that mean.

The retime at the tap sets a floor under the offset. Over the 8 phases the first edge can only step
with the tap, so it spans 7/8 of a VCO period, and the largest distance from the mean is 7/16 of a
period, 142.5 ps at 3.07 GHz.

## Reset state of the chain

The chain is held in the state that follows an output edge, so the first division after the release
reads p like every later one. While en_div is low:

| Cell | Held state |
|---|---|
| div23_cml | state = 0, next = 0 (co low), eoc_next = 1, eoc = 1 (modout high) |
| div23_tspc (all three) | co = 0, modout = 1 |

The first clock low phase after the release raises co of div23_cml and reads modin and p0, as the one
after an output edge does. The first divider edge then comes N VCO periods after the rising tap edge
that ends that low phase, plus the output delay of the cell (about 0.2 ns at typ). A state-machine
model of the four cells, with each mod output read by the cell before it one clock edge after it moves,
gives this count for every N from 16 to 31, and this state as the only one of the 512 held states
whose first count is N plus a constant for every N. The divider output is high while the chain is held,
and it falls about three VCO periods after en_div rises.

div23_cml has two enables. en_tail clamps the mirror gate, so every tail is off in standby. In
spice/pll.sp it is the tap buffer's enable en_buf, which the wake sequence raises before the restart
request because the tap must run for the retime. en (en_div from the restart cell) only holds the
chain, with the tails biased, so the first division after the release runs at full current. Small NMOS
switches on enable_n hold the four latches, and each sinks into a mirror device instead of ground. The
output converters are held at co low and modout high. Only the toggle master's data disagrees with its
held state (next = not state or (eoc and p) reads 1), so while held an NMOS on enable_n steers its tail
into the keep pair in both clock phases, and the data pair gets almost none (attempt 13). Up to attempt
11 a PMOS took that tail current from vdd instead, which left tm_tail high at the release.
The TSPC cells hold modout high with a PMOS on en and cut the pull-up of ax while en is low. Their clock
stays low while held because co of div23_cml does.

## Supply current in standby and while held

In standby the bias runs while en_buf and en_div are low. en_tail clamps the mirror of div23_cml, so its
tails and the hold sinks are off, and the hold switches draw nothing against the 1600 ohm loads because
they sink into mirror devices instead of ground. The clamp takes the 50 uA reference from the bias
block, which is counted on the bias supply. The TSPC cells cut the ratioed pull-up of ax while en is
low, so modout held high draws no current through the stack whatever p holds. Between the rise of
en_buf and the restart, the chain is held with the tails biased and div23_cml draws a little more than
its running current (2.55 mA at typ, div23_cml_tb).

Figures are schematic runs by hand (build/div2_h/standby.py), with the tap buffer driven by the tank's
sine and disabled with the chain in standby, the chain's 50 uA reference on, and p all low and all high.
p changed no current by more than 0.3 uA, so one figure is given for both.

| Corner | div23_cml, standby | three div23_tspc, standby | div23_cml, held | three div23_tspc, held |
|---|---|---|---|---|
| typ | 0.21 uA | 0.00 uA | 3036 uA | 0.01 uA |
| slow | 2.46 uA | 0.01 uA | 2657 uA | 0.02 uA |
| fast | 0.04 uA | 0.00 uA | 3461 uA | 0.04 uA |

With one enable for both jobs (attempt 4), the chain drew its held current in standby as well: 3102,
2669 and 3570 uA in div23_cml at typ, slow and fast, and 376, 253 and 576 uA in the three TSPC cells
with p high (build/restart_h/standby.py).

## Results

All figures come from schematic runs of `signoff sim signoff/pll.toml restart --corner X` on the cells
of attempt 8, with the committed tap buffer (cml_buffer.sp without the duty-cycle loop, see attempt 7)
and the converter with its fixed ramp load (spice/dtc.sp). The runs are build/rst_h/restart_typ,
restart_slow and restart_fast. The last columns give the first divider edge after the converted edge
in VCO periods, over the 8 phases. CPU is the sum of both decks, and wall is that of the slower
deck, since the two run side by side.

| Corner | offset_ps | latency_ps | Late | Early | CPU | Wall | First edge, ratio 24 | First edge, ratio 25 |
|---|---|---|---|---|---|---|---|---|
| typ | 142.85 | 1298.40 | 142.85 ps | -142.84 ps | 361 s | 194 s | 27.548 to 28.423 | 28.550 to 29.425 |
| slow | 147.34 | 1464.63 | 145.96 ps | -147.34 ps | 344 s | 176 s | 28.044 to 28.917 | 29.075 to 29.945 |
| fast | 142.67 | 1173.39 | 142.67 ps | -142.63 ps | 359 s | 180 s | 27.164 to 28.039 | 28.165 to 29.040 |

Late and early are the largest and smallest distance of a run from the mean latency. They are kept in
qpll/cosim/restart_offsets.json, which the cosimulation reads.

The bench ties en_tail of div23_cml to en_buf, which is high from the operating point.

Ratio 25 comes one period after ratio 24 at each phase, within 1 ps at typ and fast and 9 to 10 ps at
slow, and the offset lies within 5 ps of the floor at every corner. The converter's fixed load moved
the latency by 22, 25 and -27 ps at typ, slow and fast against the runs before it (1276.25, 1439.60
and 1200.68 ps), and the offset by less than 1 ps.

## Restart in the whole loop

In spice/pll.sp the logic's divider-enable output cell drives the restart request, and the restart cell
drives en_div of the four cells. The transistor decks run pll_logic, which raises en_buf, en_dtc and
the request together just after reference edge 0, before the tanks are kicked at 6 ns. A window run of
the loop deck by hand at typ (band 8, vtune 0.5867 V, code held at 0, 150 ns, build/rst_h/window, 609 s
CPU) shows the sequence.

| Event | Time |
|---|---|
| request and en_dtc rise | 4.14 ns |
| converted edge of reference edge 0 | 5.67 ns |
| en_div rises, at the tap's first edges after the kick | 6.31 ns |
| divider output falls | 11.58 ns |
| first divider edge | 24.78 ns |
| next divider edges | 32.60, 40.41 and 48.23 ns |

The cell takes the request on converted edge 0 and lets go as soon as the tap moves, so the divider's
phase in the loop deck is still set by the oscillator's start-up. The first division lasts about 57 VCO
periods from the release, against 28 in the restart bench, because the tap swing is still building
up (0.05 V peak to peak in the first nanosecond after the kick, 0.50 V four nanoseconds later). Every
later division is 24 or 25 periods.

The loop bench reads the release from en_div in its open-loop runs and shifts the reference only from
the edge after the one that released the chain (edges 1 and 2 here). Its two window runs at 0.40 and
0.75 V, run by hand in the same way (build/rst_h/window_pair, 184 and 213 s CPU), estimate the divider
at 2.71 and 3.36 ns after converted edge 4 at the target frequency, two VCO periods apart. Their median,
3.03 ns, is within 5 ps of the 3.04 ns of the run at the preset vtune, and the bench's restart shift
comes to 2383 ps. The two vtune runs that follow carry that shift (0.5848 and 0.5898 V, gain 592,
build/rst_h/window_pair, 292 and 282 s CPU). Both released the chain after reference edge 0, and
their first three divider edges lie within 6 ps of those of the window run at 0.5867 V, so the shift
left the release alone. The divider trails the converted edge by 487 to 503 ps in cycles 3 to 7. The
bench's plan for the closed run then ramps the last 462 ps out over cycles 4 and 5 and starts the pump
at cycle 6, with the converter at 2.386 ps a step, gain 546 and vtune 0.5867 V.

## Attempts

1. Restart cell with a converter-clocked flop and a CML master-slave retime at the tap, releasing
   en_div of all four cells, with the cells reset into co and modout low and div23_cml's mirror clamped
   while held: offset 283.55, 276.04 and 271.91 ps at typ, slow and fast. The first edge came 10.4 to
   12.8 VCO periods after the converted edge whatever p held, ratios 24 and 25 within 26 ps of each
   other. The cells reset into a fixed point of their count cycle and read p only in the end-of-cycle
   window, so p set only the later divisions. The mirror also charged for 6 to 8 ns after the release
   (first divisions 11.71, 25.15 and 24.00 periods at typ, phase 0, ratio 24).
2. The same deck with div23_cml enabled from the start (its en on the tap's enable) and only the three
   div23_tspc cells released by the restart cell, run by hand at typ, phase 0, to 20 ns (not a bench).
   The first divider edge came 19.853 and 19.855 periods after the converted edge for ratios 24 and 25,
   and the second divisions were exactly 24.000 and 25.000. With the bias settled the later divisions
   follow p, but the first count is still fixed by the cells' reset state.
3. Tails biased while held, and every latch of div23_cml held in the state after an output edge by an
   NMOS on enable_n, with modout of the TSPC cells held high. Run by hand at typ, phases 0 and 4, to 21
   ns: the second divisions were exactly 24 and 25, but the first edge came 27.854 periods after the
   converted edge for both ratios. The force on next fought the master's data pair through the clock's
   low phase. next sat below tm_data, so current ran back through the vref device and dragged next_n
   down as well, further with p0 high, where the eoc and p stack adds a path. enable_n in the cell fell
   34 ps after a rising tap edge at typ (360 ps after the retime edge, against 454 ps at slow and 239
   ps at fast), and the master resolved from that weak difference to next = 1 for ratio 25 and to 0 for
   ratio 24.
4. Attempt 3 with the toggle master's tail fed from vdd while held, so that its data pair carries no
   current and the hold no longer depends on eoc and p: met at every corner (Results). The held chain
   draws the currents of Supply current while held.
5. Attempt 4 with every hold current taken from a mirror unit (300 uA on next, 50 uA on the other three
   latches) and the TSPC pull-up of ax cut while held: offset 142.14, 656.22 and 147.50 ps at typ,
   slow and fast (signoff sim). At slow, ratio 24 at phase 4 and ratio 25 at phases 5 to 7 came two
   periods late. A trace at slow, phase 4, showed next floating up to within 0.2 V of next_n between
   the release of the sink on next and of the starve device, the toggle ring of div23_cml restarting
   at a swing of about 0.1 V for five periods, and co reaching only 0.5 V, so that the first TSPC cell
   missed a clock. These runs took the tap buffer from the working tree, where cml_buffer.sp then held a
   duty-cycle loop under work (attempt 7 shows that this alone breaks the slow corner), so the share of
   each change is not separated.
6. Attempt 5 with the master's data pair fed from vdd through tm_data instead of its tail, run by hand
   at slow, phases 4 and 5, with the same tap buffer: ratio 24 at phase 4 and ratio 25 at phase 5 still
   came two periods late.
7. Attempt 4 with each switch sinking into a mirror device sized for about twice what its load passes
   (24 units on next, 10 on the others), so that it pulls as hard as a switch to ground while the bias
   runs and draws nothing once it sleeps: 0.30 uA held with the bias asleep at typ, against 903 uA.
   With the committed tap buffer the restart bench by hand at slow gave 147.93 ps (latency 1439.63
   ps, 459 s CPU, 317 s wall), within 1 ps of attempt 4 at every phase. Through signoff sim at slow,
   with the tap buffer of the working tree, it gave 693.40 ps, and attempt 4's cells with that buffer
   gave 695.54 ps (by hand), ratio 25 two periods late at phases 5 to 7 in both. The cells were taken
   back to attempt 4, because attempt 7 has not been through typ, fast and the divider bench.
8. Attempt 7 with a second enable on div23_cml, en_tail, that clamps the mirror in standby (en_buf in
   spice/pll.sp), so that en holds the chain only, and with the pull-up of ax in each TSPC cell cut by
   a PMOS on enable_n in series (two 1.2 um devices, as weak as one 0.6 um): offset 142.83, 147.91 and
   142.71 ps at typ, slow and fast (signoff sim, committed tap buffer), within 0.3 ps of attempt 4 at
   every corner. The divider bench counted every division at every corner. In standby the chain draws
   0.21 uA at typ, against 3102 uA in div23_cml and 376 uA in the TSPC cells with p high before.

## Continuous phase at both range ends

The first divider edge steps with the tap, so over a continuous phase of the VCO against the
reference the offset spans a whole VCO period about its mean, and its worst is T/2: 166.7 ps at
3.00 GHz and 159.2 ps at 3.14 GHz. A grid of K phases shows only (K - 1)/(2K) of a period, which is
why the 8-phase bench above read 142.5 ps plus a few ps at 3.07 GHz. The bench was rebuilt to read
the worst over a continuous phase, and it replaces the procedure of the Bench section.

### Bench

One deck runs at each range end (3.00 and 3.14 GHz), and the two run side by side. The circuit is the
one of the Bench section, with the tank's sine at the range end, except that one kit buffer holds all
eight converter code pins at 0. Each deck is one transient in which the chain is released 33 times:

1. A reference edge with the request low goes first, because the converter's first edge after the
   operating point comes about 0.2 ns later than every later one and would put the first release off
   the grid.
2. For ratio 24, then 25, the chain is released at 16 tap phases, j/16 of a VCO period (j = 0 to 15)
   after a rising zero crossing of the VCO source. The request rises 0.6 ns before the reference edge,
   p holds the first count that the logic loads (ratio less 4, so 20 or 21), and p moves to the
   ratio one reference period (8 ns) after the reference edge.
3. The request falls 2.9 ns plus one division after the reference edge, early in the second
   division, so that every release after the first follows a hold from a running chain. After the
   16th phase of each ratio the chain first runs one whole division at its ratio, which the bench
   checks, and the hold in the next division gives the figures of the hold.
4. The request rises again 1.2 ns after it fell, and p goes back to the next first count 0.3 ns after
   the fall. A last release at ratio 24, phase 0, follows the hold at ratio 25 and is compared with
   the first release at that phase.

The bench fails when a converted edge is missing, when div rises between the request and the
converted edge, when a release gives no first edge or more than one edge before the request falls,
when the running division is more than a quarter period off its ratio, or when a hold gives no
edge.

The latency is the mean over the 32 grid releases of (first edge - converted edge - first count x T),
and the residual is the same less 4 T. Late and early are the largest and smallest distance of a
release from that mean. The converted edges do not fall exactly on the grid, because the converter's
delay moves by a few ps with the time since its last edge, so the bench takes the phase of each
converted edge against the VCO source and widens the grid's worst by half the largest gap between
neighbouring phases at either ratio (gap). The widened figure bounds a continuous phase, and the row
reads the larger of the two range ends.

A release one VCO period late would read T away from its neighbours, so it stands out in the list of
releases that the bench prints. Holds of 1.2, 4 and 10 ns before a release gave first edges within
0.1 ps of each other (typ, 3.00 GHz, 5 releases by hand), so the short hold keeps the run short
without moving the releases.

### Results

All figures come from schematic runs of `signoff sim signoff/pll.toml restart --corner X` on the
bench of commit 9904146 (build/signoff/pll.sim.restart at slow and typ, build/rst/fast at fast). Times
are in ps. Hold edge is the delay from the request's fall at the restart cell to the rising edge that
the hold gives on div, at ratios 24 and 25. Repeat is the last release less the first at ratio 24,
phase 0.

| Corner | Range end | Latency | Residual | Late | Early | Worst | Gap | offset_ps | Hold edge | Repeat |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3.00 GHz | 1297.97 | -35.37 | 156.72 | -158.62 | 158.62 | 23.18 | 170.21 | 537 / 514 | 2.51 |
| typ | 3.14 GHz | 1266.40 | -7.49 | 150.01 | -149.57 | 150.01 | 22.26 | 161.15 | 488 / 527 | 2.49 |
| slow | 3.00 GHz | 1459.19 | 125.86 | 162.26 | -161.96 | 162.26 | 24.42 | 174.47 | 928 / 760 | 4.15 |
| slow | 3.14 GHz | 1457.73 | 183.85 | 460.12 | -163.11 | 460.12 | 23.51 | 471.87 | 817 / 972 | 4.20 |
| fast | 3.00 GHz | 1207.30 | -126.04 | 156.52 | -156.76 | 156.76 | 22.50 | 168.01 | 351 / 349 | 1.77 |
| fast | 3.14 GHz | 1173.55 | -100.33 | 149.59 | -150.83 | 150.83 | 21.59 | 161.62 | 352 / 358 | 1.73 |

The row reads 170.21, 471.87 and 168.01 ps at typ, slow and fast, so restart_offset is missed at every
corner. Each run took 622, 678 and 679 s of ngspice CPU at slow, typ and fast (both decks together)
and 5.4 to 5.8 minutes of wall time.

Every running division counted its ratio (23.999 to 25.000 periods), and every hold from a running
chain gave a rising edge on div, 0.35 ns (fast) to 0.97 ns (slow) after the request fell, as DR31 of
the design review describes. The release after it gave no edge until its first edge.

### Analysis

Without the release at slow, 3.14 GHz, the late and early ends lie within 4 ps of ±(15/32) T, which
is the staircase that a retime at the tap gives, and the widened worst lies within 1 to 8 ps of T/2.
At 3.00 GHz T/2 alone is 166.7 ps, over the limit, so no bench that reads a continuous phase can meet
the row with this cell. At 3.14 GHz T/2 is 159.2 ps, and typ and fast read 161.15 and 161.62 ps.

At slow, 3.14 GHz, ratio 24, phase 1 came one period after the late end of its neighbours (+460.12 ps
against +122.37 ps at phase 2 and -158.46 ps at phase 0). Taken against the tap (the converted edge's
delay plus its phase), en_div rose at 807, 820, 860 and 1034 ps for phases 0 to 3, and div first fell
894, 877, 1147 and 975 ps after en_div. The first edge of phase 1 came two periods after that of
phase 0 although its en_div came only 13 ps later, and that of phase 2, with en_div 53 ps later, one
period after. div23_cml takes en_div at its own clock, about 2.5 periods after the converted edge at
slow, and at phase 1 en_div reached it at that cell's own decision point, which resolved a period
late. A finer sweep by hand at slow, 3.14 GHz (the bench's deck of commit 9904146 with 13
releases 1/64 period apart, 139 and 144 s of CPU) shows how narrow the window is. At ratio 24 only the release
whose converted edge lay at phase 0.866 of the VCO came late (6.03 periods after the first count,
against 4.04 at phase 0.851 and 5.01 at 0.881), so the window is narrower than 10 ps. At ratio 25
none of the 13 came late, and the step from 4.03 to 5.02 periods lay between phases 0.896 and 0.912.
The retime in the restart cell therefore does not set the releasing tap edge alone at slow. The
window is narrow, but a continuous phase includes it, so the worst offset at slow is more than a
whole period. The 8-phase bench saw the same window at slow at 3.07 GHz only through a change of tap
swing (Open design issues in the README).

The residual (latency less 4 T) is -126 to +184 ps over the corners and range ends, so a first count
of ratio less 4 leaves the mean within 0.6 T of the converted edge plus the ratio, and the model must
carry it with the spread about it.

### Timing of p after a release

The first count (20 or 21) differs from the ratio (24 or 25) in p3 and p2, and the last TSPC cell
reads its bit of the first division late. With p moved to the ratio 4.0 ns after the reference edge
(2.56 ns after the converted edge), where the logic launches p on the falling edge of ref, the first
division counted 28 periods for a first count of 20 (typ, 3.00 GHz, two releases by hand), and the
bench stopped on a missing first edge. By-hand runs of the bench's deck (commit 9904146,
schematic) at 3.00 GHz, ratio 24 (first count 20), tap phases 0 and 8, with p moved at one delay
after the reference edge in each release, give the latest read. The table gives the first edge after the converted edge, which is about 24 periods
when the first count was read as 20 and about 32 when p3 was read as 1.

| Corner | p moved after the converted edge | Phase 0 | Phase 8 |
|---|---|---|---|
| slow | 2.15 and 2.65 ns | 32.3 periods | 32.8 periods |
| slow | 3.15, 3.65 and 4.15 ns | 24.3 periods | 24.8 periods |
| typ | 2.56 ns | 23.4 periods | 31.9 periods |
| typ | 3.06, 3.56, 4.06 and 4.57 ns | 23.4 periods | 23.9 periods |

The last cell thus reads p3 of the first division up to about 3.1 ns after the converted edge at
slow, while the falling edge of ref comes 2.15 ns after it there. The bench therefore moves p one
reference period after the reference edge, where the next rising edge of ref would launch it. In the
runs of the Results that is 6.15, 6.56 and 6.89 ns after the converted edge at slow, typ and fast,
and at least 1.52, 0.92 and 0.50 ns before the first edge (3.14 GHz, where it comes earliest). The logic must do the same, or keep the first count until the rising edge of ref after
the release.

### Function for the model bench

`qpll.restartbench.restart_spreads(here, frequencies=RANGE_ENDS, folder=None, workers=2)` runs the
decks at the corner of `here` (a qpll.corner.Corner) and returns one `Spread` for each frequency, with
the latency, residual, late, early, worst, gap and widened offset in seconds. `late + gap / 2` and
`early - gap / 2` bound a continuous phase.

## Attempts (continued)

9. Bench of 16 tap phases at 3.00 and 3.14 GHz with the first count 4 less than the ratio, holds from
   a running chain, and the worst widened by half the largest phase gap (Continuous phase at both
   range ends): offset 170.21, 471.87 and 168.01 ps at typ, slow and fast. The spice cells are
   those of attempt 8. The row is missed at 3.00 GHz by T/2 itself at every corner, and at slow,
   3.14 GHz, by a release one period late where en_div reaches div23_cml at its decision point.

## First division at the bias block's current

The restart bench fed the tap buffer, the chain and the restart cell from ideal 50 uA sources. In
spice/pll.sp they take ib3, ib5 and ib7 of the bias block, which give about 42 uA at slow (the mirror
gate of div23_cml at 0.593 V in an operating point of the bias block with the four loads, against
0.623 V at 50 uA). In the cycles bench's preset run at slow the first divider edge after the release
came 32.1 VCO periods after the converted edge for a first count of 20. A rerun of that deck with the
chain's nodes saved (schematic, the deck and pll_core.vvp of the CI run of 0a95d1d, about 8 minutes on one core) gave
these times.

| Event | Time |
|---|---|
| converted edge of the releasing reference edge | 245.778 ns |
| en_div rises | 246.572 ns |
| first output edge of div23_cml above half supply (clk1) | 249.603 ns |
| first clock edge of the last cell (clk3), which reads p3 | 251.150 ns |
| p3 rises and p2 falls at the chain | 252.151 and 252.160 ns |
| first divider edge | 256.227 ns |

The count from clk1's first edge to div was 20.35 periods, as in the restart bench (20.16), so p was
read as the first count. Between the release and clk1's first edge the toggle ring of div23_cml ran at
about 0.1 V of differential swing, with next and next_n both near 0.95 V and state_n near vref, and co
rose only to 0.1 to 0.5 V. The tap swing was 0.78 V peak to peak against 0.95 V from the bench's sine.

Short decks built with the bench's deck function (slow, 3.07 GHz, ratio 24, releases at 2, 4 or 8 tap
phases, 1 to 3 minutes each on one core, by hand) give the first edge after the converted edge in VCO
periods. The first count is 20.

| Case | References | Sine peak | Phases | First clk1 after en_div | First edge |
|---|---|---|---|---|---|
| bench as it was | 50 uA sources | 0.30 V | 2 | 456 to 466 ps | 24.19 to 24.69 |
| references at the bias block's current | 40 uA sources | 0.30 V | 4 | 689 to 909 ps | 25.06 to 27.81 |
| and the QVCO's swing | 40 uA sources | 0.22 V | 4 | 690 to 2132 ps | 25.15 to 29.50 |
| bias block | bias block | 0.22 V | 8 | 507 to 788 ps | 24.66 to 28.54 |
| attempt 10 | 40 uA sources | 0.22 V | 4 | 510 to 3027 ps | 24.41 to 29.99 |
| attempt 11 | bias block | 0.22 V | 8 | 506 to 730 ps | 24.34 to 25.21 |

The bench now takes the three currents from the bias block (commit 0c5819a). Through `signoff sim
signoff/pll.toml restart --corner slow` on commit 2a58105 with the cells of attempt 8 it stopped on
a release with no first edge before the request fell (3.14 GHz, ratio 24, phase 5), and the first
edges of the other releases at 3.14 GHz came 4.9 to 7.2 periods past the first count, against a mean
of 4.58 periods with the 50 uA sources (392 and 397 s CPU). At 3.00 GHz they came 4.1 to 6.0 periods
past it. At typ the bench with the bias block read 170.20 ps (3.00 GHz) and 161.14 ps (3.14 GHz),
within 0.01 ps of the runs with the 50 uA sources (`signoff sim signoff/pll.toml restart --corner
typ` on 2a58105, build/rst_typ). At fast it read 167.98 and 161.76 ps, against 168.01 and 161.62 ps,
with latencies of 1199.0 and 1165.3 ps against 1207.3 and 1173.6 ps (build/rst_fast).

10. The starve device of the toggle master on en itself, and the hold switch on next from a third
    inverter, so that the master's tail runs before next is let go (short deck above). The release
    that fell in the master's transparent phase still left next within 0.1 V of next_n, and one
    phase of four came 9.99 periods past the first count. Not kept.
11. The keep pairs of both toggle latches of div23_cml widened from 4 to 6 um, as wide as their data
    pairs, with the hold of attempt 8 unchanged. The short deck with the bias block at 0.22 V gave
    first edges on the tap's staircase at all 8 phases (table above). Through `signoff sim
    signoff/pll.toml restart --corner slow` (bench of 2a58105) every release gave a first edge, but
    the offset read 489.63 ps (3.00 GHz) and 402.90 ps (3.14 GHz), with latencies of 1523.9 and
    1758.8 ps against 1459.2 and 1457.7 ps with the 50 uA sources. At 3.00 GHz ratio 24 at phase 5
    and ratio 25 at phase 6 came one period late, and at 3.14 GHz ratio 25 at phases 6 to 12, one
    period after ratio 24 at the same phases. The cycles bench's preset deck at slow, rerun with
    these cells, gave its first divider edge 29.0 periods after the converted edge (32.1 before), and
    div23_cml's first two output pulses after the release were 67 and 49 ps wide. The divider bench
    (`signoff sim`, 50 uA sources, 3.14 GHz) counted all 128 divisions at fast but missed 87 of 128
    at slow (37 late, 50 early), so the wider pairs break the running chain at slow. Not kept. The
    restart bench at typ and fast and the divider bench at typ were not run with these cells.
12. The toggle master's tail keeps running while the chain is held, and the starve device and its
    inverter are gone (commit 54757d8). The force on next (a 1 um switch into the 1.2 mA mirror)
    keeps next below next_n in the transparent phases, and the keep pair restores the full
    difference in the hold phases. With the starve device, tm_tail sat at about 0.78 V while held
    and came down to its running level of about 0.3 V only 150 to 250 ps after en_div rose at
    slow. The first transparent phase after the release then ended with next within 0.03 V of
    next_n, and the ring took several periods to regain its swing (short deck of the table above,
    bias block at 0.22 V, release at 15.74 ns: next less next_n -0.023 V at the end of the first
    transparent phase and +0.05 V one period later). With the tail running, it reads +0.22 V at the
    end of the first transparent phase (3.14 GHz, 0.3 V).

    Short decks at slow, 3.14 GHz, 0.3 V, bias block, ratio 24 and 8 phases (103 s of CPU each)
    gave first edges 4.03 to 4.91 periods past the first count, on the tap's staircase in steps of
    T/8, against 4.91 to 5.78 periods with the cells of attempt 8.

    Through `signoff sim signoff/pll.toml restart --corner slow` on the cells of 54757d8 (706 s of
    CPU, 5.9 minutes of wall time) every release gave a first edge. The columns are those of the
    Results table.

    | Range end | Latency | Residual | Late | Early | Worst | Gap | offset_ps | Hold edge | Repeat |
    |---|---|---|---|---|---|---|---|---|---|
    | 3.00 GHz | 1453.15 | 119.82 | 169.80 | -169.32 | 169.80 | 24.42 | 182.01 | 746 / 677 | 4.17 |
    | 3.14 GHz | 1776.63 | 502.74 | 472.12 | -492.99 | 492.99 | 23.51 | 504.74 | 744 / 779 | 4.31 |

    At 3.00 GHz every release lies on the staircase. The first edge less the phase of its converted
    edge is the same within 0.001 T at each ratio, and ratio 25 comes 0.078 T (26 ps) after ratio
    24, so the worst is 15/32 T plus 13 ps. At 3.14 GHz two faults remain.

    - Ratio 24, phase 3 came one period after both neighbours on the staircase. Its converted edge
      lay at 0.992 of the VCO period, at the decision point of the restart cell's retime, and
      en_div rose 938 ps after it, between the 838 ps of phase 2 and the 1029 ps of phase 4 (one
      tap period later). en_div therefore reached div23_cml late in the master's transparent
      phase, which is the window that the Analysis of the continuous-phase bench describes.
    - Every release at ratio 25 came 2.15 periods after ratio 24 at the same phase, so the first
      division ran two periods long. Short decks at 3.14 GHz, ratio 25 and 4 phases show the same
      with the cells of attempt 8 (6.56 to 7.05 periods past the first count where an edge came)
      and of this attempt (6.28 to 7.04). The first cell's first cycle after the release is the ÷3
      of p0 = 1, and after it next falls to only 0.05 V below next_n. clk1 then gives a low pulse
      0.55 T wide that reaches only 0.22 to 0.25 V, and the chain's first division counts one clk1
      cycle more. With the 50 uA sources of attempt 9 the latency at 3.14 GHz lay within 2 ps of
      that at 3.00 GHz, so ratio 25 did not run long there. Force mirrors of 100 uA instead of
      500 uA on the three latches whose data agree while held, which hold eoc and state at their
      running swing, left it unchanged (6.28 to 7.04, short deck).

    The divider bench (`signoff sim signoff/pll.toml divider --corner slow` on 54757d8, 264 s of
    CPU) counted all 128 divisions, since the starve device was off whenever the chain ran. At typ
    the restart bench on 54757d8 stopped at 3.00 GHz (ratio 24, phase 1: two divider edges before
    the hold). Short decks at typ, 3.00 GHz, ratio 24 show the cause. en_div rises 289 to 293 ps
    after a rising tap edge there (T = 333 ps), late in the master's transparent phase, and at
    phases 1 to 5 of 16 the chain gave a divider edge about 2.7 periods after the release, 14 to 15
    periods ahead of the count. The running master's data pair pulls next_n down against the
    force in every transparent phase while held, so the held state is weak, and a release late in
    that phase can start the chain from another state. Replaced by attempt 13.
13. While held, an NMOS on enable_n from tm_tail to tm_hold steers the toggle master's tail into its
    keep pair in both clock phases (commit ae62c65). Its gate sits above the clock's high level, so
    the data pair gets almost none of the tail, next stays low at the keep pair's full swing, and
    tm_tail stays near its running level. The same commit sets vref's reference tail to 2.5 units
    instead of 3. The latch tails run at a drain voltage of about 0.27 V and give less than their
    nominal current, while the reference tail does not, so vref sat at 0.89 V at slow, 0.05 V
    below the middle of the swing. A master that evaluated 0 from two low inputs (state_n and eoc
    after the ÷3 at the start of a division) then ended its transparent phase only 0.05 V apart,
    and that was the two extra periods of ratio 25 at 3.14 GHz. With 2.5 units vref reads 0.935 V.

    Short decks (bench's deck function, slow, 0.3 V, bias block, by hand) gave these first edges,
    in periods past the first count.

    | Case | Cells | First edges |
    |---|---|---|
    | 3.14 GHz, ratio 25, 4 phases | attempt 8 | 5.30 to 7.05, no edge at the repeat |
    | 3.14 GHz, ratio 25, 4 phases | attempt 12 | 6.28 to 7.04 |
    | 3.14 GHz, ratio 25, 4 phases | this attempt | 4.11 to 4.87, steps of T/4 |
    | 3.14 GHz, ratio 24, phases 10 to 14 of 64 | attempt 12 | 3.98, 3.99, none, 4.95, 4.94 |
    | 3.14 GHz, ratio 24, phases 10 to 14 of 64 | steer device alone | 4.00, 3.98, 4.97, 4.96, 4.94 |
    | 3.00 GHz at typ, ratio 24, phases 1 to 6 of 16 | attempt 12 | five early edges, then 4.05 |
    | 3.00 GHz at typ, ratio 24, phases 1 to 6 of 16 | steer device alone | 4.35 to 4.05, steps of T/16 |

    In the rows of phases 10 to 14 of 64, en_div rose 185, 210, 252, 297 and 12 ps after a rising
    tap edge, so the steer device took the release at 252 ps, late in the master's transparent
    phase, onto the next step of the staircase. The running swing at slow (3.14 GHz, 2 to 6 ns
    after a release) went from -0.12 to +0.22 V to -0.19 to +0.21 V on next less next_n and from
    -0.17 to +0.36 V to -0.30 to +0.34 V on state less state_n. The block testbench (`make block
    BENCH=div23_cml_tb CORNER=slow`, 3.14 GHz, 50 uA sources, 72 s of CPU on 4e8ff16 against 53 s
    on 44aed70) gives the running cell before and after.

    | Cells | ratio_fixed | ratio_p0 | ratio_p1 | co_delay_ps | co_high_ps | modout_width_ps | idd_div_ma | chain_ok |
    |---|---|---|---|---|---|---|---|---|
    | 44aed70 | 25.0002 | 1.989 | 2.915 | 95.2 | 408.6 | 359.7 | 2.335 | 1 |
    | 4e8ff16 | 25 | 1.997 | 2.923 | 136.4 | 326.8 | 385.4 | 2.302 | 1 |

    co now stays high for 51% of its 637 ps period instead of 64%, and its delay grew by 41 ps,
    because the master's two evaluations are now about equally strong.

    The divider bench (`signoff sim signoff/pll.toml divider --corner slow` on ae62c65, 261 s of
    CPU) counted all 128 divisions. Through `signoff sim signoff/pll.toml restart --corner slow`
    on ae62c65 with the restart cell of attempt 8 (773 s of CPU) every release at 3.14 GHz lay on
    the staircase at both ratios (3.94 to 4.93 periods past the first count), but the bench stopped
    at 3.00 GHz, ratio 24, phase 8, whose first edge came 13.1 periods ahead of the count. Its
    converted edge lay at 0.044 of the VCO period, near the retime's decision point, and en_div
    rose 959 ps after it, between the 840 and 1044 ps of its neighbours. A short deck at phases 31
    to 33 of 64 repeated it at phase 31, where en_div rose 238 ps after a rising tap edge (0.71 T),
    slowly, so that enable_n was still at 0.88 V at the end of the master's transparent phase. The
    force and the steer device let go across the clock edge, next stayed within 0.1 V of next_n for
    three periods, and the chain gave its first edge after about 5 periods. The cell is kept, and
    attempt 14 keeps such releases away from it.
14. A second master-slave pair at the tap follows the restart cell's retime (commit 4e8ff16). A
    converted edge near the retime's decision point leaves its latches between the rails for a
    while, and en_div then rose anywhere within a tap period. With the second pair the first one
    has a whole tap period to settle, for one VCO period more latency and two more latches of 3 units on
    vdd_div (300 uA at a 50 uA reference). A short deck at slow, 3.00 GHz, ratio 24, phases 30 to 33 of
    64 gave en_div 54, 61, 88 and 202 ps after a rising tap edge and first edges 4.85 to 4.81
    periods past the first count, all on one step.

    Through `signoff sim signoff/pll.toml restart --corner slow` on 4e8ff16 (774 s of CPU, 6.6
    minutes of wall time) every release lay on the staircase:

    | Range end | Latency | Residual | Late | Early | Worst | Gap | offset_ps | Hold edge | Repeat |
    |---|---|---|---|---|---|---|---|---|---|
    | 3.00 GHz | 1766.8 | 433.5 | 157.55 | -157.15 | 157.55 | 24.42 | 169.76 | 728 / 837 | 3.71 |
    | 3.14 GHz | 1721.7 | 447.78 | 150.68 | -151.12 | 151.12 | 23.51 | 162.87 | 842 / 779 | 3.68 |

    The first edge less the phase of its converted edge is the same within 0.004 T at both ratios
    and range ends, so the worst is 15/32 T plus 1 ps, and the widened offset lies 3.1 and 3.7 ps
    above T/2. The row is still missed at slow by T/2 itself, as at typ and fast (Analysis of the
    continuous-phase bench). The latency grew by about one VCO period, so the logic's first count
    of ratio less 4 now leaves a residual of 1.3 to 1.4 periods, which the model carries.

    The same bench on 4e8ff16 at typ (`--corner typ`, 1017 s of CPU, 8.6 minutes of wall time on a
    loaded machine) and fast (`--corner fast`, 1118 s, 9.4 minutes) gave these figures.

    | Corner | Range end | Latency | Residual | Late | Early | Worst | Gap | offset_ps | Hold edge | Repeat |
    |---|---|---|---|---|---|---|---|---|---|---|
    | typ | 3.00 GHz | 1464.2 | 130.86 | 321.72 | -322.62 | 322.62 | 23.18 | 334.21 | 537 / 541 | 2.55 |
    | typ | 3.14 GHz | 1564.4 | 290.54 | 149.83 | -149.31 | 149.83 | 22.26 | 160.96 | 557 / 529 | 2.53 |
    | fast | 3.00 GHz | 1200.1 | -133.27 | 156.49 | -156.75 | 156.75 | 22.50 | 168.00 | 387 / 388 | 1.85 |
    | fast | 3.14 GHz | 1166.2 | -107.73 | 149.47 | -150.94 | 150.94 | 21.59 | 161.74 | 389 / 405 | 1.84 |

    Fast reads as before the change (167.98 and 161.76 ps). At typ, 3.14 GHz lies on the staircase,
    but at 3.00 GHz every release at ratio 25 came exactly one period earlier than ratio 24 at the
    same phase, which doubles the offset to 334.21 ps. Short decks at typ, 3.00 GHz, ratios 24 and
    25 at phases 1 and 8 of 16 show the same step with the cells of ae62c65 and the one-stage
    restart cell (4.35 and 3.92 periods past the first count at ratio 24, 3.36 and 2.92 at ratio 25),
    so the second retime stage is not its cause, and vref of 3 units instead of 2.5 left it
    unchanged. At typ, 3.00 GHz, en_div rises 288 to 294 ps after a rising tap edge (0.87 T), late
    in the master's transparent phase, at every phase of the grid, whereas at slow it rises 54 to
    88 ps after one, early in the hold phase. A release there is decided by the master itself. At
    ratio 24 next ended that transparent phase 0.16 V below next_n and the master flipped one
    transparent phase later, while at ratio 25 the swallow path (eoc and p0 both high) pulled
    next_n down as well, next ended the following hold phase 0.07 V above next_n, so the master
    flipped from the transparent phase in which en_div rose, and the first edge came one period
    earlier. en_div thus lies about 0.6 to 0.7 T later in the tap's period at typ than at slow, more
    than the hold phase is wide, so neither tap edge in the restart cell keeps en_div in the
    master's hold phase at every corner. The release
    of the master's hold must be retimed by the tap inside div23_cml, in its hold phase, which is
    not built yet.

    The cycles bench's preset run at slow (whole transistor deck with pll_core, the deck, writes and
    pll_core.vvp of the CI run of 0a95d1d, rebuilt on the cells of 4e8ff16, 541 s of CPU on one core,
    by hand) gave its first divider edge at 253.929 ns, 24.98 VCO periods after the converted edge
    at 245.778 ns, against 32.1 periods with the cells of attempt 8, and the next one 24.02 periods
    later. en_div rose at 246.855 ns, 283 ps later than before because of the second retime stage,
    and clk1 first rose 0.43 ns after it, against 3.03 ns before. The tap swung 0.76 V peak to peak.
15. The steer of the toggle master's tail (attempt 13) now takes its gate from a CML latch inside
    div23_cml instead of enable_n (commit 59ecd66). The latch is clocked like the master's keep
    pair, so it is transparent only in the master's hold phase, and en and enable_n drive its
    data pair at full CMOS swing. A release that reaches the cell in the transparent phase waits
    for the next hold phase, and one that comes in the hold phase lets the steer go at once, while
    the keep pair still holds next low. The restart cell keeps both retime stages of attempt 14.

    Short decks (bench's deck function, 3.00 GHz, ratios 24 and 25 at phases 1 and 8 of 16, bias
    block, 0.3 V, 59 to 65 s of CPU each, by hand on 59ecd66, schematic) gave the first edge in periods past the first
    count.

    | Corner | en_div after a rising tap edge | Ratio 24 | Ratio 25 |
    |---|---|---|---|
    | typ | 295 and 296 ps | 5.36 and 4.92 | 5.36 and 4.92 |
    | slow | 49 and 90 ps | 5.26 and 4.83 | 5.27 and 4.83 |
    | fast | 239 ps | 3.25 and 3.82 | 3.26 and 3.82 |

    Ratio 25 no longer comes a period early at typ. Through `signoff sim signoff/pll.toml restart
    --corner C` on 59ecd66 (schematic, build/h_rst_typ, slow and fast, the three side by side) every release
    at every corner lay on the staircase:

    | Corner | Range end | Latency | Residual | Late | Early | Worst | Gap | offset_ps | Hold edge | Repeat |
    |---|---|---|---|---|---|---|---|---|---|---|
    | typ | 3.00 GHz | 1631.4 | 298.07 | 156.54 | -158.52 | 158.52 | 23.18 | 170.10 | 528 / 566 | 2.55 |
    | typ | 3.14 GHz | 1565.0 | 291.09 | 149.85 | -149.32 | 149.85 | 22.26 | 160.98 | 549 / 522 | 2.53 |
    | slow | 3.00 GHz | 1767.4 | 434.08 | 157.55 | -157.13 | 157.55 | 24.42 | 169.76 | 719 / 821 | 3.71 |
    | slow | 3.14 GHz | 1722.2 | 448.34 | 150.65 | -151.11 | 151.11 | 23.51 | 162.87 | 832 / 773 | 3.66 |
    | fast | 3.00 GHz | 1200.6 | -132.72 | 156.49 | -156.74 | 156.74 | 22.50 | 167.99 | 382 / 380 | 1.85 |
    | fast | 3.14 GHz | 1166.7 | -107.20 | 149.50 | -150.91 | 150.91 | 21.59 | 161.70 | 382 / 399 | 1.84 |

    The worst is 15/32 T plus 1 to 3 ps at every corner and range end, and the widened offset lies
    2.0 to 3.4 ps above T/2, so the row is missed by T/2 itself at every corner (Analysis of the
    continuous-phase bench). At typ the latency grew by 167 ps at 3.00 GHz, where the release now
    waits for the hold phase. The residual of the first count of ratio less 4 is -0.40 to +1.41 T
    over the corners and range ends (+1.41 T at slow, 3.14 GHz), and ratio less 5 would give -1.40
    to +0.41 T, so the logic keeps 4 and the model carries the residual with the spread about it.
