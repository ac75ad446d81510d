// Divider clock and edge count
module div_clock (
    input  logic       div,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       running,
    output logic       clk_div,
    output logic       releasing,
    output logic       unpaired,
    output logic [1:0] edges
);

    logic [1:0] gray;
    logic       toggle;
    logic       ack;
    logic       running_last;
    logic       running_second;
    logic       step;
    logic       step_ack;
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic [1:0] count_sync;
    logic [1:0] count_last;

    // Count divider pulses in Gray code
    // Only this counter sees the one-period pulse, so it is the only logic that must meet its
    // minimum pulse width. A held chain forces its output high, which gives a rising edge on div
    // that is no divider edge. running (en_div) falls on the falling edge of ref, ahead of that
    // edge by the round trip through the restart cell and the chain, so the edge is not counted.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            gray <= 2'b00;
        else if (running)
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

    // Step once at the release
    // The restart cell takes a rising en_div on the next converted reference edge. The falling
    // edge of ref after that edge steps the accumulator, so the next converted edge carries the
    // code that pairs with the first divider edge. The step lasts until the next rising edge of
    // ref, before the first divider edge can come.
    assign releasing = running && !running_last;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            running_last   <= 1'b0;
            running_second <= 1'b0;
            step           <= 1'b0;
        end else begin
            running_last   <= running;
            running_second <= running_last;
            if (releasing)
                step <= ~step;
        end
    end

    // Mark the release step and the first divider edge
    // Neither has a sampler sign of its own pair. The mark falls on the falling edge of ref
    // after the first divider edge, about 4 ns from the edges on either side in lock.
    assign unpaired = !running_second;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            step_ack <= 1'b0;
        else
            step_ack <= step;
    end

    assign clk_div = (toggle ^ ack) | (step ^ step_ack);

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
