# PLL logic

The logic sets the division ratio of every divider cycle, the DTC code of every reference edge, and the static settings of the analog blocks. The top module is `pll_logic` (rtl/pll_logic.sv). It contains the fractional accumulator (rtl/accumulator.sv), the enable sequence and the preset register values. In ngspice it runs inside a d_cosim instance compiled by Icarus Verilog.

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

The divider output (clk_div) is a pulse one VCO period wide, and every ÷2/3 cell reads its p bit about two VCO periods (0.64 ns) after the divider edge. A value that changes on a divider edge can therefore land in either division, depending on the corner. The accumulator runs two divisions ahead to avoid this:

| Signal | Launched on | Value | Stable |
|---|---|---|---|
| a, c | rising edge of div k-1 | a(k+1), c(k+1) | until div k |
| p | falling edge of ref after div k-1 | NINT + c(k+1) - 16, for division k+1 | from about 4 ns before div k until about 4 ns after it |
| code | rising edge of div k | code(k+1), for reference edge k+1 | from after edge k has left the DTC until edge k+1 has passed |

In lock the divider edge sits just after the reference rising edge (by the DTC delay), so the reference falling edge is about 4 ns away from every divider read. The code changes after the DTC output edge that the detector compares with div k, and before the reference falling edge enters the DTC.

Note that p, code and the residue must be paired exactly. A pairing off by one division still locks, but leaves a sawtooth of up to one VCO period at the detector.

## Reset and enables

rst_n is asynchronous and active low. Every output is known while reset is asserted.

| Output | After reset release |
|---|---|
| bias_sleep, vco_sleep | held low, so the bias and the QVCO run from power-up and are on in the operating point |
| en_buf, en_div, en_dtc | high from the first rising edge of ref |
| en_cp (detector; the pump is biased with the bias block) | high from the falling edge of ref that follows rising edge PUMP_DELAY, so the detector's first comparison pairs reference edge PUMP_DELAY + 1 with its own divider edge |
| preset_low, preset_high | held low |

## Parameters

| Parameter | Bits | Default | Function |
|---|---|---|---|
| NINT | 5 | 24 | integer part of N, 24 or 25 |
| FRAC | 24 | 9395241 | fraction of N in units of 2^-24 (24.56 by default) |
| GAIN | 10 | 521 | DTC steps per VCO period, times 4 |
| TRIM | 6 | 32 | sampler trim, 32 is the centre |
| BAND | 4 | 8 | QVCO band |
| ICP | 2 | 2 | pump current trim, 10 is nominal (00 75%, 01 87.5%, 11 112.5%) |
| PUMP_DELAY | | 4 | reference cycles from reset release to en_cp, at least 1 |

## Ports for d_cosim

The d_cosim shim maps vector ports MSB first and reorders separate ports, so the logic has exactly one input vector and one output vector. The first node in each bracket of the d_cosim instance is the most significant bit.

| din bit | Signal |
|---|---|
| 3 | rst_n |
| 2 | q (sampler, high when the divider edge is early) |
| 1 | div |
| 0 | ref |

| dout bits | Signal |
|---|---|
| 31 | preset_high |
| 30 | preset_low |
| 29 | en_cp |
| 28 | en_dtc |
| 27 | en_div |
| 26 | en_buf |
| 25 | vco_sleep (high turns the QVCO off, through an inverting output cell) |
| 24 | bias_sleep (high turns the bias off, through an inverting output cell) |
| 23:22 | icp[1:0] |
| 21:18 | band[3:0] |
| 17:12 | trim[5:0] |
| 11:4 | code[7:0] |
| 3:0 | p[3:0] |

An instance that works with ngspice-45 and Icarus 13 is in bench/behavioural/loop.sp. Its inputs pass through an adc_bridge and its outputs through a dac_bridge and a kit buffer (sg13g2_buf_2). Set every bridge delay and the d_cosim delay explicitly, because XSPICE defaults to 1 ns:

```
Alogic_in [rst_n q div ref] [logic_rst_n logic_q logic_div logic_ref] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Alogic [logic_rst_n logic_q logic_div logic_ref] [l_preset_high ... l_p0] pll_logic
.model pll_logic d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=20p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
```

The path in sim_args is relative to the directory in which ngspice runs.

## Building and testing

| Command | Result |
|---|---|
| `make logic` | build/logic/pll_logic.vvp for d_cosim |
| `make logic LOGIC_PARAMS="-Ppll_logic.FRAC=0 -Ppll_logic.NINT=25"` | the same with other parameter values |
| `make test-logic` | Icarus testbench tests/logic/tb_accumulator.sv |
| `make loop-behavioural` | the loop on behavioural blocks in build/loop, with its phase error |

The sources are listed in rtl/pll_logic.f, which also sets the time scale to 1 ps. The shim advances Icarus in units of the time scale, and the default of 1 s would never let it advance.

The testbench runs five cases (N = 24.56, 24.002, 25.12, 25.995 and 24.0) side by side, with the divider edge 200 ps and 900 ps after the reference edge. For each case it checks the ratio read 0.64 ns after every divider edge, that p does not change from just before the divider edge until that read, and the code at every reference edge, all against its own model of the accumulator. It also checks that every output is known in reset and after the run, and the enable sequence. It ends with the line `N passed, N failed`, and `make test-logic` fails unless no check failed.

## Loop on behavioural blocks

bench/behavioural holds a behavioural twin of every analog block with the same ports, levels and loads as the transistor block, so that the blocks can be replaced one at a time. The twins use B-sources, XSPICE digital models and ideal R and C, and they are never part of the product. Their main values are given below.

| Block | Behaviour |
|---|---|
| qvco | f = 2.75 GHz + 45 MHz x band + 175 MHz/V x (vtune - 0.35 V), tank nodes at vdd with 0.4 V peak, I leading Q, 1.3 pF on vtune |
| dtc | 150 ps + code x 2.5 ps, code held from the input rising edge |
| chargepump | 200 uA, 12.5% a step of icp |
| loopfilter | R1 8.2 kOhm, C1 40 pF, C2 0.5 pF, R3 1 kOhm |
| div23_cml, div23_tspc | ÷2/3 cells that read p two input periods after their mod output |
| pfd | tri-state, reset pulse about 100 ps |

bench/behavioural/loop.sp closes the loop at N = 24.56 with vtune started at 0.6357 V (3.07 GHz in band 6). bench/behavioural/phase_error.py reads the edges that the deck writes and prints, for every reference cycle, the divider rising edge time minus the DTC output rising edge time.

The loop runs 2 us with a maximum step of 6.5 ps. The figures below come from a run made before the bias and QVCO enables became active-low sleep outputs, and the deck has not been rerun since that change. The divider starts about 1.7 ns away from the DTC edge, and before the pump is enabled that offset stays constant from cycle to cycle although the residue moves every cycle. Once the pump is enabled the loop pulls in within about 300 ns and the error then decays with the time constant of R1 and C1. The results at the typical corner are:

| Figure | Value |
|---|---|
| vtune at the end | 0.6358 V |
| mean phase error, last 20 reference cycles | 0.4 ps |
| range of the phase error, last 20 reference cycles | -4.3 to 3.2 ps |
| rms phase error about the mean, last 20 reference cycles | 2.4 ps |
| CPU time | 31 minutes |

The remaining spread comes from the adc_bridge in the first divider cell and in the detector, which sees each edge only at the next time point, and from the DTC step of 2.5 ps. The 32 kit buffers on the logic outputs take about three quarters of the CPU time.
