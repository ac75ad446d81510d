// pll_core with the divider count of the settling run
// The count is a port of its own between the inputs and pll_core's outputs, because the
// cosimulation stalls on an output port wider than 32 bits.
module settle_logic #(
    parameter int FIRST   = 60,
    parameter int LATENCY = 4
) (
    input  logic        clk_ref,
    input  logic        div,
    input  logic        q,
    input  logic        rst_n,
    input  logic        vtune_low,
    input  logic        vtune_high,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,

    output logic [12:0] count,

    output logic [15:0] rdata,
    output logic        preset_high,
    output logic        preset_low,
    output logic        en_cp,
    output logic        en_dtc,
    output logic        en_div,
    output logic        en_buf,
    output logic        vco_sleep,
    output logic        bias_sleep,
    output logic [1:0]  icp,
    output logic [3:0]  band,
    output logic [5:0]  trim,
    output logic [7:0]  code,
    output logic [3:0]  p
);

    pll_core core (.*);

    // Count with the core's own p and restart request
    phase_divider #(
        .FIRST   (FIRST),
        .LATENCY (LATENCY)
    ) counter (
        .clk_ref (clk_ref),
        .div     (div),
        .rst_n   (rst_n),
        .en_div  (en_div),
        .p       (p),
        .count   (count)
    );

endmodule
