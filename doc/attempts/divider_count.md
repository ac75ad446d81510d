# Divider count

The row divider_count reads `divider.miscounts` from bench/divider.sp and must be 0 at typ, slow and
fast. The bench drives the ÷2/3 chain (div23_cml and three div23_tspc) from a cml_buffer tap with the
tank's 3.14 GHz sine, 0.3 V peak about vdd, through 200 ohm and 15 fF. The tap and the chain each take a
50 uA reference, the tap is enabled in the operating point, and the chain is released from reset at 1 ns.
The divider output carries 10 fF of wire and kit inverters that match the gate widths of the pfd and
sampler inputs.

The program is a sequence of 64 ratios of 24, 25 and 26, drawn by Python's random.Random(1). It holds
every one of the nine ratio changes at both ends of the window. p[3:0] reaches the cells through
sg13g2_buf_2 cells fed by sources with 100 ps edges. The value for division k changes after divider
edge k-2, at 4.0 ns plus j eighths of a VCO period when k is even and at 5.0 ns less j eighths when k is
odd, with j = (k-2)/2 mod 8. That covers the window of the logic, whose clk_div is the divider pulse
stretched to about 4 ns, plus 0.3 ns (fast) to 1 ns (slow) of clock tree and flop. The phase steps are
needed because the logic's delay is not tied to the VCO, and the cells react to the phase of a p edge
(see below). A first run of 24 ns finds edge 0, the first divider edge after 14 ns, and the change
times follow from it and the programmed ratios.

Every division is counted from the measured edges. A division whose length is more than a quarter of a
VCO period away from its programmed ratio, or whose edge is missing, is a miscount. A chain that gives
no edge 0 counts all 64 divisions as miscounts. The bench prints `miscounts` and `divisions`.

## Results

All figures come from schematic runs of `signoff sim` on the netlists described here, in
build/rst_h/divider_typ2, divider_slow and divider_fast.

| Corner | miscounts | divisions | Edge 0 | CPU | Wall |
|---|---|---|---|---|---|
| typ | 0 | 64 | 17.12 ns | 270 s | 270 s |
| slow | 0 | 64 | 17.16 ns | 282 s | 282 s |
| fast | 0 | 64 | 16.78 ns | 243 s | 243 s |

These runs hold the chain in the state that follows an output edge while en is low, with the tails of
div23_cml biased by en_tail, which the bench ties to the tap's enable (doc/attempts/restart_offset.md).
The divider output is high until two VCO periods after the release.

Run the bench at one corner with `signoff sim signoff/pll.toml divider --corner slow`. A run costs
about 0.6 to 0.9 s of CPU for each ns simulated, set by the device evaluation of about 200 PSP103
instances, with the step held at a twentieth of a VCO period. That puts a corner at 4 to 8 CPU minutes,
over the 3 minutes aimed at, and 64 divisions is the shortest sequence that the row allows.

## Phase of a p edge

Short runs of the sequence 24, 25, 26, 24 with every change at one delay D after the divider edge show
how the cells take a p edge. At slow, a change of p0 at 4.5, 5.0 and 5.2 ns after the edge counts
right, while 4.09, 4.23, 5.5 and 6.0 ns give 26 for the division of 24 in which p0 rose. In VCO periods
after the divider edge these delays are 12.84, 13.27, 17.27 and 18.84, against 14.13, 15.70 and 16.33
for the good ones, so the miscount follows the fraction of a period at which p0 moves, not its distance
from the next divider edge. At typ a change 0.3 ns after the edge counts right.

The waveforms of the 4.23 ns run at slow show the mechanism in div23_cml. While p is low, tm_swallow
(between the eoc device and the 12 um p device of the toggle master) floats up to about 1.0 V through
the eoc device, whose low level of 0.65 V does not turn it fully off. When p rises, that charge is
dumped onto tm_data in the middle of an evaluation, next and next_n end up within 0.1 V of each other,
the toggle is lost for one cycle, and co drops only to 0.7 V before rising again. The first TSPC cell
then misses a co cycle, which adds two VCO periods. The first version of this bench changed p at
exactly 4.0 and 5.0 ns, which put every p edge at the same two fractions of a period, and it missed
this. The master has little margin at slow, because the low level of eoc is only 0.2 V under vref, and with
p high the co low level rises from 0.00 V to about 0.10 V. A dump of that size within one evaluation is
therefore enough, and so is extra load on eoc (see Attempts).

The cell feeds the swallow gate from p through 20 kOhm of rppd, so the dump is spread over several clock
periods. The gate comes within 0.12 V of its final level about 2 ns after p at slow, which still meets
the cell's read of p for the latest change of the bench (5.0 ns after the divider edge).

