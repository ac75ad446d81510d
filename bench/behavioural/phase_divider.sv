// Divider count of the phase-domain oscillator
module phase_divider #(
    parameter int FIRST = 40
) (
    input  logic        div,
    input  logic        rst_n,
    input  logic [3:0]  p,
    output logic [12:0] count
);

    initial count = 13'(FIRST);

    // Add the ratio once the divider pulse is over
    // The chain reads p within two VCO cycles of its output edge, so the falling edge of the
    // pulse stands for that read. N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.
    always @(negedge div)
        if (rst_n)
            count <= count + 13'd16 + 13'(p);

endmodule
