// PLL logic with the divider count of the settling run
// The count is a port of its own, ahead of the logic's vector, because the cosimulation stalls on
// one output vector wider than 32 bits.
module settle_logic #(
    parameter int NINT       = 24,
    parameter int FRAC       = 9395241,
    parameter int GAIN       = 521,
    parameter int TRIM       = 32,
    parameter int BAND       = 8,
    parameter int ICP        = 2,
    parameter int PUMP_DELAY = 4,
    parameter int FIRST      = 40
) (
    input  logic [3:0]  din,
    output logic [12:0] count,
    output logic [31:0] dout
);

    pll_logic #(
        .NINT       (NINT),
        .FRAC       (FRAC),
        .GAIN       (GAIN),
        .TRIM       (TRIM),
        .BAND       (BAND),
        .ICP        (ICP),
        .PUMP_DELAY (PUMP_DELAY)
    ) core_logic (
        .din  (din),
        .dout (dout)
    );

    // Count with the logic's own p
    phase_divider #(
        .FIRST (FIRST)
    ) counter (
        .div   (din[1]),
        .rst_n (din[3]),
        .p     (dout[3:0]),
        .count (count)
    );

endmodule