The bench checks its own count with three short runs at typ: a program vector that differs from the
p sources in one division gives miscounts = 1, a chain with no tail reference gives miscounts equal to
divisions, and the right program gives 0.

## Attempts

| Run | Netlists and bench | Outcome | Cause |
|---|---|---|---|
| 1 | div23_cml_tb at slow with the chain enabled from a uic start | chain_ok = 0: ratios 26.7 and 26.0, then no edge in the 58 ns run; in a 90 ns run the first edge after the start came at 33.8 ns, after which the chain counted 25 | the tails of div23_cml hung on a mirror gate that charged through the enable pass switch, which has only 0.5 V of drive above the 0.62 V gate at slow; the gate took about 30 ns to settle, and the cell toggles at 3.14 GHz only near its full current |
| 2 | tails on the diode itself, the clamp on ib | chain_ok = 0: the cell's gate settled within 10 ns, but the first edge came at 42.7 ns | the tap buffer (cml_buffer) has the same pass switch, so from the uic start its swing grew for about 40 ns, and the cell needs close to the full clock swing at slow |
| 3 | tb started from an operating point with the tap running and the chain held in reset until 1 ns, as in the chip, where the buffers are enabled before the divider | chain_ok = 1 at typ, slow and fast | |
| 4 | div23_tspc_tb at fast, restart twice at the same clock phase | restart_ok = 0, first edges 555.7 ps apart | en rose 70 ps before the end of a high phase and opened the evaluation footer for that short time; bx fell half way, co1 rose to 0.6 V and floated there through the low phase, and the next cell read that level differently from one restart to the other |
| 5 | en taken to the footer through a latch that is transparent while ci is low | restart_ok = 1 at typ, slow and fast (restart_diff_ps 0.14, 0.21, 0.10); an en sweep in 12 steps over one clock period gives first edges at exactly two times one period apart at typ, slow and fast, and 4.6 ps steps across the switching point at fast show no third value | |
| 6 | bench/divider.sp at typ, first run | no figure: the count stopped with errors after a 555 ns run (501 s CPU) | vectors made after the settling tran stayed in its plot and were gone after the sequence tran; the figures now pass between the runs as variables |
| 7 | bench/divider.sp with every p change at exactly 4.0 or 5.0 ns | miscounts = 0 of 64 at typ, slow and fast (490, 456 and 465 s CPU) | every p edge fell at the same two fractions of a VCO period, so the bench could not see the fault of row 8 |
| 8 | short runs at slow with one change delay, then the bench with the change times stepped over eighths of a VCO period | miscounts = 39 of 64 at slow (mostly two periods more than programmed, then divisions out of step with the program), 1 at fast (24 for 25), 0 at typ | a rising p0 at some fractions of a VCO period dumps the charge of the floating tm_swallow node into the toggle master of div23_cml, which loses one toggle; see Phase of a p edge |
| 9 | p device above the eoc device in the toggle master, short run at slow with changes at 4.23 ns | the division of 24 counted right, but the next one gave 27 for 25 | the floating node moves next to next_n instead, so the charge now lands on the master's output; not a fix |
| 10 | a 12 uA sink from tm_swallow, switched by p_n, that holds the node near the tm_data level while p is low; short runs at slow with changes at 4.226 and 4.089 ns | 3 of 4 divisions wrong at both delays (26 for 24, 27 for 25, 28 for 26) | the node now starts low when eoc rises with p low, and the eoc device pulls about 6 fC from next_n to lift it, which weakens the toggle of the end-of-cycle period; clk1 only reaches 0.16 V there |
| 11 | row 10 with the swallow gate fed through 20 kOhm | 3 of 4 wrong at 4.226 and 4.089 ns | the sink of row 10 still weakens the end-of-cycle period |
| 12 | no p device in the stack; the eoc device gate taken from eoc through a transmission gate on p, grounded while p is low (1 um and 2 um, then 2 um and 8 um) | the division in which p0 rose counted right at 4.226 and 4.089 ns, but the swallow division gave 27 for 25 | the transmission gate loads eoc and lags its fall by about 30 mV, and with p high the master's low swing drops from -0.14 V to -0.11 V in the period after the swallow, which is enough for a co runt at slow |
| 13 | row 12 with the p device kept in series | 27 for 25 at 4.226 ns | as row 12 |
| 14 | p retimed by a TSPC flop clocked by co (rising edge), then by co inverted (falling edge) | 26 for 24 at 4.226 ns with either edge | the retimed edge lands on a bad phase at both co edges; with p high the co low level at slow rises from 0.00 V to 0.10 V, so almost any dump into tm_data loses a toggle |
| 15 | the swallow gate fed from p through an rppd, 20 kOhm and 60 kOhm, sink and transmission gate removed | 4 of 4 right at 4.226 and 4.089 ns with both values; with 60 kOhm p_slow takes more than 5 ns to settle, so 20 kOhm is kept (about 2 ns to within 0.12 V of the final level at slow) | the dump of tm_swallow spreads over several clock periods instead of one evaluation |
| 16 | row 15 with 20 kOhm, bench/divider.sp at typ, slow and fast | miscounts = 0 of 64 at typ, slow and fast (452, 416 and 421 s CPU); div23_cml_tb chain_ok = 1 at every corner, idd_div 2.55 mA at typ, 2.33 mA at slow and 2.69 mA at fast | |
| 17 | short runs at slow with every change at 5.5 and 6.0 ns, row 16 | 4 of 4 right at both delays | the miscounts at 5.5 and 6.0 ns of row 8 were the same fault as at 4.09 and 4.23 ns, not the end of the read window |
| 18 | tails of div23_cml biased while held, latches held in the state after an output edge, the toggle master's tail fed from vdd while held, TSPC modout held high | miscounts = 0 of 64 at typ, slow and fast (340, 329 and 377 s CPU); div23_cml_tb chain_ok = 1 at typ, slow and fast with the committed tap buffer | |

