# Loop model

The loop model is a Python package (`qpll.model`) that steps through every reference and divider edge of the PLL. It is used for the loop figures of sign-off (bandwidth and phase margin), for the comparison with transistor step responses, and as your integration model of the IP. It runs on numpy, scipy and numba, and a few thousand reference cycles take a few seconds.

## Loop

The pump drives the passive third-order filter: R1 in series with C1, in parallel with C2 at the pump output (cp), and R3 from cp into C3 at vtune. C3 is the varactors' load on vtune with its wires. The filter's node voltages x = (v_c1, v_cp, v_vtune) follow

    dx/dt = A x + b i,   i = Icp_up [up] - Icp_down [dn] + I_leak

where A and b come from the network. Between two events the current i is constant, so the model advances the filter exactly through the modes of A. One mode has a rate of zero, because the network has no DC path to ground.

The oscillator frequency is the least-squares cubic through the tuning table f(band, vtune) of the band in use (five points a band), and the local KVCO is its slope. The varactor groups give an S-shaped curve, on which a quadratic would miss the local gain at mid-window by about 15%. The oscillator phase is the integral of f(vtune(t)), taken by Simpson's rule on 25 ps sub-steps with vtune exact at each node. A divider edge fires when the phase reaches its count, found by Newton steps on that integral.

A first-order 24-bit accumulator sets the counts. With N = I + F / 2^24, divider edge k fires at count

    C_k = k I + floor(k F / 2^24) = k N - r_k

so it comes early by the residue r_k of a VCO period. The converter delays reference edge k by its table entry at code round(g (1 - r_k)), where g is the gain in codes per VCO period. With the correct gain the detector sees a constant offset of one VCO period instead of the sawtooth.

The tri-state detector sets up on the converted reference edge and dn on the divider edge. Both are cleared one reset pulse after the later of the two, so both pump currents flow during the reset pulse. The sampler's output is 1 when the divider edge comes earlier than its threshold, the sampler offset plus (trim - 32) trim steps, so a higher trim code reads more edges as early, as the sampler circuit does.

## Linear figures

The open-loop gain is

    G(s) = Icp / (2 pi) Z(s) 2 pi KVCO / (N s) exp(-s T_ref / 2)
    Z(s) = (1 + s R1 C1) / (s [C1 (1 + s R3 C3) + C2 (1 + s R1 C1)(1 + s R3 C3) + C3 (1 + s R1 C1)])

Z(s) is the exact impedance of the network from cp to vtune, with C3 loading cp through R3. The exponential stands for the detector sampling the phase once a reference period, taken as a delay of half a period. The phase margin is 180 degrees plus the phase of G at its unity-gain crossover, and the bandwidth is the closed-loop -3 dB frequency of G / (1 + G). Both are given at N = 24.00 and N = 25.12, each with the local KVCO of the band that holds that frequency, at its lock voltage.

With the plan's values (Icp 200 uA, R1 8.2 kOhm, C1 40 pF, C2 0.5 pF, R3 1 kOhm, C3 1.3 pF) and KVCO 169 MHz/V the model gives 2.69 MHz and 62.4 degrees at N = 24.56, against the 2.8 MHz and 62 degrees of the frequency plan. With KVCO 175 MHz/V it gives 2.79 MHz and 62.5 degrees. Note that qpll/settle.py keeps its own estimate, which takes R3 into C3 as an unloaded pole.

For small steps the event-driven model and the linear one agree. After a 20 ps phase step at N = 24.00 the per-cycle errors differ by at most 7% of the step, mostly in the first cycles, and by 2.6% of the peak after a 1.5 MHz frequency step. The fitted bandwidths differ by 1 to 3%.

## Parameters

A run reads its parameters from a JSON file (`Parameters.load`). The defaults are the plan's values, and the `model` bench writes `model_parameters.json` at each corner into its run folder.

