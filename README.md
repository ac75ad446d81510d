# Quadrature clock PLL for IHP SG13G2

This is a fractional-N charge-pump PLL, delivered as hard IP for the transmit side of a 12.0 to
12.56 Gb/s serial link. It multiplies a 125 MHz reference to 3.00 to 3.14 GHz and delivers four
phases (I+, Q+, I-, Q-) to a quarter-rate serializer from a series-coupled LC quadrature VCO. A
first-order accumulator picks each division ratio (24, 25 or 26), and its residue drives a
digital-to-time converter (DTC) on the reference edge, so the phase detector sees a constant offset
instead of the fractional sawtooth. Sign-sign LMS keeps the converter's gain equal to one VCO period.
The circuits use the kit's 1.2 V devices only, on one supply of 1.14 to 1.26 V over -40 to 125 C.

```
 ref 125 MHz ──► DTC ──► PFD ──► CP ──► loop filter ──► vtune ──► QVCO (2 tanks, coils outside) ──► CML buffers ──► I+ Q+ I- Q-
                  ▲   │    ▲                                          │ band[3:0]        │ I tap, Q dummy
        code[7:0] │   └─► sampler (early/late, trimmed)               ▼                  ▼
                  │        │ q           div ◄── ÷2/3 CML ◄─ ÷2/3 TSPC ×3 ◄── p[3:0] ── divider buffer
                logic: accumulator and pipeline (sequencer, band search, LMS, servo, lock detect to come)
```

## Results

Every figure below names the run that made it. "Schematic" means ngspice on the hand-written
transistor netlists in spice/ with estimated wire loads; no block is drawn or extracted yet. Rows
not yet built are listed in signoff/pending with their reasons, and are printed by CI.

| Row | Limit | Value | Source | Run |
|---|---|---|---|---|
| lock_typical | locked = 1 | judged by the sign-off run of CI | schematic | loop bench at typ (`make lock`, qpll/loopbench.py) |
| power | at most 90 mW | judged by the sign-off run of CI | schematic | loop bench at typ, last 10 reference cycles |
| sampler_sign (own row) | 1 | 1 at typ, slow and fast | schematic | bench/sampler_sign.sp through `signoff sim` at each corner |
| range_low, range_high, band_overlap | 3.00 and 3.14 GHz inside, overlap 5 MHz | pending | | the vco bench is not built |
| iq_error, iq_sequence, iq_formula | 3 deg, I leads Q, ratio 0.5 to 2 | pending | | the vco_iq and iq_theory benches are not built |
| dtc_range | at least 333.4 ps | pending | | the dtc bench is not built |
| divider_count | 0 miscounts | pending | | the divider bench is not built |
| model rows, lock_corners, lock_cycles | | pending | | the model, settle and cycles benches are not built |
| bandwidth, phase_margin, cold_lock, relock, jitter | 2 to 4 MHz, 50 deg, 20 us, 2 us, 1.5 ps | pending | | the model is not built |
| frac_spur, ref_spur (stretch) | -40 dBc, -45 dBc | not measured | | stretch rows, which signoff notes as not measured and keeps off the pending list; the model and the spur bench are not built |
| logic rows | | pending | | the whole logic, its bench and its flow are not built |