## p moved at the logic's delay

The logic launches p on the falling edge of ref after a divider edge, 1.9 to 3.0 ns after it over
the corners, while the sequence above moves p 4.0 to 5.0 ns after it. The bench now runs the same
sequence twice from the same edge 0. The first run keeps the changes of the Bench section (deven =
4.0 ns, dodd = 5.0 ns), and the second moves every change to 1.9 ns plus j eighths of a VCO period
when k is even and 3.0 ns less j eighths when k is odd, which covers 1.9 to 3.0 ns. It prints
`miscounts_late` and `miscounts_early` for the two runs, and `miscounts`, which the row reads, as
their sum over 128 divisions.

Both runs hold p3 p2 = 1 0, because only 24, 25 and 26 occur in the sequence. The first count after
a release (ratio less 4) also moves p3 and p2, and the restart offset attempts describe how late the
last cell reads them.

| Corner | miscounts_late | miscounts_early | miscounts | divisions | CPU | Wall |
|---|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 128 | 285 s | 4.8 min |
| slow | 0 | 0 | 0 | 128 | 275 s | 4.6 min |
| fast | 0 | 0 | 0 | 128 | 308 s | 5.1 min |

These are schematic runs of `signoff sim signoff/pll.toml divider --corner X` on the deck of commit
9904146 (build/div/typ, slow and fast, typ and slow side by side). CPU is that of the whole command,
both sequences together.

### With the hold of the restart offset attempt 13

Commit ae62c65 steers the toggle master's tail of div23_cml into its keep pair while the chain is
held and sets vref's reference tail to 2.5 units, which moves the running master's threshold. The
bench was rerun on that cell (the later commit 4e8ff16 changes only the restart cell, which the
bench does not hold).

| Corner | miscounts_late | miscounts_early | miscounts | divisions | start_edge | CPU | Wall |
|---|---|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 128 | 16.802 ns | 274 s | 4.6 min |
| slow | 0 | 0 | 0 | 128 | 16.841 ns | 261 s | 4.4 min |
| fast | 0 | 0 | 0 | 128 | 16.778 ns | 273 s | 4.6 min |

These are schematic runs of `signoff sim signoff/pll.toml divider --corner X` (slow on ae62c65,
typ and fast on 4e8ff16 side by side, build/signoff/pll.sim.divider and build/divfast). The slow
run with the cell of 54757d8, which only dropped the starve device, also counted all 128 divisions
(start edge 16.846 ns, 264 s of CPU).

### With the steer's release latch

Commit 59ecd66 takes the gate of the toggle master's steer from a latch inside div23_cml that is
transparent only in the master's hold phase. While the chain runs, the latch holds the steer at
its low level, 0.48 V below vdd.

| Corner | miscounts_late | miscounts_early | miscounts | divisions | start_edge |
|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 128 | 16.803 ns |
| slow | 0 | 0 | 0 | 128 | 16.841 ns |
| fast | 0 | 0 | 0 | 128 | 16.779 ns |

These are schematic runs of `signoff sim signoff/pll.toml divider --corner X` (slow on 59ecd66,
typ and fast on 1bf7ee8, which changes no cell, in build/h_div_typ, slow and fast).

## At the crossing slow_bcs

