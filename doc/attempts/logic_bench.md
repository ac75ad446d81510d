# logic_bench

The logic bench (cocotb in Icarus, pll_core around the loop model with the parameters of
qpll/cosim/typ_parameters.json, schematic typ) reports 1 failed case of 11, run
build/signoff/pll.sim.logic/spec/logic/typ.

The failing case is the cold lock at N = 25.12. The lock flag is set 11.59 us after run, but over
the next 300 reference cycles the phase moves up to 284 ps from its final value (-0.3 ps) and
drifts +119 ppm, and 2 code changes fall inside the converter's read window. The phase record
(logic_phase.csv of that run) shows the 370 ps transient of the load from the training fraction
to the target, and then single-cycle steps of about -284 ps, close to the code step of a residue
wrap at 25.12 (0.88 of a VCO period). That points to a code paired with the wrong division in
single cycles after the load.

Nothing has been changed for this row yet. Every other cold lock (N = 24.00, 24.002, 24.56,
24.995, 25.0025) passes the same checks.
