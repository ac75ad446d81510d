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

RESULTS_TABLE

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