The crossing slow_bcs keeps the slow corner's ss transistors, 1.14 V and 125 C, and swaps in the bcs
resistors, MIM capacitors and HBTs (rppd at 234 against 286 ohm a square). The bench's 50 uA sources
do not follow the resistors, so every swing in the tap buffer and div23_cml falls by about 17% from
slow. On the chip the bias block forces 2 vdd/3 across an rppd, and the tap and chain outputs give
51.6 uA at slow_bcs, 42.3 uA at slow and 50.4 uA at typ (operating point of spice/bias.sp with a
mirror diode on each output, schematic, by hand on 5dad608). The chip's swings at slow and slow_bcs
are therefore within 3% of each other and close to what the bench gives at slow_bcs, while the bench
at slow gives about 18% more. The row divider_count is judged at slow_bcs with the bench unchanged.
The fault is not only the bench's: on the bias block's currents the restart bench at slow_bcs gave
no divider edge after the release of first ratio 25 at tap phase 11 (signoff sim on 781dac0,
schematic, the same cells as 5dad608).

### Cause

Short copies of the bench (30 ns, the first cell's nodes written, schematic, by hand on 5dad608,
range over 20 to 30 ns) show where the swing is lost:

| Node | slow | slow_bcs |
|---|---|---|
| tapp | 0.659 to 1.132 V | 0.734 to 1.127 V |
| next | 0.758 to 1.068 V | 0.850 to 1.020 V |
| next_n | 0.752 to 1.026 V | 0.862 to 1.013 V |
| state | 0.697 to 1.121 V | 0.827 to 1.060 V |
| eoc | 0.643 to 1.090 V | 0.727 to 0.955 V |
| co_out | 0.063 to 1.069 V | 0.267 to 0.981 V |
| div | -0.025 to 1.161 V | -0.012 to 0.609 V |

The fault starts in the toggle ring, not in the end-of-cycle slave. The toggle master reads state_n
single-ended against vref, so its data pair sees half the slave's swing. At slow_bcs the tap's low
level sits 75 mV higher, and the master's clock device that should be off still has 0.49 V of gate
over a tail at 0.25 V, so the tail is shared between the data and keep pairs in every phase. The
ring then settles at 0.15 to 0.17 V on next, against 0.27 to 0.31 V at slow. co_out no longer falls
below 0.27 V, clk1 gives runts of 0.46 to 0.56 V that the first TSPC cell misses, and eoc fires
every 11 ns instead of every 7.6 ns with a pulse too short for the modout converter. div crossed
0.57 V once (edge 0 at 22.07 ns) and never again.

Each of the runs below changes one thing in the copy and shows that the loss comes from the
resistors alone, in both the tap and the cell:

