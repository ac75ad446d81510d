// Ratio sequence for the phase-domain divider
module phase_divider_check #(
    parameter int FIRST   = 40,
    parameter int LATENCY = 4
) (
    input  logic [3:0]  din,
    output logic [12:0] dout
);

    logic [3:0] ratios [0:7];
    logic [3:0] p;
    int         index;

    initial begin
        ratios = '{4'd8, 4'd9, 4'd10, 4'd10, 4'd8, 4'd9, 4'd8, 4'd10};
        p        = 4'd8;
        index    = 0;
    end

    // Load the next ratio on the rising edge, away from the count's read
    always @(posedge din[1]) begin
        p     <= ratios[index];
        index <= (index + 1) % 8;
    end

    phase_divider #(
        .FIRST   (FIRST),
        .LATENCY (LATENCY)
    ) counter (
        .clk_ref (din[0]),
        .div     (din[1]),
        .rst_n   (din[3]),
        .en_div  (din[2]),
        .p       (p),
        .count   (dout)
    );

endmodule
