# logic_bench

The logic bench (cocotb in Icarus, pll_core around the loop model with the parameters of
qpll/cosim/typ_parameters.json, schematic typ) reports 1 failed case of 11, run
build/signoff/pll.sim.logic/spec/logic/typ.

The failing case is the cold lock at N = 25.12. The lock flag is set 11.59 us after run, but over
the next 300 reference cycles the phase moves up to 284 ps from its final value (-0.3 ps) and
drifts +119 ppm, and 2 code changes fall inside the converter's read window. The phase record
(logic_phase.csv of that run) shows the 370 ps transient of the load from the training fraction
to the target, and then single-cycle steps of about -284 ps, close to the code step of a residue
wrap at 25.12 (0.88 of a VCO period).

## Cause

The steps are not a code paired with the wrong division. Each one falls on the reference edge
whose residue is nearest 1 (code 0 or 1), once every 25 cycles (0.12 x 25 = 3), and every 8 or
9 cycles while the phase was still -100 ps after the load. The model's converter table starts at
0 ps, and the cosim's logic has no delay, so divider edge k of that residue lies within a few ps
of reference edge k. A phase error of -3 ps puts it ahead. The accumulator then launches
code(k+1) = 188 on divider edge k before the converter takes the code for reference edge k,
which is delayed by 188 steps instead of 1. A by-hand copy of the cosim that prints every code
change within 400 ps ahead of a reference rising edge found the two misses of the watch window
2 ps ahead of the edge, and 40 such races in the whole case (84 at N = 25.0025, 63 at 24.995,
40 at 24.56), most of them before the lock flag. The logic follows its pipeline table. On the
chip the margin is the delay from div to the converter's code pins plus the phase error, and the
transistor converter takes 245 ps (fast) to 450 ps (slow) at code 0 (dtc bench, sign-off run of
ac3596a, schematic).

The lock detector set the flag because the steps are shorter than one VCO period and return
the next cycle. No divider edge is lost, so both windows count exactly 64, and the few extra
early signs do not undo the servo's settled flag. The architecture asks lock_detect for the
counts and the settled servo only, so its rule is unchanged. Without the race the phase after
the flag stays within 4 ps of its final value in every case.

## Attempts

Every run below is a by-hand run of the cocotb bench in build/logic_h/run_NAME with a copy of
the cosim taken from commit af114d3, schematic typ parameters.

| Run | Cosim converter | LMS updates | Failed cases | Figure |
|---|---|---|---|---|
| h_base | as committed | after r crosses one half | 1 of 11 | N = 25.12: spread 284.06 ps, 2 code misses |
| h_old_ins | 245 ps added at every code | after r crosses one half | 1 of 11 | N = 25.12 passes (spread 3.39 ps). N = 25.0025: gain 857 against 853.2 |
| h_w | 245 ps added | only after a wrap, at every fraction | 7 of 11 | q reads late through the settling swing, so every update raises the gain, to 931 at 24.002 and 955 at 25.0025 |
| h_h | 245 ps added | after r crosses one half, none in the first 256 cycles of training | 0 of 11 | tb_pll_core then fails 2 of 101: gain 530 against 533.3 at 24.002, 516 against 512.1 at 24.995. Lock 2 us later |
| f_new_ins | 245 ps added | just before and just after a wrap | 0 of 11 | gains 889, 869, 851, 853, 850 against 888.8, 868.6, 853.5, 853.2, 849.3 |
| f_new | as committed | just before and just after a wrap | 1 of 11 | N = 25.12: spread 284.06 ps, 2 code misses, the race unchanged |

The gain at N = 25.0025 missed in h_old_ins for two reasons. Training started on the divider edge
that moved N by a sixteenth, and the loop's swing of up to +250 ps lasted about 250 cycles, so q
read late in every update through the three coarsest steps and the gain only toggled between two
values. After that, the updates in the cycle after r crosses one half carried the servo's
residual offset instead of the gain error, which is nearly zero at r = 1/2, and the gain settled
where the offset balanced the updates after the wrap. Updates just before and just after the
wrap see the gain error with opposite signs and any common offset or swing with the same sign,
so the swing and the offset cancel between them (rtl/dtc_lms.sv). Holding the updates through
the swing (h_h) was not needed with that pair and costs 2 us of lock time.

