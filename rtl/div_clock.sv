// Divider clock and edge count
module div_clock (
    input  logic       div,
    input  logic       clk_ref,
    input  logic       rst_n,
    output logic       clk_div,
    output logic [1:0] edges
);

    logic [1:0] gray;
    logic       toggle;
    logic       ack;
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic [1:0] count_sync;
    logic [1:0] count_last;

    // Count divider pulses in Gray code
    // Only this counter sees the one-period pulse, so it is the only logic that must meet its
    // minimum pulse width.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            gray <= 2'b00;
        else
            gray <= {gray[0], ~gray[1]};
    end

    // Stretch the pulse to the next falling edge of ref
    // toggle and ack never change together, so the XOR can't glitch. The stretched clock falls
    // on the same reference edge that launches p.
    assign toggle = gray[1] ^ gray[0];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ack <= 1'b0;
        else
            ack <= toggle;
    end

    assign clk_div = toggle ^ ack;

    // Bring the count into the reference domain
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 2'b00;
            gray_sync <= 2'b00;
            gray_last <= 2'b00;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
        end
    end

    // Convert to binary and difference
    assign count_sync = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};
    assign count_last = {gray_last[1], gray_last[1] ^ gray_last[0]};
    assign edges      = count_sync - count_last;

endmodule : div_clock
