// Lock detector
module lock_detect #(
    parameter int WINDOW = 64,
    parameter int AGREE  = 2,
    parameter int MIXED  = 2
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       held,
    input  logic [1:0] edges,
    input  logic       q,
    input  logic       settled,
    input  logic       servo_at_end,
    output logic       lock,
    output logic       loss
);

    localparam int WINDOW_BITS = $clog2(WINDOW);
    localparam int COUNT_BITS  = $clog2(2 * WINDOW + 1);

    logic [WINDOW_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0]  count;
    logic [COUNT_BITS-1:0]  count_next;
    logic                   window_end;
    logic                   agree;
    logic [1:0]             agreed;
    logic                   seen_early;
    logic                   seen_late;
    logic                   mixed;
    logic [1:0]             mixed_windows;
    logic                   proven;

    // Count divider edges over one window
    assign count_next = count + COUNT_BITS'(edges);
    assign window_end = (cycles == WINDOW_BITS'(WINDOW - 1));
    assign agree      = (count_next == COUNT_BITS'(WINDOW));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            count  <= '0;
        end else if (!enable || window_end) begin
            cycles <= '0;
            count  <= '0;
        end else begin
            cycles <= cycles + 1'b1;
            count  <= count_next;
        end
    end

    // Note whether the sampler's sign took both values in the window
    // A frequency error too small for the count runs the phase away from the sampler's
    // threshold, so the sign holds still between count slips. Two windows with both signs
    // in one run of agreeing counts can't come from such a drift, since the phase must cross
    // a count boundary between two crossings of the threshold.
    assign mixed = (seen_early || q) && (seen_late || !q);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seen_early <= 1'b0;
            seen_late  <= 1'b0;
        end else if (!enable || window_end) begin
            seen_early <= 1'b0;
            seen_late  <= 1'b0;
        end else begin
            seen_early <= seen_early || q;
            seen_late  <= seen_late || !q;
        end
    end

    // Declare lock, or its loss
    // A lock that was declared stays proven through standby and wake, which keep everything that
    // sets the frequency, so a wake needs only the counts. A cold start or a loss of lock clears
    // it.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock          <= 1'b0;
            loss          <= 1'b0;
            agreed        <= '0;
            mixed_windows <= '0;
            proven        <= 1'b0;
        end else if (!enable) begin
            lock          <= 1'b0;
            loss          <= 1'b0;
            agreed        <= '0;
            mixed_windows <= '0;
            proven        <= proven && held;
        end else begin
            loss <= 1'b0;
            if (lock && (servo_at_end || (window_end && !agree))) begin
                lock          <= 1'b0;
                loss          <= 1'b1;
                agreed        <= '0;
                mixed_windows <= '0;
                proven        <= 1'b0;
            end else if (window_end) begin
                if (!agree) begin
                    agreed        <= '0;
                    mixed_windows <= '0;
                end else begin
                    if (agreed != 2'(AGREE))
                        agreed <= agreed + 1'b1;
                    if (mixed && mixed_windows != 2'(MIXED))
                        mixed_windows <= mixed_windows + 1'b1;
                end
                if (!lock && agree && agreed >= 2'(AGREE - 1) && settled && !servo_at_end
                    && (proven || mixed_windows + 2'(mixed) >= 2'(MIXED))) begin
                    lock   <= 1'b1;
                    proven <= 1'b1;
                end
            end
        end
    end

endmodule : lock_detect
