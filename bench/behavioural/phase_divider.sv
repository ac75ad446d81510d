// Divider count of the phase-domain oscillator
module phase_divider #(
    parameter int FIRST   = 60,
    parameter int LATENCY = 4
) (
    input  logic        clk_ref,
    input  logic        div,
    input  logic        rst_n,
    input  logic        en_div,
    input  logic [3:0]  p,
    output logic [12:0] count
);

    logic loaded;

    // Hold the count out of reach until the release
    initial begin
        count  = '1;
        loaded = 1'b0;
    end

    // Load the first division at the release
    // p holds the first count less LATENCY while the chain is held, and the restart cell adds
    // LATENCY whole VCO periods before the chain's first edge, so the first division counts
    // 16 + p + LATENCY from FIRST. p is taken on the rising edge of ref after en_div rises, where
    // the logic keeps it steady.
    always @(posedge clk_ref)
        if (en_div && !loaded) begin
            count  <= 13'(FIRST + 16 + LATENCY) + 13'(p);
            loaded <= 1'b1;
        end

    // Add the ratio once the divider pulse is over
    // The chain reads p within two VCO cycles of its output edge, so the falling edge of the
    // pulse stands for that read. N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.
    always @(negedge div)
        if (rst_n)
            count <= count + 13'd16 + 13'(p);

endmodule