The last run of the loop bench made by hand at typ found its presets with the pump held off:
band 8, vtune 0.4879 V (local KVCO 169 MHz/V) and a converter gain of 589 quarter steps (2.211 ps a
step, with the detector and the sampler as the converter's load). It closes the loop with a 50 ps
phase step at N = 24.56 and runs to 0.7 us. That closed-loop run had not finished when this
README was written, so its lock figures come from the sign-off run of CI and are not quoted here.

These block figures come from the block testbenches in bench/blocks/ (`make block BENCH=NAME_tb
CORNER=typ`), on the schematic. They are design figures, not sign-off rows. The figures marked *
were taken before the varactor feeds and the bias ladder of the QVCO were changed, and were not
rerun since.

| Block | Figure | typ | slow | fast |
|---|---|---|---|---|
| qvco | band 7 at vtune 0.575 V (GHz), with a buffer-input stand-in | 3.053 | 2.932 * | 3.150 * |
| qvco | KVCO at band 7, 0.35 to 0.80 V (MHz/V) | 154 | 129 * | 173 * |
| qvco | single-ended swing (V peak) | 0.354 | 0.24 * | 0.43 * |
| qvco | supply current (mA) | 10.0 | 9.05 * | 10.5 * |
| dtc | range, code 0 to 255 (ps) | 560 | 725 | 423 |
| dtc | step (ps) | 2.20 | 2.85 | 1.66 |
| dtc | endpoint INL (LSB) | 5.7 | 6.2 | 5.3 |
| pfd | reset pulse (ps) | 170 | 240 | 122 |
| chargepump | worst up/down mismatch, 0.35 to 0.80 V (%) | 0.75 | 0.78 | 1.02 |
| bias | wake from en (ns) | 9.2 | 9.5 | 7.5 |
| div23_tspc | highest input frequency of the three-cell chain (GHz) | 3.63 | 2.55 | |
| div23_cml with the TSPC chain | ratios 24, 25, 26 | correct | miscounts (open) | not run |
| cml_buffer | swing into the serializer load at 3.14 GHz (V peak) | 0.256 | 0.238 | 0.244 |

The DTC figures come from its testbench with a kit inverter driving it and a 30 fF load.


## The lock run

The loop bench (qpll/loopbench.py, bench `loop` of signoff/pll.toml) runs the whole transistor
deck, every block of spice/ with the logic in d_cosim, at the typical corner only, because one time
point of the deck costs about 30 ms on this machine (about 540 PSP103 instances, 3.5 Newton
iterations a point). It first finds the presets at its corner with the pump held off. Two open-loop
runs of 48 ns at vtune 0.40 and 0.75 V check that the band holds the target and give a first vtune
on the chord. Two open-loop runs of 72 ns, 5 mV apart around it, then set vtune by the secant, give
the divider's phase against the converted reference, and give the converter's delay at the codes
that the accumulator applies, from which the gain follows by a straight-line fit.

The closed-loop run starts from those presets at N = 24.56, where the residue moves every cycle. The
reference is moved at edges 1 and 2, while the oscillator is still building up, and by a small ramp
before the pump is enabled, so that the first compared divider edge lies 50 ps late. The run lasts
1.0 us, with trap and at most T_VCO / 50 a time step. ngspice would cut trtol to 1 for the whole
deck because of the logic's XSPICE devices; every run sets `xtrtol=7` to keep the default. The length
comes from a linear model of the loop (`python3 -m qpll.settle`), which puts the mean frequency of
the last 20 cycles within 10 ppm only 0.82 us after the step, and at about 6 ppm 0.95 us after it.
The bench prints `locked = 1` when the last 20 reference cycles all lie within 20 ps of their mean
phase error and the oscillator's mean frequency over them, from a straight line through its zero
crossings, is within 10 ppm of N x 125 MHz. It also prints the supply power of every domain over the
last 10 reference cycles, and exits non-zero when a simulation fails.

The bias and the QVCO are on in the operating point, because their enables come from active-low
sleep outputs of the logic. The oscillator is started by a 3 mA, 130 ps current kick into each tank
at 6 ns, because a noiseless run has nothing else to start it. The kick is the bench's, outside the IP.

## Open design issues

These were found in the block testbenches and are not yet fixed:

- KVCO varies about 19% over the tuning window, against 15% in the tuning budget.
- The converter's delay bows by about 6 LSB (endpoint INL) at every corner.
- The CML divider cell with the TSPC chain miscounts at the slow corner.
- The loop filter's preset switch leaks 2.7 to 11 nA near and above vhigh at the slow corner.
- The divider tap and its dummy buffer take 6.8 mW against 5 mW in the power budget.
- The transistor loop bench runs far longer than the 30 minutes a run that the architecture allows
  (see doc/failures.md).

## Set-up and use

Two commands do all the set-up on a fresh machine, after the tools below are installed:

| Command | What it does |
|---|---|
| `make lock` | runs the typical whole-transistor loop through signoff and draws doc/plots/lock_typ.png (phase error per reference cycle and vtune) |
| `make test` | runs the logic testbench in Icarus and the Python tests of the measurements |

`make build` compiles the logic for ngspice's d_cosim. `bash .ci/run` is what CI runs: it installs the
Python packages, builds, runs `make test`, runs `signoff run signoff/pll.toml` whole and prints
signoff/pending.

You need these tools, which the project does not install itself: ngspice 45 with d_cosim and the
Icarus shim, Icarus Verilog 13, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off
command of this machine. signoff is the project's sign-off: only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and pll.sp, the top level with the logic interface |
| rtl/ | the logic in SystemVerilog (accumulator and the top for the lock run) |
| qpll/ | the loop bench and its measurements (Python) |
| bench/blocks/ | block testbenches, plain ngspice decks |
| bench/behavioural/ | behavioural twins of every block and the behavioural loop, never part of the product |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, logic and plots |
| tests/ | Python tests, the logic testbench and test cases |