tb_dtc_lms trains through a 250 ps swing that decays by 2% a cycle after each change of N. The
committed logic fails that case at N = 24.002 (gain 505 against 533.3), and the new logic passes
it (534). Every Icarus testbench passes (tb_dtc_lms 111 of 111, tb_pll_core 101 of 101), and the
lock times of tb_pll_core and of the bench are unchanged.

The race itself was in the cosim, whose converter table started at 0 ps. The logic bench now
starts that table at the converter's delay at code 0 from the dtc bench at typ (1350.0 ps, with the
converter's fixed ramp load, code 0 of the table in qpll/cosim/block_figures.json), and the model bench does the same
with each corner's own delay. `signoff sim signoff/pll.toml logic` (run build/logic_s11b) then passed
all 11 cases: every cold lock settles with a spread of 0 to 3.8 ps after the lock flag, the lock at
N = 25.12 comes after 11.59 us in band 10 with gain 848, and the 5% converter drift at N = 24.995
is followed from gain 855 to 815 against 812.9. Row logic_bench is met.

## Count slip and the sampler's parity

With lock detection asking for two windows with both sampler signs in a run of agreeing counts,
the count slip case failed once in a by-hand run (build/band_h/logic, schematic typ parameters):
the lock flag did not come back after the slip. The sampler compares the parity of the divider
edges with that of the reference edges. When the loop does not put the swallowed edge back, the
sign reads inverted, so the servo walked the trim from 32 to 41 in 2500 cycles and the sign never
turned (build/band_h/dbg/run1). The old lock detector declared lock in that state. The sequencer
therefore restarts the divider after every loss of lock (state RESYNC), as a wake does. In a by-hand
run at N = 24.5 with one swallowed edge, the trim went from 33 to 43 in 3000 cycles without the
restart and from 33 to 31 with it (build/band_h/dbg/noresync and resync).

Where the slip lands early in a lock window, the loop can put the edge back inside the same
window, the count stays at 64, and no loss is raised (build/band_h/dbg/run3). The case therefore
swallows the edge 48 cycles into a window and checks that the trim stays within 2 codes of its
value before the slip. `signoff sim signoff/pll.toml logic --corner typ` (run build/band_h/logic)
passed all 11 cases, with loss of lock 21 cycles after the slip, lock again after 322 cycles and
the trim at 31 against 32.

## Lock flag at N = 25.0025 with the restart cell's latency

With the restart cell modelled as its bench measured it (a first edge 26 ps early at typ, beyond
the 4 whole VCO periods that the logic takes off the first count), the sign-off run of .ci/run on
commit 496bb28 failed three cases of the logic bench. Two were the bench's own checks of the first
phase after a wake and after a hold, which compared it with the phase before standby and so took
the circuit's remainder for a fault of the logic. They now expect the phase before standby plus
the restart's remainder, within the same 20 ps, and pass (-26.0 ps against -26.3 ps expected,
`signoff sim signoff/pll.toml logic` after commit 3428144, and the sign-off run of 672ef8c).

The third stays a miss. The cold lock at N = 25.0025, which starts from the state that the case at
N = 24.995 leaves, settles (phase within 0.87 ps of its final -0.3 ps, drift -0.39 ppm, gain 854
against 853.2) but raises no lock flag within the 2500 cycles (20 us) of the case. Near an integer
the phase is steady and the sampler's sign changes only as the slow servo steps the trim, so lock
detection waits for the servo. The model bench's cold lock from reset at the same ratio reads
12.53 us at typ in the same sign-off run. The case is not changed, and row logic_bench stands on
the pending list until lock detection near an integer is mended.