| Key | Unit | Plan value | Source at the corner |
|---|---|---|---|
| icp | A | 200e-6 | pump through the bias block, mean of up and down at the lock voltages |
| mismatch | | 0 | (up - down) / icp, same runs |
| leakage | A | 0 | pump with both switches off and filter with its presets open, into cp, at the lock voltages |
| r1, c1, c2, r3 | ohm, F | 8.2e3, 40e-12, 0.5e-12, 1e3 | filter devices of the netlist, each simulated alone with the kit's models |
| c3 | F | 1.3e-12 | charge run of the running QVCO plus the filter's vtune wire |
| n | | 24.56 | |
| f_ref | Hz | 125e6 | |
| tuning | V, Hz | three bands of 169 MHz/V | QVCO with its buffer loads, five vtune points in the bands that hold 3.00 and 3.14 GHz |
| converter | s | 256 codes of 1.5 ps | plan value; the dtc bench measures the table |
| reset_pulse | s | 150e-12 | plan value |
| sampler_offset, trim_step | s | 0, 0.5e-12 | plan value |
| restart_offset | s | 0 | plan value |

## Running the model

A run starts from a filter preset, with every filter node at one voltage:

```python
from qpll.model import Parameters
from qpll.model.timedomain import simulate
from qpll.model.linear import range_ends

parameters = Parameters.load("model_parameters.json")
record = simulate(parameters, 1000, initial_error=50e-12)   # 50 ps phase step
fractional = simulate(parameters, 1000, n=24.56, gain_error=0.05)
for end in range_ends(parameters):
    print(end.n, end.bandwidth, end.phase_margin)
```

`simulate` returns, for each compared reference edge, its time, the phase error (divider edge less converted reference edge, positive when the divider is late), the mean oscillator frequency of the reference period before it, vtune, the sampler output, the converter code and the residue. `frequency_offset` presets the filter at the voltage that puts the oscillator that far above its target, and `vtune` and `band` set the preset directly.

`qpll.model.steps.model_steps` runs the loop bench's two runs on the model: a 50 ps phase step for 1.0 us, and a 1.5 MHz frequency step through a vtune preset offset (1.5 MHz over the local KVCO), in phase at the first compared edge, for 0.5 us. `compare_steps(parameters, "lock.csv", "frequency_step.csv")` fits bandwidth and damping to both the model and the loop bench records and returns the larger relative difference for each step, with the transistor fit as the reference. The loop bench runs it at the end of every run: the model then takes the loop's own band, its four open-loop tuning points (both window ends and the vtune pair) and its converter step, and the pump currents at the preset vtune, the filter values and the varactor load from the model's block runs at the corner, made beside the presets. It prints the two differences as `phase_step_error_pct` and `freq_step_error_pct`.

The `model` bench runs at every corner with `signoff sim signoff/pll.toml model --corner typ`. It measures the pump, filter, varactor load and tuning curves in short ngspice runs, writes the parameters, and prints `bw_mhz` and `pm_deg` twice each, for N = 24.00 and for N = 25.12. Sign-off judges both values of each name.

## Limits of the model

The model has no noise sources yet, so it gives no jitter. It doesn't contain the logic: band search, the offset servo, LMS of the converter gain, lock detection, standby and wake come with the logic bench, where cocotb closes pll_core in Icarus around an analog side written on the model's equations (qpll/cosim). The converter table, reset pulse, sampler offset and trim step are the plan's values until their benches feed them in. The detector ignores an edge that arrives while its reset is pending. The oscillator follows its static tuning curve at once, without the amplitude creep that follows a start. The leakage leaves out the varactors' gate current, which the charge runs are too short to resolve. C3 is measured at mid-window in one band and used for the whole range, and the pump's own output capacitance is not added to C2. The bench's parameter file tables only the two bands that hold 3.00 and 3.14 GHz, so a run at a ratio in between needs a tuning table of its band, or it stops with an error.
