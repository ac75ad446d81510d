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

All figures come from schematic runs of `signoff sim` on the netlists described here.

| Corner | miscounts | divisions | Edge 0 | CPU |
|---|---|---|---|---|
| typ | 0 | 64 | 20.31 ns | 446 s |
| slow | 39 | 64 | 15.89 ns | 420 s |
| fast | 1 | 64 | 19.65 ns | 445 s |

Run the bench at one corner with `signoff sim signoff/pll.toml divider --corner slow`. A run costs
about 0.9 s of CPU for each ns simulated, set by the device evaluation of about 200 PSP103 instances,
with the step held at a twentieth of a VCO period. That puts a corner at 7 to 8 CPU minutes, over the
3 minutes aimed at, and 64 divisions is the shortest sequence that the row allows.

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
this. A fix must keep tm_swallow from storing charge while p is low, or change p at the swallow device
only while the master is not evaluating (for example p retimed inside the cell), and be checked with
this bench at every corner.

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