| Copy at slow_bcs | next | state | eoc | div high |
|---|---|---|---|---|
| unchanged | 0.170 V | 0.233 V | 0.227 V | 0.61 V |
| wcs resistors, bcs capacitors and HBTs | 0.313 V | 0.428 V | 0.448 V | 1.16 V |
| slow with bcs resistors only | 0.169 V | 0.233 V | 0.216 V | 0.28 V |
| tap resistors and the 200 ohm sources 286/234 longer | 0.223 V | 0.299 V | 0.329 V | 1.16 V |
| div23_cml resistors 286/234 longer | 0.277 V | 0.392 V | 0.426 V | 1.16 V |
| steer gate of the toggle master grounded | 0.163 V | 0.225 V | 0.200 V | 0.04 V |
| 61 uA in both sources | 0.257 V | 0.353 V | 0.383 V | 1.16 V |
| slow with 41.5 uA in both sources (the chip's current) | 0.242 V | 0.336 V | 0.366 V | 1.16 V |

Swings are peak to peak over 20 to 30 ns. With 61 uA the copy's div toggles at full swing, so on
5dad608 more current does restore the swing (the full sequence was not run with it). The steer
device makes no difference.

### Fix

The latch loads of div23_cml, its vref resistor and the tap's output loads are 15% longer, so that
the bcs resistors give about the swing that the typical ones gave before:

| Cell | Devices | Before | After |
|---|---|---|---|
| div23_cml | XRtmload, XRtsload, XRemload, XResload and their _n | w=1u l=6u, 1.63 kOhm | l=6.9u, 1.86 kOhm (1.69 kOhm bcs) |
| div23_cml | XRref | w=1u l=6u | l=6.9u, tracks the latch loads so vref stays at mid swing |
| cml_buffer | XRload3, XRload4 | w=4u l=3.6u, 250 ohm | l=4.14u, 285 ohm (260 ohm bcs) |

No current changes. In the short copy of commit 33cac4c at slow_bcs next swings 0.278 V, state
0.385 V and eoc 0.416 V, co_out reaches 0.084 V and tapp 0.685 V. At slow the toggle master's tail node
dips to 0.183 V instead of 0.202 V.

### Attempts

| Attempt | Change | Runs | Figures | What it showed |
|---|---|---|---|---|
| 0 | none | slow_bcs on 5dad608 | miscounts 128 of 128 (64 late, 64 early), start_edge 22.074 ns, no edge after edge 0 | the fault as found |
| 1 | latch loads, XRref and the tap's output loads 15% longer | slow_bcs, slow, typ and fast on 33cac4c | miscounts 0 of 128 at every corner, start_edge 16.827, 16.859, 16.818 and 16.793 ns | mended |

All figures are schematic runs of `signoff sim signoff/pll.toml divider --corner C` on the commit
named, each alone in its own folder (build/bcs_base, build/a1_slow_bcs, a1_slow, a1_typ and
a1_fast). The runs took 247 s (attempt 0) and 277, 281, 289 and 340 s of wall time at slow_bcs,
slow, typ and fast, on a single ngspice thread.

The block testbench div23_cml_tb (`make block BENCH=div23_cml_tb CORNER=C`, schematic) gives:

| Commit | Corner | chain_ok | ratio_fixed | tap_swing_v | idd_div_ma | idd_tap_ma | ngspice CPU |
|---|---|---|---|---|---|---|---|
| 5dad608 | typ | 1 | 24.9995 | 0.252 | 2.647 | 2.788 | 59 s |
| 5dad608 | slow_bcs | 0 | | | | | 58 s |
| 33cac4c | typ | 1 | 24.9996 | 0.281 | 2.584 | 2.781 | 63 s |
| 33cac4c | slow_bcs | 1 | 24.9998 | 0.219 | 2.464 | 2.529 | 64 s |
| 33cac4c | slow | 1 | 25 | 0.264 | 2.339 | 2.431 | 50 s |
| 33cac4c | fast | 1 | 24.9991 | 0.269 | 2.733 | 2.940 | 55 s |

The cell draws 63 uA less at typ and the tap 7 uA less, because the tails run at a slightly lower
drain voltage. The 5dad608 rows come from a copy of that commit's tree run the same way.

### Restart bench on the mended cell

The restart bench takes the tap's and the chain's currents from the bias block, so at slow_bcs it
runs the cell at 51.6 uA. Through `signoff sim signoff/pll.toml restart --corner C` on 33cac4c
(schematic, build/a1_restart_slow_bcs and a1_restart_typ, one after the other) every release at both
corners gave its first edge on the tap's staircase:

| Corner | Range end | Latency | Residual | Worst | Gap | offset_ps | Hold edge | Repeat | CPU |
|---|---|---|---|---|---|---|---|---|---|
| slow_bcs | 3.00 GHz | 1717.0 | 383.62 | 166.15 | 23.31 | 177.81 | 888 / 740 | 2.61 | 818 s |
| slow_bcs | 3.14 GHz | 1678.4 | 404.53 | 150.24 | 22.40 | 161.44 | 789 / 923 | 2.64 | |
| typ | 3.00 GHz | 1647.3 | 313.92 | 158.52 | 23.18 | 170.11 | 560 / 607 | 2.60 | 876 s |
| typ | 3.14 GHz | 1580.9 | 306.98 | 149.84 | 22.26 | 160.97 | 589 / 570 | 2.59 | |

Figures are in ps, hold edges for ratios 24 and 25, and CPU is that of the whole command. The row
restart_offset stays missed by T/2 as at the locked corners. At typ the offset moves by 0.01 ps from
59ecd66 and the latency grows by 16 ps at both range ends. At slow_bcs the worst release at
3.00 GHz lies 166.15 ps from the mean, just under T/2 (166.7 ps), where the typical corner's lies at
15/32 T plus 2 ps.

### Other crossings

Copies of the signoff deck of 33cac4c with the header of each crossing (schematic, by hand, 292 to
297 s of CPU each) give 0 miscounts in 128 at fast_hot_low (ff, 1.14 V, 125 C, bcs, edge 0 at
16.793 ns), at slow_cold (ss, 1.14 V, -40 C, wcs, edge 0 at 16.855 ns) and at fast_wcs (ff, 1.26 V,
-40 C, wcs, edge 0 at 16.818 ns). `make crossings` on 40c03bc, with the same cells, gave 0 of 128 at
the three crossings as well, and its restart runs are in doc/crossings.md.

The sign-off run of .ci/run on a clean clone of 81d5cf4 (schematic) gave 0 miscounts in 128 at typ,
slow, fast and slow_bcs.
